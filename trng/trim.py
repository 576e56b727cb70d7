import argparse
import math
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 5
MAX_CODE = CODES - 1
HEADER = ("code", "low", "high")


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class LockTable:
    path: str
    low: tuple
    high: tuple

    def holds(self, code, x):
        return self.low[code] < x < self.high[code]

    @property
    def span(self):
        return min(self.low), max(self.high)


def _number(path, line_number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{line_number}: {name} is not finite: {text!r}")
    return value


def load_table(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read lock-range table: {error}") from None

    header_seen = False
    rows = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = [field.strip() for field in stripped.split(",")]

        # HEADER
        if not header_seen:
            if tuple(fields) != HEADER:
                raise ValueError(
                    f"{path}:{line_number}: expected header {','.join(HEADER)}, got {stripped!r}"
                )
            header_seen = True
            continue

        # ROW
        if len(fields) != len(HEADER):
            raise ValueError(
                f"{path}:{line_number}: expected {len(HEADER)} fields, got {len(fields)}"
            )
        try:
            code = int(fields[0])
        except ValueError:
            raise ValueError(f"{path}:{line_number}: code is not a whole number: {fields[0]!r}") from None
        if not 0 <= code <= MAX_CODE:
            raise ValueError(f"{path}:{line_number}: code {code} outside 0..{MAX_CODE}")
        if code in rows:
            raise ValueError(f"{path}:{line_number}: code {code} repeated (first on line {rows[code][0]})")
        low = _number(path, line_number, "low", fields[1])
        high = _number(path, line_number, "high", fields[2])
        if not low < high:
            raise ValueError(f"{path}:{line_number}: low must be below high, got {low} and {high}")
        rows[code] = (line_number, low, high)

    if not header_seen:
        raise ValueError(f"{path}: no header {','.join(HEADER)} found")
    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise ValueError(f"{path}: code {', '.join(map(str, missing))} missing")

    # PLUS-ONE RULE
    # The ranges move with the code, so they need not nest. What the rule needs is that wherever
    # code c is the least that locks, code c + 1 locks too. Membership only changes at the
    # boundaries, so one point inside each span between boundaries decides it.
    bounds = sorted({value for _, low, high in rows.values() for value in (low, high)})
    for left, right in zip(bounds, bounds[1:]):
        middle = (left + right) / 2
        held = [code for code in range(CODES) if rows[code][1] < middle < rows[code][2]]
        if held and held[0] < MAX_CODE and held[0] + 1 not in held:
            code = held[0]
            raise ValueError(
                f"{path}:{rows[code + 1][0]}: at x = {middle:.5f} code {code} is the least that locks "
                f"but code {code + 1} ({rows[code + 1][1]}, {rows[code + 1][2]}) does not hold it"
            )

    return LockTable(
        path=str(path),
        low=tuple(rows[code][1] for code in range(CODES)),
        high=tuple(rows[code][2] for code in range(CODES)),
    )


def _whole(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be a whole number, got {value!r}") from None


def choose(delta, n_osc, table):
    delta = _whole("delta", delta)
    n_osc = _whole("n_osc", n_osc)
    if n_osc <= 0:
        raise ValueError(f"n_osc must be positive, got {n_osc}")

    x = delta / n_osc
    for code in range(CODES):
        if table.holds(code, x):
            # One code above the least that locks moves the count away from the lock edge
            return min(code + 1, MAX_CODE)

    low, high = table.span
    raise TrimError(
        f"count rejected: delta = {delta}, n_osc = {n_osc}, x = {100.0 * x:+.3f} % "
        f"outside every lock range, which together span {100.0 * low:+.3f} % .. {100.0 * high:+.3f} % "
        f"({table.path})"
    )


def read_readout(path):
    """n_osc and delta from the counter's readout, one "name = value" line each, as the benches print it."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read readout: {error}") from None
    values = {}
    for name in ("n_osc", "delta"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: expected one {name} line, found {len(found)}")
        try:
            values[name] = int(found[0])
        except ValueError:
            raise ValueError(f"{path}: {name} is not a whole number: {found[0]!r}") from None
    return values


def pins(code):
    code = _whole("code", code)
    if not 0 <= code <= MAX_CODE:
        raise ValueError(f"code must be 0..{MAX_CODE}, got {code}")
    return tuple(1 if leg < code else 0 for leg in range(MAX_CODE))


class _Parser(argparse.ArgumentParser):
    # Usage errors exit 1 so that exit status 2 always means a rejected part
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = _Parser(
        prog="python3 -m trng.trim",
        description="Trim code from the count of one part.",
    )
    parser.add_argument("--table", required=True, metavar="FILE", help="lock-range table (CSV)")
    parser.add_argument("--delta", type=int, metavar="D", help="n_osc - n_div")
    parser.add_argument("--n-osc", type=int, metavar="N", help="ring5 count")
    parser.add_argument("--readout", metavar="FILE", help="the counter's readout, n_osc and delta as printed")
    arguments = parser.parse_args(argv)
    if (arguments.readout is None) == (arguments.delta is None or arguments.n_osc is None):
        parser.error("give either --readout or both --delta and --n-osc")

    try:
        table = load_table(arguments.table)
        if arguments.readout is not None:
            reading = read_readout(arguments.readout)
            arguments.n_osc, arguments.delta = reading["n_osc"], reading["delta"]
        code = choose(arguments.delta, arguments.n_osc, table)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"trim = {' '.join(str(pin) for pin in pins(code))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
