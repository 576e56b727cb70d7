"""Function bench: the whole macro from enable, three closures, the bits read on the falling edges."""

import sys

import bench
from bench import measure

CLOSURES = (100e-9, 300e-9, 500e-9)
HIGH = 100e-9
STOP = 605e-9
VECTORS = ["v(rnd)", "v(xtop.outp)", "v(xtop.div)", "v(xtop.sample_clk)", "i(vdd)"]


def main():
    corner = bench.Corner()
    code, _ = bench.production_code(corner, diagnose=True)
    body = "\n".join([bench.top_bench(code, closures=CLOSURES, high=HIGH),
                      bench.transient(bench.STEP, STOP, "function", VECTORS)])
    bench.run(corner, "function", body)
    t, v = bench.waves(corner, "function", VECTORS)
    level = bench.corner_mid(corner)

    ring_rise = measure.edges(t, v["v(xtop.outp)"], level, "rise")
    ring_fall = measure.edges(t, v["v(xtop.outp)"], level, "fall")
    ring_all = sorted(list(ring_rise) + list(ring_fall))
    div_rise = measure.edges(t, v["v(xtop.div)"], level, "rise")
    div_fall = measure.edges(t, v["v(xtop.div)"], level, "fall")
    samples = measure.edges(t, v["v(xtop.sample_clk)"], level, "rise")
    rnd = v["v(rnd)"]

    # EACH CLOSURE
    valid, margins, wake = 0, [], None
    for index, closure in enumerate(CLOSURES):
        opening = closure + HIGH
        try:
            settle = measure.settle_time(ring_rise, div_rise, closure, opening)
        except measure.MeasureError as error:
            print(f"closure {index + 1}: not locked ({error})")
            continue
        settled = closure + settle.seconds
        taken = samples[(samples > settled) & (samples < opening)]
        if taken.size == 0:
            print(f"closure {index + 1}: settled at {settled * 1e9:.1f} ns, no sample before the switch opens")
            continue
        expected = int(measure.level_at(t, v["v(xtop.outp)"], taken[-1]) > level)
        read = int(measure.level_at(t, rnd, opening + 1e-9) > level)
        period = (div_rise[-1] - div_rise[0]) / (div_rise.size - 1)
        margin = measure.margin_deg(taken, ring_all, period)
        margins.append(margin)
        ok = read == expected
        valid += ok
        print(f"closure {index + 1}: settled {settle.seconds * 1e9:.1f} ns after closure, bit {read}, "
              f"ring level at the last sample {expected}, margin {margin:.0f} deg, {'valid' if ok else 'INVALID'}")
        if index == 0 and ok:
            retime = div_fall[div_fall > taken[0]]
            if retime.size:
                changes = measure.edges(t, rnd, level, "rise" if read else "fall")
                changes = changes[(changes >= retime[0]) & (changes < retime[0] + 1e-9)]
                wake = changes[0] if changes.size else retime[0]

    # FIGURES
    bench.figure("valid_bits", valid)
    if wake is not None:
        bench.figure("wake_ns", wake * 1e9)
    if margins:
        bench.figure("sample_margin_deg", min(margins))
    power = -measure.average(t, v["i(vdd)"], 300e-9, 500e-9) * corner.vdd
    bench.figure("active_uw", power * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
