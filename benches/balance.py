"""Balance bench: sixteen closures with the injection ring started k/16 of a locked ring5 period apart.

The code is the production code, counted at 25 C with the corner's process and supply, and the
closures run at the corner's own temperature. The count is of rnd itself, and every run must lock.
"""

import sys

from benches import bench

RUNS = 16
START = 40e-9
CLOSURE = 100e-9
AFTER = 70e-9


def main():
    corner = bench.Corner()
    code, _ = bench.production_code(corner, diagnose=True)
    _, f_ext = bench.free_running(corner, "free")
    period = 2 / f_ext
    bench.figure("period_ns", period * 1e9)

    bits = []
    for k in range(RUNS):
        # ring3 starts once the bias has settled, so a later start is a pure shift of its phase
        settle, bit = bench.lock_run(corner, f"run{k}", code, ext_delay=START + k * period / RUNS,
                                     closure=CLOSURE, after=AFTER, sampler=True)
        if settle is None:
            print(f"run {k}: ring5 did not lock")
            return 1
        print(f"run {k}: settled {settle.seconds * 1e9:.1f} ns, bit {bit}")
        bits.append(bit)
    changes = [k for k in range(RUNS) if bits[k] != bits[k - 1]]
    print("bits " + "".join(str(b) for b in bits) + "; changes before runs " + " ".join(map(str, changes)))
    bench.figure("ones", sum(bits))
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
