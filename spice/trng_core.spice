.subckt trng_core vdd vss vbn vbp en run inj_on inj_onb trim0 trim1 trim2 trim3 outp outn clk

Xring5 vdd vss vbn vbp run inj outp outn trng_ring5
Xring3 vdd vss vbn vbp en ext clk trng_ring3
Xsync vdd vss vbn vbp ext sync trim0 trim1 trim2 trim3 trng_syncinv
Xgate vdd vss sync inj inj_on inj_onb trng_tgate

* WIRE LOADS
Ccw_ext ext vss 2f $ ring3 to the sync inverter across the shield, about 12 um
Ccw_inj inj vss 4.3f $ as every ramp, extracted

.ends trng_core
