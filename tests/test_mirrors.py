from pathlib import Path

import pytest

from lanexp import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "review" / "mirrors.sp"
NETLIST = ROOT / "cells" / "log_lowpass" / "log_lowpass.spice"
CASCODED = ("output_bias_ratio", "level_shifter_ratio", "sink_diode_ratio", "mirror_ratio")

# The sign-off tune bench cannot probe devices of the extracted netlist, so
# the pfet output ratios are held here on the schematic, at the corners of
# review finding R2 and the typical point.


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 27, 3.3), ("ff", 125, 3.6), ("tt", -40, 3.6)])
def test_cascoded_pfet_outputs_match_their_references(tmp_path, corner, temp, vdd):
    deck = spice.prepare_bench(BENCH, NETLIST, corner, temp, vdd)
    figures = spice.run_deck(deck, tmp_path, CASCODED, seconds=300, name=str(BENCH))
    for name in CASCODED:
        assert abs(figures[name] - 1) < 0.01, f"{name} = {figures[name]:.4f} at {corner} {temp} C {vdd} V"


@pytest.mark.parametrize("corner, temp, vdd", [("ff", 125, 3.6), ("ss", -40, 3.0)])
def test_cascode_bias_source_carries_a_sixteenth(tmp_path, corner, temp, vdd):
    # PE feeds only the nfet cascode bias, so a few per cent do not matter, but a
    # plain or narrow source ran 78 % high at 0.5 uA (review finding B1)
    deck = spice.prepare_bench(BENCH, NETLIST, corner, temp, vdd)
    figures = spice.run_deck(deck, tmp_path, ("e_high_ratio",), seconds=300, name=str(BENCH))
    assert abs(figures["e_high_ratio"] - 1) < 0.05, f"e_high_ratio = {figures['e_high_ratio']:.4f}"
