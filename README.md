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
schematic's wire capacitors are taken from that extraction. The real-number model and the counter
are not built, and what is open is listed in `signoff/pending`.

![The drawn core: ring5 in the left stack, ring3 top right, the sync inverter's sources above the
shield and its trim row over ring5's stage 5](doc/trng_core_layout.png)

The picture is written by `make plot` (`layout/plot.py`) from the drawn core.

## Results

Figures from the CI run: `.ci/run` on a clean clone of commit 6f766b1 with an empty HOME, which
ran `signoff run signoff/trng.toml -j 8` and `signoff run signoff/trng_core.toml -j 8`. A row not
met stands in `signoff/pending`.

Macro view (`signoff/trng.toml`): the drawn core extracted by Magic (capacitance only), the bias,
sampler, header, readiness and control blocks from their schematics. signoff calls these rows "on
the schematic", since not every block is extracted. Verdict: SIGNOFF OPEN.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `settle_ns` | 60 ns max | 36.3 | phase 0 of 4 not locked | phase 1 of 4 at the unstable point | 21.4 |
| `wake_ns` | 200 ns max | 107.0 | 136.6 | 106.9 | 129.5 |
| `function` (valid bits) | 3 min | 2 | 3 | 2 | 3 |
| `function_typical` | 3 min | 2 | | | |
| `active_power_uw` | 300 uW max | 206.3 | | | |
| `startup_ns` | 100 ns max | 60.1 | 86.3 | 72.6 | 46.4 |
| `ready_ns` (printed by `function`, not a row) | | 50.9 | 74.8 | 82.9 | 35.4 |
| `sleep_current_na` (85 C) | 100 nA max | 5.7 | 0.99 | 0.99 | 42.9 |
| `ones_of_16` | 6 to 10 | 14 | run 0 not locked | run 3 not locked | 16 |
| `mismatch_lock` | every sample | 19 of 20 | | | |

Readiness ends before the bias has settled at tt, ss_hot and ff_cold. The `function` bench also
printed the sampling margin: 69.1, 56.8, 36.4 and 66.9 degrees.

Core view (`signoff/trng_core.toml`: the drawn core extracted, bias and glue cells from the
schematic): SIGNOFF OPEN. DRC clean, LVS match, 6284.6 um2, and the planted layout fault (shield
crossings without their vias) caught by LVS. `settle_ns` reads 36.3 ns at tt and 21.4 ns at
ff_cold; at ss_cold start phase 1 of 4 ends at the unstable point, 84 degrees from both lock
states, and the bench gives no value.

What these show (design notes, "Extracted view, single decks and the slow escape"): a closure that
starts ring5 near the unstable point between its two lock states leaves it slowly, at 1 to 3
degrees an edge, so one closure of three at tt and at ss_cold has not settled when the switch
opens, and at ss one settle start does not lock or sits at the unstable point. The balance count
follows where the closure falls against the divider (design review C4), so it reads 14 and 16.
Since that run the lock benches close at 95 ns, after the start-up and readiness of every corner,
`balance` counts the state as the sampler reads it, and `function` spaces its closures by whole
`ring3` periods (design notes, "Lock benches after start-up").
The model, counter and flow rows are not built.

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
- `make tracking` gives the free-running offset over process, supply and temperature, and
  `make mismatch` its sigma over 50 fixed-seed samples.
- `make blocks` runs the block benches at tt.

`.ci/run` checks for the tools, installs the packages (`make packages`) and runs `make test`.
`python3 -m tools.layout_rules GDS` measures the kit's LU.b and wide-line spacing rules on a drawn
layout.

## CPU time

Wall time of each run in the CI run of 6f766b1 (from the first to the last file of its run folder),
on 8 cores with 8 jobs, so each run shared a core with others. Each run is one ngspice thread, and
every copy of a multi-copy bench is a deck of its own.

| Bench | tt | ss_hot | ss_cold | ff_cold | All runs |
|---|---|---|---|---|---|
| `startup` | 312 s | 276 s | 288 s | 322 s | 20.0 min |
| `settle` | 430 s | 475 s | 464 s | 639 s | 33.5 min |
| `function` | 907 s | 811 s | 784 s | 1402 s | 65.1 min |
| `sleep` (85 C) | 736 s | 506 s | 491 s | 947 s | 44.7 min |
| `balance` | 1622 s | 1554 s | 1584 s | 2162 s | 115.4 min |
| `trim` (20 samples at tt) | 160 to 191 s a sample | | | | 57.7 min |
| planted fault (`sleep` again) | 162 s | 121 s | 121 s | 198 s | 10.0 min |
| `settle`, core view | 463 s | | 512 s | 689 s | 27.7 min |

The whole run took 63.1 minutes of wall time and 373 CPU minutes (user), against the budget of
180 CPU minutes with no run over 25 minutes: `balance` and `function` are over 25 minutes at some
corners, and the item stands as `ci_budget` in `signoff/pending`.

