from pathlib import Path

from lanexp import spice

I0 = 5e-6
NODESET = "nodeset.spice"
# nodes that a voltage source holds, which KLU refuses in a nodeset
HELD = {"vdd", "vdrive", "out"}

CIRCUIT = """
.param i0 = {i0}
vdd vdd 0 {{vdd}}
vdrive vdrive 0 {{vdd}}
vout out 0 {{vdd/2}}
iref ibias 0 {{i0}}
xdut vdd 0 ibias inp inn out log_lowpass
"""

OPERATING_POINT = """
.options klu
iinp vdrive inp dc {0.5*i0} ac 0.5
iinn vdrive inn dc {0.5*i0} ac 0.5 180

.control
ac dec 20 1k 10meg
let gain = -i(vout)
meas ac gain_db find vdb(gain) at=1k
let drop = vdb(gain) - gain_db + 3
meas ac fc_hz when drop=0 fall=1
op
wrnodev operating_point.txt
.endc
.end
"""


def deck(title, header, netlist, body):
    """A deck of the sign-off header, the netlist and the block between its supplies, then body."""
    return f"{title}\n.include {header}\n.include {netlist}\n" + CIRCUIT.format(i0=I0) + body


def operating_point(title, header, netlist, folder, seconds):
    """Gain and f_c at I0, and the path of the operating point written as a nodeset.

    ngspice's noise analysis refuses KLU, and without it the operating point of
    the extracted netlist takes half a minute, so the operating point is solved
    once with KLU and later runs start from it.
    """
    folder = Path(folder)
    figures = spice.run_deck(deck(title, header, netlist, OPERATING_POINT), folder / "operating_point",
                             ("gain_db", "fc_hz"), seconds=seconds, name=f"{title} operating point")
    written = (folder / "operating_point" / "operating_point.txt").read_text()
    path = (folder / NODESET).resolve()
    path.write_text(spice.nodeset(written, HELD))
    return figures, path
