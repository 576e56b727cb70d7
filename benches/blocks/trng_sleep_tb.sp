shil_trng sleep current with sw_clk running, entered during a closure, split by block

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/trng_bias.spice
.include ../../spice/trng_stage.spice
.include ../../spice/trng_ring5.spice
.include ../../spice/trng_ring3.spice
.include ../../spice/trng_syncinv.spice
.include ../../spice/trng_tgate.spice
.include ../../spice/trng_sampler.spice
.include ../../spice/trng_core.spice
.include ../../spice/trng_header.spice
.include ../../spice/trng_ready.spice
.include ../../spice/trng_control.spice
.include ../../spice/shil_trng.spice
.option method=gear reltol=1e-4

* SUPPLIES
* Bench drivers and loads have their own supply, so i(vdd) is the macro alone.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* INPUTS
Ven en_src 0 pwl(0 0 50p {vdd} 150n {vdd} 150.05n 0)
Ren en_src en 1k
Vcal cal_src 0 0
Rcal cal_src cal 1k
Vsw sw_src 0 pwl(0 0 100n 0 100.05n {vdd} 200n {vdd} 200.05n 0 300n 0 300.05n {vdd} 400n {vdd} 400.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0 700n 0 700.05n {vdd} 800n {vdd} 800.05n 0 900n 0 900.05n {vdd} 1000n {vdd} 1000.05n 0 1100n 0 1100.05n {vdd} 1200n {vdd} 1200.05n 0 1300n 0 1300.05n {vdd} 1400n {vdd} 1400.05n 0 1500n 0 1500.05n {vdd} 1600n {vdd} 1600.05n 0 1700n 0 1700.05n {vdd} 1800n {vdd} 1800.05n 0 1900n 0 1900.05n {vdd} 2000n {vdd} 2000.05n 0 2100n 0 2100.05n {vdd} 2200n {vdd} 2200.05n 0)
Xsw_drv sw_clk sw_src vdrv 0 sg13g2_buf_2
Vtrim0 trim0_src 0 {vdd}
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 0
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 0
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 0
Rtrim3 trim3_src trim3 1k

* MACRO AND LOADS
Xtop vdd 0 en sw_clk cal trim0 trim1 trim2 trim3 rnd osc_clk div_clk shil_trng
Xload_rnd load_rnd rnd vdrv 0 sg13g2_buf_1
Xload_osc load_osc osc_clk vdrv 0 sg13g2_buf_1
Xload_div load_div div_clk vdrv 0 sg13g2_buf_1

* SPLIT BY BLOCK
* Copies of the analog blocks, each on its own supply with its inputs at their sleep levels. What the macro
* draws beyond their sum is the header block and, through the header, the kit cells.
Vbias_copy vdd_bias 0 {vdd}
Vcore_copy vdd_core 0 {vdd}
Vsampler_copy vdd_sampler 0 {vdd}
Xbias_copy vdd_bias 0 0 vbn_copy vbp_copy vdd_core_copy trng_bias
Xcore_copy vdd_core 0 vbn_copy vbp_copy 0 0 0 vdd_core trim0 trim1 trim2 trim3 outp_copy outn_copy ext_copy trng_core
Xsampler_copy vdd_sampler 0 0 outp_copy outn_copy decision_copy decision_b_copy trng_sampler
* The copy's SR latch is set, because the operating point can leave it at mid-supply, drawing about 28 uA.
.ic v(decision_copy)=0 v(decision_b_copy)={vdd}

.control
save i(vdd) i(vbias_copy) i(vcore_copy) i(vsampler_copy) v(xtop.vdd_switched) @n.xtop.xheader.xmheader.nsg13_lv_pmos[ids]
* Nothing but the first gates' inputs moves in sleep, so a coarse step is enough there.
tran 100p 2.15u

meas tran idd avg i(vdd) from=1.15u to=2.15u
meas tran ibias avg i(vbias_copy) from=1.15u to=2.15u
meas tran icore avg i(vcore_copy) from=1.15u to=2.15u
meas tran isampler avg i(vsampler_copy) from=1.15u to=2.15u
meas tran iheader_off avg @n.xtop.xheader.xmheader.nsg13_lv_pmos[ids] from=1.15u to=2.15u
meas tran rail_start find v(xtop.vdd_switched) at=1.15u
meas tran rail_end find v(xtop.vdd_switched) at=2.15u

let sleep_na = -idd * 1e9
let bias_na = -ibias * 1e9
let core_na = -icore * 1e9
let sampler_na = -isampler * 1e9
let header_off_na = iheader_off * 1e9
let header_block_na = sleep_na - bias_na - core_na - sampler_na
let always_on_na = header_block_na - header_off_na
print sleep_na bias_na core_na sampler_na header_block_na header_off_na always_on_na rail_start rail_end
.endc

.end
