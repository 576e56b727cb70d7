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

* BASE LEG (always enabled)
XMbaseps base_p vbp vdd vdd sg13_lv_pmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ a fifth of a PMOS unit, 1 uA: five legs span the lock band before ring5 is forced to f_ext
XMbasepe base_q vss base_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: the starve device sets the current, and a small drain keeps the injection node light
XMbasepi out in base_q vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: the starve device sets the current, and a small drain keeps the injection node light
XMbaseni out in base_r vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, as the PMOS switches
XMbasene base_r vdd base_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, as the PMOS switches
XMbasens base_s vbn vss vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ w/l a fifth of the NMOS unit, 1 uA

* TRIM LEGS, ONE UNIT EACH (thermometer code)
* LEG 0
XMleg0ps leg0_p vbp vdd vdd sg13_lv_pmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ as the base leg
XMleg0pe leg0_q en0b leg0_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base leg
XMleg0pi out in leg0_q vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base leg
XMleg0ni out in leg0_r vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg
XMleg0ne leg0_r en0 leg0_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg
XMleg0ns leg0_s vbn vss vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg

* LEG 1
XMleg1ps leg1_p vbp vdd vdd sg13_lv_pmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ as the base leg
XMleg1pe leg1_q en1b leg1_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base leg
XMleg1pi out in leg1_q vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base leg
XMleg1ni out in leg1_r vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg
XMleg1ne leg1_r en1 leg1_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg
XMleg1ns leg1_s vbn vss vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg

* LEG 2
XMleg2ps leg2_p vbp vdd vdd sg13_lv_pmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ as the base leg
XMleg2pe leg2_q en2b leg2_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base leg
XMleg2pi out in leg2_q vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base leg
XMleg2ni out in leg2_r vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg
XMleg2ne leg2_r en2 leg2_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg
XMleg2ns leg2_s vbn vss vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg

* LEG 3
XMleg3ps leg3_p vbp vdd vdd sg13_lv_pmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ as the base leg
XMleg3pe leg3_q en3b leg3_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base leg
XMleg3pi out in leg3_q vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base leg
XMleg3ni out in leg3_r vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg
XMleg3ne leg3_r en3 leg3_s vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg
XMleg3ns leg3_s vbn vss vss sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as the base leg

* WIRE LOADS
Ccw_out out vss 2f $ five leg outputs joined and run to the transmission gate, about 12 um
Ccw_in in vss 1f $ input strap along the five legs

.ends trng_syncinv
