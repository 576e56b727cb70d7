"""Logic benches of the frequency counter in Icarus: the sweep on the macro model and the reset test."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
COUNTER = "rtl/freq_counter.sv"
MODEL = "model/shil_trng_model.sv"
SECONDS = 120


class LogicError(RuntimeError):
    pass


# BENCHES
# Top module, its sources and the figure that its last line reports
BENCHES = [
    ("counter_bench", ["benches/logic/counter_bench.sv", "benches/logic/counter_case.sv", COUNTER, MODEL],
     "failures"),
    ("reset_bench", ["benches/logic/reset_bench.sv", COUNTER], "unknown_outputs"),
]


def folder():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    return work


def tool(arguments, work, log):
    try:
        result = subprocess.run(arguments, cwd=work, capture_output=True, text=True, timeout=SECONDS)
    except FileNotFoundError:
        raise LogicError(f"{arguments[0]} not found")
    except subprocess.TimeoutExpired:
        raise LogicError(f"{arguments[0]} ran over {SECONDS} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise LogicError(f"{arguments[0]} exited with {result.returncode}: " + " / ".join(tail))
    return result.stdout


def simulate(top, sources, figure, work):
    paths = [ROOT / source for source in sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise LogicError("missing " + ", ".join(missing))
    image = work / f"{top}.vvp"
    tool(["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, paths)], work, work / f"{top}.compile.log")
    output = tool(["vvp", "-n", str(image)], work, work / f"{top}.log")

    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"{top}: {line}")
    values = re.findall(rf"^{figure} = (\d+)$", output, re.M)
    if not values:
        raise LogicError(f"no {figure} line in {work / f'{top}.log'}")
    return int(values[-1])


def main():
    work = folder()
    status = 0
    for top, sources, figure in BENCHES:
        try:
            value = simulate(top, sources, figure, work)
        except LogicError as error:
            print(f"{top}: {error}")
            status = 1
            continue
        print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
