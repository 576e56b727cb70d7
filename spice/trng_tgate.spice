.subckt trng_tgate vdd vss a b on onb

* INJECTION SWITCH
XMn a on b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: every ramp of both rings carries this load
XMp a onb b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* LOAD REPLICA
* While the injection is open, b is switched to a copy of the sync output node, so ring5 sees the same
* load open and closed and the count taken open holds for the closed ring.
XMrn b onb replica vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMn
XMrp b on replica vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMp
XMjn replica vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drain of the sync NMOS output switch
XMjp replica vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drain of the sync PMOS output switch
XMan replica vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ a-side drain of XMn
XMap replica vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a-side drain of XMp
Ccw_replica replica vss 3.2f $ extracted; 0.5 fF under the sync output, whose strap also reaches the trim chain

.ends trng_tgate
