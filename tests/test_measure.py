import math
from pathlib import Path

import numpy as np
import pytest

from trng import measure

from trng.measure import (
    MeasureError,
    NotLocked,
    Settle,
    edges,
    frequency,
    phases,
    read_wrdata,
    settle_time,
    worst,
)

CASES = Path(__file__).parent / "cases"
PERIOD = 2.5e-9
CLOSURE = 20e-9
END = 400e-9
TAU = 40e-9


def write_wrdata(path, t, columns):
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    with open(path, "w") as file:
        file.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(file, data, fmt="% .8e", delimiter=" ")
    return path


def square(cycles):
    return 0.6 + 0.6 * np.tanh(4.0 * np.sin(2.0 * np.pi * cycles))


def decaying_phase(t, start=150.0, final=40.0):
    return np.where(t > CLOSURE, final + (start - final) * np.exp(-(t - CLOSURE) / TAU), start)


def ring_edges_for(phase_of, count=170):
    n = np.arange(count)
    return n * PERIOD + PERIOD * phase_of(n * PERIOD) / 360.0


REF_EDGES = np.arange(170) * PERIOD
SETTLE_EXPECTED = TAU * math.log(110.0 / 18.0)


# FILES

def test_read_ngspice_file():
    t, columns = read_wrdata(CASES / "wrdata_ngspice.txt", ["v(in)", "v(out)"])
    assert t[0] == 0.0 and t[-1] == pytest.approx(4e-9)
    assert set(columns) == {"v(in)", "v(out)"}
    assert columns["v(in)"].max() == pytest.approx(1.2)
    rising = edges(t, columns["v(in)"], 0.6, "rise")
    assert rising == pytest.approx([0.225e-9, 1.225e-9, 2.225e-9, 3.225e-9], rel=1e-6)
    assert frequency(t, columns["v(in)"], 0.6, 0.0, 4e-9) == pytest.approx(1e9, rel=1e-6)


def test_read_selects_columns():
    t, columns = read_wrdata(CASES / "wrdata_good.txt", ["v(ref)"])
    assert list(columns) == ["v(ref)"]
    assert columns["v(ref)"].tolist() == [1.2, 0.6, 0.0]
    assert t.tolist() == [0.0, 1e-11, 2e-11]


@pytest.mark.parametrize(
    "name, text",
    [
        ("wrdata_missing_column.txt", ":3: expected 3 fields"),
        ("wrdata_text.txt", ":3: not a number"),
        ("wrdata_nan.txt", ":3: NaN"),
        ("wrdata_time_decreasing.txt", ":4: time does not increase"),
        ("wrdata_empty.txt", ": empty"),
        ("absent.txt", ": cannot read"),
    ],
)
def test_garbled_file(name, text):
    with pytest.raises(MeasureError) as caught:
        read_wrdata(CASES / name, ["v(ring)", "v(ref)"])
    assert name + text in str(caught.value)


def test_absent_vector():
    with pytest.raises(MeasureError, match=r"wrdata_good.txt: vector v\(osc\) not in header"):
        read_wrdata(CASES / "wrdata_good.txt", ["v(ring)", "v(osc)"])


def test_errors_are_value_errors():
    assert issubclass(MeasureError, ValueError)
    assert issubclass(NotLocked, MeasureError)


# EDGES AND FREQUENCY

def test_ramp_edges():
    t = np.linspace(0.0, 2e-9, 201)
    v = np.where(t <= 1e-9, 1.2 * t / 1e-9, 1.2 * (2e-9 - t) / 1e-9)
    assert edges(t, v, 0.33, "rise") == pytest.approx([0.275e-9], rel=1e-9)
    assert edges(t, v, 0.33, "fall") == pytest.approx([1.725e-9], rel=1e-9)
    with pytest.raises(ValueError):
        edges(t, v, 0.33, "up")


def test_edges_alternate_when_touching_level():
    t = np.arange(7.0)
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0, 2.0, 0.0])
    assert edges(t, v, 1.0, "rise").tolist() == [1.0, 4.0]
    assert edges(t, v, 1.0, "fall").tolist() == [2.0, 5.5]


def test_frequency_from_file(tmp_path):
    f = 401.3e6
    t = np.arange(0.0, 300e-9, 5e-12)
    path = write_wrdata(tmp_path / "square.txt", t, {"v(osc)": square(f * t)})
    t, columns = read_wrdata(path, ["v(osc)"])
    assert frequency(t, columns["v(osc)"], 0.6, 10e-9, 290e-9) == pytest.approx(f, rel=1e-5)


def test_frequency_needs_three_edges():
    t = np.arange(0.0, 10e-9, 5e-12)
    v = square(401.3e6 * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6, 0.0, 6e-9)
    assert frequency(t, v, 0.6, 0.0, 8e-9) == pytest.approx(401.3e6, rel=1e-4)


# PHASE AND SETTLING

def test_phases():
    times, phase = phases([-0.1, 0.25, 1.5, 2.0, 2.75, 3.5], [0.0, 1.0, 2.0, 3.0])
    assert times.tolist() == [0.25, 1.5, 2.0, 2.75]
    assert phase == pytest.approx([90.0, 180.0, 0.0, 270.0])


def test_settle_decaying_phase():
    ring = ring_edges_for(decaying_phase)
    result = settle_time(ring, REF_EDGES, CLOSURE, END)
    assert isinstance(result, Settle)
    assert result.final_phase_deg == pytest.approx(40.0, abs=0.1)
    assert result.seconds == pytest.approx(SETTLE_EXPECTED, rel=0.03)
    assert SETTLE_EXPECTED <= result.seconds <= SETTLE_EXPECTED + PERIOD


def test_settle_tolerance_argument():
    ring = ring_edges_for(decaying_phase)
    result = settle_time(ring, REF_EDGES, CLOSURE, END, tolerance_deg=36.0)
    assert result.seconds == pytest.approx(TAU * math.log(110.0 / 36.0), rel=0.05)


def test_settle_from_waveforms(tmp_path):
    t = np.arange(0.0, END + 5e-9, 5e-12)
    ring_cycles = t / PERIOD - decaying_phase(t) / 360.0
    columns = {"v(ring)": square(ring_cycles), "v(ref)": square(t / PERIOD)}
    path = write_wrdata(tmp_path / "lock.txt", t, columns)
    t, columns = read_wrdata(path, ["v(ring)", "v(ref)"])
    ring = edges(t, columns["v(ring)"], 0.6, "rise")
    ref = edges(t, columns["v(ref)"], 0.6, "rise")
    result = settle_time(ring, ref, CLOSURE, END)
    assert result.final_phase_deg == pytest.approx(40.0, abs=0.5)
    assert result.seconds == pytest.approx(SETTLE_EXPECTED, rel=0.04)


def test_settle_wraps_around():
    # -5 degrees puts the edge just before its reference edge, where it reads 355
    def phase_of(t):
        n = np.round(t / PERIOD).astype(int)
        return np.where(t < 60e-9, 120.0, np.where(n % 2 == 0, -5.0, 15.0))

    ring = ring_edges_for(phase_of)
    result = settle_time(ring, REF_EDGES, CLOSURE, END)
    assert result.final_phase_deg == pytest.approx(5.0, abs=1e-6)
    first_settled = ring[round(60e-9 / PERIOD)]
    assert result.seconds == pytest.approx(first_settled - CLOSURE, rel=1e-9)


def test_free_running_ring_not_locked():
    ring = np.arange(160) * PERIOD * 1.05 + 0.3e-9
    with pytest.raises(NotLocked):
        settle_time(ring, REF_EDGES, CLOSURE, END)


def test_half_rate_ring_not_locked():
    ring = np.arange(85) * 2 * PERIOD + 0.3e-9
    with pytest.raises(NotLocked, match="period"):
        settle_time(ring, REF_EDGES, CLOSURE, END)


def test_settle_needs_edges():
    ring = ring_edges_for(decaying_phase)
    with pytest.raises(MeasureError):
        settle_time(ring, REF_EDGES, CLOSURE, CLOSURE + 10e-9)


# WORST OF START PHASES

def test_worst():
    assert worst([41e-9, 37e-9]) == 41e-9
    assert worst([37e-9, 41e-9]) == 41e-9
    assert worst([-3.0, -5.0]) == -3.0
    assert worst([2.0]) == 2.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.nan, 1.0], ["1.0"]])
def test_worst_bad(values):
    with pytest.raises(ValueError):
        worst(values)


# LEVELS, AVERAGES AND MARGINS

def test_level_at_interpolates_and_rejects_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.2, 0.0])
    assert measure.level_at(t, v, 0.5) == pytest.approx(0.6)
    assert measure.level_at(t, v, 1.5) == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError):
        measure.level_at(t, v, 2.5)


def test_average_of_a_ramp_and_a_step():
    t = np.linspace(0.0, 1.0, 101)
    assert measure.average(t, 2.0 * t, 0.0, 1.0) == pytest.approx(1.0)
    step = np.where(t < 0.25, 0.0, 4.0)
    assert measure.average(t, step, 0.5, 1.0) == pytest.approx(4.0)
    assert measure.average(t, step, 0.0, 0.5) == pytest.approx(2.0, abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.average(t, step, 0.5, 1.5)
    with pytest.raises(ValueError):
        measure.average(t, step, 0.6, 0.5)


def test_margin_is_the_nearest_edge_on_either_side():
    ring = np.array([0.0, 1.0, 2.0, 3.0])
    # 0.2 after an edge and 0.3 before one: both orders give the smaller distance
    assert measure.margin_deg([1.2, 2.7], ring, 2.0) == pytest.approx(36.0)
    assert measure.margin_deg([2.7, 1.2], ring, 2.0) == pytest.approx(36.0)
    assert measure.margin_deg([1.5], ring, 2.0) == pytest.approx(90.0)
    with pytest.raises(measure.MeasureError):
        measure.margin_deg([3.5], ring, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.margin_deg([], ring, 2.0)


# LOCK AXIS

def test_lock_axis_two_states():
    axis, distance = measure.lock_axis([84.0, 263.0, 86.0, 265.0])
    assert axis == pytest.approx(84.5, abs=0.6)
    assert max(distance) < 2.0


def test_lock_axis_flags_the_unstable_point():
    # the settle bench at ss, 1.08 V, -20 C: one start sat at 169 deg, between the states
    axis, distance = measure.lock_axis([263.0, 169.0, 84.0, 84.0])
    assert axis == pytest.approx(86.0, abs=2.0)
    assert distance[1] > 60.0
    assert max(distance[0], distance[2], distance[3]) < 5.0


def test_lock_axis_wraps():
    axis, distance = measure.lock_axis([179.0, 1.0, 359.0])
    assert min(axis, 180.0 - axis) < 1.5
    assert max(distance) < 1.5


def test_lock_axis_needs_two():
    with pytest.raises(ValueError):
        measure.lock_axis([84.0])


def test_lock_axis_even_spread():
    with pytest.raises(MeasureError):
        measure.lock_axis([0.0, 45.0, 90.0, 135.0])


def test_off_lock_states_names_the_stray():
    axis, off = measure.off_lock_states([263.0, 169.0, 84.0, 84.0])
    assert list(off) == [1]
    assert off[1] > 60.0
