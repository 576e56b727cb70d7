shil_trng sleep header: rail drop with the divider clocked at 800 MHz during a closure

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
* The shunt lets the operating point converge at ss, -20 C, where the collapsed switched rail leaves the
* kit cells with no conductance worth the name. It adds about 1 pA a node.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES
* Bench drivers and loads have their own supply, so i(vdd) is the macro alone.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* INPUTS
Ven en_src 0 pwl(0 0 50p {vdd})
Ren en_src en 1k
Vcal cal_src 0 0
Rcal cal_src cal 1k
Vsw sw_src 0 pwl(0 0 60n 0 60.05n {vdd} 160n {vdd} 160.05n 0)
Xsw_drv sw_clk sw_src vdrv 0 sg13g2_buf_2
Vtrim0 trim0_src 0 {vdd}
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 0
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 0
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 0
Rtrim3 trim3_src trim3 1k

* DIVIDER CLOCK
* The ring3 clock is overdriven at 800 MHz, the rate that the new rings are expected to reach, so the
* kit cells draw their highest current at this corner. i(vdd) then includes the fight with ring3's driver.
Vext_clk xtop.ext_clk 0 pulse(0 {vdd} 10n 20p 20p 605p 1.25n)

* MACRO AND LOADS
Xtop vdd 0 en sw_clk cal trim0 trim1 trim2 trim3 rnd osc_clk div_clk shil_trng
Xload_rnd load_rnd rnd vdrv 0 sg13g2_buf_1
Xload_osc load_osc osc_clk vdrv 0 sg13g2_buf_1
Xload_div load_div div_clk vdrv 0 sg13g2_buf_1

.control
save v(vdd) v(xtop.vdd_switched) v(xtop.ready) v(xtop.run) @n.xtop.xheader.xmheader.nsg13_lv_pmos[ids]
tran 10p 165n

meas tran ready_ns when v(xtop.ready)=0.6 rise=1
meas tran run_ns when v(xtop.run)=0.6 rise=1
let drop = v(vdd) - v(xtop.vdd_switched)
meas tran drop_avg avg drop from=70n to=160n
meas tran drop_max max drop from=70n to=160n
meas tran iheader avg @n.xtop.xheader.xmheader.nsg13_lv_pmos[ids] from=70n to=160n

let drop_avg_mv = drop_avg * 1e3
let drop_max_mv = drop_max * 1e3
let header_ua = iheader * 1e6
print ready_ns run_ns drop_avg_mv drop_max_mv header_ua
.endc

.end
