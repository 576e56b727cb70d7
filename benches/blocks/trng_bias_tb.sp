trng_bias bench: unit currents, settling after en, power, sleep current

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.include ../../spice/trng_bias.spice
.option method=gear reltol=1e-4

* SUPPLIES
* The bias has a supply of its own, so that its current is measured alone.
Vbias vdd_bias 0 {vdd}
Vload vdd_load 0 {vdd}
Vmid mid 0 {vdd/2}

* ENABLE
Ven en_source 0 PWL(0 0 5n 0 5.05n {vdd} 200n {vdd} 200.05n 0)
Ren en_source en 1k

Xbias vdd_bias 0 en vbn vbp vdd_core trng_bias

* STARVE LOADS
* The starve gates of both rings and the sync inverter: 13 NMOS units (w=1u l=2u) and
* 18 PMOS units (w=1u l=1u), drains held at mid-supply. One of each has its own meter.
* m= is safe here: no mismatch run uses this bench.
XMn_load mid vbn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=12
XMn_unit mid_n vbn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vmeter_n mid mid_n 0
XMp_load mid vbp vdd_load vdd_load sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=17
XMp_unit mid_p vbp vdd_load vdd_load sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vmeter_p mid_p mid 0

* bias rails to both rings and the sync inverter, about 150 um each
Cwire_vbn vbn 0 20f
Cwire_vbp vbp 0 20f

.control
set num_threads=1
save v(vbn) v(vbp) v(vdd_bias) i(vbias) i(vmeter_n) i(vmeter_p)
tran 10p 2.2u 0 50p

* FINAL VALUES
meas tran vbn_v avg v(vbn) from=180n to=200n
meas tran vbp_v avg v(vbp) from=180n to=200n
meas tran vdd_v avg v(vdd_bias) from=180n to=200n
meas tran in_final avg i(vmeter_n) from=180n to=200n
meas tran ip_final avg i(vmeter_p) from=180n to=200n
meas tran ibias avg i(vbias) from=180n to=200n

* SETTLING
* vbp is judged as its source-gate voltage, which sets the PMOS current.
let vsg_final = vdd_v - vbp_v
let error_n = abs(v(vbn) - vbn_v) / vbn_v
let error_p = abs(v(vdd_bias) - v(vbp) - vsg_final) / vsg_final
meas tran settle_n when error_n=0.02 cross=last from=5n to=199n
meas tran settle_p when error_p=0.02 cross=last from=5n to=199n

* SLEEP
meas tran isleep avg i(vbias) from=1.2u to=2.2u

let iunit_n_ua = in_final * 1e6
let iunit_p_ua = ip_final * 1e6
let settle_ns = (max(settle_n, settle_p) - 5e-9) * 1e9
let power_uw = -ibias * vdd_v * 1e6
let sleep_na = -isleep * 1e9
let vbn_mv = vbn_v * 1e3
let vbp_mv = vbp_v * 1e3
print iunit_n_ua iunit_p_ua settle_ns power_uw sleep_na vbn_mv vbp_mv
.endc

.end
