import argparse
import concurrent.futures
import json
import pathlib
import re
import sys
import time

from benches import bench
from trng import trim

CODES = range(trim.CODES)
START = 1e-9
CLOSURE = bench.CLOSURES[1.2, 25.0]  # the lock benches' closure at tt, after start-up and readiness
AFTER = 90e-9                       # a settle time up to the 60 ns of settle_ns, and the eight edges that judge it
PHASES = 8
SEARCH_PHASES = (0,)                # of the PHASES start phases, those run while the edges are searched
RESOLUTION = 0.002                  # edges are bisected to this step of x
STRIDE = 0.015                      # step outwards or inwards while an edge is not yet bracketed
GUESS_MARGIN = 0.004                # first points each side of a guessed edge
# Bench capacitors in fF on every ramp of ring5 (first) or ring3 (second): none, ring5 alone, ring3 alone.
# One fF moves x by about 6%.
CALIBRATION = [(0.0, 0.0), (1.0, 0.0), (0.0, 1.5)]
TAKEOVER_CORNERS = [("tt", 1.2, 25, "typ"), ("ss", 1.08, 85, "wcs"), ("ss", 1.08, -20, "wcs"), ("ff", 1.32, -20, "bcs")]


# DETUNING

class Detune:
    """Both ring periods as planes in the two bench capacitances, through three free-running counts.

    Loading one ring moves the other's period too, by 2 to 4% as much, through the shared header and
    bias, which is 0.2% of x at the ends of the table, so each period takes a slope in both capacitances.
    """

    def __init__(self, counted):
        (base, f_osc0, f_ext0), (ring5, f_osc5, f_ext5), (ring3, f_osc3, f_ext3) = counted
        self.osc0, self.ext0 = 1 / f_osc0, 1 / f_ext0
        self.osc5 = (1 / f_osc5 - self.osc0) / ring5[0]
        self.ext5 = (1 / f_ext5 - self.ext0) / ring5[0]
        self.osc3 = (1 / f_osc3 - self.osc0) / ring3[1]
        self.ext3 = (1 / f_ext3 - self.ext0) / ring3[1]
        self.x0 = self.x(0.0, 0.0)

    def osc_period(self, c5, c3):
        return self.osc0 + self.osc5 * c5 + self.osc3 * c3

    def ext_period(self, c5, c3):
        return self.ext0 + self.ext5 * c5 + self.ext3 * c3

    def x(self, c5, c3):
        return 1 - self.osc_period(c5, c3) / (2 * self.ext_period(c5, c3))

    def load(self, x):
        """Capacitances (ring5, ring3) in fF that put the part at x; only one ring is loaded."""
        ratio = 2 * (1 - x)
        if x < self.x0:
            return (ratio * self.ext0 - self.osc0) / (self.osc5 - ratio * self.ext5), 0.0
        return 0.0, (ratio * self.ext0 - self.osc0) / (self.osc3 - ratio * self.ext3)


def count(job):
    folder, index, load = job
    corner = bench.Corner.local(folder / f"count{index}")
    f_osc, f_ext = bench.free_running(corner, "free", extra=load)
    return load, f_osc, f_ext


def calibrate(pool, work):
    counted = list(pool.map(count, [(work, i, load) for i, load in enumerate(CALIBRATION)]))
    lines = [f"# count with {load[0]:g} fF on ring5, {load[1]:g} fF on ring3: f_osc {f_osc / 1e6:.2f} MHz, "
             f"f_ext {f_ext / 1e6:.2f} MHz, x {(f_osc - f_ext / 2) / f_osc:+.4f}" for load, f_osc, f_ext in counted]
    print("\n".join(lines), flush=True)
    return Detune(counted), lines


# LOCK DECKS

def lock_deck(job):
    """One deck of copies, each with its own code, detuning and start phase; the settle time or None each."""
    folder, name, tests, detune = job
    corner = bench.Corner.local(folder / name)
    copies = []
    for tag, (code, x, phase) in enumerate(tests):
        load = detune.load(x)
        start = START + phase * detune.ext_period(*load) / PHASES
        copies.append(bench.Copy(tag, code, start, CLOSURE, extra_ff=load))
    results = bench.copies_run(corner, "lock", copies, CLOSURE + AFTER)
    return [None if settle is None else settle.seconds for settle, _ in results]


class Runner:
    """Runs each round's tests and keeps every outcome."""

    def __init__(self, pool, work, jobs, detune):
        self.pool, self.work, self.jobs, self.detune = pool, work, jobs, detune
        self.saved = work / "outcomes.json"
        self.outcomes = {}
        if self.saved.exists():
            self.outcomes = {(code, x, phase): settle for code, x, phase, settle in json.loads(self.saved.read_text())}
            print(f"{len(self.outcomes)} outcomes kept from an earlier run in {self.saved}", flush=True)
        self.kept = len(self.outcomes)
        self.rounds = 0
        self.copies = 0

    def run(self, tests):
        tests = sorted({test for test in tests if test not in self.outcomes})
        if not tests:
            return 0
        self.rounds += 1
        self.copies += len(tests)
        # One copy a deck: a deck of nine copies took more than twice the CPU time of nine single copies,
        # because every copy's edges shorten the time step of all.
        decks = [[test] for test in tests]
        jobs = [(self.work, f"round{self.rounds}_copy{k}", deck, self.detune) for k, deck in enumerate(decks)]
        began = time.time()
        for deck, settles in zip(decks, self.pool.map(lock_deck, jobs)):
            self.outcomes.update(zip(deck, settles))
        print(f"round {self.rounds}: {len(tests)} copies, {time.time() - began:.0f} s", flush=True)
        for code, x, phase in tests:
            settle = self.outcomes[code, x, phase]
            text = "not locked" if settle is None else f"settled in {settle * 1e9:.1f} ns"
            print(f"  code {code} x {x:+.4f} phase {phase}/{PHASES}: {text}", flush=True)
        rows = [[code, x, phase, settle] for (code, x, phase), settle in sorted(self.outcomes.items())]
        self.saved.write_text(json.dumps(rows))
        return len(tests)

    def point(self, code, x, phases):
        """Phases run at a point that locked, and the longest settle time, or None if one did not lock."""
        settles = [self.outcomes[code, x, phase] for phase in phases]
        if any(settle is None for settle in settles):
            return None
        return max(settles)


def key(x):
    return round(x, 5)


# EDGE SEARCH

class Edge:
    """One side of one code's range: side -1 is the low edge, +1 the high edge."""

    def __init__(self, code, side, guess):
        self.code, self.side, self.guess = code, side, guess
        self.inside = None                  # locked at the search phases, or next to a point that failed at all
        self.outside = None                 # failed at one phase or more
        self.verified = None                # (x, escape): every phase locked
        self.failed = []

    def step(self):
        """The next points to run, as (x, phases); none once the edge is verified."""
        if self.verified is not None:
            return []
        if self.inside is None and self.outside is None:
            return [(key(self.guess - self.side * GUESS_MARGIN), SEARCH_PHASES),
                    (key(self.guess + self.side * GUESS_MARGIN), SEARCH_PHASES)]
        if self.outside is None:
            return [(key(self.inside + self.side * STRIDE), SEARCH_PHASES)]
        if self.inside is None:
            return [(key(self.outside - self.side * STRIDE), SEARCH_PHASES)]
        if abs(self.outside - self.inside) > RESOLUTION * 1.01:
            return [(key((self.inside + self.outside) / 2), SEARCH_PHASES)]
        return [(self.inside, range(PHASES))]

    def update(self, runner):
        for x, phases in self.step():
            escape = runner.point(self.code, x, phases)
            if escape is None:
                self.failed.append(x)
                if self.outside is None or self.side * (x - self.outside) < 0:
                    self.outside = x
                if self.inside is not None and self.side * (self.inside - x) >= 0:
                    # A point that locked at the search phases failed at another; the next one in is run at all
                    self.inside = key(x - self.side * RESOLUTION) if len(phases) == PHASES else None
            elif self.outside is not None and self.side * (x - self.outside) >= 0:
                # Beyond a point that failed: a single phase can fail well inside the range by a slow
                # escape, and a range with such a point in it would not lock every part.
                continue
            elif len(phases) == PHASES:
                self.verified = (x, escape)
            elif self.inside is None or self.side * (x - self.inside) > 0:
                self.inside = x
        if self.inside is None and self.outside is not None and self.side * (self.outside - self.guess) < -0.15:
            raise SystemExit(f"code {self.code}: no locking point within 15% inside the guessed edge")


def tests_of(edges):
    return [(edge.code, x, phase) for edge in edges for x, phases in edge.step() for phase in phases]


def guesses(path):
    """Edge guesses from an earlier table, or a wide range below the free-running point."""
    try:
        table = trim.load_table(path)
    except ValueError:
        return None
    return {code: (table.low[code], table.high[code]) for code in CODES}


# PLUS-ONE RULE

def keep_plus_one(ranges):
    """Narrow ranges until wherever code c is the least that locks, code c + 1 locks too.

    A narrowed range still only holds points that locked, so the table stays true; each change is
    returned for the table's comments.
    """
    ranges = {code: list(edges) for code, edges in ranges.items()}
    changes = []
    while True:
        bounds = sorted({value for low, high in ranges.values() for value in (low, high)})
        for left, right in zip(bounds, bounds[1:]):
            middle = (left + right) / 2
            held = [code for code in CODES if ranges[code][0] < middle < ranges[code][1]]
            if not held or held[0] == trim.MAX_CODE or held[0] + 1 in held:
                continue
            code = held[0]
            above = left >= ranges[code + 1][1]
            side, value = (1, left) if above else (0, right)
            changes.append(f"# code {code} {'high' if above else 'low'} edge {ranges[code][side]:+.4f} held to "
                           f"{value:+.4f}, inside code {code + 1}'s range, for the chooser's plus-one rule")
            ranges[code][side] = value
            if not ranges[code][0] < ranges[code][1]:
                raise SystemExit(f"code {code}: no range left under the plus-one rule")
            break
        else:
            return {code: tuple(edges) for code, edges in ranges.items()}, changes


# TAKEOVER CURRENT

def takeover_deck():
    """Bias, one ring5 stage held mid-swing each way, and a sync inverter per code and direction into vdd/2,
    its injection window held open.

    Logic levels are on vdd, not on the header's rail: the op point needs no exact level on an enable."""
    lines = ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0", "Xbias vdd 0 hi vbn vbp core trng_bias",
             "Xfall core 0 vbn vbp 0 core hi hi ramp_fall out_fall tap_fall trng_stage",
             "Vfall ramp_fall 0 {vdd/2}",
             "Xrise core 0 vbn vbp 0 core hi lo ramp_rise out_rise tap_rise trng_stage",
             "Vrise ramp_rise 0 {vdd/2}"]
    probes = ["i(vfall)", "i(vrise)"]
    for code in CODES:
        enables = " ".join("hi" if bit else "lo" for bit in trim.pins(code))
        for direction, drive in (("up", "lo"), ("down", "hi")):
            name = f"{direction}{code}"
            lines += [f"Xsync_{name} core 0 vbn vbp {drive} out_{name} {enables} hi lo trng_syncinv",
                      f"V{name} out_{name} 0 {{vdd/2}}"]
            probes.append(f"i(v{name})")
    lines += [".control", "op", "print " + " ".join(probes), ".endc"]
    return "\n".join(lines), probes


def takeover(job):
    folder, (process, vdd, temp, passives) = job
    # The stage and the sync inverter as cells of their own, from the schematic: the extraction adds
    # capacitance alone, which an operating point does not see.
    corner = bench.Corner.local(folder / f"takeover_{process}_{vdd:g}V_{temp:g}C", process, vdd, temp, passives,
                                view="schematic")
    body, probes = takeover_deck()
    log = bench.run(corner, "takeover", body)
    values = {}
    for probe in probes:
        match = re.search(r"^%s\s*=\s*(\S+)" % re.escape(probe), log, re.M)
        if not match:
            raise SystemExit(f"takeover deck: {probe} not printed ({corner.dir})")
        values[probe] = abs(float(match.group(1)))
    fall = values["i(vfall)"]
    rows = [(code, values[f"i(vup{code})"], values[f"i(vdown{code})"]) for code in CODES]
    return corner.name, fall, values["i(vrise)"], rows


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Lock range of each trim code at tt: both edges bisected on the "
                                                 "detuning, each edge's inner point run at every start phase.")
    parser.add_argument("--out", required=True, help="table to write")
    parser.add_argument("--work", default="build/lock_range", help="run folders, one a deck")
    parser.add_argument("--guess", help="earlier table whose edges start the search (default: --out if it loads)")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="decks run at once")
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve()
    began = time.time()

    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        currents = list(pool.map(takeover, [(work, corner) for corner in TAKEOVER_CORNERS]))
        detune, counts = calibrate(pool, work)
        guess = guesses(args.guess or args.out) or {code: (detune.x0 - 0.05, detune.x0 + 0.02) for code in CODES}
        edges = [Edge(code, side, guess[code][side > 0]) for code in CODES for side in (-1, 1)]
        runner = Runner(pool, work, args.jobs, detune)
        while True:
            tests = tests_of(edges)
            if not tests:
                break
            # Points kept from an earlier run in the work folder move the search on without a round
            runner.run(tests)
            before = [(edge.inside, edge.outside, edge.verified, len(edge.failed)) for edge in edges]
            for edge in edges:
                edge.update(runner)
            if before == [(edge.inside, edge.outside, edge.verified, len(edge.failed)) for edge in edges]:
                raise SystemExit("edge search stalled: every point asked for has run")

    minutes = (time.time() - began) / 60
    command = "python3 -m tools.lock_range " + " ".join(sys.argv[1:])
    lines = [f"# generated by tools/lock_range.py: {command}; do not edit",
             f"# extracted core, tt, 1.2 V, 25 C; x = (f_osc - f_ext/2) / f_osc with the injection open; closure at {CLOSURE * 1e9:g} ns,",
             f"# lock judged {AFTER * 1e9:g} ns after it; an edge is the outermost point where all {PHASES} ring3 start "
             f"phases lock,",
             f"# bisected to {RESOLUTION * 100:g}% with {len(SEARCH_PHASES)} phase(s); escape is the longest settle "
             f"time of the {PHASES} phases",
             f"# {runner.copies} lock copies in {runner.rounds} rounds, {minutes:.0f} min with {args.jobs} jobs, "
             f"{runner.kept} outcomes kept from an earlier run in the work folder"]
    lines += counts
    for name, fall, rise, rows in currents:
        text = ", ".join(f"{code}: {up * 1e6:.1f}/{down * 1e6:.1f} uA {max(up, down) / fall:.2f}"
                         for code, up, down in rows)
        lines.append(f"# takeover {name}, stage fall {fall * 1e6:.1f} uA, rise {rise * 1e6:.1f} uA; "
                     f"code: up/down, larger over fall: {text}")
    for edge in edges:
        x, escape = edge.verified
        beyond = min(edge.failed, key=lambda failed: abs(failed - x)) if edge.failed else None
        text = f", fails at {beyond:+.4f}" if beyond is not None else ""
        lines.append(f"# code {edge.code} {'low' if edge.side < 0 else 'high'} edge {x:+.4f}: {PHASES} of {PHASES} "
                     f"phases lock, escape {escape * 1e9:.1f} ns{text}")
    measured = {code: tuple(edge.verified[0] for edge in edges if edge.code == code) for code in CODES}
    ranges, changes = keep_plus_one(measured)
    lines += changes
    lines.append("code,low,high")
    for code in CODES:
        low, high = ranges[code]
        lines.append(f"{code},{low:.5f},{high:.5f}")
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    trim.load_table(args.out)


if __name__ == "__main__":
    main()
