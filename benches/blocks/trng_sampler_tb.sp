trng_sampler bench: decisions, clk-to-q, power and sleep leakage

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/trng_sampler.spice

.param vdd=1.2
.param active=1
.option method=gear reltol=1e-4

* SUPPLIES
* The sampler has its own source so that power and leakage are its alone.
Vsampler vdd_sampler 0 {vdd}
Vdrivers vdd_drivers 0 {vdd}

* CLOCK THROUGH THE KIT CLOCK GATE
* In the sleep run (active=0) the clock source and the gate are low from the start.
Vclock clock_source 0 PULSE(0 {vdd*active} 2.5n 50p 50p 1.2n 2.5n)
Vgate gate 0 {vdd*active}
Xclock_gate clk clock_source gate vdd_drivers 0 sg13g2_lgcp_1

* INPUTS THROUGH TAP INVERTERS
* Each clk period holds two input edges, as the 400 MHz ring does, and each decision is preceded by an edge
* to its level 625, 300 or 100 ps ahead of clk. A lead of 1100 ps puts the next edge 150 ps after the clk edge.
* The sleep run delays both patterns past its end, so the inputs stay at their rails.
Vsource_p source_p 0 PWL(
+ 0p {vdd} 1940p {vdd} 1990p 0 3190p 0 3240p {vdd} 4190p {vdd} 4240p 0 4440p 0 4490p {vdd}
+ 5690p {vdd} 5740p 0 7215p 0 7265p {vdd} 7465p {vdd} 7515p 0 8715p 0 8765p {vdd}
+ 9715p {vdd} 9765p 0 9965p 0 10015p {vdd} 11215p {vdd} 11265p 0 11940p 0 11990p {vdd}
+ 13190p {vdd} 13240p 0 13715p 0 13765p {vdd} 13965p {vdd} 14015p 0 15215p 0 15265p {vdd}
+ 16215p {vdd} 16265p 0 16465p 0 16515p {vdd} 17715p {vdd} 17765p 0 19190p 0 19240p {vdd}
+ 19440p {vdd} 19490p 0 20690p 0 20740p {vdd} 22465p {vdd} 22515p 0 23715p 0 23765p {vdd}
+ 24715p {vdd} 24765p 0 24965p 0 25015p {vdd} 26215p {vdd} 26265p 0 27015p 0 27065p {vdd}
+ 27265p {vdd} 27315p 0 28515p 0 28565p {vdd} 29515p {vdd} 29565p 0 29765p 0 29815p {vdd}
+ 31015p {vdd} 31065p 0 32465p 0 32515p {vdd} 33715p {vdd} 33765p 0 34715p 0 34765p {vdd}
+ 34965p {vdd} 35015p 0 36215p 0 36265p {vdd} 36690p {vdd} 36740p 0 36940p 0 36990p {vdd}
+ 38190p {vdd} 38240p 0 38715p 0 38765p {vdd} 38965p {vdd} 39015p 0 40215p 0 40265p {vdd} ) td={(1-active)*1u}
Vsource_n source_n 0 PWL(
+ 0p 0 1940p 0 1990p {vdd} 3190p {vdd} 3240p 0 4190p 0 4240p {vdd} 4440p {vdd} 4490p 0
+ 5690p 0 5740p {vdd} 7215p {vdd} 7265p 0 7465p 0 7515p {vdd} 8715p {vdd} 8765p 0 9715p 0
+ 9765p {vdd} 9965p {vdd} 10015p 0 11215p 0 11265p {vdd} 11940p {vdd} 11990p 0 13190p 0
+ 13240p {vdd} 13715p {vdd} 13765p 0 13965p 0 14015p {vdd} 15215p {vdd} 15265p 0 16215p 0
+ 16265p {vdd} 16465p {vdd} 16515p 0 17715p 0 17765p {vdd} 19190p {vdd} 19240p 0 19440p 0
+ 19490p {vdd} 20690p {vdd} 20740p 0 22465p 0 22515p {vdd} 23715p {vdd} 23765p 0 24715p 0
+ 24765p {vdd} 24965p {vdd} 25015p 0 26215p 0 26265p {vdd} 27015p {vdd} 27065p 0 27265p 0
+ 27315p {vdd} 28515p {vdd} 28565p 0 29515p 0 29565p {vdd} 29765p {vdd} 29815p 0 31015p 0
+ 31065p {vdd} 32465p {vdd} 32515p 0 33715p 0 33765p {vdd} 34715p {vdd} 34765p 0 34965p 0
+ 35015p {vdd} 36215p {vdd} 36265p 0 36690p 0 36740p {vdd} 36940p {vdd} 36990p 0 38190p 0
+ 38240p {vdd} 38715p {vdd} 38765p 0 38965p 0 39015p {vdd} 40215p {vdd} 40265p 0 ) td={(1-active)*1u}
Xtap_p inp source_p vdd_drivers 0 sg13g2_inv_1
Xtap_n inn source_n vdd_drivers 0 sg13g2_inv_1

* DEVICE UNDER TEST
* The operating point otherwise lands on the metastable point of the SR latch, with q and qb both at mid-supply.
Xsampler vdd_sampler 0 clk inp inn q qb trng_sampler
.ic v(q)=0 v(qb)={vdd}

* LOADS
Xretime_clock clk_retime clk vdd_drivers 0 sg13g2_inv_1
Xretime rnd rnd_n clk_retime q vdd_drivers vdd_drivers 0 sg13g2_dfrbp_1
Xqb_load qb_buffered qb vdd_drivers 0 sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(q) v(qb) v(vdd_sampler) i(Vsampler)
tran 5p 43n 0 5p

* DECISIONS
let half = v(vdd_sampler)[0] / 2
compose bits values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1
compose leads values 625 625 100 100 625 1100 1100 625 100 100 300 300 100 100 625 1100
let count = length(bits)
let k = 0
let wrong = 0
let resolve_worst = 0
let overlap_worst = 0
let lead_least = 1
while k < count
  let edge = k + 1
  let tclk = 1
  meas tran tclk when v(clk)=$&half rise=$&edge
  let sample = tclk + 2.3n
  let qlevel = 0
  let qblevel = 0
  meas tran qlevel find v(q) at=$&sample
  meas tran qblevel find v(qb) at=$&sample
  if (qlevel gt half) ne bits[k]
    let wrong = wrong + 1
  else
    if (qblevel lt half) ne bits[k]
      let wrong = wrong + 1
    end
  end

  * SR latch edges only where the decision changes
  if k gt 0
    if bits[k] ne bits[k - 1]
      let tq = 1
      let tqb = 1
      meas tran tq when v(q)=$&half cross=1 td=$&tclk
      meas tran tqb when v(qb)=$&half cross=1 td=$&tclk
      let later = tq
      if tqb gt tq
        let later = tqb
      end
      if later - tclk gt resolve_worst
        let resolve_worst = later - tclk
      end
      if abs(tq - tqb) gt overlap_worst
        let overlap_worst = abs(tq - tqb)
      end
    end
  end

  * input crossing before the 100 ps cases
  if leads[k] eq 100
    let search = tclk - 200p
    let tin = 0
    meas tran tin when v(inp)=v(inn) cross=1 td=$&search
    if tclk - tin lt lead_least
      let lead_least = tclk - tin
    end
  end
  let k = k + 1
end

* POWER OVER 16 CLOCK PERIODS
meas tran supply avg v(vdd_sampler) from=2n to=42n
meas tran current_active avg i(Vsampler) from=2n to=42n

let t_resolve_ps = resolve_worst * 1e12
let overlap_ps = overlap_worst * 1e12
let edge_lead_ps = lead_least * 1e12
let wrong_decisions = wrong
let power_uw = -current_active * supply * 1e6
print t_resolve_ps overlap_ps edge_lead_ps wrong_decisions power_uw

* SLEEP, CLK LOW AND INPUTS STATIC
* The run starts from the sleep operating point: after a stop the tail node creeps up through the input device for
* hundreds of ns, and an average taken early would read that charging current as leakage.
alterparam active=0
reset
save i(Vsampler)
tran 5p 20n 0 5p
meas tran current_sleep avg i(Vsampler) from=5n to=20n
let leak_na = -current_sleep * 1e9
print leak_na
.endc

.end
