import math
import os
from pathlib import Path

import pytest

from lanexp import spice
from lanexp.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
DECK = "benches/ac.sp"
EXPECT = ["gain_db", "fc_hz"]

CLEAN = """
Note: Compatibility modes selected: hs a

Circuit: log_lowpass ac response at i0 = 5 ua

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 601
supply_ratio = 3.596698e+00
supply_ratio = 3.571540e+00
gain_db             =  -2.218762e-03
fc_hz               =  1.205261e+06
Note: Simulation executed from .control section
"""

RESISTANCE = 10e3
CAPACITANCE = 100e-12
RC_DECK = f"""rc low-pass
vin in 0 dc 0 ac 1
r1 in out {RESISTANCE:g}
c1 out 0 {CAPACITANCE:g}
.control
ac dec 200 1k 100meg
meas ac fc_hz when vdb(out)=-3 fall=1
.endc
.end
"""


def with_line(line, before="fc_hz               =  1.205261e+06"):
    assert CLEAN.count(before) == 1
    return CLEAN.replace(before, line)


def test_clean_output():
    figures = spice.read_figures(CLEAN, EXPECT, DECK)
    assert figures == {"gain_db": -2.218762e-03, "fc_hz": 1.205261e+06}


def test_figure_missing():
    with pytest.raises(SpiceError) as caught:
        spice.read_figures(with_line(""), EXPECT, DECK)
    assert caught.value.deck == DECK
    assert "fc_hz was not printed" in str(caught.value)


@pytest.mark.parametrize("first, second", [("1.2e+06", "1.3e+06"), ("1.3e+06", "1.2e+06")])
def test_figure_printed_twice_with_different_values(first, second):
    text = with_line(f"fc_hz = {first}\nfc_hz = {second}")
    with pytest.raises(SpiceError) as caught:
        spice.read_figures(text, EXPECT, DECK)
    assert caught.value.deck == DECK
    assert "different values" in str(caught.value)


def test_figure_printed_twice_with_one_value():
    text = with_line("fc_hz = 1.2e+06\nfc_hz = 1.200000e+06")
    assert spice.read_figures(text, EXPECT, DECK)["fc_hz"] == 1.2e6


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf", "-inf", "1e999"])
def test_value_not_finite(value):
    with pytest.raises(SpiceError, match="not a finite number") as caught:
        spice.read_figures(with_line(f"fc_hz = {value}"), EXPECT, DECK)
    assert caught.value.deck == DECK


@pytest.mark.parametrize("value", ["1.2.3e5", "1.2e+06x", "1_200", "1.0e+00,2.0e+00", "--1", "e6"])
def test_value_garbled(value):
    with pytest.raises(SpiceError, match="is not a number") as caught:
        spice.read_figures(with_line(f"fc_hz = {value}"), EXPECT, DECK)
    assert caught.value.deck == DECK


@pytest.mark.parametrize("line", [
    "Error: measure  fc_hz  when(WHEN) : out of interval",
    " meas ac fc_hz when drop=0 fall=1 failed!",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
    "tran simulation(s) aborted",
])
def test_error_line(line):
    text = with_line(line, before="No. of Data Rows : 601")
    with pytest.raises(SpiceError, match="ngspice reported") as caught:
        spice.read_figures(text, EXPECT, DECK)
    assert caught.value.deck == DECK


def test_rc_cut_off(tmp_path):
    folder = tmp_path / "rc"
    figures = spice.run_deck(RC_DECK, folder, ["fc_hz"], seconds=60, name="rc")
    expected = 1 / (2 * math.pi * RESISTANCE * CAPACITANCE)
    assert abs(figures["fc_hz"] / expected - 1) < 0.02
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_failed_measure_in_a_real_run(tmp_path):
    deck = RC_DECK.replace("vdb(out)=-3", "vdb(out)=-300")
    with pytest.raises(SpiceError) as caught:
        spice.run_deck(deck, tmp_path, ["fc_hz"], seconds=60, name="rc")
    assert caught.value.deck == "rc"


def test_non_zero_exit(tmp_path):
    deck = RC_DECK.replace("vin in", ".include absent.spice\nvin in")
    with pytest.raises(SpiceError, match="exited with status"):
        spice.run_deck(deck, tmp_path, ["fc_hz"], seconds=60, name="rc")


def test_hung_run_fails(tmp_path):
    deck = RC_DECK.replace("ac dec", "let n = 0\nwhile n >= 0\nlet n = n + 1\nend\nac dec")
    with pytest.raises(SpiceError, match="no result within 1 s"):
        spice.run_deck(deck, tmp_path, ["fc_hz"], seconds=1, name="rc")


def test_ngspice_missing(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run_deck(RC_DECK, tmp_path / "rc", ["fc_hz"], seconds=60, name="rc")


def test_prepare_bench():
    netlist = ROOT / "cells" / "log_lowpass" / "log_lowpass.spice"
    deck = spice.prepare_bench(ROOT / DECK, netlist, "tt", 27, 3.3)
    lines = deck.splitlines()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert lines[0] == (ROOT / DECK).read_text().splitlines()[0]
    assert lines[1:5] == [f".lib {library} tt", f".include {netlist}", ".temp 27", ".param vdd = 3.3"]
    assert "{vdd}" not in deck
    assert "vdd vdd 0 3.3" in lines
    assert "xdut vdd 0 ibias inp inn out log_lowpass" in lines


@pytest.mark.parametrize("change, reason", [
    ({"bench": "benches/absent.sp"}, "cannot be read"),
    ({"netlist": "cells/log_lowpass/absent.spice"}, "not found"),
    ({"corner": "typical"}, "is not a section"),
    ({"vdd": float("nan")}, "is not a number"),
    ({"pdk_root": ""}, "PDK_ROOT is not set"),
    ({"pdk_root": "empty"}, "cannot be read"),
])
def test_prepare_bench_refuses(tmp_path, monkeypatch, change, reason):
    arguments = {"bench": DECK, "netlist": "cells/log_lowpass/log_lowpass.spice",
                 "corner": "tt", "temp": 27, "vdd": 3.3} | change
    if change.get("pdk_root") == "":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    elif "pdk_root" in change:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match=reason):
        spice.prepare_bench(ROOT / arguments["bench"], ROOT / arguments["netlist"], arguments["corner"],
                            arguments["temp"], arguments["vdd"])


WRITTEN = """* Intermediate Transient Solution
.ic v(vdd) = 3
.ic v(out) = 1.5
.ic v(vdrive) = 3
.ic v(inp) = 0.87974
.ic v(xdut.x) = 0.869
"""


def test_nodeset_leaves_out_held_nodes():
    assert spice.nodeset(WRITTEN, {"vdd", "vdrive", "out"}) == ".nodeset v(inp) = 0.87974\n.nodeset v(xdut.x) = 0.869\n"


def test_nodeset_of_an_empty_file_fails():
    with pytest.raises(spice.SpiceError):
        spice.nodeset("* Intermediate Transient Solution\n", set())
