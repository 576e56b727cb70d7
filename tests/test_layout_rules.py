import subprocess
import sys
from pathlib import Path

import pytest

from tools.layout_rules import RULES, check, kit_layer_file, read_kit_layers

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from layout_rule_cases import CASES, LAYERS, write_cases, write_two_tops  # noqa: E402


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("layout_rules")


@pytest.fixture(scope="module")
def cases(folder):
    return write_cases(folder)


def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "tools.layout_rules", *map(str, args)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


# RULES ON THE CASES

@pytest.mark.parametrize("name", sorted(CASES))
def test_case(cases, name):
    path, expected = cases[name]
    assert {violation.rule for violation in check(path)} == expected


def test_case_numbers_match_kit():
    kit = read_kit_layers(kit_layer_file())
    for name, number in LAYERS.items():
        assert kit[name] == number, name


def test_farthest_point(cases):
    # The strip starts 1 um from the tie, so only its far end may be flagged.
    path, _ = cases["lu_long_30um"]
    [violation] = check(path)
    assert violation.layer == "Activ"
    assert violation.box == pytest.approx((22.0, 0.0, 33.0, 2.0), abs=0.002)


def test_spacing_location(cases):
    path, _ = cases["m2_space_0p23"]
    [violation] = check(path)
    assert (violation.rule, violation.layer) == ("M2.e", "Metal2")
    assert violation.box == pytest.approx((0.5, 0.0, 0.73, 5.0))
    assert "space 0.230 um" in violation.detail


# COMMAND

def test_command_clean(cases):
    result = run(cases["lu_clean_19um"][0])
    assert result.returncode == 0, result.stderr
    summary = [line.split(":")[0] for line in result.stdout.splitlines()]
    assert summary == RULES


def test_command_violation(cases):
    result = run(cases["tm2_space_4p9"][0])
    assert result.returncode == 1, result.stderr
    assert result.stdout.startswith("TM2.bR TopMetal2 ")
    assert "TM2.bR: 1 violations" in result.stdout
    assert "LU.b: 0 violations" in result.stdout


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "not found" in result.stderr


def test_garbage_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_several_top_cells(folder):
    path = write_two_tops(folder)
    result = run(path)
    assert result.returncode == 2
    assert "several top cells" in result.stderr
    assert run(path, "--top", "TOP").returncode == 0


def test_unknown_top(cases):
    result = run(cases["lu_clean_19um"][0], "--top", "CORE")
    assert result.returncode == 2
    assert "no cell named CORE" in result.stderr


def test_unresolved_layer(cases, tmp_path):
    layers = tmp_path / "nokit.lyp"
    layers.write_text(
        "<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties>"
        "</layer-properties>"
    )
    result = run(cases["lu_clean_19um"][0], "--layers", layers)
    assert result.returncode == 2
    assert "Metal3" in result.stderr
