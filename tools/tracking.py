import argparse
import concurrent.futures
import csv
import itertools
import pathlib

from benches import bench
from trng import trim

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20.0, 25.0, 85.0)
CODE = 2


def point(job):
    folder, process, vdd, temp = job
    corner = bench.Corner.local(folder, process=process, vdd=vdd, temp=temp)
    f_osc, f_ext = bench.free_running(corner, "free", code=CODE)
    return {"process": process, "vdd": vdd, "temp": temp, "f_osc_mhz": f_osc / 1e6, "f_ext_mhz": f_ext / 1e6,
            "x_pct": 100 * (f_osc - f_ext / 2) / f_osc}


def design_centre(table_path):
    table = trim.load_table(table_path)
    low, high = table.span
    return 100 * (low + high) / 2


def report(rows, centre):
    x = {(r["process"], r["vdd"], r["temp"]): r["x_pct"] for r in rows}
    lines = [f"design centre (middle of the union of the code ranges): {centre:+.2f} %"]

    # BEFORE TRIM AT TT
    offset = x[("tt", 1.2, 25.0)] - centre
    lines.append(f"x at tt, 1.2 V, 25 C: {x[('tt', 1.2, 25.0)]:+.2f} %, {offset:+.2f} % from the centre "
                 f"({'within' if abs(offset) <= 1 else 'OUTSIDE'} +-1 %)")

    # PROCESS AT 25 C, 1.2 V
    for process in PROCESSES:
        offset = x[(process, 1.2, 25.0)] - centre
        lines.append(f"process {process}: x {x[(process, 1.2, 25.0)]:+.2f} %, {offset:+.2f} % from the centre "
                     f"({'within' if abs(offset) <= 3 else 'OUTSIDE'} +-3 %)")

    # TEMPERATURE AT EACH PROCESS AND SUPPLY
    worst = 0.0
    for process, vdd in itertools.product(PROCESSES, SUPPLIES):
        drift = [x[(process, vdd, temp)] - x[(process, vdd, 25.0)] for temp in TEMPERATURES]
        worst = max(worst, max(abs(d) for d in drift))
        lines.append(f"temperature at {process}, {vdd:g} V: drift {min(drift):+.2f} to {max(drift):+.2f} %")
    lines.append(f"worst temperature drift {worst:.2f} % ({'within' if worst <= 1.5 else 'OUTSIDE'} +-1.5 %)")

    # SUPPLY AT 25 C
    for process in PROCESSES:
        values = ", ".join(f"{x[(process, vdd, 25.0)]:+.2f}" for vdd in SUPPLIES)
        lines.append(f"supply at {process}, 25 C: x {values} % at {', '.join(f'{v:g}' for v in SUPPLIES)} V")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Free-running x over process, supply and temperature.")
    parser.add_argument("--work", default="build/tracking", help="run folders, one a point")
    parser.add_argument("--table", default="trng/lock_range.csv", help="lock-range table for the design centre")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve()

    grid = list(itertools.product(PROCESSES, SUPPLIES, TEMPERATURES))
    jobs = [(work / f"{p}_{v:g}V_{t:g}C", p, v, t) for p, v, t in grid]
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(point, jobs))

    with open(work / "tracking.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['process']} {row['vdd']:g} V {row['temp']:+g} C: f_osc {row['f_osc_mhz']:.1f} MHz, "
              f"f_ext {row['f_ext_mhz']:.1f} MHz, x {row['x_pct']:+.2f} %")
    print("\n".join(report(rows, design_centre(args.table))))


if __name__ == "__main__":
    main()
