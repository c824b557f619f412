import math
import os
import re
import sys
from pathlib import Path

from lanexp import bench, measure, spice
from lanexp.measure import MeasureError, RunAborted

I0 = bench.I0
TITLE = "dr bench of log_lowpass"
# the search runs from the THD row's amplitude to the class-A limit, where the output reaches zero
LOWEST = 0.5 * I0
HIGHEST = 1.0 * I0
STEPS = 3
THD_LIMIT = 1.0
BAND_LOW = 10.0
BAND_OVER_FC = 1.5
POINTS = 1024
# a guard against a hung ngspice only; a run takes seconds
RUN_LIMIT_SECONDS = 600
CONTRIBUTORS = 3

NOISE = """
.include {nodeset}
iinp vdrive inp dc {{0.5*i0}} ac 0.5
iinn vdrive inn dc {{0.5*i0}} ac 0.5 180
* one volt per ampere of output current
hsense sense 0 vout 1

.control
* the sweep stops at its last point below the stop frequency, so it is set a
* point's width past the band; ten points a decade serve, as the spectrum is
* integrated as a power law
noise v(sense) iinp dec 10 {band_low} {sweep_stop} 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all
.endc
.end
"""

TRANSIENT = """
.options klu
.include {nodeset}
iinp vdrive inp dc {{0.5*i0}} sin({{0.5*i0}} {half} {frequency})
iinn vdrive inn dc {{0.5*i0}} sin({{0.5*i0}} {negative_half} {frequency})

.control
option reltol = 1e-5
tran {step} {stop} 0 {step}
let output = -i(vout)
wrdata thd_record.txt output
.endc
.end
"""

CONTRIBUTION = re.compile(r"^onoise_total\.(\S+?) = (\S+)$", re.MULTILINE)
PART = re.compile(r"\.(id|1overf|rd|rs|rg|rb\w*|ig\w*)$")


def deck(header, netlist, body):
    return bench.deck(TITLE, header, netlist, body)


def noise_run(header, netlist, folder):
    """Gain and f_c, and the output noise from 10 Hz to 1.5 f_c with its largest device contributions."""
    figures, nodeset = bench.operating_point(TITLE, header, netlist, folder, RUN_LIMIT_SECONDS)

    high = BAND_OVER_FC * figures["fc_hz"]
    text = deck(header, netlist, NOISE.format(nodeset=nodeset, band_low=BAND_LOW,
                                              sweep_stop=f"{1.3 * high:.6g}"))
    spice.run_deck(text, folder / "noise", (), seconds=RUN_LIMIT_SECONDS, name="dr noise")
    rows = measure.read_columns(folder / "noise" / "noise_spectrum.txt", 2)
    noise = measure.integrated_noise([row[0] for row in rows], [row[1] for row in rows], BAND_LOW, high)

    return figures, noise, largest_contributors((folder / "noise" / "run.log").read_text(errors="replace"))


def largest_contributors(log, count=CONTRIBUTORS):
    """The devices with the largest integrated output noise, largest first.

    ngspice lists each noise generator of a device as well as the device, so the parts are left out.
    """
    devices = []
    for name, value in CONTRIBUTION.findall(log):
        if PART.search(name):
            continue
        try:
            devices.append((float(value), name))
        except ValueError:
            raise MeasureError(f"noise contribution of {name} is {value!r}") from None
    if not devices:
        raise MeasureError("the noise run printed no device contributions")
    return sorted(devices, reverse=True)[:count]


def thd_run(header, netlist, folder, nodeset, frequency, amplitude):
    """THD of one transient at a differential peak, a quarter period settled and one period recorded."""
    period = 1 / frequency
    step = period / 128
    body = TRANSIENT.format(nodeset=nodeset, half=f"{amplitude / 2:.6g}", negative_half=f"{-amplitude / 2:.6g}",
                            frequency=f"{frequency:.9g}", step=f"{step:.6g}", stop=f"{1.25 * period + step:.9g}")
    try:
        spice.run_deck(deck(header, netlist, body), folder, (), seconds=RUN_LIMIT_SECONDS,
                       name=f"dr transient at {amplitude:.4g} A")
    except spice.SpiceError as error:
        raise RunAborted(str(error)) from None
    return measure.coherent_thd_from_file(folder / "thd_record.txt", frequency, period / 4, 1.25 * period, POINTS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("dr.py: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1

    # noise
    try:
        figures, noise, largest = noise_run(header, netlist, folder)
    except (OSError, MeasureError, spice.SpiceError) as error:
        print(f"dr.py: {error}", file=sys.stderr)
        return 1
    print(f"fc_hz = {figures['fc_hz']:.6g}")
    print(f"noise_rms = {noise:.6g}")
    for rank, (value, name) in enumerate(largest, start=1):
        print(f"contributor {rank}: {name} {value:.4g} A rms")

    # 1 % THD amplitude, one ngspice run per amplitude
    frequency = figures["fc_hz"] / 10
    counter = iter(range(1, STEPS + 3))

    def thd_at(amplitude):
        return thd_run(header, netlist, folder / f"transient_{next(counter)}", (folder / bench.NODESET).resolve(),
                       frequency, amplitude)

    try:
        search = measure.one_percent_amplitude(thd_at, LOWEST, HIGHEST, STEPS, THD_LIMIT)
    except MeasureError as error:
        print(f"dr.py: {error}", file=sys.stderr)
        return 1
    for amplitude, thd in search.runs:
        shown = "aborted" if thd is None else f"{thd:.4g} %"
        print(f"transient at {amplitude / I0:.4g} I0: THD {shown}")
    for amplitude in search.aborted:
        print(f"aborted amplitude {amplitude / I0:.4g} I0, counted as above the 1 % point")
    if not search.reached:
        print(f"THD stayed under 1 % up to the class-A limit of {HIGHEST / I0:g} I0")

    # rms output at the 1 % amplitude over the noise
    output = search.amplitude * 10 ** (figures["gain_db"] / 20) / math.sqrt(2)
    print(f"amplitude_1pct = {search.amplitude:.6g}")
    print(f"dr_db = {20 * math.log10(output / noise):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
