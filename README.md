# centrelock

A true random number hard macro for the secure element of a wearable patch chip, on IHP SG13G2
with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It draws one raw bit per period of a
5 MHz switch clock from second-order sub-harmonic injection locking: a five-stage current-starved
ring near 400 MHz (`ring5`) is restarted at each rising edge of `sw_clk` and locked by a
three-stage ring near 800 MHz (`ring3`) into one of two phases half a period apart. A StrongARM
sampler clocked by `ring3` divided by two reads which phase won.

```
          en ──► bias ──vbn/vbp──┬───────────────┬────────────────┐
                                 ▼               ▼                ▼
   en ───────────────────────► ring3 ──out──► sync inverter ──► TG ──► ring5 ◄── run
                                 │            (base + trim0..3)    ▲      │
                                 │                            inj_on      ├──► StrongARM ─► SR ─► retime ─► rnd
                                 └─clk─► toggle flop ─ div ───────────────┴──────▲ (gated)          ▲ (other edge)
   sw_clk, cal ──► AND with en ──► glue: run, inj_on, sampler gate          osc_clk, div_clk (cal only) ──► counter
```

This is a first cut: every block is on transistors and schematic only. The core is not drawn, the
real-number model and the counter are not built, and what is open is listed in `signoff/pending`.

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
| `en` | in | 1 runs the macro, 0 is sleep. Must rise on a falling edge of `sw_clk` (see below) |
| `sw_clk` | in | 5 MHz switch clock. High closes the injection and runs `ring5` |
| `cal` | in | count mode: injection held open, `ring5` free-running, `osc_clk` and `div_clk` driven |
| `trim0`..`trim3` | in | thermometer code of the sync inverter legs (0 to 4 legs on) |
| `rnd` | out | raw bit, read on the falling edge of `sw_clk` |
| `osc_clk`, `div_clk` | out | `ring5` and `ring3`/2 for the counter, held low unless `cal` |

`en` must rise on a falling edge of `sw_clk`, and the next falling edge gives the first bit. A
closure that starts less than 100 ns after `en` meets a bias and a `ring3` that are still starting,
and the macro does not yet block it.

## Blocks

| Block | File | Ports |
|---|---|---|
| `trng_bias` | `spice/trng_bias.spice` | `vdd vss en vbn vbp` |
| `trng_ring5` | `spice/trng_ring5.spice` | `vdd vss vbn vbp run inj outp outn` |
| `trng_ring3` | `spice/trng_ring3.spice` | `vdd vss vbn vbp en out clk` |
| `trng_syncinv` | `spice/trng_syncinv.spice` | `vdd vss vbn vbp in out en0 en1 en2 en3` |
| `trng_tgate` | `spice/trng_tgate.spice` | `vdd vss a b on onb` |
| `trng_sampler` | `spice/trng_sampler.spice` | `vdd vss clk inp inn q qb` |
| `trng_core` | `spice/trng_core.spice` | `vdd vss vbn vbp en run inj_on inj_onb trim0 trim1 trim2 trim3 outp outn clk` |
| `shil_trng` | `spice/shil_trng.spice` | `vdd vss en sw_clk cal trim0 trim1 trim2 trim3 rnd osc_clk div_clk` |

The kit's `sg13g2_dfrbp_1` divides `ring3` by two, two more hold `ring5` running for two divider
cycles after `sw_clk` falls, a third retimes the sampler's decision on the other edge of the
divider, and an `sg13g2_lgcp_1` gates the sampler clock.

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
- `make test` runs the unit tests, then `signoff run` on each configuration in `signoff/`, and
  prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR.
- `make` builds the gm/ID and starved-delay tables (`tools/`) into `build/tables`.
- `make lock-range` characterises the lock range of each code again (about 6 minutes on 8 cores).
- `make blocks` runs the block benches of the bias and the sampler at tt.

`.ci/run` installs the Python packages that the tests use and runs `make test`.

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
