"""Settle bench: four cores started a quarter of a ring3 period apart, closed together."""

import sys

from benches import bench
from trng import measure

START = 1e-9
CLOSURE = 45e-9
AFTER = 95e-9


def main():
    corner = bench.Corner()
    code, _ = bench.production_code(corner, diagnose=True)
    _, f_ext = bench.free_running(corner, "free")
    period = 1 / f_ext
    bench.figure("f_ext_mhz", f_ext / 1e6)

    # FOUR START PHASES
    copies = [bench.Copy(k, code, START + k * period / 4, CLOSURE) for k in range(4)]
    times = []
    for k, (settle, _) in enumerate(bench.copies_run(corner, "settle", copies, CLOSURE + AFTER)):
        if settle is None:
            print(f"start phase {k}/4: not locked")
            return 1
        print(f"start phase {k}/4: {settle.seconds * 1e9:.1f} ns, final phase {settle.final_phase_deg:.0f} deg")
        times.append(settle.seconds)
    bench.figure("settle_ns", measure.worst(times) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
