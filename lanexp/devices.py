import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import least_squares

from lanexp import equations, spice
from lanexp.measure import MeasureError, read_columns
from lanexp.sizing import SizingError, read_toml

# bias points, in A and V
I0_LOW = 0.5e-6
I0_HIGH = 5e-6
DRAIN_VOLTAGE = 1.0
SUPPLY = 3.3

# band of the filter's noise figure, 10 Hz to 1.5 times the 1.15 MHz target f_c
BAND_LOW = 10.0
BAND_HIGH = 1.725e6

# 0.5 mV moves a weak-inversion current by under 1 %, so the interpolated crossing is exact enough
GATE_STEP = 0.5e-3
WORKERS = 6
# a guard against a hung ngspice only, as a run takes seconds
RUN_LIMIT_SECONDS = 300
# largest miss of the operating point's current at the interpolated gate voltage
CURRENT_TOLERANCE = 1e-3

BENCH = Path("benches") / "devices.sp"
FIGURES = ("gate_low", "gate_high", "gm_low", "gm_high", "current_high")

CONDITION_FIELDS = ("corner", "temp", "i0_low", "i0_high", "drain_voltage", "band_low", "band_high")
DEVICE_FIELDS = ("kind", "width", "length", "fingers", "current", "n_low", "n_high", "specific_current",
                 "white_excess", "flicker_coefficient", "flicker_exponent", "flicker_integral")
POSITIVE_FIELDS = ("i0_low", "i0_high", "drain_voltage", "band_low", "band_high", "width", "length", "fingers",
                   "current", "n_low", "n_high", "specific_current", "white_excess", "flicker_coefficient",
                   "flicker_exponent", "flicker_integral")


class DeviceError(Exception):
    """A device whose figures could not be measured, naming the device and the reason."""

    def __init__(self, device, problem):
        self.device = device
        super().__init__(f"device {device}: {problem}")


class DeviceTableError(SizingError, ValueError):
    """A device table that can't be used, naming the file and the field."""


@dataclass(frozen=True)
class NoiseFit:
    """S(f) = white + flicker_coefficient / f^flicker_exponent, in A^2/Hz with f in Hz.

    The coefficient is S_flicker f at 1 Hz, in A^2. A density without a
    resolvable 1/f part has a coefficient of 0 and no exponent.
    """

    white: float
    flicker_coefficient: float
    flicker_exponent: float | None

    def flicker_integral(self, low, high):
        """Integral of the flicker part from low to high, in A^2."""
        if self.flicker_exponent is None:
            return 0.0
        rise = 1.0 - self.flicker_exponent
        if abs(rise) < 1e-9:
            return self.flicker_coefficient * math.log(high / low)
        return self.flicker_coefficient * (high ** rise - low ** rise) / rise


def fit_noise(frequencies, density):
    """White and flicker parts of a noise power density in A^2/Hz over frequencies in Hz.

    The white part is first read from the top decade. The flicker part is then
    fitted as a line in log-log to the low-frequency points where it stands
    above the white part, and all three figures are refined together on the
    logarithm of the density.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape:
        raise ValueError("frequencies and density must be lists of the same length")
    if len(frequencies) < 8:
        raise ValueError(f"{len(frequencies)} points are too few for a noise fit")
    if not (numpy.all(numpy.isfinite(frequencies)) and numpy.all(numpy.isfinite(density))):
        raise ValueError("frequencies and density must be finite")
    if numpy.any(frequencies <= 0) or numpy.any(density <= 0):
        raise ValueError("frequencies and density must be above zero")
    order = numpy.argsort(frequencies)
    frequencies, density = frequencies[order], density[order]
    if numpy.any(numpy.diff(frequencies) == 0):
        raise ValueError("a frequency is repeated")
    if frequencies[-1] < 100 * frequencies[0]:
        raise ValueError("the frequencies span less than two decades")

    # white part
    top = frequencies >= frequencies[-1] / 10
    white = float(numpy.median(density[top]))

    # flicker part where it is at least the white part
    excess = density - white
    low = excess > white
    if numpy.count_nonzero(low) < 3:
        return NoiseFit(white, 0.0, None)
    slope, intercept = numpy.polyfit(numpy.log(frequencies[low]), numpy.log(excess[low]), 1)

    # joint refinement
    def residuals(figures):
        log_white, log_coefficient, exponent = figures
        model = numpy.exp(log_white) + numpy.exp(log_coefficient - exponent * numpy.log(frequencies))
        return numpy.log(model) - numpy.log(density)

    solution = least_squares(residuals, [math.log(white), intercept, -slope], x_scale=[1.0, 1.0, 0.1])
    if not solution.success:
        raise ValueError(f"the noise fit did not converge: {solution.message}")
    log_white, log_coefficient, exponent = solution.x
    return NoiseFit(math.exp(log_white), math.exp(log_coefficient), float(exponent))


def slope_factor(current, transconductance, temp):
    """n = I_D / (g_m U_T)."""
    return current / (transconductance * equations.thermal_voltage(temp))


def white_excess(white, current):
    """The white part of a drain noise density in A^2/Hz over the 2 q I_D of weak inversion."""
    return white / (2 * equations.CHARGE * current)


def specific_current(current, transconductance, n, temp):
    """I_spec from g_m n U_T / I_D = 1 / (0.5 + sqrt(0.25 + IC)), with IC = I_D / I_spec.

    n is taken as a constant of the device, so the relation has no solution
    where I_D / (g_m U_T) is not above n.
    """
    ratio = current / (transconductance * n * equations.thermal_voltage(temp))
    inversion = ratio * (ratio - 1)
    if inversion <= 0:
        raise ValueError(f"I_D / (g_m n U_T) = {ratio:.4f} is not above 1, so IC cannot be resolved")
    return current / inversion


def unit_inversion_current(gate, current, n, temp, above):
    """The drain current above `above` where a gate sweep reaches IC = 1, in A.

    gate holds the swept gate-source voltages, all of one sign. At IC = 1 the
    relation of specific_current gives I_D / (g_m n U_T) = (1 + sqrt 5) / 2.
    """
    gate = numpy.abs(numpy.asarray(gate, dtype=float))
    current = numpy.asarray(current, dtype=float)
    order = numpy.argsort(gate)
    gate, current = gate[order], current[order]
    slope = numpy.abs(numpy.gradient(current, gate))
    usable = (current > above) & (slope > 0)
    ratio = numpy.full_like(current, numpy.nan)
    ratio[usable] = current[usable] / (slope[usable] * n * equations.thermal_voltage(temp))

    target = 0.5 + math.sqrt(1.25)
    for index in range(1, len(ratio)):
        before, after = ratio[index - 1], ratio[index]
        if numpy.isfinite(before) and numpy.isfinite(after) and before < target <= after:
            share = (target - before) / (after - before)
            return float(math.exp((1 - share) * math.log(current[index - 1]) + share * math.log(current[index])))
    raise ValueError(f"the gate sweep does not reach IC = 1 above {above:.4g} A")


@dataclass(frozen=True)
class Measurement:
    name: str
    current_low: float
    current_high: float
    gate_low: float
    gate_high: float
    transconductance_low: float
    transconductance_high: float
    noise: NoiseFit
    folder: Path


def bench_deck(root, netlist, corner, temp, bench=None):
    """The device bench with the corner's models, still to be filled in per device."""
    bench = Path(root) / BENCH if bench is None else Path(bench)
    return spice.prepare_bench(bench, netlist, corner, temp, SUPPLY)


def measure(device, current_low, current_high, deck, root, name=None):
    """Run one device of a sizing file alone at two drain currents in A.

    deck comes from bench_deck, and name labels the run in errors. The noise
    is taken at current_high.
    """
    if device.kind == "nfet":
        source, drain, sign, direction = 0.0, DRAIN_VOLTAGE, -1, 1
    else:
        source, drain, sign, direction = SUPPLY, SUPPLY - DRAIN_VOLTAGE, 1, -1
    text = deck.format(source=f"{source:g}", drain=f"{drain:g}", sign=sign, model=device.model,
                       width=f"{device.total_width:g}", length=f"{device.length:g}", fingers=device.fingers,
                       gate_stop=f"{direction * SUPPLY:g}", gate_step=f"{direction * GATE_STEP:g}",
                       current_low=f"{current_low:.9g}", current_high=f"{current_high:.9g}")

    # run
    folder = spice.new_folder(f"devices-{device.name}", Path(root) / spice.RUNS)
    figures = spice.run_deck(text, folder, FIGURES, seconds=RUN_LIMIT_SECONDS,
                             name=name or f"devices {device.name}")
    if abs(figures["current_high"] / current_high - 1) > CURRENT_TOLERANCE:
        raise DeviceError(device.name, f"the operating point gives {figures['current_high']:.6g} A, "
                                       f"not the {current_high:.6g} A aimed at (run folder {folder})")
    for figure in ("gm_low", "gm_high"):
        if figures[figure] <= 0:
            raise DeviceError(device.name, f"{figure} = {figures[figure]:g} S is not above zero "
                                           f"(run folder {folder})")

    # noise
    try:
        spectrum = read_columns(folder / "noise.txt", 2)
        noise = fit_noise([point[0] for point in spectrum], [point[1] ** 2 for point in spectrum])
    except (MeasureError, ValueError) as error:
        raise DeviceError(device.name, f"noise: {error} (run folder {folder})") from None

    return Measurement(device.name, current_low, current_high, figures["gate_low"], figures["gate_high"],
                       figures["gm_low"], figures["gm_high"], noise, folder)


def row(device, measurement, temp):
    """The table entry of one device, and a note for the table or None."""
    n_low = slope_factor(measurement.current_low, measurement.transconductance_low, temp)
    n_high = slope_factor(measurement.current_high, measurement.transconductance_high, temp)
    noise = measurement.noise
    if noise.flicker_exponent is None:
        raise DeviceError(device.name, f"no flicker noise stands above the white part (run folder "
                                       f"{measurement.folder})")

    # The low point is taken as weak inversion, so that n_low is the device's
    # n, and that n is assumed to hold at the high point too. The kit's nfets
    # have an I_D / g_m that falls from weak into moderate inversion, so in
    # weak inversion the relation has no solution at the high point; I_spec is
    # then the current at which the gate sweep reaches IC = 1 with the same n.
    note = None
    try:
        specific = specific_current(measurement.current_high, measurement.transconductance_high, n_low, temp)
    except ValueError:
        try:
            sweep = read_columns(measurement.folder / "sweep.txt", 2)
            specific = unit_inversion_current([point[0] for point in sweep], [point[1] for point in sweep],
                                              n_low, temp, measurement.current_high)
        except (MeasureError, ValueError) as error:
            raise DeviceError(device.name, f"specific current: {error} (run folder {measurement.folder})") from None
        note = "specific_current is the IC = 1 point of the gate sweep, as the high current resolves no IC"

    entry = {"kind": device.kind,
             "width": device.total_width,
             "length": device.length,
             "fingers": device.fingers,
             "current": measurement.current_high,
             "n_low": n_low,
             "n_high": n_high,
             "specific_current": specific,
             "white_excess": white_excess(noise.white, measurement.current_high),
             "flicker_coefficient": noise.flicker_coefficient,
             "flicker_exponent": noise.flicker_exponent,
             "flicker_integral": noise.flicker_integral(BAND_LOW, BAND_HIGH)}
    return entry, note


def characterise(sizing, root, netlist, corner, temp):
    """Table entries of every device of a sizing file that carries current at rest.

    Returns the entries and notes by device name, and the errors of the
    devices that failed.
    """
    deck = bench_deck(root, netlist, corner, temp)
    currents = equations.rest_currents(sizing)
    devices = {name: device for name, device in sizing.devices().items() if currents[name] > 0}

    def run(device):
        share = currents[device.name]
        measurement = measure(device, share * I0_LOW, share * I0_HIGH, deck, root,
                              f"devices {device.name} at {corner} {temp:g} C")
        return row(device, measurement, temp)

    with ThreadPoolExecutor(max_workers=max(1, min(WORKERS, len(devices)))) as pool:
        runs = {name: pool.submit(run, device) for name, device in devices.items()}

    rows, errors = {}, []
    for name, future in runs.items():
        try:
            rows[name] = future.result()
        except (DeviceError, spice.SpiceError) as error:
            errors.append(error)
    return rows, errors


def conditions(corner, temp):
    return {"corner": corner, "temp": temp, "i0_low": I0_LOW, "i0_high": I0_HIGH,
            "drain_voltage": DRAIN_VOLTAGE, "band_low": BAND_LOW, "band_high": BAND_HIGH}


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        raise TypeError("a device table holds no booleans")
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise ValueError(f"{value} is not a finite number")
    return repr(float(f"{value:.6g}"))


def render(header, table_conditions, rows):
    """The text of a device table, header being its first line and rows holding (entry, note) by name."""
    lines = [header, "", "[conditions]"]
    lines += [f"{field} = {_toml_value(table_conditions[field])}" for field in CONDITION_FIELDS]
    for name, (entry, note) in rows.items():
        lines.append("")
        if note:
            lines.append(f"# {note}")
        lines.append(f"[device.{name}]")
        lines += [f"{field} = {_toml_value(entry[field])}" for field in DEVICE_FIELDS]
    return "\n".join(lines) + "\n"


def default_path(root, block, corner, temp):
    return Path(root) / "cells" / block / f"devices_{corner}_{temp:g}.toml"


def _positive(path, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeviceTableError(path, field, f"expected a number, found {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DeviceTableError(path, field, f"{value} must be a finite number above zero")


def _check(path, prefix, entry, fields):
    if not isinstance(entry, dict):
        raise DeviceTableError(path, prefix, "expected a table")
    for field in fields:
        if field not in entry:
            raise DeviceTableError(path, f"{prefix}.{field}", "missing")
    extra = set(entry) - set(fields)
    if extra:
        raise DeviceTableError(path, f"{prefix}.{sorted(extra)[0]}", "unknown field")
    for field in fields:
        if field in POSITIVE_FIELDS:
            _positive(path, f"{prefix}.{field}", entry[field])


def load(path):
    """The conditions and device tables of a device table file, checked."""
    path = Path(path)
    data = read_toml(path, DeviceTableError)

    for section in ("conditions", "device"):
        if section not in data:
            raise DeviceTableError(path, section, "missing")
    unknown = set(data) - {"conditions", "device"}
    if unknown:
        raise DeviceTableError(path, sorted(unknown)[0], "unknown section")

    # conditions
    table_conditions = data["conditions"]
    _check(path, "conditions", table_conditions, CONDITION_FIELDS)
    if not isinstance(table_conditions["corner"], str):
        raise DeviceTableError(path, "conditions.corner", f"expected a name, found {table_conditions['corner']!r}")
    temp = table_conditions["temp"]
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise DeviceTableError(path, "conditions.temp", f"expected a finite number, found {temp!r}")
    if table_conditions["band_high"] <= table_conditions["band_low"]:
        raise DeviceTableError(path, "conditions.band_high", "is not above band_low")

    # devices
    devices = data["device"]
    if not isinstance(devices, dict) or not devices:
        raise DeviceTableError(path, "device", "holds no device")
    for name, entry in devices.items():
        prefix = f"device.{name}"
        _check(path, prefix, entry, DEVICE_FIELDS)
        if entry["kind"] not in ("nfet", "pfet"):
            raise DeviceTableError(path, f"{prefix}.kind", f"{entry['kind']!r} is not nfet or pfet")
        if not isinstance(entry["fingers"], int) or isinstance(entry["fingers"], bool):
            raise DeviceTableError(path, f"{prefix}.fingers", f"expected a whole number, found {entry['fingers']!r}")
    return data
