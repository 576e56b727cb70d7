"""Trim bench, one mismatch sample: count, production code and one closure with that code."""

import sys

from benches import bench


def main():
    corner = bench.Corner()
    try:
        code, reading = bench.production_code(corner)
    except ValueError as error:
        # A rejected count fails the part at test, so the sample does not lock.
        print(error)
        bench.figure("locked", 0)
        return 0
    settle = bench.lock_run(corner, "lock", code)
    bench.figure("delta", reading.delta)
    bench.figure("code", code)
    if settle is not None:
        bench.figure("settle_ns", settle.seconds * 1e9)
    bench.figure("locked", int(settle is not None))
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
