import argparse
import math
import sys
from dataclasses import dataclass

GATE_PERIODS = 64
SWITCH_HZ = 5e6
COUNTER_BITS = 14
HZ_PER_COUNT = SWITCH_HZ / GATE_PERIODS


@dataclass(frozen=True)
class Count:
    n_osc: int
    n_div: int
    delta: int


def _check_frequency(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be a finite positive frequency, got {value!r}")
    return value


def _gated(name, cycles):
    n = math.floor(cycles)
    if n >= 2**COUNTER_BITS:
        raise ValueError(
            f"counter overflow: {name} = {n} does not fit {COUNTER_BITS} bits "
            f"(limit {2**COUNTER_BITS - 1})"
        )
    return n


def count(f_osc_hz, f_ext_hz, periods=GATE_PERIODS, switch_hz=SWITCH_HZ):
    f_osc = _check_frequency("f_osc", f_osc_hz)
    f_ext = _check_frequency("f_ext", f_ext_hz)
    switch = _check_frequency("switch_hz", switch_hz)
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, got {periods!r}")

    # Multiply before dividing so that whole counts such as 400 MHz x 12.8 us stay exact
    n_osc = _gated("n_osc", f_osc * periods / switch)
    n_div = _gated("n_div", f_ext * periods / (2.0 * switch))
    return Count(n_osc=n_osc, n_div=n_div, delta=n_osc - n_div)


def offset_hz(delta):
    return delta * HZ_PER_COUNT


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m trng.count",
        description="Counts of the ring and the divided injection ring over one gate.",
    )
    parser.add_argument("--f-osc", type=float, required=True, metavar="HZ", help="ring5 frequency")
    parser.add_argument("--f-ext", type=float, required=True, metavar="HZ", help="ring3 frequency")
    arguments = parser.parse_args(argv)

    try:
        result = count(arguments.f_osc, arguments.f_ext)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"n_osc = {result.n_osc}")
    print(f"n_div = {result.n_div}")
    print(f"delta = {result.delta}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
