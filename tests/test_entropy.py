import math
from pathlib import Path

import numpy as np
import pytest

from trng.entropy import bias_pct, main, mcv_min_entropy, read_bits

CASES = Path(__file__).parent / "cases"
N = 100_000


def bound_entropy(p, n=N):
    return -math.log2(min(1.0, p + 2.576 * math.sqrt(p * (1.0 - p) / (n - 1))))


def test_constant_stream():
    assert mcv_min_entropy([1] * N) == 0.0
    assert mcv_min_entropy(np.zeros(N, dtype=np.uint8)) == 0.0


def test_alternating_stream():
    bits = np.arange(N) % 2
    entropy = mcv_min_entropy(bits)
    assert entropy == pytest.approx(bound_entropy(0.5), abs=1e-12)
    assert entropy == pytest.approx(0.98830, abs=1e-4)
    assert entropy < 1.0


@pytest.mark.parametrize("p", [0.6, 0.9])
def test_biased_stream(p):
    rng = np.random.default_rng(20240611)
    bits = (rng.random(N) < p).astype(int)
    assert mcv_min_entropy(bits) == pytest.approx(bound_entropy(p), abs=0.01)
    assert mcv_min_entropy(bits) == pytest.approx(bound_entropy(max(bits.mean(), 1 - bits.mean())), rel=1e-12)
    assert mcv_min_entropy(1 - bits) == mcv_min_entropy(bits)
    assert bias_pct(bits) == pytest.approx(100.0 * (p - 0.5), abs=0.5)


def test_rotation_reads_full_entropy():
    k = np.arange(N)
    bits = np.mod(k * 0.6180339887, 1.0) < 0.5
    assert bias_pct(bits) < 0.01
    # MCV counts ones and zeros only and cannot see this stream is predictable; thermal entropy is reported apart
    assert mcv_min_entropy(bits) > 0.98


def test_bias_known_values():
    assert bias_pct([1, 1, 1, 0]) == 25.0
    assert bias_pct([0, 0, 0, 1]) == 25.0
    assert bias_pct([0, 1] * 50) == 0.0
    assert bias_pct([1] * 10) == 50.0


def test_small_stream_by_hand():
    p_upper = 0.75 + 2.576 * math.sqrt(0.75 * 0.25 / 3)
    assert p_upper > 1.0
    assert mcv_min_entropy([1, 1, 1, 0]) == 0.0
    p_upper = 0.6 + 2.576 * math.sqrt(0.6 * 0.4 / 99)
    assert mcv_min_entropy([1] * 60 + [0] * 40) == pytest.approx(-math.log2(p_upper), rel=1e-12)


@pytest.mark.parametrize(
    "bits",
    [[0, 2], [0, 1, -1], [0.5, 1], [0.0, 1.0], "0101", b"0101", [1], [], [[0, 1], [1, 0]], [0, None], ["0", "1"]],
)
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        mcv_min_entropy(bits)
    with pytest.raises(ValueError):
        bias_pct(bits)


def test_read_bits():
    bits = read_bits(CASES / "bits_good.txt")
    assert bits.tolist() == [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 0, 1, 1]


def test_read_bits_bad_character():
    with pytest.raises(ValueError, match=r"bits_bad_char.txt:2:3: .*'a'"):
        read_bits(CASES / "bits_bad_char.txt")


@pytest.mark.parametrize("name", ["bits_blank.txt", "absent.txt"])
def test_read_bits_empty_or_missing(name):
    with pytest.raises(ValueError, match=name):
        read_bits(CASES / name)


def test_cli(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    path.write_text("1" * 60 + "\n" + "0" * 40 + "\n")
    assert main([str(path)]) == 0
    p_upper = 0.6 + 2.576 * math.sqrt(0.6 * 0.4 / 99)
    assert capsys.readouterr().out.splitlines() == [
        f"min_entropy = {-math.log2(p_upper):.6f}",
        "bias_pct = 10.0000",
    ]


def test_cli_bad_file(capsys):
    assert main([str(CASES / "bits_bad_char.txt")]) == 1
    assert "bits_bad_char.txt" in capsys.readouterr().err
