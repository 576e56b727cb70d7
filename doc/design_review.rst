Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. They worked concrete cases by hand and reported faults that they could show. A second review
of the plan added cases C1 to C4. Each row gives the failing case, its severity, the fix or the
reason for none, and the bench or test that covers it. "Open" means the fix is not built yet and
the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The closure phase of ring3 advances by a fixed step each switch period and gathers only
       20 to 40 ps of jitter, so the raw bits are balanced by the step, not by noise. The
       most-common-value row reads near 1 on a stream with little thermal entropy.
     - high
     - The model reports the specified row with the step, and also the entropy with the closure
       held at the worst phase, the thermal entropy per bit and the closure jitter. The datasheet
       states the thermal entropy. Open: the model is not built.
     - Estimator tests on a deterministic rotation (balanced and predictable) and on seeded
       streams (``tests/test_entropy.py``); model bench when built.
   * - R2
     - With ``en`` low the 5 MHz ``sw_clk`` still toggles the clock gate and glue, 170 to 230 nA
       at ff, 1.32 V, 85 C, against 100 nA.
     - high
     - ``sw_clk`` and ``cal`` meet ``en`` in the first gate (``and2``). Bench drivers sit on a
       supply of their own. The sleep average runs over five whole switch periods.
     - ``sleep`` bench, row ``sleep_current_na``.
   * - R3
     - With only a footer under the diode, the reference resistor conducts about 23 uA in sleep.
     - high
     - A PMOS header in series with the resistor, off in sleep, beside the footer. Clamps pull
       ``vbn`` low and ``vbp`` high.
     - ``sleep`` bench. Open: the planted fault that drives the header with the wrong polarity.
   * - R4
     - Near the lock boundary the settling exceeds 60 ns, and with equal legs the trim rule
       allows r = 0.8.
     - high
     - The plan's legs of 1, 2, 4 and 8 units could not be kept (see C5 below). Settled means
       within 18 degrees of the final ring5 phase, with wrap-around. The trim chooser rejects a
       count outside the range of every code, and the lock-range table comes from a committed
       characterisation at tt.
     - ``settle`` bench (row ``settle_ns``), ``tests/test_trim.py``, ``tools/lock_range.py``.
   * - R5
     - Counting ``rnd`` over 16 start delays spanning one ring5 period gives 8 by construction,
       and a fixed 2.5 ns span covers 0.7 of a period at a slow corner.
     - high
     - The span is one locked ring5 period at the corner, measured in the bench and printed.
       The counting itself is changed by C4.
     - ``balance`` bench (row ``ones_of_16``).
   * - R6
     - The locked ring5 phase moves with r, and the toggle flop delay does not track the
       starved ring, so the 60 degree sampling margin cannot be met.
     - medium
     - At least 30 degrees at every corner. The ``function`` bench prints the margin.
     - ``function`` bench (``sample_margin_deg``).
   * - R7
     - The planned benches need about four times the planned CPU time.
     - medium
     - 180 CPU minutes for CI. Settle, balance and trim simulate the core, bias and divider
       only, only measured nodes are saved, and every transient runs at a 10 ps maximum step
       (see the design notes for the step's accuracy).
     - CI timing, recorded in the README.
   * - R8
     - A ring node frozen at mid-swing when ``en`` falls draws tens of uA through the tap
       inverters.
     - medium
     - Hold devices force every ring node to a rail while ``run`` or ``en`` is low. Each stage
       also has a series run (or enable) device, so no hold device fights its stage.
     - ``sleep`` bench, which enters sleep during a closure.
   * - R9
     - The toggle flop at 800 MHz takes about 50 uW.
     - low
     - Budget line of 50 uW.
     - ``function`` bench (row ``active_power_uw``).
   * - C1
     - At f_ext near a multiple of 10 MHz the closure phase barely moves and the raw stream
       sticks, yet the model row uses four f_ext values only.
     - high
     - The model must report ``min_entropy`` as the worst over f_ext swept across 10 MHz,
       exact multiple included. Open: the model is not built.
     - Model bench when built.
   * - C2
     - The code is chosen again at each corner's temperature, so lock with a production code is
       never tested over temperature.
     - high
     - ``balance``, ``settle``, ``function`` and ``trim`` take the count at 25 C with the
       corner's process and supply, then run at the corner's temperature with that code.
     - ``bench.production_code`` in all four benches.
   * - C3
     - If ``en`` rises just before a rising edge of ``sw_clk``, a closure starts with the bias
       and ring3 still off and the consumer reads an unsettled or idle first bit.
     - medium
     - Port rule: ``en`` rises on a falling edge of ``sw_clk`` and the next falling edge gives
       the first bit. Open: the circuit that blocks a closure until a rising edge at least
       100 ns after ``en``.
     - Open.
   * - C4
     - Counting the lock branch (``rnd`` XOR the divider state) measures the path delay from
       ``sw_clk`` to the ring5 start and through the divider, not the balance of the output.
     - high
     - The ``balance`` bench counts ``rnd`` from the sampler and the retime flop, requires
       every run to lock, and prints where the bit changes.
     - ``balance`` bench.
   * - C5
     - Found while sizing the sync inverter: injection through a starved inverter pulls ring5
       faster as well as locking it, and forces it to run at f_ext once the injected current
       reaches about the ring's stage current. Legs of 1, 2, 4 and 8 units span 16 to 1, so
       either the low codes lock over almost no range or the high codes force ring5 to f_ext.
     - high
     - Equal legs of one unit over a base of one unit (codes give 1 to 5 units), with ring5
       designed 5% below f_ext/2 where the lock ranges lie. The review's bound r <= 0.5 no
       longer follows from the trim rule, so ``settle_ns`` is the check.
     - ``tools/lock_range.py`` table, ``settle`` and ``trim`` benches.
