import re
from pathlib import Path

import pytest

from lanexp import netlist, sizing
from lanexp.sizing import SizingError

from helpers import edited_copy, lanexp

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "log_lowpass"
SIZING = CELL / "sizing.toml"
TEMPLATE = CELL / "log_lowpass.spice.j2"
NETLIST = CELL / "log_lowpass.spice"
CAPACITOR_MODEL = "sky130_fd_pr__cap_mim_m3_1"
IDEAL = set("rclveifghb")


def rendered():
    return netlist.render(TEMPLATE, sizing.load(SIZING), "* test")


def structure_faults(text, units):
    """Everything in the log_lowpass subcircuit that a drawn netlist must not hold."""
    body = None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "log_lowpass"]:
            body = []
        elif words[:1] == [".ends"] and body is not None:
            break
        elif body is not None and words and not line.startswith("*"):
            if line.startswith("+"):
                body[-1] += " " + line[1:]
            else:
                body.append(line)
    if body is None:
        return ["no subcircuit log_lowpass"]

    faults = []
    capacitors = 0
    for line in body:
        first = line[0].lower()
        if first in IDEAL:
            faults.append(f"ideal element: {line}")
            continue
        if first != "x":
            faults.append(f"not an instance: {line}")
            continue
        if re.search(r"(^|\s)m\s*=", line, re.IGNORECASE):
            faults.append(f"multiplier: {line}")
        model = [word for word in line.split() if "=" not in word][-1]
        if not model.startswith("sky130_fd_pr__"):
            faults.append(f"model outside the kit: {line}")
        capacitors += model == CAPACITOR_MODEL
    if not body:
        faults.append("empty subcircuit")
    if capacitors != units:
        faults.append(f"{capacitors} capacitor instances for {units} units")
    return faults


def test_render_reproduces_committed_netlist(tmp_path):
    output = tmp_path / "log_lowpass.spice"
    result = lanexp("netlist", "log_lowpass", "--output", str(output))
    assert result.returncode == 0, result.stderr
    assert output.read_text() == NETLIST.read_text()


def test_rendered_netlist_is_drawable():
    assert structure_faults(rendered(), sizing.load(SIZING).capacitor["units"]) == []


def test_committed_netlist_is_drawable():
    assert structure_faults(NETLIST.read_text(), sizing.load(SIZING).capacitor["units"]) == []


def line_of(instance):
    return next(line + "\n" for line in NETLIST.read_text().splitlines() if line.split()[:1] == [instance])


PLANTED = [
    ("multiplier", line_of("xpo"), line_of("xpo").replace("\n", " m=2\n")),
    ("resistor", ".ends", "r1 x vss 1k\n.ends"),
    ("capacitor", ".ends", "c1 x vss 1p\n.ends"),
    ("behavioural source", ".ends", "bx x vss i=v(x)\n.ends"),
    ("voltage source", ".ends", "vx x vss 1\n.ends"),
    ("foreign model", ".ends", "xq x x vss vss nmos_ideal w=1 l=1\n.ends"),
    ("extra capacitor", ".ends", line_of("xc4").replace("xc4", "xc5") + ".ends"),
    ("missing capacitor", line_of("xc4"), ""),
    ("no subcircuit", ".subckt log_lowpass", ".subckt other"),
]


@pytest.mark.parametrize("old, new", [case[1:] for case in PLANTED], ids=[case[0] for case in PLANTED])
def test_structure_check_finds_planted_fault(old, new):
    text = NETLIST.read_text()
    assert text.count(old) == 1
    assert structure_faults(text.replace(old, new), 4) != []


@pytest.mark.parametrize("old, new", [
    ("{{ size.m7 }}", "{{ size.m7 }} {{ drain_area }}"),
    ("{% endfor -%}", ""),
], ids=["undefined field", "syntax error"])
def test_broken_template(tmp_path, old, new):
    template = tmp_path / "broken.spice.j2"
    template.write_text(TEMPLATE.read_text().replace(old, new))
    with pytest.raises(SizingError) as caught:
        netlist.render(template, sizing.load(SIZING), "* test")
    assert caught.value.path == template
    assert str(template) in str(caught.value)


def test_missing_template(tmp_path):
    template = tmp_path / "absent.spice.j2"
    with pytest.raises(SizingError) as caught:
        netlist.render(template, sizing.load(SIZING), "* test")
    assert caught.value.path == template
    assert caught.value.field == "(file)"


def test_sizing_device_absent_from_template(tmp_path):
    template = tmp_path / "short.spice.j2"
    line = "xm7 s d5 vss vss sky130_fd_pr__nfet_g5v0d10v5 {{ size.m7 }}\n"
    text = TEMPLATE.read_text()
    assert text.count(line) == 1
    template.write_text(text.replace(line, ""))
    with pytest.raises(SizingError) as caught:
        netlist.render(template, sizing.load(SIZING), "* test")
    assert caught.value.path == SIZING
    assert "m7" in caught.value.field
    assert str(SIZING) in str(caught.value)


@pytest.mark.parametrize("option, source, old, new, field", [
    ("--sizing", SIZING, "ratio = 10\n", "ratio = 9.99\n", "bias.ratio"),
    ("--template", TEMPLATE, "{{ size.m7 }}", "{{ size.m77 }}", "m77"),
], ids=["sizing", "template"])
def test_command_refuses_bad_input(tmp_path, option, source, old, new, field):
    bad = edited_copy(source, tmp_path / source.name, old, new)
    output = tmp_path / "out.spice"
    result = lanexp("netlist", "log_lowpass", option, str(bad), "--output", str(output), timeout=60)
    assert result.returncode != 0
    assert str(bad) in result.stderr
    assert field in result.stderr
    assert list(tmp_path.iterdir()) == [bad]
