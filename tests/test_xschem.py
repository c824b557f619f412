import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "cells"
SYMBOL = LIBRARY / "log_lowpass" / "log_lowpass.sym"
NETLIST = LIBRARY / "log_lowpass" / "log_lowpass.spice"
SCHEMATIC = ROOT / "benches" / "ac.sch"
BENCH = ROOT / "benches" / "ac.sp"

DECK = """title line
* a comment
.param i0 = 5u
vdd vdd 0 {vdd}
iinp vdrive inp dc {icm} ac 0.5
xdut vdd 0 ibias inp inn out log_lowpass
.control
ac dec 50 1k 10meg
meas ac fc_hz when drop=0 fall=1
.endc
.end
"""


class NetlistError(Exception):
    pass


def xschem_netlist(schematic, folder, library=LIBRARY):
    """Netlist a schematic with the kit's xschemrc and return the netlist text."""
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc at {rcfile}")
    # the kit's xschemrc opens a listening TCP port for bespice, which a batch run does not need
    command = ["xschem", "-n", "-s", "-q", "-x", "--no_x", "-r", "--rcfile", str(rcfile),
               "--tcl", "set bespice_listen_port {}", "-o", str(folder), "-N", "ac.spice", str(schematic)]
    finished = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60,
                              env=dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(library)))
    if finished.returncode != 0:
        raise NetlistError(f"xschem exited with {finished.returncode}\n{finished.stderr}")
    # xschem exits 0 when a symbol is missing and leaves a comment in its place
    if "Symbol not found" in finished.stderr:
        raise NetlistError(finished.stderr)
    netlist = folder / "ac.spice"
    if not netlist.is_file() or not netlist.read_text().strip():
        raise NetlistError(f"xschem wrote no netlist into {folder}\n{finished.stderr}")
    return netlist.read_text()


def normalised(text):
    """Return the sorted circuit lines and the ordered control lines of a deck.

    The first line is the title. Case, spacing, comments and the order of the
    circuit lines do not count. A line that cannot be read raises ValueError.
    """
    lines = text.splitlines()[1:]
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation without a line to continue: {line!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    circuit, control = [], None
    in_control = ended = False
    for line in joined:
        # in the control block a $ names a variable, not a comment
        line = (line if in_control else re.split(r"\s\$|;", line)[0]).lower()
        line = re.sub(r"\s*=\s*", "=", " ".join(line.split()))
        if not line or line.startswith("*"):
            continue
        if ended:
            raise ValueError(f"line after .end: {line!r}")
        if line.count("{") != line.count("}") or line.count("(") != line.count(")"):
            raise ValueError(f"unbalanced brackets: {line!r}")

        if line == ".control":
            if control is not None:
                raise ValueError("a second .control")
            control, in_control = [], True
        elif line == ".endc":
            if not in_control:
                raise ValueError(".endc without .control")
            in_control = False
        elif in_control:
            control.append(line)
        elif line == ".end":
            ended = True
        elif re.match(r"\.[a-z]", line) or re.match(r"[a-z]", line) and len(line.split()) >= 3:
            circuit.append(line)
        else:
            raise ValueError(f"unreadable line: {line!r}")

    if in_control:
        raise ValueError(".control without .endc")
    if not ended:
        raise ValueError("no .end")
    return sorted(circuit), control or []


def differences(expected, actual):
    """List the circuit and control lines that differ between two decks."""
    circuit, control = normalised(expected)
    other_circuit, other_control = normalised(actual)
    found = [f"missing: {line}" for line in (Counter(circuit) - Counter(other_circuit)).elements()]
    found += [f"extra: {line}" for line in (Counter(other_circuit) - Counter(circuit)).elements()]
    if control != other_control:
        found.append(f"control differs: {control} against {other_control}")
    return found


def symbol_pins(text):
    """Return the name in the netlist line and the pins in netlist order of an xschem symbol."""
    block = re.search(r"^K \{(.*?)\n?\}$", text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise ValueError("no K block")
    attributes = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', block.group(1)))
    if attributes.get("type") != "subcircuit" or attributes.get("spice_primitive") != "true":
        raise ValueError("not a subcircuit that xschem leaves unexpanded")
    netlist_line = attributes.get("format", "").strip('"').split()
    if netlist_line[:2] != ["@name", "@pinlist"] or len(netlist_line) != 3:
        raise ValueError(f"unexpected netlist line {netlist_line}")

    pins = []
    for box in re.findall(r"^B 5 [-\d. ]+\{(.*)\}$", text, re.MULTILINE):
        pin = dict(re.findall(r"(\w+)=(\S+)", box))
        if "name" not in pin:
            raise ValueError(f"pin without a name: {box}")
        pins.append(pin)
    if not pins:
        raise ValueError("no pins")
    # pins are netlisted in file order unless sim_pinnumber reorders them, which is not read here
    if any("sim_pinnumber" in pin for pin in pins):
        raise ValueError("sim_pinnumber is not supported")
    return netlist_line[2], [pin["name"] for pin in pins]


def subcircuit_ports(text):
    found = re.search(r"^\.subckt (\S+) (.*)$", text, re.MULTILINE | re.IGNORECASE)
    if found is None:
        raise ValueError("no .subckt line")
    return found.group(1), found.group(2).split()


def test_schematic_netlists_to_the_bench(tmp_path):
    try:
        netlist = xschem_netlist(SCHEMATIC, tmp_path)
    except NetlistError as error:
        pytest.fail(str(error))
    assert differences(BENCH.read_text(), netlist) == []


def test_symbol_pins_follow_the_subcircuit():
    assert symbol_pins(SYMBOL.read_text()) == subcircuit_ports(NETLIST.read_text())


def test_symbol_pin_directions():
    directions = dict(re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+)\}$", SYMBOL.read_text(), re.MULTILINE))
    assert directions == {"vdd": "inout", "vss": "inout", "ibias": "in", "inp": "in", "inn": "in", "out": "out"}


def test_symbol_with_two_pins_swapped_fails():
    text = SYMBOL.read_text()
    assert text.count("name=inp ") == 1 and text.count("name=inn ") == 1
    swapped = text.replace("name=inp ", "name=swap ").replace("name=inn ", "name=inp ")
    swapped = swapped.replace("name=swap ", "name=inn ")
    assert symbol_pins(swapped)[1] == ["vdd", "vss", "ibias", "inn", "inp", "out"]
    assert symbol_pins(swapped) != subcircuit_ports(NETLIST.read_text())


@pytest.mark.parametrize("old, new", [
    ("spice_primitive=true\n", ""),
    ("type=subcircuit", "type=primitive"),
    ("@pinlist log_lowpass", "@pinlist"),
    ("B 5 ", "B 4 "),
])
def test_unreadable_symbol_fails(old, new):
    text = SYMBOL.read_text()
    assert old in text
    with pytest.raises(ValueError):
        symbol_pins(text.replace(old, new))


def test_expanded_symbol_fails(tmp_path):
    # without spice_primitive xschem writes an empty .subckt log_lowpass that hides the real one
    library = tmp_path / "library"
    (library / "log_lowpass").mkdir(parents=True)
    text = SYMBOL.read_text()
    assert "spice_primitive=true\n" in text
    (library / "log_lowpass" / "log_lowpass.sym").write_text(text.replace("spice_primitive=true\n", ""))
    netlist = xschem_netlist(SCHEMATIC, tmp_path, library)
    assert "extra: .subckt log_lowpass vdd vss ibias inp inn out" in differences(BENCH.read_text(), netlist)


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(NetlistError, match="Symbol not found"):
        xschem_netlist(SCHEMATIC, tmp_path, tmp_path / "nokit")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NetlistError):
        xschem_netlist(tmp_path / "missing.sch", tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NetlistError, match="no xschemrc"):
        xschem_netlist(SCHEMATIC, tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistError, match="not on PATH"):
        xschem_netlist(SCHEMATIC, tmp_path)


def test_case_spacing_comments_and_order_do_not_count():
    reordered = """** sch_path: /somewhere/ac.sch
**.subckt ac
XDUT vdd 0 ibias inp inn out LOG_LOWPASS
iinp  vdrive inp dc {icm} ac 0.5 $ input
+
vdd vdd 0 {vdd}
.param i0=5u
.control
ac dec 50 1k 10meg
meas ac fc_hz when drop = 0 fall=1
.endc
**.ends
.end"""
    assert differences(DECK, reordered) == []


@pytest.mark.parametrize("old, new", [
    ("iinp vdrive inp", "iinp vdrive inn"),
    ("ac 0.5", "ac 0.25"),
    ("vdd vdd 0 {vdd}\n", ""),
    ("vdd vdd 0 {vdd}\n", "vdd vdd 0 {vdd}\nvdd vdd 0 {vdd}\n"),
    ("meas ac fc_hz when drop=0 fall=1\n", ""),
    ("ac dec 50 1k 10meg\nmeas", "meas ac gain_db find vdb(gain) at=1k\nac dec 50 1k 10meg\nmeas"),
    (".param i0 = 5u", ".param i0 = 5u\n.options klu"),
    ("ac dec 50 1k 10meg\n", "ac dec 50 1k 10meg\nlet slope = fc_hz / $value\n"),
])
def test_changed_deck_differs(old, new):
    assert old in DECK
    assert differences(DECK, DECK.replace(old, new))
    assert differences(DECK.replace(old, new), DECK)


def test_control_variables_are_compared():
    first = DECK.replace("ac dec 50 1k 10meg\n", "ac dec 50 1k 10meg\nlet slope = fc_hz / $value\n")
    second = DECK.replace("ac dec 50 1k 10meg\n", "ac dec 50 1k 10meg\nlet slope = fc_hz / $other * 2\n")
    assert differences(first, second)


@pytest.mark.parametrize("text", [
    "",
    "title line\n",
    DECK.replace(".end\n", ""),
    DECK.replace(".endc\n", ""),
    DECK.replace(".control\n", ""),
    DECK.replace("{vdd}", "{vdd"),
    DECK.replace("vdd vdd 0 {vdd}", "vdd vdd"),
    DECK.replace("vdd vdd 0 {vdd}", "0 vdd 0 {vdd}"),
    DECK.replace(".endc\n", ".endc\n.control\n.endc\n"),
    DECK + "vdd vdd 0 {vdd}\n",
    "title line\n+ vdd vdd 0 {vdd}\n.end\n",
])
def test_garbled_deck_fails(text):
    with pytest.raises(ValueError):
        normalised(text)
