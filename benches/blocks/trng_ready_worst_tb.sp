shil_trng wake from the worst count state: closure 30 ns after en blocked, the next one runs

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
Vsw sw_src 0 pwl(0 0 30n 0 30.05n {vdd} 130n {vdd} 130.05n 0 230n 0 230.05n {vdd} 330n {vdd} 330.05n 0)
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

* WORST COUNT STATE
* The rail is still up and every count flop and the closure flop hold a one when en rises 50 ps after
* the start, as after a short dip of en. Only the reset pulse that the supply sense makes can clear them.
.ic v(xtop.vdd_switched)={vdd}
.ic v(xtop.xready.xcount1.net5)={vdd} v(xtop.xready.xcount1.net1)=0 v(xtop.xready.xcount1.net2)=0 v(xtop.xready.xcount1.net4)={vdd} v(xtop.xready.xcount1.net6)=0
.ic v(xtop.xready.xcount2.net5)={vdd} v(xtop.xready.xcount2.net1)=0 v(xtop.xready.xcount2.net2)=0 v(xtop.xready.xcount2.net4)={vdd} v(xtop.xready.xcount2.net6)=0
.ic v(xtop.xready.xcount3.net5)={vdd} v(xtop.xready.xcount3.net1)=0 v(xtop.xready.xcount3.net2)=0 v(xtop.xready.xcount3.net4)={vdd} v(xtop.xready.xcount3.net6)=0
.ic v(xtop.xready.xcount4.net5)={vdd} v(xtop.xready.xcount4.net1)=0 v(xtop.xready.xcount4.net2)=0 v(xtop.xready.xcount4.net4)={vdd} v(xtop.xready.xcount4.net6)=0
.ic v(xtop.xready.xcount5.net5)={vdd} v(xtop.xready.xcount5.net1)=0 v(xtop.xready.xcount5.net2)=0 v(xtop.xready.xcount5.net4)={vdd} v(xtop.xready.xcount5.net6)=0
.ic v(xtop.xready.xcount6.net5)={vdd} v(xtop.xready.xcount6.net1)=0 v(xtop.xready.xcount6.net2)=0 v(xtop.xready.xcount6.net4)={vdd} v(xtop.xready.xcount6.net6)=0
.ic v(xtop.xready.xcount7.net5)={vdd} v(xtop.xready.xcount7.net1)=0 v(xtop.xready.xcount7.net2)=0 v(xtop.xready.xcount7.net4)={vdd} v(xtop.xready.xcount7.net6)=0
.ic v(xtop.xready.xcount8.net5)={vdd} v(xtop.xready.xcount8.net1)=0 v(xtop.xready.xcount8.net2)=0 v(xtop.xready.xcount8.net4)={vdd} v(xtop.xready.xcount8.net6)=0
.ic v(xtop.xready.xgo.net5)={vdd} v(xtop.xready.xgo.net1)=0 v(xtop.xready.xgo.net2)=0 v(xtop.xready.xgo.net4)={vdd} v(xtop.xready.xgo.net6)=0

.control
save v(vdd) v(rnd) v(xtop.reset_b) v(xtop.ready) v(xtop.run) v(xtop.inj_on) v(xtop.vdd_switched) v(xtop.outp) v(xtop.div) v(xtop.sample_clk) v(xtop.ext_clk) i(vdd)
tran 10p 335n

* RESET AND READINESS
meas tran reset_ns when v(xtop.reset_b)=0.6 rise=1
meas tran ring3_ns when v(xtop.ext_clk)=0.6 rise=1
meas tran ready_ns when v(xtop.ready)=0.6 rise=1

* FIRST CLOSURE BLOCKED
meas tran run_early max v(xtop.run) from=30n to=131n
meas tran inj_early max v(xtop.inj_on) from=30n to=131n
meas tran sample_early max v(xtop.sample_clk) from=30n to=131n

* SECOND CLOSURE RUNS
meas tran run_late when v(xtop.run)=0.6 rise=1 from=229n
meas tran inj_late max v(xtop.inj_on) from=230n to=330n
meas tran bit_late find v(rnd) at=331n

* HEADER DROP WHILE RUNNING
let drop = v(vdd) - v(xtop.vdd_switched)
meas tran drop_avg avg drop from=240n to=330n
meas tran drop_max max drop from=240n to=330n
meas tran idd_avg avg i(vdd) from=240n to=330n

let ready_after_en_ns = ready_ns * 1e9
let reset_after_en_ns = reset_ns * 1e9
let ring3_start_ns = ring3_ns * 1e9
let drop_avg_mv = drop_avg * 1e3
let drop_max_mv = drop_max * 1e3
print reset_after_en_ns ring3_start_ns ready_after_en_ns run_early inj_early sample_early run_late inj_late bit_late drop_avg_mv drop_max_mv idd_avg
set wr_singlescale
set wr_vecnames
wrdata trng_ready_worst_tb.txt v(rnd) v(xtop.ready) v(xtop.run) v(xtop.outp) v(xtop.div) v(xtop.sample_clk) v(xtop.vdd_switched)
.endc

.end
