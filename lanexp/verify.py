import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lanexp import measure, netlist, sizing as sizing_module, spice

# params holds the deck's .param settings other than i0 as NAME=VALUE, separated
# by spaces, or - for none
COLUMNS = ("bench", "label", "corner", "temp", "vdd", "i0", "params", "figure", "value")

# Tolerance of each verified figure, and whether it is relative or in dB. A
# factor of 2 is 100 % on f_c, the supply and THD, and 6 dB on the noise, so
# each tolerance fails it. THD keeps 10 %, as its coherent window is set by
# the f_c of the run and moves with it. The noise stands for DR, which is
# 20 log of the peak over noise_rms, so a tolerance in dB on one is the same
# on the other.
TOLERANCES = {
    "fc_hz": ("relative", 0.02),
    "supply_ratio_max": ("relative", 0.02),
    "supply_with_inputs_ratio_max": ("relative", 0.02),
    "gain_db": ("difference", 0.2),
    "thd_pct": ("relative", 0.10),
    "noise_rms": ("decibels", 0.5),
}

# the figures each bench prints for the check, and the prediction's figures of it
BENCH_FIGURES = {
    "ac": ("fc_hz", "gain_db"),
    "tune": ("supply_ratio_max", "supply_with_inputs_ratio_max"),
    "thd": ("thd_frequency", "window_start", "window_stop"),
    "review/noise": ("noise_rms",),
}
THD_POINTS = 1024
# a guard against a hung ngspice only
RUN_LIMIT_SECONDS = 300

NAME = re.compile(r"[A-Za-z_][\w/]*")


class VerifyError(Exception):
    """A prediction file that can't be read, or a point that could not be simulated."""


@dataclass(frozen=True)
class Point:
    bench: str
    label: str
    corner: str
    temp: float
    vdd: float
    i0: float
    params: tuple = ()


@dataclass(frozen=True)
class Row:
    point: Point
    figure: str
    predicted: float
    simulated: float

    @property
    def error(self):
        kind, _ = TOLERANCES[self.figure]
        if kind == "relative":
            return abs(self.simulated / self.predicted - 1)
        if kind == "decibels":
            return abs(20 * math.log10(self.simulated / self.predicted))
        return abs(self.simulated - self.predicted)

    @property
    def passed(self):
        return self.error <= TOLERANCES[self.figure][1]


def read_prediction(path):
    """The points of a prediction file, each with its predicted figures, in file order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VerifyError(f"{path}: cannot be read: {error.strerror}") from None
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise VerifyError(f"{path}: the header is {reader.fieldnames}, not {list(COLUMNS)}")

    points = {}
    for number, row in enumerate(reader, start=2):
        where = f"{path}: data row {number - 1}"
        if None in row or any(value is None or not value.strip() for value in row.values()):
            raise VerifyError(f"{where} has a missing or extra field")
        bench, figure = row["bench"], row["figure"]
        if bench not in BENCH_FIGURES or not NAME.fullmatch(row["label"]):
            raise VerifyError(f"{where}: bench {bench!r} or label {row['label']!r} is not known")
        if figure not in TOLERANCES:
            raise VerifyError(f"{where}: figure {figure!r} has no tolerance")
        try:
            temp, vdd, i0, value = (float(row[name]) for name in ("temp", "vdd", "i0", "value"))
        except ValueError:
            raise VerifyError(f"{where}: temp, vdd, i0 or value is not a number") from None
        if not all(math.isfinite(number) for number in (temp, vdd, i0, value)) or i0 <= 0 or vdd <= 0:
            raise VerifyError(f"{where}: temp, vdd, i0 or value is out of range")
        if TOLERANCES[figure][0] != "difference" and value <= 0:
            raise VerifyError(f"{where}: {figure} = {value:g} must be above zero")
        point = Point(bench, row["label"], row["corner"], temp, vdd, i0, _params(where, row["params"]))
        figures = points.setdefault(point, {})
        if figure in figures:
            raise VerifyError(f"{where}: {figure} at {point.label} is given twice")
        figures[figure] = value
    if not points:
        raise VerifyError(f"{path}: holds no prediction")
    return points


def write_prediction(path, header, points):
    """Write points, a mapping of Point to {figure: value}, as read_prediction reads them."""
    lines = [header, ",".join(COLUMNS)]
    for point, figures in points.items():
        for figure, value in figures.items():
            params = " ".join(f"{name}={setting}" for name, setting in point.params) or "-"
            lines.append(",".join([point.bench, point.label, point.corner, f"{point.temp:g}", f"{point.vdd:g}",
                                   f"{point.i0:.6g}", params, figure, f"{value:.7g}"]))
    netlist.write(path, "\n".join(lines) + "\n")


def simulate(point, netlist_path, folder, root):
    """The figures of one point on a netlist, by a plain ngspice run of its sign-off bench."""
    bench_path = Path(root) / "benches" / f"{point.bench}.sp"
    deck = spice.prepare_bench(bench_path, netlist_path, point.corner, _number(point.temp), point.vdd)
    for name, value in (("i0", f"{point.i0:.6g}"), *point.params):
        deck = spice.set_param(bench_path, deck, name, value)
    figures = spice.run_deck(deck, folder, BENCH_FIGURES[point.bench], seconds=RUN_LIMIT_SECONDS,
                             name=f"benches/{point.bench}.sp at {point.label}")
    if point.bench == "thd":
        window = [figures[name] for name in BENCH_FIGURES["thd"]]
        return {"thd_pct": measure.coherent_thd_from_file(Path(folder) / "thd_record.txt", *window, THD_POINTS)}
    return figures


def _params(where, text):
    if text.strip() == "-":
        return ()
    settings = []
    for item in text.split():
        name, separator, value = item.partition("=")
        if not separator or not NAME.fullmatch(name) or name == "i0" or not value:
            raise VerifyError(f"{where}: params {text!r} is not NAME=VALUE, separated by spaces")
        settings.append((name, value))
    return tuple(settings)


def _number(value):
    return int(value) if float(value).is_integer() else value


def verify(prediction_path, sizing_path, template_path, folder, *, root=Path("."), workers=1):
    """Render the sizing's netlist afresh, simulate each predicted point and compare, row by row."""
    points = read_prediction(prediction_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizing = sizing_module.load(sizing_path)
    netlist_path = folder / "log_lowpass.spice"
    netlist.write(netlist_path, netlist.render(template_path, sizing, f"* rendered by `lanexp verify` from {sizing_path}"))

    def run(number, point):
        return simulate(point, netlist_path, folder / f"point-{number:02d}", root)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, number, point) for number, point in enumerate(points, start=1)]
        rows = []
        for point, future in zip(points, futures):
            try:
                simulated = future.result()
            except (spice.SpiceError, measure.MeasureError) as error:
                raise VerifyError(f"{point.label}: {error}") from None
            for figure, predicted in points[point].items():
                if figure not in simulated:
                    raise VerifyError(f"benches/{point.bench}.sp at {point.label} gives no {figure}")
                rows.append(Row(point, figure, predicted, simulated[figure]))
    return rows


def table(rows):
    lines = [f"{'point':<10} {'figure':<30} {'predicted':>12} {'simulated':>12} {'error':>9} {'allowed':>9}  result"]
    for row in rows:
        kind, allowed = TOLERANCES[row.figure]
        unit = {"relative": "%", "decibels": " dB", "difference": " dB"}[kind]
        scale = 100 if kind == "relative" else 1
        lines.append(f"{row.point.label:<10} {row.figure:<30} {row.predicted:>12.5g} {row.simulated:>12.5g} "
                     f"{scale * row.error:>7.3g}{unit:<2} {scale * allowed:>7.3g}{unit:<2}  "
                     f"{'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines)
