.subckt trng_syncinv vdd vss vbn vbp in out en0 en1 en2 en3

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
* One pair for all legs: the legs' currents join at up and down, so the output node and its replica in
* every transmission gate carry the drains of two devices only.
XMoutp out in up vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: passes the five legs' PMOS current
XMoutn out in down vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* BASE LEG
XMbaseps up vbp vdd vdd sg13_lv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.75 PMOS unit, 0.3 of the ring5 fall current: a 3% lock half-width alone
XMbasens down vbn vss vss sg13_lv_nmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 1.5 NMOS units, as the PMOS side

* TRIM LEG 0
XMleg0ps leg0_p vbp vdd vdd sg13_lv_pmos w=0.7u l=1.2u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ a quarter of the base leg: four legs add 0.3 of the ring5 fall current
XMleg0pe up en0b leg0_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum enable
XMleg0ne down en0 leg0_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum enable
XMleg0ns leg0_s vbn vss vss sg13_lv_nmos w=0.8u l=3.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.375 NMOS units, as the PMOS side

* TRIM LEG 1
XMleg1ps leg1_p vbp vdd vdd sg13_lv_pmos w=0.7u l=1.2u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as leg 0
XMleg1pe up en1b leg1_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as leg 0
XMleg1ne down en1 leg1_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as leg 0
XMleg1ns leg1_s vbn vss vss sg13_lv_nmos w=0.8u l=3.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as leg 0

* TRIM LEG 2
XMleg2ps leg2_p vbp vdd vdd sg13_lv_pmos w=0.7u l=1.2u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as leg 0
XMleg2pe up en2b leg2_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as leg 0
XMleg2ne down en2 leg2_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as leg 0
XMleg2ns leg2_s vbn vss vss sg13_lv_nmos w=0.8u l=3.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as leg 0

* TRIM LEG 3
XMleg3ps leg3_p vbp vdd vdd sg13_lv_pmos w=0.7u l=1.2u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as leg 0
XMleg3pe up en3b leg3_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as leg 0
XMleg3ne down en3 leg3_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as leg 0
XMleg3ns leg3_s vbn vss vss sg13_lv_nmos w=0.8u l=3.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as leg 0

* WIRE LOADS
Ccw_out out vss 0.5f $ output pair to the transmission gate, adjacent
Ccw_up up vss 1f $ strap along the five PMOS legs
Ccw_down down vss 1f $ strap along the five NMOS legs

.ends trng_syncinv
