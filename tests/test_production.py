import re
import subprocess

import pytest

from benches import model
from trng import count, trim

ROOT = model.ROOT
TABLE = ROOT / "trng" / "lock_range.csv"
OMEGA_L = 4.7e7                     # code 1 at tt, model bench


def readout(folder, f_osc, f_ext):
    sources = [ROOT / "benches" / "logic" / "readout_bench.sv", ROOT / "rtl" / "freq_counter.sv", model.MODEL]
    subprocess.run(["iverilog", "-g2012", "-s", "readout_bench", "-o", "readout.vvp",
                    f"-Preadout_bench.F_OSC_HZ={f_osc:.12e}", f"-Preadout_bench.F_EXT_HZ={f_ext:.12e}",
                    *map(str, sources)], cwd=folder, check=True)
    printed = subprocess.run(["vvp", "-n", "readout.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    path = folder / "readout.txt"
    path.write_text(printed.stdout)
    return path


# The model is given code 1's lock strength at every code, so x stays within its half-width of 3.6%
@pytest.mark.parametrize("x", [-0.02, 0.0179, 0.03])
def test_count_to_code_to_lock(tmp_path, x):
    f_osc = 210e6
    f_ext = 2 * f_osc * (1 - x)
    path = readout(tmp_path, f_osc, f_ext)
    chosen = subprocess.run(["python3", "-m", "trng.trim", "--table", str(TABLE), "--readout", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert chosen.returncode == 0, chosen.stderr
    code = int(re.search(r"^code = (\d)$", chosen.stdout, re.M).group(1))

    ideal = count.count(f_osc, f_ext)
    assert code == trim.choose(ideal.delta, ideal.n_osc, trim.load_table(TABLE))

    class Folder:
        dir = tmp_path

    macro = model.Model(Folder(), f_osc, f_ext, OMEGA_L, 100.7, 109.1, 0.0, code)
    for start in range(0, 360, 45):
        settle = macro.settle(f"lock{start}", float(start), 100e-9)
        assert settle < 60e-9


def test_readout_needs_both_lines(tmp_path):
    path = tmp_path / "readout.txt"
    path.write_text("n_osc = 2688\n")
    with pytest.raises(ValueError, match="delta"):
        trim.read_readout(path)
