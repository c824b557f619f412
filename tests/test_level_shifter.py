import importlib.util
import itertools
from pathlib import Path

import pytest

from lanexp import spice

ROOT = Path(__file__).resolve().parents[1]

BENCH = ROOT / "benches" / "review" / "loop_gain.sp"
NETLIST = ROOT / "cells" / "log_lowpass" / "log_lowpass.spice"
BIASES = ("rest", "low", "high")
POINTS = list(itertools.product(("tt", "ss", "ff", "sf", "fs"), (-40, 27, 125), (3.0, 3.6)))

found = importlib.util.spec_from_file_location("review_run", ROOT / "benches" / "review" / "run.py")
run = importlib.util.module_from_spec(found)
found.loader.exec_module(run)

# The loop gain is a schematic figure, so the level-shifter loop is held here
# over the 30 points of the f_c row, at rest and at outputs of 0.35 and 1.65 I0.


@pytest.mark.parametrize("corner, temp, vdd", POINTS)
def test_level_shifter_keeps_sixty_degrees(tmp_path, corner, temp, vdd):
    netlist = run.broken_netlist(NETLIST, tmp_path)
    deck = spice.prepare_bench(BENCH, netlist, corner, temp, vdd)
    names = [f"phase_margin_{bias}" for bias in BIASES]
    figures = spice.run_deck(deck, tmp_path, names, seconds=300, name=str(BENCH))
    for name in names:
        assert figures[name] >= 60, f"{name} = {figures[name]:.2f} degrees at {corner} {temp} C {vdd} V"
