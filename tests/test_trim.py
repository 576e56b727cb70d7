import subprocess
import sys
from pathlib import Path

import pytest

from trng.trim import TrimError, choose, load_table, main, pins

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "lock_table.csv"
N_OSC = 5120


@pytest.fixture(scope="module")
def table():
    return load_table(TABLE)


def test_load(table):
    assert table.low == (-0.01, -0.02, -0.04, -0.08, -0.16)
    assert table.high == (0.012, 0.024, 0.048, 0.096, 0.192)
    assert table.span == (-0.16, 0.192)


@pytest.mark.parametrize(
    "delta, least, code",
    [
        (0, 0, 1),
        (57, 0, 1),
        (-57, 1, 2),
        (100, 1, 2),
        (-100, 1, 2),
        (200, 2, 3),
        (-200, 2, 3),
        (400, 3, 4),
        (-400, 3, 4),
        (800, 4, 4),
        (-800, 4, 4),
        (900, 4, 4),
    ],
)
def test_choose(table, delta, least, code):
    x = delta / N_OSC
    assert table.low[least] < x < table.high[least]
    assert least == 0 or not table.low[least - 1] < x < table.high[least - 1]
    assert choose(delta, N_OSC, table) == code


def test_boundary_is_outside(table):
    assert choose(-50, 5000, table) == 2
    assert choose(-49, 5000, table) == 1


@pytest.mark.parametrize("delta", [-900, 1000, 5120])
def test_rejected(table, delta):
    with pytest.raises(TrimError) as caught:
        choose(delta, N_OSC, table)
    message = str(caught.value)
    assert f"delta = {delta}" in message
    assert f"{100 * delta / N_OSC:+.3f} %" in message
    assert "-16.000 %" in message and "+19.200 %" in message


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


@pytest.mark.parametrize("n_osc", [0, -5120])
def test_bad_n_osc(table, n_osc):
    with pytest.raises(ValueError):
        choose(0, n_osc, table)


@pytest.mark.parametrize("delta", [0.5, "3", None])
def test_bad_delta(table, delta):
    with pytest.raises(ValueError):
        choose(delta, N_OSC, table)


def test_pins():
    assert pins(0) == (0, 0, 0, 0)
    assert pins(1) == (1, 0, 0, 0)
    assert pins(2) == (1, 1, 0, 0)
    assert pins(3) == (1, 1, 1, 0)
    assert pins(4) == (1, 1, 1, 1)
    for bad in (-1, 5, 1.0):
        with pytest.raises(ValueError):
            pins(bad)


@pytest.mark.parametrize(
    "name, line, text",
    [
        ("lock_table_bad_header.csv", 1, "header"),
        ("lock_table_missing_code.csv", None, "code 3 missing"),
        ("lock_table_non_numeric.csv", 4, "not a number"),
        ("lock_table_reversed.csv", 2, "low must be below high"),
        ("lock_table_high_negative.csv", 3, "low must be below high"),
        ("lock_table_plus_one.csv", 5, "does not hold it"),
        ("lock_table_short_row.csv", 3, "expected 3 fields"),
    ],
)
def test_garbled_table(name, line, text):
    with pytest.raises(ValueError) as caught:
        load_table(CASES / name)
    message = str(caught.value)
    assert name in message
    assert text in message
    if line is not None:
        assert f"{name}:{line}:" in message


def test_missing_table(tmp_path):
    with pytest.raises(ValueError, match="absent.csv"):
        load_table(tmp_path / "absent.csv")


def test_cli(capsys):
    assert main(["--table", str(TABLE), "--delta", "200", "--n-osc", "5120"]) == 0
    assert capsys.readouterr().out.splitlines() == ["code = 3", "trim = 1 1 1 0"]


def test_cli_rejected():
    command = [sys.executable, "-m", "trng.trim", "--table", str(TABLE), "--delta", "-900", "--n-osc", "5120"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert result.returncode == 2
    assert result.stdout == ""
    assert "delta = -900" in result.stderr


def test_cli_bad_table(capsys):
    arguments = ["--table", str(CASES / "lock_table_plus_one.csv"), "--delta", "0", "--n-osc", "5120"]
    assert main(arguments) == 1
    assert "lock_table_plus_one.csv:5:" in capsys.readouterr().err


def test_cli_usage_error_is_not_a_rejection():
    with pytest.raises(SystemExit) as caught:
        main(["--table", str(TABLE), "--delta", "six", "--n-osc", "5120"])
    assert caught.value.code == 1


def test_moving_ranges_that_keep_the_plus_one_rule_load(tmp_path):
    # Ranges that sit below zero and slide down with the code, as the characterised ones do
    table_file = tmp_path / "moving.csv"
    table_file.write_text(
        "code,low,high\n0,-0.060,-0.030\n1,-0.075,-0.030\n2,-0.092,-0.030\n3,-0.103,-0.061\n4,-0.103,-0.075\n"
    )
    table = load_table(table_file)
    assert choose(-200, 5000, table) == 1      # x = -4%: code 0 locks, so code 1
    assert choose(-350, 5000, table) == 2      # x = -7%: code 1 is the least
    assert choose(-450, 5000, table) == 3      # x = -9%: code 2 is the least
    assert choose(-500, 5000, table) == 4      # x = -10%: code 3 is the least
    with pytest.raises(TrimError):
        choose(0, 5000, table)                 # x = 0 is outside every range
