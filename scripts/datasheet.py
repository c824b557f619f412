import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lanexp.measure import MeasureError, read_columns  # noqa: E402
from lanexp.spice import SpiceError, read_figures  # noqa: E402

OUTPUT = ROOT / "doc" / "datasheet"
SIM = ["signoff", "sim", "signoff/datasheet.toml", "response", "tune", "thd", "dr", "--corner", "tt",
       "--at", "temp=27", "--at", "vdd=3.3", "-j", "2"]
NUMBER = r"[-+]?\d+(?:\.\d*)?"
MONTE_CARLO = re.compile(r", 3sigma of \d+ samples$")
# the where of a row with one point and no corner sweep, such as the area
SINGLE = re.compile(r"^(?:tt|the bounding box of \S+)$")
POINT = re.compile(rf"^(\S+) temp=({NUMBER})(?: vdd=({NUMBER}))?(?:, 3sigma of (\d+) samples)?$")
BIAS = re.compile(r"^set bias = \(([^)]*)\)", re.MULTILINE)
HARMONICS = 10


class DatasheetError(Exception):
    """An input of the datasheet that is missing or cannot be read."""


def spec_rows(config):
    """The [[spec]] rows of a signoff configuration and the files it includes, in the table's order."""
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: {error}") from None
    rows = spec_rows(ROOT / data["include"]) if "include" in data else []
    return rows + data.get("spec", [])


def read_values(path):
    """Value rows of a signoff values.csv by row name, each a list of (where, value)."""
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    values = {}
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
            where, netlist = record["where"], record["netlist"]
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: line {number} has a missing or garbled value") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} has the value {record['value']!r}")
        # the datasheet claims the extracted netlist for every figure
        if netlist != "layout":
            raise DatasheetError(f"{path}: line {number} comes from the {netlist} netlist, not the layout")
        # a Monte Carlo row holds its two bounds at one point, any other row one value
        points = values.setdefault(record["row"], [])
        repeats = sum(place == where for place, _ in points)
        if repeats >= (2 if MONTE_CARLO.search(where) else 1):
            raise DatasheetError(f"{path}: line {number} repeats the point {where!r} of row {record['row']}")
        points.append((where, value))
    return values


def read_status(path):
    """Status of each row of a signoff table.md, keyed by the row's label."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    status = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: {line!r} is not a row of eight cells")
        status[cells[0]] = cells[7]
    return status


def typical(points):
    """The typical value and where it was taken: tt and 27 C first, then the supply nearest 3.3 V, the lower on a tie.

    A 3sigma row holds mean - 3 sigma and mean + 3 sigma at each point, so its typical is their mean.
    """
    def key(where):
        found = POINT.match(where)
        if not found:
            return (1, 0, 0, 0)
        vdd = float(found[3]) if found[3] else 3.3
        return (found[1] != "tt", abs(float(found[2]) - 27), abs(vdd - 3.3), vdd)

    for place, _ in points:
        if not POINT.match(place) and not (len(points) == 1 and SINGLE.match(place)):
            raise DatasheetError(f"the point {place!r} cannot be read")
    where = min((where for where, _ in points), key=key)
    chosen = [value for place, value in points if place == where]
    found = POINT.match(where)
    if not found:
        return chosen[0], where
    if found[4] and len(chosen) != 2:
        raise DatasheetError(f"the point {where!r} holds {len(chosen)} values, not the two bounds")
    label = f"{found[1]}, {float(found[2]):g} C" + (f", {float(found[3]):.1f} V" if found[3] else "")
    if found[4]:
        return sum(chosen) / len(chosen), f"is the mean of {found[4]} samples at {label}"
    return chosen[0], f"at {label}"


def number(value):
    if value != 0 and (abs(value) >= 1e4 or abs(value) < 1e-3):
        return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.3e}"
    return f"{value:.4g}"


def limit(row, scale):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low / scale)} to {number(high / scale)}"
    return f"at least {number(low / scale)}" if low is not None else f"at most {number(high / scale)}"


def describe(row, rows):
    """The row's own words, or those of the row with the same figure that it repeats at another supply."""
    if "about" in row:
        return row["about"]
    for other in rows:
        if other["figure"] == row["figure"] and "about" in other:
            return f"as {other['name']}, at {row['at']['vdd']} V"
    return ""


def table(rows, values, status):
    """The specification table and the notes on its rows, as reStructuredText lines."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row",
             *(f"     - {title}" for title in ("min", "typ", "max", "unit", "limit", "status"))]
    notes = []
    unknown = set(values) - {row["name"] for row in rows}
    if unknown:
        raise DatasheetError(f"values.csv has rows {', '.join(sorted(unknown))} that the configuration lacks")
    for row in rows:
        name = row["name"]
        label = row.get("about", name)
        if label not in status:
            raise DatasheetError(f"row {name} is missing from table.md")
        unit, scale = row.get("unit", ""), 1.0
        if unit == "Hz":
            unit, scale = "MHz", 1e6
        points = values.get(name)
        if not points:
            if not status[label].startswith("not measured"):
                raise DatasheetError(f"row {name} is missing from values.csv")
            cells, note = ["", "", ""], "Not measured."
        else:
            measured = [value for _, value in points]
            middle, where = typical(points)
            cells = [number(value / scale) for value in (min(measured), middle, max(measured))]
            count = len({place for place, _ in points})
            note = f"One point, {where}." if count == 1 else f"{count} points, typical {where}."
        lines += [f"   * - {name}", *(f"     - {cell}".rstrip() for cell in cells), f"     - {unit}".rstrip(),
                  f"     - {limit(row, scale)}", f"     - {status[label]}"]
        text = " ".join(part for part in (describe(row, rows) + ".", note) if part != ".")
        notes += [name, f"   {text}".replace("|", "\\|"), ""]
    return lines + [""] + notes


def write_table(folder, config, command, output):
    values = read_values(folder / "values.csv")
    status = read_status(folder / "table.md")
    made = datetime.fromtimestamp((folder / "values.csv").stat().st_mtime, timezone.utc)
    lines = [f".. generated by `{command}` from values.csv and table.md, do not edit", "",
             f"From the sign-off run in {folder}, written {made:%Y-%m-%d %H:%M} UTC.", "",
             *table(spec_rows(config), values, status)]
    output.mkdir(parents=True, exist_ok=True)
    path = output / "spec_table.rst"
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path


def simulate():
    """Run the datasheet benches at tt, 27 C and 3.3 V, and return the run folder and the run's caption."""
    started = datetime.now(timezone.utc)
    done = subprocess.run(SIM, cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"runs in (\S+)\s*$", done.stdout)
    if done.returncode != 0 or not found:
        raise DatasheetError(f"{shlex.join(SIM)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    folder = Path(found[1])
    return ROOT / folder, f"{shlex.join(SIM)}, {started:%Y-%m-%d %H:%M} UTC\n{folder}"


def point(run, bench):
    folders = sorted((run / bench).glob("tt_temp_27*_vdd_3.3"))
    if len(folders) != 1:
        raise DatasheetError(f"{run / bench} holds {len(folders)} run folders at tt, 27 C and 3.3 V, not one")
    return folders[0]


def save(figure, path, caption):
    figure.axes[0].set_title(caption, fontsize=6)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"generated by scripts/datasheet.py from {caption}"})
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def response_plot(pyplot, run, caption, output):
    rows = read_columns(point(run, "response") / "response.txt", 3)
    frequency, magnitude, phase = (numpy.array(column) for column in zip(*rows))
    figures = read_figures((point(run, "response") / "run.log").read_text(), ("fc_hz", "gain_db"), "response")
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.semilogx(frequency, magnitude, color="tab:blue")
    upper.axvline(figures["fc_hz"], color="0.5", linewidth=0.8, linestyle="--",
                  label=f"f_c = {figures['fc_hz'] / 1e6:.3f} MHz")
    upper.set_ylabel("gain (dB)")
    upper.legend(fontsize=7)
    lower.semilogx(frequency, phase, color="tab:blue")
    lower.set_ylabel("phase (degrees)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, output / "response.png", caption)


def tune_plot(pyplot, run, caption, output):
    sweep = point(run, "tune") / "sweep"
    log, deck = (sweep / "run.log").read_text(), (sweep / "run.sp").read_text()
    found = BIAS.search(deck)
    if not found:
        raise DatasheetError(f"{sweep / 'run.sp'} sets no bias list")
    bias = numpy.array([float(word) for word in found[1].split()])
    slopes, supplies = ([float(value) for value in re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)]
                        for name in ("slope", "supply_ratio"))
    if not len(slopes) == len(supplies) == len(bias):
        raise DatasheetError(f"{sweep / 'run.log'} has {len(slopes)} slopes and {len(supplies)} supply ratios "
                             f"for {len(bias)} bias points")
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.loglog(bias * 1e6, numpy.array(slopes) * bias / 1e6, marker="o", color="tab:blue", label="f_c")
    upper.loglog(bias * 1e6, slopes[-1] * bias / 1e6, color="0.5", linewidth=0.8, linestyle="--",
                 label="proportional to I0 through 5 uA")
    upper.set_ylabel("f_c (MHz)")
    upper.set_yticks([0.1, 0.2, 0.5, 1], ["0.1", "0.2", "0.5", "1"])
    upper.minorticks_off()
    upper.legend(fontsize=7)
    lower.semilogx(bias * 1e6, supplies, marker="o", color="tab:orange")
    lower.set_ylabel("supply current / I0")
    lower.set_xlabel("I0 (uA)")
    lower.set_xticks(bias * 1e6, [f"{value * 1e6:g}" for value in bias])
    lower.minorticks_off()
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, output / "tuning.png", caption)


def spectrum_plot(pyplot, run, caption, output):
    folder = point(run, "thd")
    figures = read_figures((folder / "run.log").read_text(), ("thd_frequency", "window_start", "window_stop"),
                           "thd")
    times, values = (numpy.array(column) for column in zip(*read_columns(folder / "thd_record.txt", 2)))

    # one whole period resampled to 1024 points, as benches/thd.py reads it
    start, stop = figures["window_start"], figures["window_stop"]
    cycles = round((stop - start) * figures["thd_frequency"])
    samples = start + (stop - start) * numpy.arange(1024) / 1024
    spectrum = numpy.abs(numpy.fft.rfft(numpy.interp(samples, times, values)))
    harmonics = numpy.arange(1, HARMONICS + 1)
    levels = 20 * numpy.log10(spectrum[harmonics * cycles] / spectrum[cycles])
    thd = 100 * math.sqrt(sum(spectrum[h * cycles] ** 2 for h in range(2, 10))) / spectrum[cycles]
    figure, axes = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    axes.bar(harmonics, levels - levels.min() + 10, bottom=levels.min() - 10, width=0.5, color="tab:blue")
    axes.set_xticks(harmonics)
    axes.set_xlabel(f"harmonic of {figures['thd_frequency'] / 1e3:.1f} kHz")
    axes.set_ylabel("level against the fundamental (dB)")
    axes.text(0.98, 0.92, f"0.5 I0 peak, THD of harmonics 2 to 9: {thd:.3f} %", transform=axes.transAxes,
              ha="right", fontsize=7)
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, output / "thd_spectrum.png", caption)


def noise_plot(pyplot, run, caption, output):
    folder = point(run, "dr")
    frequency, density = (numpy.array(column) for column in zip(*read_columns(folder / "noise" /
                                                                                "noise_spectrum.txt", 2)))
    figures = read_figures((folder / "command.log").read_text(), ("fc_hz", "noise_rms"), "dr")
    figure, axes = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    axes.loglog(frequency, density * 1e12, color="tab:blue")
    axes.axvline(1.5 * figures["fc_hz"], color="0.5", linewidth=0.8, linestyle="--",
                 label=f"1.5 f_c, {figures['noise_rms'] * 1e9:.2f} nA rms from 10 Hz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (pA/sqrt(Hz))")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, output / "noise.png", caption)


def main():
    parser = argparse.ArgumentParser(description="make the tables and plots of doc/log_lowpass_datasheet.rst")
    parser.add_argument("signoff_run", type=Path, help="the spec folder of a whole signoff run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "log_lowpass.toml")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--table-only", action="store_true", help="leave the plots as they are")
    arguments = parser.parse_args()
    command = shlex.join(["scripts/datasheet.py", *sys.argv[1:]])
    try:
        print(f"wrote {write_table(arguments.signoff_run, arguments.config, command, arguments.output)}")
        if arguments.table_only:
            return 0

        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot

        run, caption = simulate()
        for plot in (response_plot, tune_plot, spectrum_plot, noise_plot):
            plot(pyplot, run, caption, arguments.output)
            pyplot.close("all")
    except (DatasheetError, MeasureError, SpiceError, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
