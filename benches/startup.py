"""Start-up bench: bias and injection ring from enable."""

import sys

import numpy as np

import bench
from bench import measure

STOP = 150e-9
ENABLE = 1e-9
VECTORS = ["v(vbn0)", "v(vbp0)", "v(ext_clk0)"]


def settled_after(t, v, tolerance, window=20e-9):
    """Time after which v stays within tolerance (a fraction) of its final value.

    The final value is the mean over the last window, because the rings ripple the bias lines.
    """
    final = measure.average(t, v, t[-1] - window, t[-1])
    outside = np.flatnonzero(np.abs(v - final) > tolerance * abs(final))
    return t[outside[-1] + 1] if outside.size else t[0]


def main():
    corner = bench.Corner()
    body = "\n".join([bench.supplies(), bench.core_bench("0", 0, ENABLE, ENABLE, cal=True),
                      bench.transient(bench.STEP, STOP, "startup", VECTORS)])
    bench.run(corner, "startup", body)
    t, v = bench.waves(corner, "startup", VECTORS)

    # BIAS WITHIN 2%
    # vbp is judged as its source-gate voltage, which is what sets the current.
    bias = max(settled_after(t, v["v(vbn0)"], 0.02), settled_after(t, corner.vdd - v["v(vbp0)"], 0.02)) - ENABLE

    # RING3 PERIOD WITHIN 1%
    rising = measure.edges(t, v["v(ext_clk0)"], bench.corner_mid(corner), "rise")
    if rising.size < 20:
        print(f"ring3 gave {rising.size} edges in {STOP * 1e9:.0f} ns")
        return 1
    periods = np.diff(rising)
    final = periods[-10:].mean()
    outside = np.flatnonzero(np.abs(periods - final) > 0.01 * final)
    ring = (rising[outside[-1] + 1] if outside.size else rising[0]) - ENABLE

    print(f"bias settled {bias * 1e9:.1f} ns, ring3 settled {ring * 1e9:.1f} ns after enable")
    bench.figure("bias_ns", bias * 1e9)
    bench.figure("ring3_ns", ring * 1e9)
    bench.figure("f_ext_mhz", 1e-6 / final)
    bench.figure("start_ns", max(bias, ring) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
