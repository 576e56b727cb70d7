shil_trng function: closures at 100, 300 and 500 ns after en, bits and active power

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
Vsw sw_src 0 pwl(0 0 100n 0 100.05n {vdd} 200n {vdd} 200.05n 0 300n 0 300.05n {vdd} 400n {vdd} 400.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0)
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

.control
save v(rnd) v(xtop.ready) v(xtop.outp) v(xtop.div) v(xtop.sample_clk) v(xtop.vdd_switched) i(vdd)
tran 10p 605n

meas tran ready_ns when v(xtop.ready)=0.6 rise=1
meas tran bit1 find v(rnd) at=201n
meas tran bit2 find v(rnd) at=401n
meas tran bit3 find v(rnd) at=601n
meas tran idd avg i(vdd) from=300n to=500n
meas tran rail avg v(xtop.vdd_switched) from=300n to=500n

let ready_after_en_ns = ready_ns * 1e9
let active_uw = -idd * 1.2 * 1e6
let drop_avg_mv = (1.2 - rail) * 1e3
print ready_after_en_ns bit1 bit2 bit3 active_uw drop_avg_mv
set wr_singlescale
set wr_vecnames
wrdata shil_trng_tb.txt v(rnd) v(xtop.outp) v(xtop.div) v(xtop.sample_clk)
.endc

.end
