import argparse
import sys
from pathlib import Path

import numpy

from lanexp import spice

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "cells" / "log_lowpass" / "log_lowpass.spice"
# a run takes seconds, this only stops a hung ngspice
SECONDS = 600


def broken_netlist(folder):
    """The cell with the level-shifter loop opened at the gate of M7 by a zero-volt AC source."""
    text = NETLIST.read_text()
    gate = "xm7 s d5 vss vss"
    if text.count(gate) != 1 or text.count(".ends log_lowpass") != 1:
        sys.exit(f"run.py: {NETLIST} has no single {gate!r} to open")
    text = text.replace(gate, "xm7 s d5_loop vss vss")
    text = text.replace(".ends log_lowpass", "vloop d5_loop d5 dc 0 ac 1\n.ends log_lowpass")
    path = folder / "log_lowpass_open.spice"
    path.write_text(text)
    return path


def static_harmonics(path, amplitudes):
    """HD2 and HD3 in % from a cubic fit of i_out against the differential input."""
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 8:
        sys.exit(f"run.py: {path} holds no sweep")
    c0, c1, c2, c3 = numpy.polynomial.polynomial.polyfit(data[:, 0], data[:, 1], 3)
    for amplitude in amplitudes:
        hd2 = 100 * abs(c2) * amplitude / (2 * abs(c1))
        hd3 = 100 * abs(c3) * amplitude ** 2 / (4 * abs(c1))
        print(f"static fit at {amplitude * 1e6:.2f} uA peak: hd2 = {hd2:.3f} %, hd3 = {hd3:.3f} %")
    print(f"static fit: offset = {c0 * 1e6:.3f} uA, slope = {c1:.4f}")


def main():
    parser = argparse.ArgumentParser(description="run a review bench on the schematic")
    parser.add_argument("bench", type=Path)
    parser.add_argument("corner")
    parser.add_argument("temp", type=float)
    parser.add_argument("vdd", type=float)
    parser.add_argument("--open-loop", action="store_true", help="open the level-shifter loop at M7")
    arguments = parser.parse_args()

    folder = spice.new_folder(arguments.bench.stem, ROOT / spice.RUNS)
    netlist = broken_netlist(folder) if arguments.open_loop else NETLIST
    deck = spice.prepare_bench(arguments.bench, netlist, arguments.corner, arguments.temp, arguments.vdd)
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
        static_harmonics(transfer, (2.5e-6, 3.5e-6, 4.5e-6))


if __name__ == "__main__":
    main()
