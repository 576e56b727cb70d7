.subckt shil_trng vdd vss en sw_clk cal trim0 trim1 trim2 trim3 rnd osc_clk div_clk

* ANALOG
* The core runs from the rail that the bias block heads.
Xbias vdd vss en vbn vbp vdd_core trng_bias
Xcore vdd_core vss vbn vbp en run inj_on inj_onb trim0 trim1 trim2 trim3 outp outn ext_clk trng_core
Xsampler vdd vss sample_clk outp outn decision decision_b trng_sampler

* SLEEP HEADER AND CLAMPS
* Every kit cell below runs from vdd_switched. The header block drives inj_onb and clamps the other nets that
* leave the switched domain.
Xheader vdd vss en vdd_switched reset_b run inj_on inj_onb sample_clk rnd osc_clk div_clk trng_header

* INPUT GATING
* sw_clk and cal meet en in the first gate, so nothing behind them switches in sleep.
Xsw_gate sw_en sw_clk en vdd_switched vss sg13g2_and2_1
Xcal_gate cal_en cal en vdd_switched vss sg13g2_and2_1

* READINESS
Xready vdd_switched vss reset_b div sw_en ready go trng_ready
Xclose_gate closure sw_en go vdd_switched vss sg13g2_and2_1

* INJECTION, RUN AND DIVIDER
Xcontrol vdd_switched vss reset_b closure cal_en ext_clk run inj_on div div_b trng_control

* SAMPLER CLOCK AND RETIMING
* The gate is latched while div is low, so the sampler takes no edge after sw_clk falls and ring5,
* held two div cycles longer by stop2, is never sampled while it stops.
Xclock_gate sample_clk div inj_on vdd_switched vss sg13g2_lgcp_1
Xretime bit bit_b div_b decision reset_b vdd_switched vss sg13g2_dfrbp_1

* OUTPUTS
Xrnd_buf rnd bit vdd_switched vss sg13g2_buf_1
Xosc_gate osc_clk outn cal_en vdd_switched vss sg13g2_and2_1
Xdiv_gate div_clk div cal_en vdd_switched vss sg13g2_and2_1

* WIRE LOADS
Ccw_sample_clk sample_clk vss 2f $ clock gate to the sampler, about 12 um
Ccw_decision decision vss 1f $ sampler to the retime flop

.ends shil_trng
