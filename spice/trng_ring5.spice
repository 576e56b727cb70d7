.subckt trng_ring5 vdd vss vbn vbp run inj outp outn win winb

* STAGES
* vbn_add and vbp_add are tied off: ring5 carries ring3's sixth NMOS and PMOS units as dummies,
* so both rings present the same unit drains on the switch side.
Xstage1 vdd vss vbn vbp vss vdd run edge_x3 ramp1 edge1 tap1 trng_stage
Xstage2 vdd vss vbn vbp vss vdd run edge1 ramp2 edge2 tap2 trng_stage
Xstage3 vdd vss vbn vbp vss vdd run edge2 ramp3 edge3 tap3 trng_stage
Xstage4 vdd vss vbn vbp vss vdd run edge3 ramp4 edge4 tap4 trng_stage
Xstage5 vdd vss vbn vbp vss vdd run edge4 inj edge5 tap5 trng_stage

* PARITY INVERTERS
* Three here against one in ring3, so that the fixed delays of T5 and 2 T3 are equal.
XMx1n edge_x1 edge5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the restoring inverter
XMx1p edge_x1 edge5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the restoring inverter
XMx2n edge_x2 edge_x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the restoring inverter
XMx2p edge_x2 edge_x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the restoring inverter
XMx3n edge_x3 edge_x2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the restoring inverter
XMx3p edge_x3 edge_x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the restoring inverter

* WINDOW BUFFER
* win and winb open the sync inverter's injection window while the injected ramp is high and falling. They run
* up to the sources above the shield: driven straight from edge5 and edge_x1, that wire put 3.7 and 2.2 fF more
* on them, 0.4% of x on the extracted core, so a buffer drives it, with one inverter's gate on edge5.
XMwan win edge5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the restoring inverter: one tap's load on edge5
XMwap win edge5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the restoring inverter
XMwbn winb win vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMwan, about 40 ps into the wire
XMwbp winb win vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XMwap

* DUMMY SWITCH GATES
* Edges that drive a parity inverter carry the gates of one stage's switches, so every edge node has the same load.
XMd5n vss edge5 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMswn
XMd5p vdd edge5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as XMswp
XMdx1n vss edge_x1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMswn
XMdx1p vdd edge_x1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as XMswp
XMdx2n vss edge_x2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMswn
XMdx2p vdd edge_x2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as XMswp

* GATE LOADS
* inj carries the real transmission gate; the other ramps carry one held open, as every ramp of ring3 does.
Xload1 vdd vss vss ramp1 vss vdd trng_tgate
Xload2 vdd vss vss ramp2 vss vdd trng_tgate
Xload3 vdd vss vss ramp3 vss vdd trng_tgate
Xload4 vdd vss vss ramp4 vss vdd trng_tgate

* SAMPLER DRIVERS
XMopn outp tap3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one sampler input, 0.8u gate, in about 40 ps
XMopp outp tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XMonn outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as outp
XMonp outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as outp

* WIRE LOADS
* Back-annotated from the Magic extraction of the drawn core, second pass.
Ccw_ramp1 ramp1 vss 4.3f
Ccw_ramp2 ramp2 vss 4.3f
Ccw_ramp3 ramp3 vss 4.3f
Ccw_ramp4 ramp4 vss 4.3f
Ccw_edge1 edge1 vss 4.2f
Ccw_edge2 edge2 vss 4.2f
Ccw_edge3 edge3 vss 4.2f
Ccw_edge4 edge4 vss 4.2f
Ccw_edge5 edge5 vss 7.3f $ also runs to the parity inverters and the window buffer
Ccw_edge_x1 edge_x1 vss 6.2f
Ccw_edge_x2 edge_x2 vss 5.3f
Ccw_edge_x3 edge_x3 vss 5.5f
Ccw_tap3 tap3 vss 0.9f
Ccw_outp outp vss 4f
Ccw_outn outn vss 2.8f

* RAMP CAPACITOR OF THE INJECTED STAGE
* A slower injected ramp gives the windowed injection a longer window: the phase response's extremes rose from
* 12 to 18 deg an edge at tt (design notes, "Slow escape cured"), at 6% of f_osc.
XCwide inj vss cap_cmim w=2u l=2u $ about 6.5 fF on the ramp's 2.2 fF and its wire
.ends trng_ring5
