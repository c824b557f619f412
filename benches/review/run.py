import argparse
import re
import sys
from pathlib import Path

import numpy

from lanexp import spice

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "cells" / "log_lowpass" / "log_lowpass.spice"
# a run takes seconds, this only stops a hung ngspice
SECONDS = 600


def broken_netlist(netlist, folder):
    """The cell with the gate of M7 moved to net d5_loop, where the loop-gain bench injects."""
    text = Path(netlist).read_text()
    gate = "xm7 s d5 vss vss"
    if text.count(gate) != 1 or text.count(".ends log_lowpass") != 1:
        sys.exit(f"run.py: {netlist} has no single {gate!r} to open")
    text = text.replace(gate, "xm7 s d5_loop vss vss")
    path = folder / "log_lowpass_open.spice"
    path.write_text(text)
    return path


def split_netlist(netlist, folder):
    """The cell with each device terminal on net x moved to a net of its own, x_NAME."""
    text = Path(netlist).read_text()
    moves = [("xm4 x inn s vss", "xm4 x_m4 inn s vss"),
             ("xm5 d5_low x s vss", "xm5 d5_low x_m5 s vss"),
             ("xm6 out_low x vss vss", "xm6 out_low x_m6 vss vss"),
             ("xmd x nd vss vss", "xmd x_md nd vss vss"),
             ("xpoc x pc po_mid vdd", "xpoc x_po pc po_mid vdd")]
    for old, new in moves:
        if text.count(old) != 1:
            sys.exit(f"run.py: {netlist} has no single {old!r} to split from x")
        text = text.replace(old, new)
    capacitors = re.findall(r"^xc\d+ x vss ", text, re.MULTILINE)
    if not capacitors:
        sys.exit(f"run.py: {netlist} has no capacitor on x")
    text = re.sub(r"^(xc\d+) x vss ", r"\1 x_mim vss ", text, flags=re.MULTILINE)
    path = folder / "log_lowpass_split.spice"
    path.write_text(text)
    return path


def set_param(deck, setting):
    """The deck with the value of its one `.param NAME = ...` line replaced."""
    name, separator, value = setting.partition("=")
    name, value = name.strip(), value.strip()
    if not separator or not re.fullmatch(r"[A-Za-z_]\w*", name) or not value:
        sys.exit(f"run.py: --param {setting!r} is not NAME=VALUE")
    pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(deck)) != 1:
        sys.exit(f"run.py: the bench has no single .param line for {name}")
    return pattern.sub(f".param {name} = {value}", deck)


def static_harmonics(path, amplitudes):
    """HD2 and HD3 in % at each peak amplitude, from a cubic fit of i_out against the input."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] < 2 or len(data) < 8 or not numpy.all(numpy.isfinite(data[:, :2])):
        raise ValueError(f"{path} holds no usable sweep")
    offset, slope, square, cube = numpy.polynomial.polynomial.polyfit(data[:, 0], data[:, 1], 3)
    if slope == 0:
        raise ValueError(f"{path}: the output does not follow the input")
    harmonics = [(amplitude,
                  100 * abs(square) * amplitude / (2 * abs(slope)),
                  100 * abs(cube) * amplitude ** 2 / (4 * abs(slope)))
                 for amplitude in amplitudes]
    return harmonics, offset, slope


def main():
    parser = argparse.ArgumentParser(description="run a review bench on the schematic")
    parser.add_argument("bench", type=Path)
    parser.add_argument("corner")
    parser.add_argument("temp", type=float)
    parser.add_argument("vdd", type=float)
    parser.add_argument("--open-loop", action="store_true", help="move the gate of M7 to d5_loop for the loop-gain bench")
    parser.add_argument("--split-x", action="store_true", help="give each device terminal on x a net of its own")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="a variant of the cell's netlist")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="replace the value of a .param line of the bench")
    arguments = parser.parse_args()

    folder = spice.new_folder(arguments.bench.stem, ROOT / spice.RUNS)
    netlist = arguments.netlist
    if arguments.open_loop:
        netlist = broken_netlist(netlist, folder)
    if arguments.split_x:
        netlist = split_netlist(netlist, folder)
    deck = spice.prepare_bench(arguments.bench, netlist, arguments.corner, arguments.temp, arguments.vdd)
    for setting in arguments.param:
        deck = set_param(deck, setting)
    try:
        spice.run_deck(deck, folder, (), seconds=SECONDS, name=str(arguments.bench))
    except spice.SpiceError as error:
        sys.exit(f"run.py: {error}")

    print(f"{arguments.bench.stem} at {arguments.corner} {arguments.temp:g} C {arguments.vdd:g} V, run folder {folder}")
    for line in (folder / "run.log").read_text().splitlines():
        if "=" in line or "THD:" in line or line.startswith(("difference", "amplitude", "Fourier", " 1", " 2", " 3")):
            print(line.rstrip())
    transfer = folder / "static_transfer.txt"
    if transfer.exists():
        try:
            harmonics, offset, slope = static_harmonics(transfer, (2.5e-6, 3.5e-6, 4.5e-6))
        except ValueError as error:
            sys.exit(f"run.py: {error}")
        for amplitude, hd2, hd3 in harmonics:
            print(f"static fit at {amplitude * 1e6:.2f} uA peak: hd2 = {hd2:.3f} %, hd3 = {hd3:.3f} %")
        print(f"static fit: offset = {offset * 1e6:.3f} uA, slope = {slope:.4f}")


if __name__ == "__main__":
    main()
