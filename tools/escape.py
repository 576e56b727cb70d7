import argparse
import concurrent.futures
import hashlib
import inspect
import json
import math
import pathlib
import resource
import statistics
import sys
import time
import types

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from benches import bench  # noqa: E402
from tools.lock_range import TAKEOVER_CORNERS  # noqa: E402
from trng import count as count_module, measure, trim  # noqa: E402

CORNERS = dict(zip(("tt", "ss_hot", "ss_cold", "ff_cold"), TAKEOVER_CORNERS))
CODES = (0, trim.MAX_CODE)
START = 1e-9
AFTER = 150e-9                      # window after the closure, at every corner
DOUBLINGS = 3                       # a start still undecided runs again with twice the window, at most this often
RESOLUTION_DEG = 0.1
BIN_DEG = 5.0
FIT_BINS = 2
ESCAPE_SPAN_DEG = 12.0              # bisection runs this near the boundary enter the escape fit
TARGET_RATIO = 0.8
VECTORS = ["v(outp0)", "v(div0)"]


class EscapeError(RuntimeError):
    pass


def closure_of(name):
    """The lock benches' closure at this corner, after its start-up and readiness (bench.closure)."""
    _, vdd, temp, _ = CORNERS[name]
    return bench.closure(types.SimpleNamespace(vdd=vdd, temp=float(temp)))


# RUNS

def stamp(corner, *fields):
    """What a kept run must match: models, cells, deck and measure code, and the run's own settings."""
    code = [bench, trim, count_module, measure.read_wrdata, measure.edges]
    text = [corner.header, corner.netlist.read_text(), *map(inspect.getsource, code), repr(fields)]
    return hashlib.sha256("\n".join(text).encode()).hexdigest()


def kept(folder, key):
    saved = folder / "run.json"
    if saved.exists():
        record = json.loads(saved.read_text())
        if record.get("stamp") == key:
            record["kept"] = True
            return record
    return None


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def count(job):
    """Production code of the part and the corner's f_ext, with the injection open."""
    folder, name = job
    corner = bench.Corner.local(folder, *CORNERS[name])
    key = stamp(corner, "count", str(bench.TABLE), bench.TABLE.read_text())
    record = kept(folder, key)
    if record:
        return record
    began = child_cpu()
    try:
        code, reading = bench.production_code(corner)
        rejected = None
    except trim.TrimError as error:
        code, reading = bench.production_code(corner, diagnose=True)
        rejected = str(error)
    f_osc, f_ext = bench.free_running(corner, "free")
    record = {"stamp": key, "corner": name, "code": code, "n_osc": reading.n_osc, "delta": reading.delta,
              "rejected": rejected, "f_osc": f_osc, "f_ext": f_ext, "cpu": child_cpu() - began, "kept": False}
    (folder / "run.json").write_text(json.dumps(record))
    return record


def lock(job):
    """One closure in a single-copy deck; the ring5 and divider rising edges, or the error that stopped it."""
    folder, name, code, start_deg, after, period = job
    corner = bench.Corner.local(folder, *CORNERS[name])
    start = START + start_deg / 360.0 * period
    closure = closure_of(name)
    key = stamp(corner, "lock", code, start, closure, after)
    record = kept(folder, key)
    if record:
        return record
    began = child_cpu()
    record = {"stamp": key, "corner": name, "code": code, "start_deg": start_deg, "after": after, "kept": False}
    try:
        bench.copies_run(corner, "lock", [bench.Copy("0", code, start, closure)], closure + after)
        t, v = bench.waves(corner, "lock0", VECTORS)
        level = bench.corner_mid(corner)
        record["ring"] = measure.edges(t, v["v(outp0)"], level, "rise").tolist()
        record["reference"] = measure.edges(t, v["v(div0)"], level, "rise").tolist()
    except (bench.BenchError, ValueError) as error:
        record["error"] = f"{type(error).__name__}: {error}"
    record["cpu"] = child_cpu() - began
    (folder / "run.json").write_text(json.dumps(record))
    return record


class Runner:
    """Runs what is asked in rounds on the pool and keeps every record by its settings."""

    def __init__(self, pool, work, periods):
        self.pool, self.work, self.periods = pool, work, periods
        self.records = {}
        self.runs = self.kept = 0
        self.cpu = 0.0

    @staticmethod
    def key(name, code, start_deg, after):
        return name, code, round(start_deg % 360.0, 6), round(after * 1e12)

    def folder(self, name, code, start_deg, after):
        return self.work / name / f"code{code}_start{start_deg % 360.0:09.5f}_after{after * 1e9:g}ns"

    def run(self, asked):
        missing = []
        for request in asked:
            key = self.key(*request)
            if key not in self.records and key not in {self.key(*other) for other in missing}:
                missing.append(request)
        if not missing:
            return
        jobs = [(self.folder(*request), request[0], request[1], request[2] % 360.0, request[3],
                 self.periods[request[0]]) for request in missing]
        began = time.time()
        for request, record in zip(missing, self.pool.map(lock, jobs)):
            self.records[self.key(*request)] = record
            self.runs += 1
            self.kept += record["kept"]
            self.cpu += 0.0 if record["kept"] else record["cpu"]
        fresh = sum(not self.records[self.key(*request)]["kept"] for request in missing)
        print(f"  {len(missing)} runs ({fresh} simulated, {len(missing) - fresh} kept), {time.time() - began:.0f} s",
              flush=True)

    def get(self, name, code, start_deg, after):
        return self.records[self.key(name, code, start_deg, after)]


# ONE RUN

class Outcome:
    """A lock run measured: its settle time, final phase and phase steps, or why it has none."""

    def __init__(self, record):
        self.record = record
        self.start_deg = record["start_deg"]
        self.closure = closure_of(record["corner"])
        self.stop = self.closure + record["after"]
        self.settle = self.final = self.stray = None
        self.failure = record.get("error")
        if self.failure:
            return
        self.ring, self.reference = record["ring"], record["reference"]
        try:
            result = measure.settle_time(self.ring, self.reference, self.closure, self.stop)
            self.settle, self.final = result.seconds, result.final_phase_deg
        except measure.NotLocked as error:
            self.failure = f"not locked: {error}"
        self.phase, self.change = measure.phase_steps(self.ring, self.reference, self.closure)

    @property
    def why(self):
        return self.failure or self.stray

    def decay(self):
        times, phase = measure.phases([edge for edge in self.ring if edge > self.closure], self.reference)
        return measure.decay_time(times, phase, self.final)


def lock_states(outcomes, prior=None):
    """The lock axis and each outcome's lock state (0 on the axis, 1 half a period off), or None where
    it did not lock or ended off both states.

    Each final phase is first put to the nearer state of the prior axis, where one is given, so that
    a run resting at the unstable point cannot pull a two-run axis apart; the axis is then fitted to
    the runs within 45 degrees of a state.
    """
    finals = {k: outcome.final for k, outcome in enumerate(outcomes) if outcome.final is not None}
    if len(finals) < 2 and prior is None:
        raise EscapeError(f"{len(finals)} of {len(outcomes)} runs locked, 2 needed for the lock axis")
    if prior is None:
        axis, _ = measure.lock_axis(list(finals.values()))
    else:
        near = [final for final in finals.values() if abs((final - prior + 90.0) % 180.0 - 90.0) <= 45.0]
        if len(near) >= 2:
            axis, _ = measure.lock_axis(near)
        else:
            axis = near[0] if near else prior
        # Labels follow the prior: an axis at 178 deg against a prior at 2 deg is taken as -2 deg
        axis = prior + (axis - prior + 90.0) % 180.0 - 90.0
    states = []
    for k, outcome in enumerate(outcomes):
        outcome.stray = None
        if k not in finals:
            states.append(None)
            continue
        offset = (finals[k] - axis) % 360.0
        state = int(90.0 <= offset < 270.0)
        distance = abs((offset + 90.0) % 180.0 - 90.0)
        if distance > measure.LOCK_TOLERANCE_DEG:
            outcome.stray = f"ended {distance:.0f} deg from both lock states"
            state = None
        states.append(state)
    return axis, states


def response_of(outcomes):
    pairs = [(outcome.phase, outcome.change) for outcome in outcomes if outcome.record.get("ring")]
    if not pairs:
        raise EscapeError("no run gave phase steps")
    phase = [value for pair in pairs for value in pair[0]]
    change = [value for pair in pairs for value in pair[1]]
    response = measure.phase_response(phase, change, BIN_DEG)
    return response, measure.stability(response, FIT_BINS), (phase, change)


def stable_time(outcomes):
    fits = []
    for outcome in outcomes:
        if outcome.settle is None or outcome.stray:
            continue
        try:
            fits.append(outcome.decay())
        except measure.MeasureError:
            pass
    if not fits:
        raise EscapeError("no settled run gave a decay to its lock state")
    return statistics.median(fits), len(fits)


# BOUNDARY SEARCH

class Boundary:
    """The start delay between the two basins at one corner and code, bisected from a bracket.

    search() is a generator: it yields the runs it needs, as (corner, code, start, window), and is
    sent their records. Start delays are kept unwrapped so that a bracket may cross 360 degrees.
    """

    def __init__(self, name, code, bracket, width, prior_axis, prior_states, limit):
        self.name, self.code, self.bracket, self.width = name, code, bracket, width
        self.prior_axis, self.prior_states, self.limit = prior_axis, prior_states, limit
        self.outcomes = {}
        self.points = []                 # (unwrapped start, state, outcome) of every decided start
        self.steps = self.moves = self.doublings = 0
        self.low = self.high = None
        self.axis = None
        self.error = None

    def decide(self, start):
        for doubling in range(DOUBLINGS + 1):
            after = AFTER * 2 ** doubling
            record, = yield [(self.name, self.code, start, after)]
            if record.get("error"):
                raise EscapeError(f"start {start % 360:.3f} deg: {record['error']}")
            outcome = Outcome(record)
            self.outcomes[start % 360.0, after] = outcome
            latest = {}
            for (wrapped, window), other in sorted(self.outcomes.items()):
                latest[wrapped] = other
            self.axis, states = lock_states(list(latest.values()), self.prior_axis)
            state = dict(zip(latest, states))[start % 360.0]
            if state is not None:
                self.points = [point for point in self.points if point[0] != start]
                self.points.append((start, state, outcome))
                return state
            self.doublings += 1
        raise EscapeError(f"start {start % 360:.3f} deg undecided after a window of {after * 1e9:.0f} ns: {outcome.why}")

    def search(self):
        low, high = self.bracket
        yield [(self.name, self.code, low, AFTER), (self.name, self.code, high, AFTER)]
        state_low = yield from self.decide(low)
        state_high = yield from self.decide(high)

        # BRACKET AT THIS CODE
        # A start 180 degrees on ends in the other state, so stepping one way finds a boundary within
        # half a period; the way is the one the production code's states point to.
        upward = state_low == self.prior_states[0]
        while state_low == state_high:
            self.moves += 1
            if self.width * self.moves > 180.0 + self.width:
                raise EscapeError(f"no change of lock state over {self.width * self.moves:.0f} deg of start delay")
            if upward:
                low, state_low = high, state_high
                high += self.width
                state_high = yield from self.decide(high)
            else:
                high, state_high = low, state_low
                low -= self.width
                state_low = yield from self.decide(low)

        # BISECTION
        while high - low > RESOLUTION_DEG and (self.limit is None or self.steps < self.limit):
            middle = (low + high) / 2
            state = yield from self.decide(middle)
            self.steps += 1
            if state == state_low:
                low = middle
            else:
                high = middle
        self.low, self.high = low, high

    @property
    def centre(self):
        return (self.low + self.high) / 2

    @property
    def resolution(self):
        return (self.high - self.low) / 2

    def escape(self, state=None):
        near = [(abs(start - self.centre), outcome.settle) for start, end, outcome in self.points
                if abs(start - self.centre) <= ESCAPE_SPAN_DEG and state in (None, end)]
        return measure.escape_fit([d for d, _ in near], [s for _, s in near])


def drive(runner, searches):
    """Step every search together, one round of runs at a time; a search that raises keeps its error."""
    asked = {}
    for boundary, generator in searches.items():
        asked[boundary] = next(generator)
    while asked:
        runner.run([request for requests in asked.values() for request in requests])
        for boundary in list(asked):
            records = [runner.get(*request) for request in asked[boundary]]
            try:
                asked[boundary] = searches[boundary].send(records)
            except StopIteration:
                del asked[boundary]
            except (EscapeError, measure.MeasureError) as error:
                boundary.error = str(error)
                del asked[boundary]


def bracket_of(starts, states):
    """The narrowest pair of neighbouring decided starts that end in different lock states."""
    decided = [(start, state) for start, state in zip(starts, states) if state is not None]
    pairs = [(b[0] - a[0], a, b) for a, b in zip(decided, decided[1:]) if a[1] != b[1]]
    if not pairs:
        raise EscapeError("every decided start ends in one lock state: no boundary in the sweep")
    _, a, b = min(pairs)
    return (a[0], b[0]), (a[1], b[1])


# REPORT

def response_lines(response):
    lines = ["  bin deg    change deg/edge  edges"]
    for centre, mean, edges in zip(response.centres, response.mean, response.count):
        low = centre - response.bin_deg / 2
        value = "           -" if edges == 0 else f"{mean:+12.2f}"
        lines.append(f"  {low:5.0f}-{low + response.bin_deg:<5.0f}{value}  {edges:6d}")
    return lines


def stability_lines(points, target=TARGET_RATIO):
    kind = "zero crossing" if points.crossing else "least drift, no zero crossing in the band"
    verdict = "met" if points.ratio >= target else "NOT MET"
    return [f"  stable point {points.stable_deg:.1f} deg, slope {points.stable_slope:+.3f} deg/deg",
            f"  unstable point {points.unstable_deg:.1f} deg ({kind}), slope {points.unstable_slope:+.3f} deg/deg",
            f"  slope ratio |unstable| / |stable| {points.ratio:.2f} ({verdict}, target {target:g})"]


def as_json(response):
    mean = [None if math.isnan(value) else value for value in response.mean]
    where = [None if math.isnan(value) else value for value in response.where]
    return {"bin_deg": response.bin_deg, "centres": response.centres, "mean": mean, "count": response.count,
            "where": where}


def plot(folder, name, title, response, points, raw):
    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.plot(raw[0], raw[1], ".", color="0.75", markersize=2, label="edges")
    filled = [(c, m) for c, m, n in zip(response.centres, response.mean, response.count) if n]
    axes.plot([c for c, _ in filled], [m for _, m in filled], "o-", color="C0", markersize=3,
              label=f"mean, {response.bin_deg:g} deg bins")
    axes.axhline(0.0, color="k", linewidth=0.6)
    for where, color, label in ((points.stable_deg, "C2", "stable"), (points.unstable_deg, "C3", "unstable")):
        axes.axvline(where, color=color, linewidth=0.8, linestyle="--", label=label)
    axes.set_xlim(0, 180)
    axes.set_xlabel("phase against the divider, modulo 180 (deg)")
    axes.set_ylabel("change per edge (deg)")
    axes.set_title(f"{title}, slope ratio {points.ratio:.2f}", fontsize=9)
    axes.legend(fontsize=6, loc="best")
    figure.tight_layout()
    path = folder / f"escape_{name}.png"
    figure.savefig(path)
    pyplot.close(figure)
    return path


def corner_title(name):
    process, vdd, temp, passives = CORNERS[name]
    return f"{name} ({process}, {vdd:g} V, {temp:g} C, {passives})"


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Phase response, settle over start delays and escape from the "
                                                 "basin boundary, at each sign-off corner on the extracted core.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--codes", nargs="+", type=int, default=list(CODES), help="codes whose boundary is bisected")
    parser.add_argument("--starts", type=int, default=32, help="start delays over one locked ring5 period")
    parser.add_argument("--steps", type=int, help="bisection steps at most (default: until 0.1 deg)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--work", default="build/escape", help="run folders, one a run")
    parser.add_argument("--plot", help="folder for the phase-response pictures (default: the work folder)")
    args = parser.parse_args()
    if args.starts < 4:
        parser.error("--starts must be 4 or more")
    if any(not 0 <= code <= trim.MAX_CODE for code in args.codes):
        parser.error(f"codes run from 0 to {trim.MAX_CODE}")
    if args.steps is not None and args.steps < 1:
        parser.error("--steps must be 1 or more")
    work = pathlib.Path(args.work).resolve()
    pictures = pathlib.Path(args.plot).resolve() if args.plot else work
    began = time.time()
    lines = []
    failures = []
    result = {"settings": {"corners": args.corners, "codes": args.codes, "starts": args.starts, "steps": args.steps,
                           "closure_ns": {name: closure_of(name) * 1e9 for name in args.corners}, "window_ns": AFTER * 1e9, "doublings": DOUBLINGS,
                           "bin_deg": BIN_DEG, "fit_bins": FIT_BINS, "resolution_deg": RESOLUTION_DEG,
                           "escape_span_deg": ESCAPE_SPAN_DEG, "target_ratio": TARGET_RATIO},
              "corners": {}}

    def say(text=""):
        print(text, flush=True)
        lines.append(text)

    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        # PRODUCTION CODE
        print("counts", flush=True)
        counts = dict(zip(args.corners, pool.map(count, [(work / name / "count", name) for name in args.corners])))
        periods = {name: 2.0 / counts[name]["f_ext"] for name in args.corners}
        runner = Runner(pool, work, periods)

        # START DELAYS
        print("start delays", flush=True)
        sweep = {name: [(name, counts[name]["code"], 360.0 * k / args.starts, AFTER) for k in range(args.starts)]
                 for name in args.corners}
        runner.run([request for requests in sweep.values() for request in requests])

        corners = {}
        for name in args.corners:
            summary = {"count": {key: counts[name][key] for key in ("code", "n_osc", "delta", "rejected")},
                       "f_ext_mhz": counts[name]["f_ext"] / 1e6, "period_ns": periods[name] * 1e9}
            result["corners"][name] = summary
            try:
                outcomes = [Outcome(runner.get(*request)) for request in sweep[name]]
                for outcome in outcomes:
                    if outcome.record.get("error"):
                        raise EscapeError(f"start {outcome.start_deg:.2f} deg: {outcome.record['error']}")
                axis, states = lock_states(outcomes)
                corners[name] = (outcomes, axis, states)
            except (EscapeError, measure.MeasureError) as error:
                failures.append(f"{name}: {error}")
                summary["error"] = str(error)

        # BOUNDARIES
        print("boundaries", flush=True)
        searches = {}
        for name, (outcomes, axis, states) in corners.items():
            starts = [outcome.start_deg for outcome in outcomes]
            try:
                bracket, prior = bracket_of(starts, states)
            except EscapeError as error:
                failures.append(f"{name}: {error}")
                result["corners"][name]["error"] = str(error)
                continue
            for code in args.codes:
                boundary = Boundary(name, code, bracket, 360.0 / args.starts, axis, prior, args.steps)
                searches[boundary] = boundary.search()
        drive(runner, searches)

    # REPORT
    say(f"Escape from the basin boundary on the extracted core; closure at each corner's lock-bench closure after en, "
        f"window {AFTER * 1e9:g} ns after it, doubled up to {DOUBLINGS} times for an undecided bisection start")
    for name in args.corners:
        summary = result["corners"][name]
        counted = counts[name]
        say()
        say(f"CORNER {corner_title(name)}, closure {closure_of(name) * 1e9:g} ns after en")
        text = f" (rejected: {counted['rejected']}; nearest range used)" if counted["rejected"] else ""
        say(f"  count at {bench.TRIM_TEMP:g} C: n_osc {counted['n_osc']}, delta {counted['delta']}, "
            f"code {counted['code']}{text}")
        say(f"  f_ext {summary['f_ext_mhz']:.2f} MHz, locked ring5 period {summary['period_ns']:.3f} ns")
        if name not in corners:
            say(f"  FAILED: {summary['error']}")
            continue
        outcomes, axis, states = corners[name]
        code = counted["code"]

        # SETTLE OVER START DELAYS
        say(f"  lock states {axis:.1f} and {axis + 180:.1f} deg; {args.starts} start delays at code {code}:")
        settles, starts = [], []
        for k, (outcome, state) in enumerate(zip(outcomes, states)):
            if state is None:
                text = outcome.why
            else:
                text = f"settle {outcome.settle * 1e9:6.1f} ns, final {outcome.final:5.1f} deg, state {state}"
                settles.append(outcome.settle)
            say(f"  start {k:2d} at {outcome.start_deg:6.2f} deg: {text}")
            starts.append({"start_deg": outcome.start_deg, "state": state, "why": outcome.why,
                           "settle_ns": None if outcome.settle is None else outcome.settle * 1e9,
                           "final_deg": outcome.final})
        summary.update({"code": code, "axis_deg": axis, "starts": starts})
        unlocked = [k for k, state in enumerate(states) if state is None]
        if unlocked:
            summary["worst_settle_ns"] = None
            say(f"  worst settle: none, starts {', '.join(map(str, unlocked))} did not lock "
                f"(budget {bench.SETTLE_LIMIT * 1e9:g} ns NOT MET)")
        else:
            worst = measure.worst(settles)
            summary["worst_settle_ns"] = worst * 1e9
            verdict = "met" if worst <= bench.SETTLE_LIMIT else "NOT MET"
            say(f"  worst settle {worst * 1e9:.1f} ns ({verdict}, budget {bench.SETTLE_LIMIT * 1e9:g} ns)")

        # PHASE RESPONSE
        try:
            response, points, raw = response_of(outcomes)
            say(f"  phase response at code {code}, {sum(response.count)} edges "
                "(first edge after the closure left out, phase modulo 180):")
            for line in response_lines(response) + stability_lines(points):
                say(line)
            tau, fits = stable_time(outcomes)
            say(f"  stable time constant {tau * 1e9:.2f} ns (median of {fits} runs)")
            path = plot(pictures, name, f"{name}, code {code}", response, points, raw)
            say(f"  picture {path}")
            summary.update({"response": as_json(response), "stability": dict(points.__dict__, ratio=points.ratio),
                            "tau_stable_ns": tau * 1e9})
        except (EscapeError, measure.MeasureError) as error:
            failures.append(f"{name} phase response: {error}")
            summary["response_error"] = str(error)
            say(f"  phase response FAILED: {error}")

        # ESCAPE AT EACH CODE
        summary["codes"] = {}
        for boundary in [b for b in searches if b.name == name]:
            entry = summary["codes"][boundary.code] = {"steps": boundary.steps, "moves": boundary.moves,
                                                       "doublings": boundary.doublings}
            say(f"  code {boundary.code}: boundary from the bracket {boundary.bracket[0]:.2f} to "
                f"{boundary.bracket[1]:.2f} deg, {boundary.moves} bracket moves, {boundary.steps} bisection steps, "
                f"{boundary.doublings} windows doubled")
            if boundary.error:
                failures.append(f"{name} code {boundary.code}: {boundary.error}")
                entry["error"] = boundary.error
                say(f"    FAILED: {boundary.error}")
                continue
            reached = "" if boundary.resolution <= RESOLUTION_DEG else \
                f", short of {RESOLUTION_DEG:g} deg at the step limit"
            say(f"    boundary at {boundary.centre % 360:.3f} deg +- {boundary.resolution:.3f}{reached}")
            entry.update({"boundary_deg": boundary.centre % 360, "resolution_deg": boundary.resolution,
                          "axis_deg": boundary.axis, "runs": []})
            for start, state, outcome in sorted(boundary.points, key=lambda point: point[0]):
                distance = abs(start - boundary.centre)
                say(f"    start {start % 360:9.4f} deg, {distance:8.4f} from the boundary: state {state}, "
                    f"settle {outcome.settle * 1e9:6.1f} ns, window {outcome.record['after'] * 1e9:g} ns")
                entry["runs"].append({"start_deg": start % 360, "distance_deg": distance, "state": state,
                                      "settle_ns": outcome.settle * 1e9, "window_ns": outcome.record["after"] * 1e9})
            try:
                fit = boundary.escape()
                tau, fits = stable_time([point[2] for point in boundary.points])
                say(f"    escape time constant {fit.tau * 1e9:.2f} ns (settle = tau ln(1/distance) + "
                    f"{fit.offset * 1e9:.1f} ns, {fit.points} runs within {ESCAPE_SPAN_DEG:g} deg, "
                    f"rms {fit.rms * 1e9:.1f} ns); stable time constant {tau * 1e9:.2f} ns (median of {fits} runs)")
                entry.update({"tau_escape_ns": fit.tau * 1e9, "offset_ns": fit.offset * 1e9, "rms_ns": fit.rms * 1e9,
                              "fit_runs": fit.points, "tau_stable_ns": tau * 1e9, "sides": {}})

                # Each side alone: a drift band on one side only slows that side's escape
                for state in (0, 1):
                    try:
                        side = boundary.escape(state)
                    except measure.MeasureError as error:
                        say(f"    runs ending in state {state}: no fit of their own ({error})")
                        continue
                    say(f"    runs ending in state {state}: escape time constant {side.tau * 1e9:.2f} ns, "
                        f"offset {side.offset * 1e9:.1f} ns, {side.points} runs, rms {side.rms * 1e9:.1f} ns")
                    entry["sides"][state] = {"tau_escape_ns": side.tau * 1e9, "offset_ns": side.offset * 1e9,
                                             "rms_ns": side.rms * 1e9, "fit_runs": side.points}

                response, points, raw = response_of([point[2] for point in boundary.points])
                say(f"    phase response of the bisection runs at code {boundary.code}, {sum(response.count)} edges:")
                for line in response_lines(response):
                    say("  " + line)
                for line in stability_lines(points):
                    say("  " + line)
                # The bisection's starts lie near the boundary, so these runs fill the bins at the unstable point
                path = plot(pictures, f"{name}_code{boundary.code}", f"{name}, code {boundary.code}, bisection runs",
                            response, points, raw)
                say(f"    picture {path}")
                entry.update({"response": as_json(response), "stability": dict(points.__dict__, ratio=points.ratio)})
            except (EscapeError, measure.MeasureError) as error:
                failures.append(f"{name} code {boundary.code}: {error}")
                entry["error"] = str(error)
                say(f"    FAILED: {error}")

    say()
    say(f"{runner.runs} lock runs ({runner.kept} kept from an earlier run in {work}), "
        f"{runner.cpu / 60 + sum(c['cpu'] for c in counts.values() if not c['kept']) / 60:.1f} CPU minutes of "
        f"ngspice this time, {(time.time() - began) / 60:.1f} min with {args.jobs} jobs")
    for failure in failures:
        say(f"FAILED {failure}")
    result["failures"] = failures
    work.mkdir(parents=True, exist_ok=True)
    (work / "escape.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    (work / "escape.txt").write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
