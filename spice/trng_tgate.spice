.subckt trng_tgate vdd vss a b on onb

* INJECTION SWITCH
XMn a on b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 8 kOhm with the PMOS, far under a fifth of the 600 kOhm base leg
XMp a onb b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS, so the gate passes both halves alike

* LOAD REPLICA
* While the injection is open, b is switched to a replica of the sync output node. Ring5 then sees the
* same capacitance open and closed, so the count taken open holds for the closed ring.
XMrn b onb replica vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMn
XMrp b on replica vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XMp
XMjn replica vss vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ drains of the five sync NMOS switches
XMjp replica vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drains of the five sync PMOS switches
XMan replica vss vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a-side drain of XMn
XMap replica vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ a-side drain of XMp
Ccw_replica replica vss 2f $ as the sync output strap

.ends trng_tgate
