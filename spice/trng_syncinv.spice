.subckt trng_syncinv vdd vss vbn vbp in out en0 en1 en2 en3 win winb

* ENABLE INVERTERS
XMe0p en0b en0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMe0n en0b en0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMe1p en1b en1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMe1n en1b en1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMe2p en2b en2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMe2n en2b en2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMe3p en3b en3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMe3n en3b en3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* OUTPUT SWITCHES
* One pair, so the output node and its replica in every transmission gate carry two drains only.
XMoutp out in upw vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: about 10 mV at 12 uA
XMoutn out in downw vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* INJECTION WINDOW
* win and winb, buffered from ring5's edge5, are high and low while the injected ramp is high and falling: the
* sources reach the output only then. Over the rest of the cycle the output floats on the closed switch and follows
* the ramp, the load that the replica gives the open ring. Injecting over both ramp edges, the effects of the fall
* and the rise cancelled over a wide band of phase, which the ring crossed at a degree an edge (design notes,
* "Slow escape cured").
XMwp upw winb up vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, in series with XMoutp
XMwn downw win down vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, in series with XMoutn

* SOURCES
* Near the takeover limit with en0 set (codes 1 to 4), where the lock range is widest; code 0 runs without the
* en0 leg, so code 1 widens the range on both sides of code 0's and reaches at least as low.
XMsrcp up vbp vdd vdd sg13_lv_pmos w=1.9u l=0.5u as=0.646p ad=0.646p ps=4.48u pd=4.48u $ 1.2 PMOS units, 0.76 of the sources at codes 1 to 4
XMsrcn down vbn vss vss sg13_lv_nmos w=1.75u l=1.2u as=0.595p ad=0.595p ps=4.3u pd=4.3u $ 2.2 NMOS units: code 0 at 0.43 to 0.46 of the ring5 fall current
XMlegp legp vbp vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ en0 leg: with XMsrcp 1.56 PMOS units
XMlegn legn vbn vss vss sg13_lv_nmos w=0.55u l=1.2u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ en0 leg: with XMsrcn 2.9 units, 0.55 to 0.57 of the fall current at the four corners, under the 0.6 limit
XMl0p up en0b legp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: the leg carries about 3 uA
XMl0n down en0 legn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* TRIM CHAIN
* Each of en1 to en3 joins one more gate capacitor to the output node while the injection is closed,
* which slows the closed ring and moves the lock range up. In a chain only the first switch loads the
* output at codes 0 and 1, where the open and closed ring see the same load.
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
Ccw_up up vss 2.9f $ sources to the window switch, extracted
Ccw_upw upw vss 4.6f $ window switch to output switch, extracted
Ccw_down down vss 2.6f $ sources to the window switch, extracted
Ccw_downw downw vss 4.1f $ window switch to output switch, extracted
Ccw_trim1 trim1 vss 0.8f $ switch to capacitor, extracted
Ccw_trim2 trim2 vss 0.8f $ as trim1
Ccw_trim3 trim3 vss 0.7f $ the last node, extracted
Ccw_legp legp vss 1.2f $ en0 leg, extracted
Ccw_legn legn vss 0.8f $ en0 leg, extracted
Ccw_en0b en0b vss 2.7f $ en0's inverter to its leg, extracted

.ends trng_syncinv
