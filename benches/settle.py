"""Settle bench: four copies of the core, the injection ring started a quarter of its period apart."""

import sys

from benches import bench
from trng import measure

CLOSURE = 80e-9
AFTER = 100e-9


def main():
    corner = bench.Corner()
    code, _ = bench.production_code(corner, diagnose=True)
    _, f_ext = bench.free_running(corner, "free")
    period = 1 / f_ext
    bench.figure("f_ext_mhz", f_ext / 1e6)

    # FOUR START PHASES
    stop = CLOSURE + AFTER
    copies, vectors = [], []
    for k in range(4):
        delay = 10e-9 + k * period / 4
        copies.append(bench.core_bench(str(k), code, delay, CLOSURE))
        vectors += [f"v(outp{k})", f"v(div{k})"]
    body = "\n".join([bench.supplies()] + copies + [bench.transient(bench.STEP, stop, "settle", vectors)])
    bench.run(corner, "settle", body)
    t, v = bench.waves(corner, "settle", vectors)

    # SETTLE TIMES
    level = bench.corner_mid(corner)
    times = []
    for k in range(4):
        ring = measure.edges(t, v[f"v(outp{k})"], level, "rise")
        reference = measure.edges(t, v[f"v(div{k})"], level, "rise")
        try:
            settle = measure.settle_time(ring, reference, CLOSURE, stop)
        except measure.NotLocked as error:
            print(f"start phase {k}/4: not locked ({error})")
            return 1
        print(f"start phase {k}/4: {settle.seconds * 1e9:.1f} ns, final phase {settle.final_phase_deg:.0f} deg")
        times.append(settle.seconds)
    bench.figure("settle_ns", measure.worst(times) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
