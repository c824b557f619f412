import math
import os
import sys
from pathlib import Path

from lanexp.measure import PLATEAU_LOWEST_OVER_FC, PLATEAU_SPAN, MeasureError, plateau, read_columns
from lanexp.spice import SpiceError, read_figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text(errors="replace")
        figures = read_figures(log, ("fc_hz", "g_x", "c_eff"), "admittance")
        # ngspice writes frequency, then the real and imaginary parts of the capacitance
        rows = read_columns(folder / "admittance.txt", 3)
        if any(row[2] != 0 for row in rows):
            raise MeasureError("admittance.txt: the capacitance has an imaginary part")
        frequencies = [row[0] for row in rows]
        capacitances = [row[1] for row in rows]
        c_x, low, high, spread = plateau(frequencies, capacitances,
                                         PLATEAU_LOWEST_OVER_FC * figures["fc_hz"], PLATEAU_SPAN)
    except (OSError, MeasureError, SpiceError) as error:
        print(f"admittance.py: {error}", file=sys.stderr)
        return 1
    if figures["c_eff"] <= 0 or figures["g_x"] <= 0:
        print(f"admittance.py: C_eff {figures['c_eff']:g} F and G {figures['g_x']:g} S must be positive",
              file=sys.stderr)
        return 1

    fc_model = figures["g_x"] / (2 * math.pi * figures["c_eff"])
    print(f"c_x = {c_x:.6g}")
    print(f"c_x_band_low_hz = {low:.6g}")
    print(f"c_x_spread_pct = {100 * spread:.4g}")
    print(f"c_eff_ratio = {figures['c_eff'] / c_x:.6g}")
    print(f"fc_model_ratio = {figures['fc_hz'] / fc_model:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
