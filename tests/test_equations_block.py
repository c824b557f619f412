import math
import shutil
from pathlib import Path

import pytest

from lanexp import cli, comparison, devices, equations, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "log_lowpass"
TEMP = 27
VDD = 3.3


@pytest.fixture(scope="module")
def block():
    return sizing.load(CELL / "sizing.toml")


@pytest.fixture(scope="module")
def table():
    return devices.load(CELL / "devices_tt_27.toml")["device"]


@pytest.fixture(scope="module")
def figures():
    return comparison.simulate(ROOT, CELL / "log_lowpass.spice", "tt", TEMP, VDD)


@pytest.fixture(scope="module")
def rows(block, table, figures):
    return {row.label: row for row in comparison.compare(block, table, figures, TEMP, VDD)}


def test_cutoff_against_the_ac_bench(rows):
    # with C_eff the rest is the second-order response of R12, about 9 %; n U_T read as
    # U_T, or C_X for C_eff, or a lost k would move the ratio by 2, 1.4 or 4
    assert rows["(11) f_c with C_eff"].ratio == pytest.approx(1.0, abs=0.15)


def test_noise_count_against_noise_analysis(rows):
    # 1 dB of noise power; the gain of 1/k at X, read as 1, would be 12 dB off
    row = rows["noise count, 10 Hz to 1.725 MHz"]
    assert abs(20 * math.log10(row.ratio)) < 1.0


def test_dynamic_range_against_noise_analysis(rows):
    assert abs(equations.decibels(rows["(10) DR at I0 peak, topology count"].ratio)) < 1.0


def test_branch_count_against_the_supply(block, figures):
    # the block's own branches in place of the paper's 3; leaving out PN or PC, I0/8, is 3 % off
    currents = equations.rest_currents(block)
    branches = sum(currents[name] for name in comparison.SUPPLY_BRANCHES)
    assert branches == pytest.approx(3.8125)
    assert branches / figures["supply_ratio"] == pytest.approx(1.0, abs=0.02)


def test_supply_from_the_cutoff(rows):
    # (12) with I0 from (11) carries the 9 % of the cut-off check; a factor of 2 in I0 is outside 15 %
    assert rows["(12) supply, 3.8125 branches"].ratio == pytest.approx(1.0, abs=0.15)


def test_paper_dynamic_range_overstates_the_block(rows):
    # the paper's excess of 2 against this topology's count, finding R3
    assert 2.0 < rows["(10) DR at I0 peak, paper"].ratio < 8.0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        comparison.simulate(ROOT, tmp_path / "absent.spice", "tt", TEMP, VDD)


def test_missing_device_fails(block, table, figures):
    partial = {name: entry for name, entry in table.items() if name != "m5"}
    with pytest.raises(equations.EquationError, match="m5"):
        comparison.compare(block, partial, figures, TEMP, VDD)


def test_command_without_a_device_table_fails(tmp_path, capsys):
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    shutil.copytree(CELL, root / "cells" / "log_lowpass", ignore=shutil.ignore_patterns("devices_*.toml"))
    assert cli.main(["--root", str(root), "equations", "log_lowpass"]) == 1
    assert "devices_tt_27.toml" in capsys.readouterr().err
