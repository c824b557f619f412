import shutil
import subprocess
from pathlib import Path

import pytest

from lanexp import netlist, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = Path("cells") / "log_lowpass"
FAULTS = ROOT / "tests" / "faults"
SUPPLY_MOST = 5.0


def patched_netlist(folder, patch):
    """The cell's netlist rendered from a copy of its sizing with the patch applied."""
    (folder / CELL).mkdir(parents=True)
    for name in ("sizing.toml", "log_lowpass.spice.j2"):
        shutil.copy(ROOT / CELL / name, folder / CELL / name)
    finished = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(FAULTS / patch)], capture_output=True,
                              text=True, timeout=60)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    path = folder / "log_lowpass.spice"
    netlist.write(path, netlist.render(folder / CELL / "log_lowpass.spice.j2",
                                       sizing.load(folder / CELL / "sizing.toml"), "* patched for a test"))
    return path


def supply(folder, cell):
    deck = spice.prepare_bench(ROOT / "benches" / "tune.sp", cell, "tt", 27, 3.3)
    return spice.run_deck(deck, folder, ("supply_ratio_max",), seconds=300)["supply_ratio_max"]


def test_bias_mirror_doubled_fails_supply(tmp_path):
    # the release-only fault of signoff/log_lowpass.toml, on the schematic at one point
    clean = supply(tmp_path / "clean", ROOT / CELL / "log_lowpass.spice")
    faulty = supply(tmp_path / "faulty", patched_netlist(tmp_path / "copy", "bias_mirror_doubled.patch"))
    assert clean <= SUPPLY_MOST < faulty
    assert faulty == pytest.approx(6.37, abs=0.1)
