.subckt trng_control vdd vss reset_b closure cal_en ext_clk run inj_on div div_b

* INJECTION AND RUN
Xinj_gate inj_on cal_en closure vdd vss sg13g2_nor2b_1
Xstop1 stop1 stop1_b div closure reset_b vdd vss sg13g2_dfrbp_1
Xstop2 stop2 stop2_b div stop1 reset_b vdd vss sg13g2_dfrbp_1
Xrun_gate run closure cal_en stop2 vdd vss sg13g2_or3_1

* DIVIDER
Xdivider div div_b ext_clk div_b reset_b vdd vss sg13g2_dfrbp_1

* WIRE LOADS
Ccw_run run vss 3f $ or3 to the five run gates of ring5, about 20 um
Ccw_div div vss 4f $ divider to the stop flops, clock gate, retime flop, count gate and output gate, about 30 um
Ccw_closure closure vss 2f $ to the injection gate, the first stop flop and the run gate, about 15 um

.ends trng_control
