.subckt trng_ring5 vdd vss vbn vbp run inj outp outn

* RUN INVERTER
XMrunbp runb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, drives two hold gates
XMrunbn runb run vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* STAGE 1 (inj to n1)
XMps1 p1 vbp vdd vdd sg13_lv_pmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 2.4 PMOS units, 12 uA (unit 5.0 uA at gm/id 5.8, gmid_pmos l=1u): rise 1.5 times as fast as fall, for second-order locking
XMp1 n1 inj p1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch only: 105 uA at full gate drive (gmid_nmos l=0.13u), far above the starve current
XMn1 n1 inj g1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch only
XMg1 g1 run s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ run gate in every stage, so all stages and both rings are alike
XMns1 s1 vbn vss vss sg13_lv_nmos w=1.61u l=2u as=0.547p ad=0.547p ps=3.9u pd=3.9u $ 1.61 NMOS units, 8 uA (unit 4.9 uA at gm/id 7.9, gmid_nmos l=2u): f_osc 5.5% below f_ext/2, mid-way in the lock ranges
XMh1 n1 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold high while stopped

* STAGE 2 (n1 to n2)
XMps2 p2 vbp vdd vdd sg13_lv_pmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as stage 1
XMp2 n2 n1 p2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMn2 n2 n1 g2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMg2 g2 run s2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMns2 s2 vbn vss vss sg13_lv_nmos w=1.61u l=2u as=0.547p ad=0.547p ps=3.9u pd=3.9u $ as stage 1
XMh2 n2 runb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ hold low while stopped

* STAGE 3 (n2 to n3)
XMps3 p3 vbp vdd vdd sg13_lv_pmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as stage 1
XMp3 n3 n2 p3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMn3 n3 n2 g3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMg3 g3 run s3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMns3 s3 vbn vss vss sg13_lv_nmos w=1.61u l=2u as=0.547p ad=0.547p ps=3.9u pd=3.9u $ as stage 1
XMh3 n3 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold high while stopped

* STAGE 4 (n3 to n4)
XMps4 p4 vbp vdd vdd sg13_lv_pmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as stage 1
XMp4 n4 n3 p4 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMn4 n4 n3 g4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMg4 g4 run s4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMns4 s4 vbn vss vss sg13_lv_nmos w=1.61u l=2u as=0.547p ad=0.547p ps=3.9u pd=3.9u $ as stage 1
XMh4 n4 runb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ hold low while stopped

* STAGE 5 (n4 to inj)
XMps5 p5 vbp vdd vdd sg13_lv_pmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as stage 1
XMp5 inj n4 p5 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMn5 inj n4 g5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMg5 g5 run s5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as stage 1
XMns5 s5 vbn vss vss sg13_lv_nmos w=1.61u l=2u as=0.547p ad=0.547p ps=3.9u pd=3.9u $ as stage 1
XMh5 inj run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold high while stopped

* TAP INVERTERS
* Every node carries one minimum inverter, so each node sees the same load as in ring3.
XMtn1 d1 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy load
XMtp1 d1 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy load
XMtn2 d2 n2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy load
XMtp2 d2 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy load
XMtn3 d3 n3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sampler tap
XMtp3 d3 n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sampler tap
XMtn4 d4 n4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy load
XMtp4 d4 n4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy load
XMtn5 d5 inj vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy load
XMtp5 d5 inj vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy load

* SAMPLER DRIVERS
XMop outp d3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one sampler input, 0.8u gate, in about 40 ps
XMopp outp d3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XMon outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as outp
XMonp outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as outp

* WIRE LOADS
Ccw_n1 n1 vss 1f $ stage to stage, about 6 um of metal 1 and 2
Ccw_n2 n2 vss 1f $ as n1
Ccw_n3 n3 vss 1f $ as n1
Ccw_n4 n4 vss 1f $ as n1
Ccw_inj inj vss 1.5f $ as n1, plus the strap to the transmission gate
Ccw_d3 d3 vss 0.5f $ tap to driver
Ccw_outp outp vss 3f $ to the sampler, about 20 um
Ccw_outn outn vss 3f $ as outp

.ends trng_ring5
