import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARTS = ["benches/__init__.py", "benches/logic.py", "benches/logic", "rtl", "model"]


def tree(destination):
    for part in PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, destination / part)
        else:
            (destination / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, destination / part)
    return destination


def run(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "benches.logic"], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout


def test_counter_passes(tmp_path):
    code, figures, output = run(ROOT, tmp_path)
    assert code == 0, output
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_window_fault_is_caught(tmp_path):
    copy = tree(tmp_path / "tree")
    with open(ROOT / "tests" / "faults" / "counter_window.patch") as patch:
        subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, check=True, capture_output=True)
    code, figures, output = run(copy, tmp_path / "run")
    assert code == 0, output
    assert figures["failures"] > 0


def test_broken_source_fails(tmp_path):
    copy = tree(tmp_path / "tree")
    counter = copy / "rtl" / "freq_counter.sv"
    counter.write_text(counter.read_text().replace("endmodule", "", 1))
    code, figures, output = run(copy, tmp_path / "run")
    assert code != 0
    assert "failures" not in figures
