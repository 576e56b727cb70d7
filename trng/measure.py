import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


class NotLocked(MeasureError):
    pass


@dataclass(frozen=True)
class Settle:
    seconds: float
    final_phase_deg: float


# WAVEFORM FILES

def read_wrdata(path, names):
    path = Path(path)
    names = [names] if isinstance(names, str) else list(names)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read wrdata file: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty wrdata file")

    header_line, header = lines[0]
    if header[0].lower() != "time":
        raise MeasureError(
            f"{path}:{header_line}: header must start with 'time' "
            "(write with wr_singlescale and wr_vecnames)"
        )
    absent = [name for name in names if name not in header[1:]]
    if absent:
        raise MeasureError(
            f"{path}: vector {', '.join(absent)} not in header ({' '.join(header[1:])})"
        )
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    width = len(header)
    flat = []
    for number, fields in rows:
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: expected {width} fields, got {len(fields)}")
        flat.extend(fields)

    # One conversion for the whole file; the slow search runs only to name a bad line
    try:
        data = np.array(flat, dtype=float).reshape(len(rows), width)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
        raise MeasureError(f"{path}: numbers could not be read") from None
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[int(np.flatnonzero(~finite)[0])][0]
        raise MeasureError(f"{path}:{number}: NaN or infinite value")

    t = data[:, 0]
    step = np.diff(t)
    if np.any(step <= 0.0):
        number = rows[int(np.flatnonzero(step <= 0.0)[0]) + 1][0]
        raise MeasureError(f"{path}:{number}: time does not increase")

    columns = {name: data[:, header.index(name)] for name in names}
    return t, columns


# EDGES AND FREQUENCY

def edges(t, v, level, direction):
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"t and v must be 1-D of equal length, got {t.shape} and {v.shape}")

    above = v >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start, stop):
    if not start < stop:
        raise ValueError(f"start must be before stop, got {start} and {stop}")
    rising = edges(t, v, level, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise MeasureError(
            f"{rising.size} rising edges through {level} in [{start}, {stop}], at least 3 needed"
        )
    return (rising.size - 1) / (rising[-1] - rising[0])


# PHASE AND SETTLING

def _increasing(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or np.any(np.diff(values) <= 0.0):
        raise ValueError(f"{name} must be a 1-D array of increasing times")
    return values


def phases(ring_edges, ref_edges):
    ring = _increasing("ring_edges", ring_edges)
    ref = _increasing("ref_edges", ref_edges)
    before = np.searchsorted(ref, ring, side="right") - 1
    keep = (before >= 0) & (before + 1 < ref.size)
    ring, before = ring[keep], before[keep]
    t_before, t_after = ref[before], ref[before + 1]
    phase = np.mod(360.0 * (ring - t_before) / (t_after - t_before), 360.0)
    return ring, phase


def _distance_deg(a, b):
    return np.abs(np.mod(np.asarray(a) - b + 180.0, 360.0) - 180.0)


LOCK_TOLERANCE_DEG = 18.0


def settle_time(ring_edges, ref_edges, closure, end, tolerance_deg=LOCK_TOLERANCE_DEG, final_edges=8):
    if not closure < end:
        raise ValueError(f"closure must be before end, got {closure} and {end}")
    if final_edges < 2:
        raise ValueError(f"final_edges must be 2 or more, got {final_edges}")

    ring = _increasing("ring_edges", ring_edges)
    ref = _increasing("ref_edges", ref_edges)
    ring = ring[(ring > closure) & (ring <= end)]
    times, phase = phases(ring, ref)
    if times.size < final_edges:
        raise MeasureError(
            f"{times.size} ring edges with a reference on both sides in ({closure}, {end}], "
            f"{final_edges} needed"
        )

    # Final phase
    last_times = times[-final_edges:]
    last_phase = phase[-final_edges:]
    angle = np.deg2rad(last_phase)
    final = float(np.mod(np.rad2deg(np.arctan2(np.sin(angle).mean(), np.cos(angle).mean())), 360.0))
    spread = float(_distance_deg(last_phase, final).max())
    if spread > tolerance_deg:
        raise NotLocked(
            f"phase over the last {final_edges} ring edges strays {spread:.1f} deg "
            f"from its mean {final:.1f} deg (tolerance {tolerance_deg} deg)"
        )

    # Period against the reference
    ring_period = (last_times[-1] - last_times[0]) / (final_edges - 1)
    first = np.searchsorted(ref, last_times[0], side="right") - 1
    last = np.searchsorted(ref, last_times[-1], side="right")
    ref_period = (ref[last] - ref[first]) / (last - first)
    if abs(ring_period / ref_period - 1.0) > 0.01:
        raise NotLocked(
            f"ring period {ring_period:.4e} s differs from reference period "
            f"{ref_period:.4e} s by more than 1%"
        )

    # First edge that stays settled
    outside = np.flatnonzero(_distance_deg(phase, final) > tolerance_deg)
    settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    return Settle(seconds=float(times[settled] - closure), final_phase_deg=final)


def lock_axis(final_phases):
    """The two lock phases, half a period apart, fitted to the final phases of several closures.

    Each final phase counts on the doubled angle, where both lock states fall on one point. Returns
    the lock phase in [0, 180) and each closure's distance in degrees from the nearer of the two.
    A closure that ends far off both sat at the unstable point between them, where the ring can
    drift so slowly that the settle measure takes it for locked.
    """
    values = np.asarray(final_phases, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("lock_axis needs two or more final phases")
    if not np.all(np.isfinite(values)):
        raise ValueError("lock_axis needs finite phases")
    doubled = np.deg2rad(2.0 * values)
    length = math.hypot(np.sin(doubled).sum(), np.cos(doubled).sum())
    if length < 1e-9 * values.size:
        raise MeasureError("final phases spread evenly: no lock axis")
    axis = float(np.mod(np.rad2deg(np.arctan2(np.sin(doubled).sum(), np.cos(doubled).sum())) / 2.0, 180.0))
    distance = np.minimum(_distance_deg(values, axis), _distance_deg(values, axis + 180.0))
    return axis, [float(d) for d in distance]


def off_lock_states(final_phases, tolerance_deg=LOCK_TOLERANCE_DEG):
    """The lock axis of the final phases, and the distance of each one that ends more than the
    tolerance from both lock states, by its index."""
    axis, distance = lock_axis(final_phases)
    return axis, {k: d for k, d in enumerate(distance) if d > tolerance_deg}


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("worst of an empty list")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"worst expects numbers, got {value!r}")
        if math.isnan(value):
            raise ValueError("worst of a list holding NaN")
    return float(max(values))


# LEVELS, AVERAGES AND MARGINS

def level_at(t, v, when):
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when} outside the waveform [{t[0]}, {t[-1]}]")
    return float(np.interp(when, t, np.asarray(v, dtype=float)))


def average(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not start < stop:
        raise ValueError(f"start must be before stop, got {start} and {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start}, {stop}] outside the waveform [{t[0]}, {t[-1]}]")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def margin_deg(sample_edges, ring_edges, period):
    """Least distance from a sampling instant to the nearest ring edge, in degrees of period."""
    samples = np.asarray(sample_edges, dtype=float)
    ring = _increasing("ring_edges", ring_edges)
    if samples.size == 0:
        raise MeasureError("no sampling edge")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    index = np.searchsorted(ring, samples)
    if np.any(index == 0) or np.any(index == ring.size):
        raise MeasureError("a sampling edge has no ring edge on one side")
    nearest = np.minimum(samples - ring[index - 1], ring[index] - samples)
    return float(360.0 * nearest.min() / period)
