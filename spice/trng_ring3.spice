.subckt trng_ring3 vdd vss vbn vbp en out clk

* ENABLE INVERTER
XMenbp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, drives one hold gate
XMenbn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* STAGE 1 (n3 to n1)
XMps1 p1 vbp vdd vdd sg13_lv_pmos w=1.66u l=1u as=0.564p ad=0.564p ps=4u pd=4u $ 1.66 PMOS units: the ring5 ratio of rise to fall current
XMp1 n1 n3 p1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch only, same as ring5
XMn1 n1 n3 g1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch only, same as ring5
XMg1 g1 en s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ enable gate, same as the run gate of ring5
XMns1 s1 vbn vss vss sg13_lv_nmos w=1.14u l=2u as=0.388p ad=0.388p ps=2.96u pd=2.96u $ 1.14 NMOS units: f_ext 2x the ring5 target at tt; three stages swing less than ring5's, so less than 6/5 of its current
XMh1 n1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold high while disabled

* STAGE 2 (n1 to n2)
XMps2 p2 vbp vdd vdd sg13_lv_pmos w=1.66u l=1u as=0.564p ad=0.564p ps=4u pd=4u $ as stage 1
XMp2 n2 n1 p2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMn2 n2 n1 g2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMg2 g2 en s2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMns2 s2 vbn vss vss sg13_lv_nmos w=1.14u l=2u as=0.388p ad=0.388p ps=2.96u pd=2.96u $ as stage 1
XMh2 n2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ hold low while disabled

* STAGE 3 (n2 to n3)
XMps3 p3 vbp vdd vdd sg13_lv_pmos w=1.66u l=1u as=0.564p ad=0.564p ps=4u pd=4u $ as stage 1
XMp3 n3 n2 p3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMn3 n3 n2 g3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMg3 g3 en s3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMns3 s3 vbn vss vss sg13_lv_nmos w=1.14u l=2u as=0.388p ad=0.388p ps=2.96u pd=2.96u $ as stage 1
XMh3 n3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold high while disabled

* TAP INVERTERS
* One minimum inverter on every node, as in ring5.
XMtn1 d1 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ clock tap
XMtp1 d1 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clock tap
XMtn2 d2 n2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ injection tap
XMtp2 d2 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ injection tap
XMtn3 d3 n3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy load
XMtp3 d3 n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy load

* DUMMY GATE LOAD
* n3 stands where ring5 has its injection node, so it carries the junctions of an off transmission gate.
XMdn n3 vss vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the gate's NMOS
XMdp n3 vdd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the gate's PMOS

* OUTPUT DRIVERS
XMon out d2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the inputs of all five sync legs, about 4 fF
XMop out d2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XMcn clk d1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the toggle flop clock, about 3 fF
XMcp clk d1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* WIRE LOADS
Ccw_n1 n1 vss 1f $ stage to stage, as in ring5
Ccw_n2 n2 vss 1f $ as n1
Ccw_n3 n3 vss 1.5f $ as the injection node of ring5
Ccw_d1 d1 vss 0.5f $ tap to driver
Ccw_d2 d2 vss 0.5f $ tap to driver
Ccw_out out vss 3f $ to the sync inverter, about 20 um
Ccw_clk clk vss 3f $ to the toggle flop, about 20 um

.ends trng_ring3
