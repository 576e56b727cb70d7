Design notes
============

Each failure met during the design, with its cause and fix. Figures are from ngspice at tt
(1.2 V, 25 C) unless a corner is named, on the schematic. Figures of an intermediate design come
from the development runs of that design, which are not kept. The others name their run.

Rings
-----

- **Frequency tracking lost with an unstarved first stage.** The first cut of both rings had a
  NAND-type first stage and PMOS pull-ups that were not starved. The ratio f_ext/f_osc was 2.01 at
  tt and 2.28 at ff, -20 C, because the share of the unstarved edges differs between a three-stage
  and a five-stage ring. Fix: every stage of both rings is the same starved stage with a series run
  (or enable) device, and only the starve widths differ.
- **Three stages swing less than five.** With ring3 starved at 6/5 of the ring5 current, as the plan
  assumed, f_ext/f_osc came out 2.87, because ring3's nodes do not reach the rails. Fix: ring3's
  starve width is set from simulation (1.14 NMOS units against 1.61 in ring5).
- **Mismatch of weak-inversion starve devices.** Units of w=1u l=0.5u sit at 0.40 V gate-source
  for 5 uA, where a few mV of threshold mismatch moves the ring frequency by several percent.
  Fix: NMOS units of w=1u l=2u and PMOS units of w=1u l=1u, and the bias diodes use the same
  units.
- **Ring5 slowed by the closed injection path.** Closing the transmission gate added the sync
  output node to the injection node and ring5 fell from 407 to 285 MHz, far outside any lock
  range. Fix: the sync switches are minimum size, and the transmission gate switches the ring5
  node to a replica of the sync output node while open, so ring5 sees the same load open and
  closed and the count taken open holds for the closed ring.
- **Ring ratio does not track over process (open).** In the first full signoff run (commit dc71630) the count at 25 C
  gave x = (f_osc - f_ext/2)/f_osc of -5.7% at tt, +17.2% at ss and -46.6% at ff. Ring3 runs at
  345 MHz at ss, -20 C and at 1.70 GHz at ff, -20 C, a far wider spread than ring5's, most likely because
  its three stages never reach the rails, so that its delay depends on the switching threshold of
  the next stage. Not fixed yet: the rings need stages whose delay is set by charge over current
  alone, so that three and five stages scale alike.
- **Mismatch wider than the lock ranges (open).** Over the 20 mismatch samples of that run, x has a
  standard deviation of 4.7%, against lock ranges about 4% wide, so 7 counts fall outside every
  range. Not fixed yet: the starve devices need more area, and the lock ranges more width.

Injection
---------

- **Injection pulls ring5 faster and then takes it over.** A starved inverter injecting into a
  rail-to-rail ring node always pulls the resting node towards the other rail, which shortens the
  next transition. With 2.5 uA injected ring5 ran 3% faster, with 5 uA 6.5% faster, and from
  about 10 uA on it ran at f_ext, not f_ext/2. The lock ranges therefore lie below x = 0 and move
  down as the code rises. Fix: legs of one unit of 1 uA each over a base of one unit, which keeps
  the five codes (1 to 5 uA) inside the band where ranges nest, and ring5 is designed 5% below
  f_ext/2. The lock-range table of ``tools/lock_range.py`` holds the result.
- **Capacitive coupling tried and dropped.** A 2 to 4 fF capacitor between the transmission gate
  and ring5 removed most of the code-dependent shift but changed ring5's load by a similar amount
  open and closed. It was not pursued, because the sync inverter is specified as the coupling.

Bias
----

- **Bias settles in 30 ns, not 20 ns.** With the ring loads the bias lines reach 2% of their final
  value 28 ns after ``en`` at tt and 38 ns at ss, 85 C (``startup`` bench in the CI run), against the plan's 20 ns budget. The
  ``startup_ns`` row (100 ns) is met. The rings ripple ``vbn`` by 13 mV peak to peak, so the
  bench takes the final value as the mean over the last 20 ns.
- The first cut of the bias met 31 nA of sleep current at ff, 85 C through the mirror units with
  ``vbp`` clamped high. Fix: a series switch on ``en`` in the mirror branch (4.8 nA). A 1 um
  header with minimum length leaked 4.2 nA into the ``vbn`` clamp. Fix: l=0.5u.

Sampler
-------

- **Latch parked at mid-supply.** With an input falling 150 ps after the clock at ss, -20 C, both
  latch outputs stayed near mid-supply and two decisions were wrong, because the side whose input
  turned off had no path to the tail. Fix: a minimum bypass device from each drain node to the
  tail, gate tied high.
- **Metastable start.** The operating point put both SR latch outputs at 0.58 V. The block bench
  sets an initial condition on the latch.

Benches
-------

- **Time step.** A 10 ps maximum step puts both free-running ring frequencies within 0.07% of a
  2 ps run and their difference within 0.01% (tt, 80 ns free-running), and takes a quarter of the
  time. Every transient of the project therefore runs at 10 ps.
- **Balance runs were not uniform phases.** The first ``balance`` bench started ring3 10 ns after
  the bias, while the bias was still settling, so a later start was not a pure shift of ring3's
  phase at closure and that run counted 3 of 16. Fix: ring3 starts 40 ns after the bias, once it has
  settled, and the closure follows at 100 ns.
- **Hierarchical names.** A bench capacitor on ``xcore0.xring5.inj`` made a new floating node,
  because that net is the core's ``inj``. The characterisation names it ``xcore0.inj``.
