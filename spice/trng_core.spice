.subckt trng_core vdd vss vbn vbp en run inj_on inj_onb trim0 trim1 trim2 trim3 outp outn clk

Xring5 vdd vss vbn vbp run inj outp outn win winb trng_ring5
Xring3 vdd vss vbn vbp en ext clk trng_ring3
Xsync vdd vss vbn vbp ext sync trim0 trim1 trim2 trim3 win winb trng_syncinv
Xgate vdd vss sync inj inj_on inj_onb trng_tgate

* WIRE LOADS
Ccw_ext ext vss 2.6f $ ring3 to the sync inverter across the shield, about 12 um; 4.8 fF extracted with ring3's share
Ccw_inj inj vss 4.7f $ extracted, with the wide capacitor's strap
Ccw_win win vss 9f $ window buffer up to the sources above the shield, extracted
Ccw_winb winb vss 6.8f $ as win

.ends trng_core
