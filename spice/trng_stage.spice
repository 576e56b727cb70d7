.subckt trng_stage vdd vss vbn vbp vbn_add vbp_add run in ramp out tap

* NMOS STARVE UNITS
* Unit 6 is on vbn_add, which ring5 ties to vss, so sink carries six unit drains in both rings.
XMn1 sink vbn vss vss sg13_lv_nmos w=0.8u l=1.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ unit: 4.4 uA; 0.96 um2 for a 4.0 mV sigma of Vt
XMn2 sink vbn vss vss sg13_lv_nmos w=0.8u l=1.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ unit
XMn3 sink vbn vss vss sg13_lv_nmos w=0.8u l=1.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ unit
XMn4 sink vbn vss vss sg13_lv_nmos w=0.8u l=1.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ unit
XMn5 sink vbn vss vss sg13_lv_nmos w=0.8u l=1.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ unit
XMn6 sink vbn_add vss vss sg13_lv_nmos w=0.8u l=1.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ unit

* PMOS STARVE UNITS
* As the NMOS units, with unit 6 on vbp_add.
XMp1 feed vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ unit: 8.9 uA, twice the NMOS unit for a rise current twice the fall
XMp2 feed vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ unit
XMp3 feed vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ unit
XMp4 feed vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ unit
XMp5 feed vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ unit
XMp6 feed vbp_add vdd vdd sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ unit

* SWITCHES
XMswn ramp in gate vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wide, so its drop keeps the starve units near saturation at mid-swing
XMrun gate run sink vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ static, wide for a small drop
XMswp ramp in feed vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as XMswn, at twice the current

* HOLD
XMhold ramp run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ramp to vdd while run is low, when the run gate has cut the NMOS side

* RAMP CAPACITOR
XCramp ramp vss cap_cmim w=1.2u l=1.2u

* RESTORING INVERTER
XMrn out ramp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a minimum inverter left a restoring delay that does not scale
XMrp out ramp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS

* INPUT TAP
* Every stage input carries this inverter, used or not, so all edge nodes of both rings see one load.
XMtn tap in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the restoring inverter
XMtp tap in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the restoring inverter

* WIRE LOADS
* The ramp and the output carry no estimate here: the rings give each whole net its extracted figure.
* The straps are inside the cell, so their extracted figures stand here.
Ccw_sink sink vss 2.1f $ strap along the NMOS units, extracted
Ccw_feed feed vss 3.4f $ strap along the PMOS units, extracted

.ends trng_stage
