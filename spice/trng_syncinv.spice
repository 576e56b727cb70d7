.subckt trng_syncinv vdd vss vbn vbp in out en0 en1 en2 en3

* ENABLE INVERTERS
XMe1p en1b en1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMe1n en1b en1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMe2p en2b en2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMe2n en2b en2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMe3p en3b en3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMe3n en3b en3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* OUTPUT SWITCHES
* One pair, so the output node and its replica in every transmission gate carry two drains only.
XMoutp out in up vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: about 10 mV at 12 uA
XMoutn out in down vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* SOURCES
* Every code injects the same current, as near the takeover limit as the corners allow: the lock range
* reaches furthest below the free-running offset at the largest current, and the codes only slow the ring.
XMsrcp up vbp vdd vdd sg13_lv_pmos w=2.3u l=0.5u as=0.782p ad=0.782p ps=5.28u pd=5.28u $ 1.44 PMOS units: 0.52 of the ring5 fall current at tt
XMsrcn down vbn vss vss sg13_lv_nmos w=2.1u l=1.2u as=0.714p ad=0.714p ps=4.88u pd=4.88u $ 2.6 NMOS units: 0.55 at tt, 0.59 at ss, 1.08 V, -20 C

* TRIM CHAIN
* Each of en1 to en3 joins one more gate capacitor to the output node while the injection is closed,
* which slows the closed ring and moves the lock range up by about 1.7% of f_osc. In a chain only the
* first switch loads the output at codes 0 and 1, where the open and closed ring see the same load.
* en0 has no leg: the chooser runs a part one code above the least that locks, which needs code 0's
* range inside code 1's, and no part runs at code 0.
XMt1n out en1 trim1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: about 20 ps with its capacitor
XMt1p out en1b trim1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, passes the top of the swing
XMc1 vss trim1 vss vss sg13_lv_nmos w=0.3u l=0.55u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 fF in inversion, over the falling ramp that sets the delay
XMt2n trim1 en2 trim2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMt1n
XMt2p trim1 en2b trim2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMt1p
XMc2 vss trim2 vss vss sg13_lv_nmos w=0.3u l=0.55u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMc1
XMt3n trim2 en3 trim3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMt1n
XMt3p trim2 en3b trim3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMt1p
XMc3 vss trim3 vss vss sg13_lv_nmos w=0.3u l=0.55u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMc1

* WIRE LOADS
Ccw_out out vss 3.7f $ output pair to the transmission gate, extracted with the trim chain's first switch
Ccw_up up vss 5.3f $ source to output switch, extracted
Ccw_down down vss 5f $ source to output switch, extracted
Ccw_trim1 trim1 vss 0.8f $ switch to capacitor, extracted
Ccw_trim2 trim2 vss 0.8f $ as trim1
Ccw_trim3 trim3 vss 0.7f $ the last node, extracted

.ends trng_syncinv
