# centrelock

A true random number hard macro for the secure element of a wearable patch chip, on IHP SG13G2
with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It draws one raw bit per period of a
5 MHz switch clock from second-order sub-harmonic injection locking. A five-stage current-starved
ring (`ring5`) is restarted at each rising edge of `sw_clk` and locked by a three-stage ring at
twice its frequency (`ring3`) into one of two phases half a period apart. A StrongARM sampler
clocked by `ring3` divided by two reads which phase won. Both rings are built from one stage
cell, a ramp node charged by identical starve units over a MIM capacitor and a restoring
inverter, so their ratio follows the unit count over process, supply and temperature. Ring5
runs at 179 MHz at tt with the wire loads of the drawn core (not the 400 MHz first planned, see
the design notes).

```
          en ──► bias ──vbn/vbp──┬───────────────┬────────────────┐
                                 ▼               ▼                ▼
   en ───────────────────────► ring3 ──out──► sync inverter ──► TG ──► ring5 ◄── run
                                 │            (base + trim0..3)    ▲      │
                                 │                            inj_on      ├──► StrongARM ─► SR ─► retime ─► rnd
                                 └─clk─► toggle flop ─ div ───────────────┴──────▲ (gated)          ▲ (other edge)
                                                      │
   sw_clk, cal ──► AND with en ──► readiness count ──► control: run, inj_on, sampler gate
                                                          osc_clk, div_clk (cal only) ──► counter

   Every kit cell sits behind a PMOS header that en switches (vdd_switched).
```

The schematic is complete on transistors. The core (both rings, the sync inverter and the
injection switch) is drawn by `layout/trng_core.py` (`make gds`) and judged extracted by
`signoff/trng_core.toml`; the schematic's wire capacitors are taken from that extraction. The
real-number model and the counter are not built, and what is open is listed in `signoff/pending`.

![The drawn core: ring5 in the left stack, ring3 top right, the sync inverter's sources above the
shield and its trim row over ring5's stage 5](doc/trng_core_layout.png)

The picture is written by `make plot` (`layout/plot.py`) from the drawn core.

## Results

Figures from `signoff run signoff/trng.toml` (schematic view, every analog block as transistors,
estimated wire loads). The run that made each figure is named beside it. A row not met stands in
`signoff/pending`.

The figures come from the CI run, the final `.ci/run` of this first cut: a clean clone of commit
0cf86de with an empty HOME, `signoff run signoff/trng.toml -j 8`. It ended SIGNOFF OPEN. A second
CI run on commit 26384e5 gave the same figures (spec check 1777 s).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `settle_ns` | 60 ns max | 24.5 | not locked | not locked | not locked |
| `wake_ns` | 200 ns max | 129.8 | no valid bit | no valid bit | no valid bit |
| `function` (valid bits) | 3 min | 3 | 0 | 0 | 0 |
| `function_typical` | 3 min | 3 | | | |
| `active_power_uw` | 300 uW max | 171 | | | |
| `startup_ns` | 100 ns max | 28.0 | 41.0 | 72.5 | 28.5 |
| `sleep_current_na` (85 C) | 100 nA max | 27.3 | 3.1 | 3.1 | 186 |
| `ones_of_16` | 6 to 10 | 8 | not locked | not locked | not locked |
| `mismatch_lock` | every sample | 12 of 20 | | | |

The two rings do not track over process yet. Production takes the count at 25 C with the corner's
process and supply. There, x = (f_osc - f_ext/2)/f_osc is -5.7% at tt, +17.2% at ss and -46.6% at
ff, but the lock ranges lie between -11.0% and -2.4%. At ss and ff the count is rejected, and the
benches go on with the code whose range lies nearest, which does not lock. The sampling margin at
tt is 24.5 degrees. The model, counter and layout rows are not built.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V, one domain |
| `en` | in | 1 runs the macro, 0 is sleep |
| `sw_clk` | in | 5 MHz switch clock. High closes the injection and runs `ring5` |
| `cal` | in | count mode: injection held open, `ring5` free-running, `osc_clk` and `div_clk` driven |
| `trim0`..`trim3` | in | thermometer code of the sync inverter legs (0 to 4 legs on) |
| `rnd` | out | raw bit, read on the falling edge of `sw_clk` |
| `osc_clk`, `div_clk` | out | `ring5` and `ring3`/2 for the counter, held low unless `cal` |

A closure is blocked until the macro is ready: the bias and `ring3` run and a count of twelve
divided `ring3` cycles has ended, at most 100 ns after `en` rises at every corner (40 ns at tt,
84 ns at ss, 1.08 V, -20 C). Readiness is taken on the rising edge of `sw_clk`, so a closure
that starts earlier stays blocked for its whole high half and the first bit comes from the next
closure. `rnd` is valid on the falling edge of `sw_clk` after each closure that ran.

## Blocks

| Block | File | Ports |
|---|---|---|
| `trng_bias` | `spice/trng_bias.spice` | `vdd vss en vbn vbp vdd_core` |
| `trng_stage` | `spice/trng_stage.spice` | `vdd vss vbn vbp vbn_add vbp_add run in ramp out tap` |
| `trng_ring5` | `spice/trng_ring5.spice` | `vdd vss vbn vbp run inj outp outn` |
| `trng_ring3` | `spice/trng_ring3.spice` | `vdd vss vbn vbp en out clk` |
| `trng_syncinv` | `spice/trng_syncinv.spice` | `vdd vss vbn vbp in out en0 en1 en2 en3` |
| `trng_tgate` | `spice/trng_tgate.spice` | `vdd vss a b on onb` |
| `trng_sampler` | `spice/trng_sampler.spice` | `vdd vss clk inp inn q qb` |
| `trng_header` | `spice/trng_header.spice` | `vdd vss en vdd_switched reset_b run inj_on inj_onb sample_clk rnd osc_clk div_clk` |
| `trng_ready` | `spice/trng_ready.spice` | `vdd vss reset_b div sw_en ready go` |
| `trng_control` | `spice/trng_control.spice` | `vdd vss reset_b closure cal_en ext_clk run inj_on div div_b` |
| `trng_core` | `spice/trng_core.spice` | `vdd vss vbn vbp en run inj_on inj_onb trim0 trim1 trim2 trim3 outp outn clk` |
| `shil_trng` | `spice/shil_trng.spice` | `vdd vss en sw_clk cal trim0 trim1 trim2 trim3 rnd osc_clk div_clk` |

`trng_control` holds the injection gate, the two stop flops that keep `ring5` running two
divider cycles after `sw_clk` falls, the run gate and the toggle flop, and the benches close the
injection through it as the macro does. A kit clock gate stops the sampler clock and a kit flop
on the other edge of the divider retimes the decision.

## Trim

Production reads the counter in count mode at 25 C and turns the count into the code with
`python3 -m trng.trim --table trng/lock_range.csv --delta D --n-osc N`: the least code whose lock
range holds the count, plus one leg where one remains. A count outside every range is rejected and
the part fails test. `trng/lock_range.csv` is made by `make lock-range` (`tools/lock_range.py`,
typical corner) and committed with its generator named in its first line.

## Using it

The project needs `signoff`, the sign-off command installed on this kind of machine, with ngspice
and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

- `make sim` runs the function bench at the typical corner and prints its figures.
- `make test` draws the core, runs the project's own rule checks on it, the unit tests, then
  `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails on
  SIGNOFF FAIL or ERROR, and on any violation of the own rule checks.
- `make gds` writes `build/gds/trng_core.gds` and the netlist that LVS compares it with.
- `make` builds the gm/ID and stage delay tables (`tools/`) into `build/tables`.
- `make lock-range` characterises the lock range of each code again and rewrites
  `trng/lock_range.csv`.
- `make tracking` gives the free-running offset over process, supply and temperature, and
  `make mismatch` its sigma over 50 fixed-seed samples.
- `make blocks` runs the block benches at tt.

`.ci/run` installs the Python packages that the tests use (numpy, pytest, klayout, gdstk) and
runs `make test`. `python3 -m tools.layout_rules GDS` measures the kit's LU.b and wide-line
spacing rules on a drawn layout.

## CPU time

Wall time of each run of the CI run, on 8 cores with 8 jobs. Each run is one ngspice thread, so this
is also its CPU time.

| Bench | tt | ss_hot | ss_cold | ff_cold | All runs |
|---|---|---|---|---|---|
| `startup` | 57 s | 55 s | 55 s | 76 s | 4.0 min |
| `settle` | 570 s | 457 s | 425 s | 796 s | 37.5 min |
| `function` | 592 s | 559 s | 558 s | 756 s | 41.1 min |
| `sleep` (85 C) | 184 s | 143 s | 149 s | 158 s | 10.5 min |
| `balance` | 1421 s | 145 s | 145 s | 188 s | 31.6 min |
| `trim` (20 samples at tt) | 28 to 95 s a sample | | | | 22.7 min |

The CI run took about 148 CPU minutes. Its wall time was 31 minutes, of which the spec check took
1846 s. At ss and ff the balance bench stops at the first run that does not lock. Once every corner
runs all sixteen closures, the total will pass the 180 CPU minute budget unless the benches get
shorter.
