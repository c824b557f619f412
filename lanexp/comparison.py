import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lanexp import equations, measure, spice

# the benches of the comparison, with the figures each must print
BENCHES = {
    "admittance": ("fc_hz", "g_x", "c_eff"),
    "review/noise": ("noise_rms", "supply_ratio"),
}
# the noise bench integrates over this band, 1.5 times the 1.15 MHz target f_c
NOISE_BAND = (10.0, 1.725e6)
# devices that draw from VDD at rest: the reference, the pfet sources, the bias diodes and the mirror
SUPPLY_BRANCHES = ("pr", "pb", "p5", "pd", "pn", "pe", "pc", "pm", "po")
# a guard against a hung ngspice only
RUN_LIMIT_SECONDS = 300


@dataclass(frozen=True)
class Row:
    label: str
    predicted: float
    simulated: float
    unit: str

    @property
    def ratio(self):
        return self.predicted / self.simulated


def simulate(root, netlist, corner, temp, vdd):
    """Figures of the comparison's benches on one netlist, with C_X from the admittance plateau."""
    root = Path(root)

    def run(bench):
        bench_path = root / "benches" / f"{bench}.sp"
        deck = spice.prepare_bench(bench_path, netlist, corner, temp, vdd)
        folder = spice.new_folder(bench, root / spice.RUNS)
        return folder, spice.run_deck(deck, folder, BENCHES[bench], seconds=RUN_LIMIT_SECONDS,
                                      name=str(bench_path))

    with ThreadPoolExecutor(max_workers=len(BENCHES)) as pool:
        runs = {bench: pool.submit(run, bench) for bench in BENCHES}
    figures = {}
    folders = {}
    for bench, future in runs.items():
        folders[bench], found = future.result()
        figures.update(found)

    # ngspice writes frequency, then the real and imaginary parts of the capacitance
    rows = measure.read_columns(folders["admittance"] / "admittance.txt", 3)
    c_x, _, _, _ = measure.plateau([row[0] for row in rows], [row[1] for row in rows],
                                   measure.PLATEAU_LOWEST_OVER_FC * figures["fc_hz"], measure.PLATEAU_SPAN)
    figures["c_x"] = c_x
    return figures


def compare(sizing, devices, figures, temp, vdd):
    """Each equation's prediction for log_lowpass beside the simulated figure."""
    i0 = sizing.bias["i0"]
    k = sizing.bias["k"]
    if "m5" not in devices:
        raise equations.EquationError("11", "the device table has no m5, whose n sets G")
    n = devices["m5"]["n_high"]
    currents = equations.rest_currents(sizing)
    branches = sum(currents[name] for name in SUPPLY_BRANCHES if name in currents)
    fc = figures["fc_hz"]
    noise = figures["noise_rms"]

    # cut-off, with the capacitance of X and with the one the feedback leaves
    rows = [Row("(11) f_c with C_X", equations.log_cutoff(k * i0, figures["c_x"], n, temp), fc, "Hz"),
            Row("(11) f_c with C_eff", equations.log_cutoff(k * i0, figures["c_eff"], n, temp), fc, "Hz")]

    # noise and dynamic range at a peak of I0
    count, _ = equations.output_noise(sizing, devices, fc, i0, band=NOISE_BAND)
    simulated_range = equations.block_dynamic_range(i0, noise)
    # (10) counts the noise of the whole first-order band, pi/2 f_c
    band_share = math.atan(NOISE_BAND[1] / fc) / (math.pi / 2)
    paper = equations.log_dynamic_range(figures["c_eff"], n, temp) / band_share
    rows += [Row("noise count, 10 Hz to 1.725 MHz", count, noise, "A"),
             Row("(10) DR at I0 peak, topology count", equations.block_dynamic_range(i0, count),
                 simulated_range, ""),
             Row("(10) DR at I0 peak, paper", paper, simulated_range, "")]

    # supply, with the block's branches in place of the paper's three
    bias = equations.log_bias_current(fc, figures["c_eff"], n, temp) / k
    rows += [Row(f"(12) supply, {branches:g} branches", branches * bias, figures["supply_ratio"] * i0, "A"),
             Row("(12) power, paper's 3 branches",
                 equations.log_power(fc, simulated_range * band_share, vdd, n, temp),
                 figures["supply_ratio"] * i0 * vdd, "W")]
    return rows


def table(rows):
    lines = [f"{'equation':<40} {'predicted':>12} {'simulated':>12} {'ratio':>7}  unit"]
    for row in rows:
        lines.append(f"{row.label:<40} {row.predicted:>12.4g} {row.simulated:>12.4g} {row.ratio:>7.3f}  {row.unit}")
    return "\n".join(lines)
