import math

import pytest

from trng.count import COUNTER_BITS, GATE_PERIODS, HZ_PER_COUNT, SWITCH_HZ, Count, count, main, offset_hz


def test_constants():
    assert GATE_PERIODS == 64
    assert SWITCH_HZ == 5e6
    assert COUNTER_BITS == 14
    assert HZ_PER_COUNT == 78125.0


def test_known_counts():
    assert count(400.5e6, 800e6) == Count(n_osc=5126, n_div=5120, delta=6)
    assert offset_hz(6) == 468750.0


def test_one_count_is_78125_hz():
    result = count(400e6 + 78125.0, 800e6)
    assert result.delta == 1
    assert offset_hz(result.delta) == 78125.0


def test_delta_negative_below_half_injection():
    result = count(399.5e6, 800e6)
    assert result == Count(n_osc=5113, n_div=5120, delta=-7)
    assert offset_hz(result.delta) < 0


def test_injection_is_halved():
    assert count(400e6, 800e6) == Count(n_osc=5120, n_div=5120, delta=0)
    assert count(400e6, 400e6).delta == 5120 - 2560


def test_gate_length():
    assert count(400e6, 800e6, periods=32).n_osc == 2560
    assert count(400e6, 800e6, switch_hz=10e6).n_osc == 2560


def test_counter_limit():
    assert count(1.2799e9, 800e6).n_osc == 16382
    with pytest.raises(ValueError, match="counter overflow"):
        count(1.28e9, 800e6)
    with pytest.raises(ValueError, match="counter overflow: n_div"):
        count(400e6, 2.6e9)


@pytest.mark.parametrize("bad", [0.0, -400e6, math.nan, math.inf, -math.inf])
def test_bad_frequency(bad):
    with pytest.raises(ValueError):
        count(bad, 800e6)
    with pytest.raises(ValueError):
        count(400e6, bad)


@pytest.mark.parametrize("periods", [0, -1, 2.5])
def test_bad_periods(periods):
    with pytest.raises(ValueError):
        count(400e6, 800e6, periods=periods)


def test_cli(capsys):
    assert main(["--f-osc", "400.5e6", "--f-ext", "800e6"]) == 0
    assert capsys.readouterr().out.splitlines() == ["n_osc = 5126", "n_div = 5120", "delta = 6"]


def test_cli_overflow(capsys):
    assert main(["--f-osc", "1.3e9", "--f-ext", "800e6"]) == 1
    assert "counter overflow" in capsys.readouterr().err
