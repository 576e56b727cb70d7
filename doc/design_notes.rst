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

Revision: tracking rings, sleep header and readiness
-----------------------------------------------------

Figures in this section come from the characterisation runs named with them. Those runs were
made during design with scratch decks built from the netlists as committed, on the schematic;
the decks themselves are not kept. The corner figures of the CI run are in the README.

Ring stage
~~~~~~~~~~

We replaced the starved inverter by ``trng_stage``: six NMOS and six PMOS starve units on a
shared node each, a steering switch pair, a MIM ramp capacitor, a restoring inverter and a tap
inverter. Ring3 turns on the sixth unit of each side, ring5 keeps it as a dummy, so both rings
carry six unit drains. Ring5 has three parity inverters and ring3 one, which makes the fixed
delays of T5 and 2 T3 equal. Free-running x (tt 25 C, 1.2 V) is +0.50%, and over tt, ss, ff,
sf and fs at 25 C it spans -0.03% to +1.19%. At -20 and 85 C it stays within 0.7% of its 25 C
value at every process corner at 1.2 V. At ff, 1.32 V it moves 1.75% from -20 to 85 C. Over
1.08, 1.2 and 1.32 V at tt it reads +0.99, +0.50 and +0.17%. Every ring node comes within 31 mV
of both rails at every corner. These are the first cut of the stage, before the centring
capacitor, from 21 free-running runs with the real bias.

- **Gate load on the injected node.** A five-leg replica behind the gate slowed ring5 by 17%
  (x = -12.6%), and a capacitor share on ring3 could not match it, because the gate load sits
  behind the switch resistance. Fix: the sync legs join behind one output pair, the gate is
  minimum size, and every ramp of both rings carries an open gate.
- **Switch drop did not scale.** x moved 0.96% for a 5.5% change of bias current, because ring3
  pushes 6/5 of the current through the same switch. Fix: wider switches (0.35% for 7%).
- **Weak restoring inverters.** Minimum restoring inverters took about 240 ps from ramp to
  edge against 150 ps of ramp. Fix: 0.3/0.6 um restoring, parity and tap inverters.
- **Ring3 stall on a shared bias.** Four cores on one bias in a bench deck stopped their ring3s
  after the first edge for 60 ns. Fix: each copy of a multi-copy deck has its own bias.
- **Ring3 waits for its bias.** A ring3 enabled before its bias has settled gives one edge and
  then waits until the PMOS bias arrives (25.4 ns at tt), so four copies started a quarter
  period apart restarted together and every start phase gave the same lock. The first lock
  table of this revision was made that way and was discarded. Fix: each copy's en starts its
  bias, ring3 and divider together, so the copies are exact time shifts of each other.
- **Frequency (open).** Ring5 runs at 296 MHz at tt, not near 400 MHz, because the edges take
  about half the period. Two more attempts were recorded. With 1.0/2.0 um restoring and parity
  inverters and half-width switches, ring5 ran at 403 MHz, but x read +2.7 to +2.9% at ss,
  1.08 V and -4.2 to -4.8% at ff, 1.32 V, with ramps stopping 73 to 160 mV short of the
  rails. With 0.6/1.2 um inverters it ran at 422 MHz, tracked over temperature within 0.6%, and
  read +1.9% (tt), +3.2% (ss, 1.08 V) and 0.0% (ff, 1.32 V), but it drew 96 uA in ring3 against
  74 uA and missed the rails by 105 mV at ff, 85 C. We kept the first stage.
- **Mismatch (open).** Sigma of x over 10 seeds is 1.67% against the 1% budget. With mismatch
  on the starve units alone it is 0.29%, and on the restoring, parity and tap inverters alone
  1.39%. The two larger-inverter attempts above gave 1.89% and 1.87% over the same seeds, so
  larger inverters alone do not cure it. The 50-sample run (``make mismatch``) was not made.
- **Starve headroom (open).** At the moment a ramp crosses mid-supply, VDS - Vdsat of the starve
  units is below the 50 mV budget at every corner on at least one side, and negative on the
  PMOS side at the hot corners. The fast rise ramp reaches mid-swing before the edge has turned
  the PMOS switch fully on.
- **Multi-finger units.** The kit's model draws threshold and mobility mismatch from the total
  area, so one five-finger device should vary like five units. Over the same 10 seeds it gave
  1.00% against 1.67%. With 10 samples this neither shows nor rules out equality, so the units
  stay repeated instances. The multi-finger netlist would save about 12% of simulation time.

Injection and trim
~~~~~~~~~~~~~~~~~~

- **Ranges below the free-running offset.** The legs pull ring5 faster, so code 0 locked from
  about -4% to +0.5% (four start phases at tt) while the free-running part sat at +0.5%.
  Fix: a centring MIM capacitor on one ring5 ramp, which slows ring5 by about 2.7%.
- **Lock window too short.** A run that starts near the unstable point needed more than 50 ns
  and was counted as unlocked. Fix: the lock test waits 80 ns after the closure, runs several
  start phases a point and prints the escape time.

Sleep and readiness
~~~~~~~~~~~~~~~~~~~

- **Header too small.** At 24 um the header dropped 24.8 mV at tt, because the kit cells draw
  about 88 uA. Fix: 48 um (12 fingers of 4 um, l = 0.5 um), 16.4 mV average at ss, 1.08 V, 85 C
  with ring3's clock at 800 MHz (block bench ``trng_header_tb``).
- **Operating point at ss, -20 C.** Every node came out NaN with the rail collapsed. Fix:
  ``.option rshunt=1e12`` in the wake decks.
- **Sampler latch at mid-supply in a deck that starts asleep.** Fix: ``.ic`` on the latch.
- **Headed output clamped high.** A kit cell ties its PMOS bulk to its supply pin, so a clamp
  to vdd would forward-bias the drains into the collapsed well. Every clamp pulls to vss and
  ``inj_onb`` is driven from the true supply.
- **Sleep split.** With the first-cut core at ff, 1.32 V, 85 C the macro drew 62.6 nA after
  leaving a running closure: bias 4.7, core 32.5, sampler 5.2, header block 20.2 (of which the
  header's off current 11.7). 5 to 6 nA of it, seen only after a running closure, is not
  explained (block bench ``trng_sleep_tb``).
- **Readiness at ff rests on a ring3 stall (open).** With the first-cut rings at ff, -20 C the
  30 ns closure was blocked only because ring3 paused after its first edges. Readiness comes at
  about the ring3 start plus 22 ring3 periods: 40.3 ns at tt, 71.6 at ss 85 C, 83.8 at ss -20 C
  and 32.8 at ff -20 C with the first-cut rings.

Benches
~~~~~~~

- **Lock runs at 20 ps.** One closure gave the same settle time within 0.02 ns and phase within
  2 degrees at 20 ps as at 10 ps, in 80% of the time. Counts stay at 10 ps.
- **Looser tolerance rejected.** ``reltol=1e-3`` made ngspice write repeated time points, which
  the waveform reader refuses. The benches keep 1e-4.
