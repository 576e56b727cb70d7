"""Balance bench: sixteen closures with the injection ring started k/16 of a locked ring5 period apart.

The code is the production code, counted at 25 C with the corner's process and supply, and the
closures run at the corner's own temperature. State 1 is the lock branch: the ring5 phase against
the divider, taken against the divider's state at the closing edge, so that runs k and k + 8 cannot
complement each other by construction. Every run must lock.
"""

import sys

from benches import bench
from trng import measure

RUNS = 16
START = 1e-9
CLOSURE = 45e-9
# The window after the closure is the settle bench's (bench.lock_window). With 40 ns in place of the
# limit, run 7 of 16 at tt, which started near the unstable point, was still closing on its lock phase
# of 86 degrees at the end of its window (40, 56, 69, 78, 82, 84 degrees over its last edges; design
# notes, "Slow escape").


def branches(phases, dividers):
    """Split the final phases into the two lock states, which lie half a ring5 period apart."""
    # The lock axis, taken between -90 and 90 deg as the branch centre
    axis, _ = measure.lock_axis(phases)
    centre = axis if axis <= 90 else axis - 180
    near = [int(abs((p - centre + 180) % 360 - 180) < 90) for p in phases]
    return [n ^ d for n, d in zip(near, dividers)], centre


def main():
    corner = bench.Corner()
    code, _ = bench.production_code(corner, diagnose=True)
    _, f_ext = bench.free_running(corner, "free")
    period = 2 / f_ext
    bench.figure("period_ns", period * 1e9)

    # SIXTEEN START DELAYS
    copies = [bench.Copy(k, code, START + k * period / RUNS, CLOSURE) for k in range(RUNS)]
    results = bench.copies_run(corner, "balance", copies, CLOSURE + bench.lock_window(period))
    for k, (settle, _) in enumerate(results):
        if settle is None:
            print(f"run {k}: ring5 did not lock")
            return 1
    phases = [settle.final_phase_deg for settle, _ in results]
    # A run that ends between the two lock states sat at the unstable point, drifting too slowly for
    # the settle measure to see, and is not locked.
    _, off = measure.off_lock_states(phases)
    for k, distance in off.items():
        print(f"run {k}: ring5 ended {distance:.0f} deg from both lock states, not locked")
    if off:
        return 1
    bits, centre = branches(phases, [divider for _, divider in results])
    for k, ((settle, divider), bit) in enumerate(zip(results, bits)):
        print(f"run {k}: settled {settle.seconds * 1e9:.1f} ns, phase {settle.final_phase_deg:.0f} deg, "
              f"divider {divider}, state {bit}")
    changes = [k for k in range(RUNS) if bits[k] != bits[k - 1]]
    print(f"states {''.join(map(str, bits))} (branch centre {centre:.0f} deg); changes before runs "
          + " ".join(map(str, changes)))
    bench.figure("ones", sum(bits))
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
