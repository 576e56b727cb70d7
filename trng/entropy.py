import argparse
import math
import sys
from pathlib import Path

import numpy as np

# One-sided 99% bound of SP 800-90B Section 6.3.1
Z_99 = 2.576

WHITESPACE = b" \t\n\r\v\f"


def _bits(bits):
    if isinstance(bits, (str, bytes, bytearray)):
        raise ValueError("bits must be a sequence of 0/1 integers, not a string")
    try:
        array = np.asarray(bits)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bits must be a sequence of 0/1 integers: {error}") from None

    if array.ndim != 1:
        raise ValueError(f"bits must be one-dimensional, got shape {array.shape}")
    if array.size < 2:
        raise ValueError(f"at least 2 bits needed, got {array.size}")
    if array.dtype.kind == "b":
        return array.astype(np.int64)
    if array.dtype.kind not in "iu":
        raise ValueError(f"bits must be integers 0/1, got dtype {array.dtype}")
    if np.any((array != 0) & (array != 1)):
        bad = array[(array != 0) & (array != 1)][0]
        raise ValueError(f"bits must be 0 or 1, got {bad}")
    return array.astype(np.int64)


def mcv_min_entropy(bits):
    array = _bits(bits)
    n = array.size
    ones = int(array.sum())
    p_hat = max(ones, n - ones) / n
    p_upper = min(1.0, p_hat + Z_99 * math.sqrt(p_hat * (1.0 - p_hat) / (n - 1)))
    return max(0.0, -math.log2(p_upper))


def bias_pct(bits):
    array = _bits(bits)
    return 100.0 * abs(int(array.sum()) / array.size - 0.5)


def read_bits(path):
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: cannot read bit file: {error}") from None

    data = np.frombuffer(raw, dtype=np.uint8)
    is_bit = (data == ord("0")) | (data == ord("1"))
    is_space = np.isin(data, np.frombuffer(WHITESPACE, dtype=np.uint8))
    bad = np.flatnonzero(~(is_bit | is_space))
    if bad.size:
        index = int(bad[0])
        line = raw.count(b"\n", 0, index) + 1
        column = index - (raw.rfind(b"\n", 0, index) + 1) + 1
        raise ValueError(
            f"{path}:{line}:{column}: unexpected character {bytes([raw[index]])!r}, only 0 and 1 allowed"
        )

    bits = (data[is_bit] == ord("1")).astype(np.int64)
    if bits.size == 0:
        raise ValueError(f"{path}: no bits in file")
    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m trng.entropy",
        description="Most-common-value min-entropy and bias of a raw bit file.",
    )
    parser.add_argument("file", metavar="FILE", help="text file of 0/1 characters")
    arguments = parser.parse_args(argv)

    try:
        bits = read_bits(arguments.file)
        entropy = mcv_min_entropy(bits)
        bias = bias_pct(bits)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"min_entropy = {entropy:.6f}")
    print(f"bias_pct = {bias:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
