centrelock start-up from enable

* The top level from its schematic; its blocks come from the netlist that signoff hands the deck, the core
* as extracted from its layout.
.include ../spice/shil_trng.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SOLVER
* At ss, -20 C the sleeping domain behind the header is held by leakage alone, and the operating point
* fails without a shunt on every node. 1 TOhm adds about 1 pA a node.
.option rshunt=1e12

* SUPPLIES
* The bench drivers have their own supply, so that vdd carries the macro alone.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* INPUTS
Ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
Ren en_src en 1k
Vsw sw_src 0 0
Xsw_drv sw_clk sw_src vdrv 0 sg13g2_buf_2
Vlow low_src 0 0
Rcal low_src cal 1k
Rtrim0 low_src trim0 1k
Rtrim1 low_src trim1 1k
Rtrim2 low_src trim2 1k
Rtrim3 low_src trim3 1k

* MACRO AND LOADS
Xtop vdd 0 en sw_clk cal trim0 trim1 trim2 trim3 rnd osc_clk div_clk shil_trng
Xload_rnd load_rnd rnd vdrv 0 sg13g2_buf_1
Xload_osc load_osc osc_clk vdrv 0 sg13g2_buf_1
Xload_div load_div div_clk vdrv 0 sg13g2_buf_1

.control
save v(vdd) v(xtop.vbn) v(xtop.vbp) v(xtop.ext_clk)
tran 10p 150n

* BIAS WITHIN 2%
* The rings kick the bias lines at every edge, so the test is on the mean over one ring5 period
* (two ring3 periods), taken at every nanosecond, against the mean over the last 20 ns.
meas tran supply avg v(vdd) from=130n to=150n
let half = supply / 2
meas tran final_period trig v(xtop.ext_clk) val=$&half rise=1 td=140n targ v(xtop.ext_clk) val=$&half rise=2 td=140n
let window = 2 * final_period
meas tran vbn_final avg v(xtop.vbn) from=130n to=150n
meas tran vbp_final avg v(xtop.vbp) from=130n to=150n
let vsg_final = supply - vbp_final
let bias_ns = 0
let start = 1n
while start + window lt 150n
  let stop = start + window
  meas tran vbn_mean avg v(xtop.vbn) from=$&start to=$&stop
  meas tran vbp_mean avg v(xtop.vbp) from=$&start to=$&stop
  if abs(vbn_mean - vbn_final) gt 0.02 * vbn_final
    let bias_ns = stop * 1e9 - 1
  end
  if abs(supply - vbp_mean - vsg_final) gt 0.02 * vsg_final
    let bias_ns = stop * 1e9 - 1
  end
  let start = start + 1n
end

* RING3 PERIOD WITHIN 1%
* The period is taken at every nanosecond, and ring3 has settled after the last one that is off by more than 1%.
let ring3_ns = 0
let start = 1n
let count = 0
while count < 139
  meas tran period trig v(xtop.ext_clk) val=$&half rise=1 td=$&start targ v(xtop.ext_clk) val=$&half rise=2 td=$&start
  if abs(period - final_period) gt 0.01 * final_period
    let ring3_ns = (start + period) * 1e9 - 1
  end
  let start = start + 1n
  let count = count + 1
end

let f_ext_mhz = 1e-6 / final_period
let start_ns = bias_ns
if ring3_ns gt start_ns
  let start_ns = ring3_ns
end
print bias_ns ring3_ns f_ext_mhz start_ns
.endc

.end
