# centrelock

A true random number hard macro for the secure element of a wearable patch chip, on IHP SG13G2
with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It draws one raw bit per period of a
5 MHz switch clock from second-order sub-harmonic injection locking. A five-stage current-starved
ring (`ring5`) is restarted at each rising edge of `sw_clk` and locked by a three-stage ring at
twice its frequency (`ring3`) into one of two phases half a period apart. A StrongARM sampler
clocked by `ring3` divided by two reads which phase won. Both rings are built from one stage
cell, a ramp node charged by identical starve units over a MIM capacitor and a restoring
inverter, so their ratio follows the unit count over process, supply and temperature. The sync
inverter injects only while `ring5`'s injected ramp is high and falling, so a closure leaves the
unstable point between the two lock phases as fast as it settles on a stable one. Ring5 runs at
210 MHz at tt on the extracted core (free-running count, design notes "Slow escape cured"), not
the 400 MHz first planned (see the design notes).

```
          en ──► bias ──vbn/vbp──┬───────────────┬────────────────┐
                                 ▼               ▼                ▼
   en ───────────────────────► ring3 ──out──► sync inverter ──► TG ──► ring5 ◄── run
                                 │            (window, trim0..3)   ▲      │
                                 │                            inj_on      ├──► StrongARM ─► SR ─► retime ─► rnd
                                 └─clk─► toggle flop ─ div ───────────────┴──────▲ (gated)          ▲ (other edge)
                                                      │
   sw_clk, cal ──► AND with en ──► readiness count ──► control: run, inj_on, sampler gate
                                                          osc_clk, div_clk (cal only) ──► counter

   Every kit cell sits behind a PMOS header that en switches (vdd_switched).
```

The schematic is complete on transistors. The core (both rings, the sync inverter and the
injection switch) is drawn by `layout/trng_core.py` (`make gds`) and both configurations simulate
it extracted: `signoff/trng.toml` the whole macro with the extracted core and the other blocks from
their schematics, and `signoff/trng_core.toml` the core alone with its DRC and LVS. The
schematic's wire capacitors are taken from that extraction. A real-number SystemVerilog model
(`model/shil_trng_model.sv`) carries the entropy rows, and the production counter
(`rtl/freq_counter.sv`) is simulated in Icarus and routed with the kit's OpenROAD flow. What is open
is listed in `signoff/pending`, and the datasheet is `doc/datasheet.md`.

![The drawn core: ring5 in the left stack, ring3 top right, the sync inverter's sources above the
shield and its trim row over ring5's stage 5](doc/trng_core_layout.png)

The picture is written by `make plot` (`layout/plot.py`) from the drawn core.

## Results

Figures from the CI run: `.ci/run` on a clean clone of commit 2453cb7 with an empty HOME, which
ran `signoff run signoff/trng.toml -j 8` and `signoff run signoff/trng_core.toml -j 8`. A row not
met stands in `signoff/pending`.

Macro view (`signoff/trng.toml`): the drawn core extracted by Magic (capacitance only), the bias,
sampler, header, readiness and control blocks from their schematics. signoff calls these rows "on
the schematic", since not every block is extracted. Verdict: SIGNOFF OPEN, the open rows being the model's and the counter's.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `settle_ns` | 60 ns max | 33.5 | 47.7 | 40.8 | 28.8 |
| `wake_ns` | 200 ns max | 114.3 | 129.7 | 126.4 | 115.6 |
| `function` (valid bits) | 3 min | 3 | 3 | 3 | 3 |
| `function_typical` | 3 min | 3 | | | |
| `active_power_uw` | 300 uW max | 196.6 | | | |
| `startup_ns` | 100 ns max | 61.4 | 86.8 | 71.1 | 47.6 |
| `ready_ns` (printed by `function`, not a row) | | 55.4 | 82.0 | 90.8 | 38.3 |
| `sleep_current_na` (85 C) | 100 nA max | 5.7 | 1.00 | 1.00 | 43.2 |
| `ones_of_16` | 6 to 10 | 8 | 9 | 7 | 8 |
| `mismatch_lock` | every sample | 20 of 20 | | | |

The `function` bench also printed the sampling margin (66.7, 69.1, 57.2 and 80.1 degrees) and
`bit_values` (2, 2, 2 and 1: at ff_cold the three closures read the same bit). In `balance` runs k
and k + 8 read opposite states in 8, 7, 7 and 8 of 8 pairs; the `trim` samples all got code 1, and
the count's delta had a sigma of 37.0 counts (x 1.38%).

Core view (`signoff/trng_core.toml`: the drawn core extracted, bias and glue cells from the
schematic): SIGNOFF PASS. DRC clean, LVS match, 6994.4 um2, the planted layout fault (shield
crossings without their vias) caught by LVS, and `settle_ns` 33.5 ns at tt, 40.8 ns at ss_cold and 28.8 ns at ff_cold.

What these show (design notes, "Revision: the injection window, En0's leg and the lock benches
after start-up"): with the injection acting only while `ring5`'s injected ramp is high and
falling, a closure near the unstable point between the two lock states leaves it in a few edges,
and every lock row is met at every corner. The lock benches close after each corner's start-up
and readiness, `balance` counts the bit as the sampler reads it, and `function` spaces its
closures by whole `ring3` periods. The lock table's centre steps and centring
(`trim_ranges`), the escape characterisation at every corner (`escape_run`) and the model,
counter and flow rows are open.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V, one domain |
| `en` | in | 1 runs the macro, 0 is sleep |
| `sw_clk` | in | 5 MHz switch clock. High closes the injection and runs `ring5` |
| `cal` | in | count mode: injection held open, `ring5` free-running, `osc_clk` and `div_clk` driven |
| `trim0`..`trim3` | in | thermometer code: `trim0` adds a current leg to the sync inverter's sources, which widens the lock range; `trim1` to `trim3` each join one more capacitor to the sync output while the injection is closed, moving the lock range up |
| `rnd` | out | raw bit, read on the falling edge of `sw_clk` |
| `osc_clk`, `div_clk` | out | `ring5` and `ring3`/2 for the counter, held low unless `cal` |

A closure is blocked until the macro is ready: the bias and `ring3` run and a count of eight
divided `ring3` cycles has ended. The plan asks for readiness at most 100 ns after `en` rises at
every corner; the `function` bench prints the time as `ready_ns` at each corner (results below).
Readiness is taken on the rising edge of `sw_clk`, so a closure
that starts earlier stays blocked for its whole high half and the first bit comes from the next
closure. `rnd` is valid on the falling edge of `sw_clk` after each closure that ran.

## Blocks

| Block | File | Ports |
|---|---|---|
| `trng_bias` | `spice/trng_bias.spice` | `vdd vss en vbn vbp vdd_core` |
| `trng_stage` | `spice/trng_stage.spice` | `vdd vss vbn vbp vbn_add vbp_add run in ramp out tap` |
| `trng_ring5` | `spice/trng_ring5.spice` | `vdd vss vbn vbp run inj outp outn win winb` |
| `trng_ring3` | `spice/trng_ring3.spice` | `vdd vss vbn vbp en out clk` |
| `trng_syncinv` | `spice/trng_syncinv.spice` | `vdd vss vbn vbp in out en0 en1 en2 en3 win winb` |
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
typical corner, extracted core) and committed with its generator named in its first line.

## Model

`model/shil_trng_model.sv` has the macro's ports. While the injection is closed it steps `ring5`
from edge to edge by dθ/dt = 2π(f_osc - f_ext/2) - ω_L sin 2θ, from the phase that the closing edge
sets, and between closures the divider's phase advances with f_ext and walks with the jitter of
`ring3` (κ²t). The `model` bench fits its parameters at each corner to the transistors (the
free-running frequencies, ω_L from the settle bench's four closures, κ from `.noise` of one stage,
stated as an estimate), and prints the most-common-value min-entropy over 100,000 raw bits as the
worst over f_ext swept across 10 MHz, the raw bias, the settle time against the transistors, and
for the datasheet the entropy with the closure held at the worst phase, the thermal entropy per bit
and the closure jitter. In count mode the model drives `osc_clk` and `div_clk` at its frequencies.

## Counter

`rtl/freq_counter.sv` raises `cal`, waits two switch periods, counts `osc_clk` and `div_clk` over 64
switch periods through two-flop synchronisers, and reports `n_osc` and `delta` (14-bit counts, one
count of `delta` is 78.125 kHz). The `logic` bench runs a self-checking Icarus testbench around the
model and a reset test (`benches/logic.py`), and the `flow` bench routes the counter with the kit's
stock OpenROAD flow at the slow and fast corners with a 5% derate (`benches/flow.py`, `flow/`).
`python3 -m trng.trim --table trng/lock_range.csv --readout FILE` takes the counter's readout as
these benches print it.

## Using it

The project needs `signoff`, the sign-off command installed on this kind of machine, with ngspice
and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine with those, two commands set up and run everything:

```
make sim     # the function bench at the typical corner, with its figures
make test    # every check, as CI runs it
```

- `make sim` installs the Python packages that the project imports (`make packages`: numpy,
  pytest, klayout and gdstk, with pip, once a clone), draws the core and writes the netlist that
  LVS compares it with, then runs the function bench at the typical corner and prints its figures.
- `make test` does the same set-up, runs the project's own rule checks on the core, the unit tests,
  then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails on
  SIGNOFF FAIL or ERROR, and on any violation of the own rule checks.
- `make gds` writes `build/gds/trng_core.gds` and the netlist that LVS compares it with, and
  `make extract` the extracted core (`signoff extract`) that the characterisation below runs on.
- `make` builds the gm/ID and stage delay tables (`tools/`) into `build/tables`.
- `make lock-range` characterises the lock range of each code again and rewrites
  `trng/lock_range.csv`.
- `make escape` measures the phase response, the settle over 32 start delays and the escape from
  the boundary between the lock states at codes 0 and 4, at every sign-off corner (`tools/escape.py`).
- `make tracking` gives the free-running offset over process, supply and temperature, and
  `make mismatch` its sigma over 50 fixed-seed samples.
- `make blocks` runs the block benches at tt.
- `make datasheet RUN="CI run of <commit>"` writes the results tables of `doc/datasheet.md` and of
  this page, and the datasheet's plots, from the last `signoff run` of both configurations
  (`doc/datasheet.py`).

`.ci/run` checks for the tools, installs the packages (`make packages`) and runs `make test`.
`python3 -m tools.layout_rules GDS` measures the kit's LU.b and wide-line spacing rules on a drawn
layout.

## CPU time

Wall time of each run in the CI run of 2453cb7 (from the first to the last file of its run folder),
on 8 cores with 8 jobs, so each run shared a core with others. Each run is one ngspice thread;
every copy of a multi-copy bench is a deck of its own, and `balance` runs four of its decks at
once, so up to twenty runs shared the eight cores while it ran.

| Bench | tt | ss_hot | ss_cold | ff_cold | All runs |
|---|---|---|---|---|---|
| `startup` | 315 s | 290 s | 288 s | 320 s | 20.2 min |
| `settle` | 652 s | 790 s | 782 s | 844 s | 51.1 min |
| `function` | 1481 s | 1197 s | 1015 s | 2544 s | 103.9 min |
| `sleep` (85 C) | 735 s | 503 s | 474 s | 953 s | 44.4 min |
| `balance` (four decks at once) | 1322 s | 1724 s | 1684 s | 1772 s | 108.4 min |
| `trim` (20 samples at tt) | 206 to 592 s a sample | | | | 117.0 min |
| planted fault (`sleep` again) | 183 s | 121 s | 124 s | 194 s | 10.4 min |
| `settle`, core view | 503 s | | 600 s | 647 s | 29.2 min |

The whole run took 78.0 minutes of wall time, 15 more than the landed run's 63 against the
lock-escape issue's budget of 63. No CPU total was taken. `function` at ff_cold
(42.4 minutes) is over the 30 minutes that a bench may take at one corner and within its
50-minute time-out, and the item stands as `ci_budget` in `signoff/pending`.
