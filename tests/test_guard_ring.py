import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULE = ROOT / "rules" / "guard_ring.py"
BUILDER = ROOT / "tests" / "cases" / "guard_ring_cases.py"
BUILT = ROOT / "build" / "gds" / "log_lowpass.gds"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the guard-ring rule cannot run")
    return python


def run_rule(gds, *options):
    result = subprocess.run(
        [klayout_python(), str(RULE), str(gds), *options],
        capture_output=True, text=True, timeout=300,
    )
    return result.returncode, result.stdout.strip().splitlines()


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    subprocess.run([klayout_python(), str(BUILDER), str(folder)], check=True, timeout=120)
    return folder


def faults(lines):
    return [line for line in lines if line.startswith("FAULT")]


@pytest.mark.parametrize("name", ["closed_vss", "vss_on_li"])
def test_closed_ring_on_vss_passes(cases, name):
    code, lines = run_rule(cases / f"{name}.gds")
    assert code == 0
    assert lines[-1] == "PASS 1 transistors checked against 1 closed p-tap rings on vss"


def test_ring_with_gap_fails(cases):
    code, lines = run_rule(cases / "gap.gds")
    assert code != 0
    assert faults(lines) == ["FAULT nfet at (10.000, 10.000) um: not inside a closed p-tap ring"]


def test_no_ring_fails(cases):
    code, lines = run_rule(cases / "no_ring.gds")
    assert code != 0
    assert faults(lines) == ["FAULT nfet at (10.000, 10.000) um: not inside a closed p-tap ring"]


def test_ring_not_on_vss_fails(cases):
    code, lines = run_rule(cases / "floating.gds")
    assert code != 0
    assert faults(lines) == [
        "FAULT nfet at (10.000, 10.000) um: inside a closed p-tap ring that is not connected to vss"
    ]


@pytest.mark.parametrize("name", ["inside_first", "outside_first"])
def test_one_transistor_outside_fails(cases, name):
    code, lines = run_rule(cases / f"{name}.gds")
    assert code != 0
    assert faults(lines) == ["FAULT nfet at (31.000, 10.000) um: not inside a closed p-tap ring"]
    assert lines[-1] == "FAIL 1 of 2 transistors outside a p-tap ring on vss"


def test_no_transistor_fails(cases):
    code, lines = run_rule(cases / "no_nfet.gds")
    assert code != 0
    assert lines[-1].startswith("FAIL no nfet")


@pytest.mark.parametrize("name", ["missing.gds", "truncated.gds", "not_gds.gds"])
def test_unusable_file_fails(cases, name):
    code, lines = run_rule(cases / name)
    assert code != 0
    assert lines[-1].startswith("FAIL")


def test_missing_cell_fails(cases):
    code, lines = run_rule(cases / "closed_vss.gds", "--cell", "log_lowpass")
    assert code != 0
    assert lines[-1] == "FAIL no cell log_lowpass"


def test_built_layout_passes():
    # make test builds the layout first, so a missing file is a failure
    assert BUILT.is_file(), f"{BUILT.relative_to(ROOT)} is missing, run make gds"
    code, lines = run_rule(BUILT, "--cell", "log_lowpass")
    assert code == 0, "\n".join(lines)
    assert lines[-1].startswith("PASS")
