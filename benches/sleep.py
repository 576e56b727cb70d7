"""Sleep bench: enable falls during a closure with sw_clk running; supply current over five switch periods."""

import sys

import bench
from bench import measure

EN_FALL = 150e-9
START = EN_FALL + 1e-6
STOP = START + 1e-6
CODE = 2


def main():
    corner = bench.Corner()
    closures = [100e-9 + 200e-9 * k for k in range(11)]
    body = "\n".join([bench.top_bench(CODE, en_fall=EN_FALL, closures=closures),
                      # Nothing but sw_clk's first gate moves in sleep, so a coarse step is enough there.
                      bench.transient(100e-12, STOP, "sleep", ["i(vdd)"])])
    bench.run(corner, "sleep", body)
    t, v = bench.waves(corner, "sleep", ["i(vdd)"])
    current = -measure.average(t, v["i(vdd)"], START, STOP)
    bench.figure("idd_na", current * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
