.subckt trng_ring3 vdd vss vbn vbp en out clk

* STAGES
* Six NMOS and six PMOS units a stage, against five of each in ring5: 6/5 of its current by count.
Xstage1 vdd vss vbn vbp vbn vbp en edge_x1 ramp1 edge1 tap1 trng_stage
Xstage2 vdd vss vbn vbp vbn vbp en edge1 ramp2 edge2 tap2 trng_stage
Xstage3 vdd vss vbn vbp vbn vbp en edge2 ramp3 edge3 tap3 trng_stage

* PARITY INVERTER
XMx1n edge_x1 edge3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the restoring inverter
XMx1p edge_x1 edge3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the restoring inverter

* DUMMY SWITCH GATES
XMd3n vss edge3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMswn
XMd3p vdd edge3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as XMswp

* GATE LOADS
* Every ramp of both rings carries one transmission gate, held open, as ring5's inj carries the real one.
Xload1 vdd vss vss ramp1 vss vdd trng_tgate
Xload2 vdd vss vss ramp2 vss vdd trng_tgate
Xload3 vdd vss vss ramp3 vss vdd trng_tgate

* OUTPUT DRIVERS
XMon out tap2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the sync output pair and the strap to it
XMop out tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XMcn clk tap2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the toggle flop clock, about 3 fF
XMcp clk tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* WIRE LOADS
* Back-annotated from the Magic extraction of the drawn core, second pass.
Ccw_ramp1 ramp1 vss 4.3f
Ccw_ramp2 ramp2 vss 4.3f
Ccw_ramp3 ramp3 vss 4.7f
Ccw_edge1 edge1 vss 4.2f
Ccw_edge2 edge2 vss 4.2f
Ccw_edge3 edge3 vss 4.9f $ also runs to the parity inverter
Ccw_edge_x1 edge_x1 vss 5f
Ccw_tap2 tap2 vss 1.3f
Ccw_out out vss 2.2f $ with 2 fF on ext in the core, 4.2 fF extracted
Ccw_clk clk vss 4.4f

* MATCHED RAMP CAPACITOR
* The share of ring5's injected-stage capacitor that keeps x where it was: one ring3 period is two of ring5.
XCwide ramp3 vss cap_cmim w=2.05u l=2.05u $ centring: x near the middle of the trim codes' ranges on the extracted core
.ends trng_ring3
