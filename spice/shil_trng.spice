.subckt shil_trng vdd vss en sw_clk cal trim0 trim1 trim2 trim3 rnd osc_clk div_clk

* ANALOG
Xbias vdd vss en vbn vbp trng_bias
Xcore vdd vss vbn vbp en run inj_on inj_onb trim0 trim1 trim2 trim3 outp outn ext_clk trng_core
Xsampler vdd vss sample_clk outp outn decision decision_b trng_sampler

* INPUT GATING
* sw_clk and cal meet en in the first gate, so nothing behind them switches in sleep.
Xsw_gate sw_en sw_clk en vdd vss sg13g2_and2_1
Xcal_gate cal_en cal en vdd vss sg13g2_and2_1

* INJECTION AND RUN CONTROL
Xinj_gate inj_on cal_en sw_en vdd vss sg13g2_nor2b_1
Xinj_inv inj_onb inj_on vdd vss sg13g2_inv_1
Xstop1 stop1 stop1_b div sw_en en vdd vss sg13g2_dfrbp_1
Xstop2 stop2 stop2_b div stop1 en vdd vss sg13g2_dfrbp_1
Xrun_gate run sw_en cal_en stop2 vdd vss sg13g2_or3_1

* DIVIDER
Xdivider div div_b ext_clk div_b en vdd vss sg13g2_dfrbp_1

* SAMPLER CLOCK AND RETIMING
* The gate is latched while div is low, so the sampler takes no edge after sw_clk falls and ring5,
* held two div cycles longer by stop2, is never sampled while it stops.
Xclock_gate sample_clk div inj_on vdd vss sg13g2_lgcp_1
Xretime bit bit_b div_b decision en vdd vss sg13g2_dfrbp_1

* OUTPUTS
Xrnd_buf rnd bit vdd vss sg13g2_buf_1
Xosc_gate osc_clk outn cal_en vdd vss sg13g2_and2_1
Xdiv_gate div_clk div cal_en vdd vss sg13g2_and2_1

* WIRE LOADS
Ccw_run run vss 3f $ or3 to the five run gates of ring5, about 20 um
Ccw_div div vss 4f $ divider to the stop flops, clock gate, retime flop and output gate, about 30 um
Ccw_sample_clk sample_clk vss 2f $ clock gate to the sampler, about 12 um
Ccw_decision decision vss 1f $ sampler to the retime flop

.ends shil_trng
