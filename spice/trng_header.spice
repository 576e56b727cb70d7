.subckt trng_header vdd vss en vdd_switched reset_b run inj_on inj_onb sample_clk rnd osc_clk div_clk

* HEADER DRIVE
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the header off within about 1 ns on sleep entry
XMenn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off in sleep, so narrow; turning the header on over about 2 ns softens the inrush into the rail capacitor

* SLEEP HEADER
* Twelve fingers of 4 um. At l = 0.5 um the product of on-resistance and off current is lowest in this kit
* (9.2 kOhm um at ss, 1.08 V, 85 C against 0.32 nA/um at ff, 1.32 V, 85 C).
XMheader vdd_switched en_b vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u $ 190 Ohm at ss 85 C: 16 mV average drop at the 79 uA of the kit cells with the divider at 800 MHz, 12 nA off at ff 85 C
XCrail vdd_switched vss cap_cmim w=26u l=26u $ 1 pF: carries the current peaks of the toggle flop, so the header sees about the average

* SUPPLY SENSE
* The headed flops are held in reset until both en is high and the switched rail has passed the trip of
* this gate. While asleep or powering up, clamp is high and holds every headed output that leaves the domain.
XMsense_pe clamp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ on in sleep, so leakage does not matter
XMsense_ps clamp vdd_switched vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong against the NMOS stack: the rail trips reset_b at 0.52 vdd (tt, ss and ff)
XMsense_ns clamp vdd_switched sense_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMsense_ne sense_stack en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, two in series leak little in sleep
XMresetp reset_b clamp vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off in sleep, so long: drives the reset pins of 17 flops, about 60 fF, in about 1 ns
XMresetn reset_b clamp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ resets the flops at once when en falls, while the rail still holds

* INJECTION SWITCH DRIVE
* inj_onb is driven from the true supply. A headed cell clamped high would forward-bias its PMOS drains into
* the collapsed n-well, so every clamp pulls to vss.
XMinjp inj_onb inj_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
XMinjn inj_onb inj_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the two PMOS gates of the switch and its replica, about 3 fF

* OUTPUT CLAMPS
* Each holds its net at the value that the reset logic drives, so no clamp fights a cell while the rail decays.
XMclamp_run run clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: holds against leakage only
XMclamp_inj inj_on clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMclamp_sample sample_clk clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMclamp_rnd rnd clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMclamp_osc osc_clk clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
XMclamp_div div_clk clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* WIRE LOADS
Ccw_en_b en_b vss 2f $ inverter to the header gate along the row, about 15 um
Ccw_clamp clamp vss 4f $ to six clamps beside their cells, about 40 um
Ccw_reset_b reset_b vss 6f $ to the reset pins of every headed flop, about 60 um
Ccw_inj_onb inj_onb vss 1f $ to the switch, about 8 um

.ends trng_header
