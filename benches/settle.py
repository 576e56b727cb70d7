"""Settle bench: four cores started a quarter of a ring3 period apart, closed together."""

import sys

from benches import bench
from trng import measure

START = 1e-9
CLOSURE = 45e-9
LIMIT = 60e-9       # settle_ns of the specification
JUDGED = 9          # ring5 periods after the limit: the eight edges that judge the lock, and one to spare


def main():
    corner = bench.Corner()
    code, _ = bench.production_code(corner, diagnose=True)
    _, f_ext = bench.free_running(corner, "free")
    period = 1 / f_ext
    bench.figure("f_ext_mhz", f_ext / 1e6)
    # The window holds a settle time up to the limit and the edges that judge it, in ring5 periods, so
    # a slow corner gets as many edges as a fast one.
    after = LIMIT + JUDGED * 2 * period

    # FOUR START PHASES
    copies = [bench.Copy(k, code, START + k * period / 4, CLOSURE) for k in range(4)]
    times, finals = [], []
    for k, (settle, _) in enumerate(bench.copies_run(corner, "settle", copies, CLOSURE + after)):
        if settle is None:
            print(f"start phase {k}/4: not locked")
            return 1
        print(f"start phase {k}/4: {settle.seconds * 1e9:.1f} ns, final phase {settle.final_phase_deg:.0f} deg")
        times.append(settle.seconds)
        finals.append(settle.final_phase_deg)

    # LOCK STATES
    # Every start must end in one of the two lock states, half a period apart. A start that ends
    # between them sat at the unstable point, drifting too slowly for the settle measure to see.
    axis, distance = measure.lock_axis(finals)
    off = [k for k, d in enumerate(distance) if d > measure.LOCK_TOLERANCE_DEG]
    print(f"lock states {axis:.0f} and {axis + 180:.0f} deg")
    for k in off:
        print(f"start phase {k}/4: ended {distance[k]:.0f} deg from both lock states, not locked")
    if off:
        return 1
    bench.figure("settle_ns", measure.worst(times) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
