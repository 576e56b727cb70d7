trng rings bench: free-running ring5 and ring3, then one locked closure

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/trng_stage.spice
.include ../../spice/trng_bias.spice
.include ../../spice/trng_ring5.spice
.include ../../spice/trng_ring3.spice
.include ../../spice/trng_syncinv.spice
.include ../../spice/trng_tgate.spice
.include ../../spice/trng_core.spice
.option method=gear reltol=1e-4

* SUPPLIES
* The core has a supply of its own, so that its current is measured alone.
Vcore vdd_core 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* CONTROLS
* ring5 runs free with the injection open from 40 ns, stops at 120 ns, and restarts at 130 ns
* with the injection closed. The trim code is 4.
Ven en_source 0 PWL(0 0 5n 0 5.05n {vdd})
Ren en_source en 1k
Vrun run_source 0 PWL(0 0 40n 0 40.05n {vdd} 120n {vdd} 120.05n 0 130n 0 130.05n {vdd})
Rrun run_source run 1k
Von on_source 0 PWL(0 0 130n 0 130.05n {vdd})
Ron on_source inj_on 1k
Voff off_source 0 PWL(0 {vdd} 130n {vdd} 130.05n 0)
Roff off_source inj_onb 1k
Vtrim_on trim_on 0 {vdd}
Rtrim0 trim_on trim0 1k
Rtrim1 trim_on trim1 1k
Rtrim2 trim_on trim2 1k
Rtrim3 trim_on trim3 1k

Xbias vdd_bias 0 en vbn vbp vdd_bias_core trng_bias
Xcore vdd_core 0 vbn vbp en run inj_on inj_onb trim0 trim1 trim2 trim3 outp outn clk trng_core

* LOADS
* The sampler's input pair and the toggle flop.
XMload_p drain_p outp tail 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMload_n drain_n outn tail 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Vdrain_p drain_p 0 {vdd}
Vdrain_n drain_n 0 {vdd}
Vtail tail 0 0.3
Xdivider div div_b clk div_b en vdd_logic 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(outp) v(clk) i(vcore)
tran 10p 240n 0 10p

* FREE-RUNNING
meas tran osc_span trig v(outp) val=0.6 rise=1 td=60n targ v(outp) val=0.6 rise=13 td=60n
meas tran ext_span trig v(clk) val=0.6 rise=1 td=60n targ v(clk) val=0.6 rise=25 td=60n
meas tran icore avg i(vcore) from=60n to=100n

* LOCKED
meas tran osc_locked_span trig v(outp) val=0.6 rise=1 td=190n targ v(outp) val=0.6 rise=11 td=190n
meas tran ext_locked_span trig v(clk) val=0.6 rise=1 td=190n targ v(clk) val=0.6 rise=21 td=190n

let f_osc_mhz = 12 / osc_span / 1e6
let f_ext_mhz = 24 / ext_span / 1e6
let x_pct = 100 * (f_osc_mhz - f_ext_mhz / 2) / f_osc_mhz
let core_power_uw = -icore * 1.2 * 1e6
let lock_error_pct = 100 * (10 / osc_locked_span - 10 / ext_locked_span) / (10 / osc_locked_span)
print f_osc_mhz f_ext_mhz x_pct core_power_uw lock_error_pct
.endc

.end
