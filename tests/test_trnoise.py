import importlib.util
import math
from pathlib import Path

import numpy
import pytest
from scipy.signal import lfilter

from lanexp import measure, spice
from lanexp.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

found = importlib.util.spec_from_file_location("trnoise", ROOT / "benches" / "trnoise.py")
trnoise = importlib.util.module_from_spec(found)
found.loader.exec_module(trnoise)

# white noise of 10 pA/rtHz into a 1 MHz current divider, read from 50 kHz to 1.5 MHz
DENSITY = 1e-22
CUTOFF = 1e6
LOW = 50e3
HIGH = 1.5e6


def hand_rms(low=LOW, high=HIGH):
    # the integral of S / (1 + (f / fc)^2) is S fc atan(f / fc)
    return math.sqrt(DENSITY * CUTOFF * (math.atan(high / CUTOFF) - math.atan(low / CUTOFF)))


def test_hand_figure():
    # 1e-22 A2/Hz times 1e6 Hz times (0.98279 - 0.04996) is 9.328e-17 A2
    assert hand_rms() == pytest.approx(9.658e-9, rel=1e-4)


def sweep():
    frequencies = numpy.logspace(4, 7, 61)
    return frequencies, 1 / numpy.sqrt(1 + (frequencies / CUTOFF) ** 2)


def held_through_rc(seed, length, hold, substeps=8):
    """White noise of DENSITY held for hold seconds through the RC, exact at substeps points a hold."""
    samples = numpy.random.default_rng(seed).normal(0, math.sqrt(DENSITY / (2 * hold)), round(length / hold))
    step = hold / substeps
    decay = math.exp(-2 * math.pi * CUTOFF * step)
    source = numpy.repeat(samples, substeps)
    output = lfilter([0, 1 - decay], [1, -decay], source)
    return step * numpy.arange(len(source)), output, source


def test_band_rms_of_white_noise_through_an_rc():
    # a hold of a 64th of a period of the upper edge is white within 0.2 % over the band
    hold = 1 / (64 * HIGH)
    times, output, _ = held_through_rc(1, 5e-3, hold, substeps=2)
    frequencies, gains = sweep()
    scatter = trnoise.expected_scatter(frequencies, gains, LOW, HIGH, 5e-3, hold)
    assert 0.004 < scatter < 0.008
    assert trnoise.band_rms(times, output, 0, times[-1], LOW, HIGH) == pytest.approx(hand_rms(), rel=4 * scatter)


def test_scatter_of_band_rms_over_seeds():
    # held for an eighth of a period of the upper edge, as in the bench, so that sinc squared counts
    hold = 1 / (8 * HIGH)
    length = 0.4e-3
    frequencies, gains = sweep()
    expected = trnoise.expected_scatter(frequencies, gains, LOW, HIGH, length, hold)
    shaped = trnoise.source_sigma(frequencies, gains, hand_rms() ** 2, LOW, HIGH, hold) ** 2 * 2 * hold
    ratios = []
    for seed in range(64):
        times, output, _ = held_through_rc(seed, length, hold, substeps=4)
        ratios.append(trnoise.band_rms(times, output, 0, times[-1], LOW, HIGH) / hand_rms())
    assert numpy.mean(ratios) * math.sqrt(shaped / DENSITY) == pytest.approx(1, abs=expected / 2)
    assert numpy.std(ratios) == pytest.approx(expected, rel=0.3)


def test_realised_rms_of_a_known_source():
    # the gains applied to the held samples must give the filter's own output, without the scatter
    hold = 1 / (8 * HIGH)
    times, output, source = held_through_rc(2, 1e-3, hold)
    holds = round(1e-3 / hold) - 1
    frequencies, gains = sweep()
    measured = trnoise.band_rms(times, output, 0, holds * hold, LOW, HIGH)
    realised = trnoise.realised_rms(times, source, 0, holds, hold, LOW, HIGH, frequencies, gains)
    assert realised == pytest.approx(measured, rel=0.002)


def test_source_sigma_of_white_noise():
    frequencies, gains = sweep()
    power = hand_rms() ** 2

    # a short hold leaves the density flat
    hold = 1e-12
    assert trnoise.source_sigma(frequencies, gains, power, LOW, HIGH, hold) == pytest.approx(
        math.sqrt(DENSITY / (2 * hold)), rel=1e-3)

    # an eighth of a period of the upper edge rounds the top of the band off by sinc squared
    hold = 1 / (8 * HIGH)
    fine = numpy.linspace(LOW, HIGH, 200001)
    shaped = numpy.trapezoid(numpy.sinc(fine * hold) ** 2 / (1 + (fine / CUTOFF) ** 2), fine)
    flat = numpy.trapezoid(1 / (1 + (fine / CUTOFF) ** 2), fine)
    assert trnoise.source_sigma(frequencies, gains, power, LOW, HIGH, hold) == pytest.approx(
        math.sqrt(DENSITY / (2 * hold) * flat / shaped), rel=1e-3)


@pytest.mark.parametrize("power, hold, high", [(0, 1e-8, HIGH), (-1e-16, 1e-8, HIGH), (1e-16, 0, HIGH),
                                               (1e-16, float("nan"), HIGH), (1e-16, 1e-8, 2e7)])
def test_source_sigma_refuses_bad_input(power, hold, high):
    frequencies, gains = sweep()
    with pytest.raises(MeasureError):
        trnoise.source_sigma(frequencies, gains, power, LOW, high, hold)


def flat_record(length=1e-3):
    times = numpy.linspace(0, length, 40001)
    return times, numpy.sin(2 * math.pi * 200e3 * times)


def test_window_just_inside_and_just_outside_the_record():
    times, values = flat_record()
    trnoise.band_rms(times, values, 0, 1e-3 * (1 + 0.5e-9), LOW, HIGH)
    with pytest.raises(MeasureError):
        trnoise.band_rms(times, values, 0, 1e-3 * (1 + 2e-9), LOW, HIGH)
    with pytest.raises(MeasureError):
        trnoise.band_rms(times, values, -2e-12, 1e-3, LOW, HIGH)


def test_lower_edge_needs_ten_periods():
    times, values = flat_record()
    trnoise.band_rms(times, values, 0, 1e-3, 10e3, HIGH)
    with pytest.raises(MeasureError):
        trnoise.band_rms(times, values, 0, 1e-3, 9.99e3, HIGH)


def test_band_rms_of_a_sine():
    # a sine of 1 A peak at 200 kHz, a whole number of periods, is 0.7071 A rms inside the band and nothing outside
    times, values = flat_record()
    assert trnoise.band_rms(times, values, 0, 1e-3, LOW, HIGH) == pytest.approx(math.sqrt(0.5), rel=1e-3)
    assert trnoise.band_rms(times, values, 0, 1e-3, 300e3, HIGH) < 1e-3


@pytest.mark.parametrize("times, values, low, high", [
    ([0, 1e-3], [0, 1, 2], LOW, HIGH),
    ([0], [0], LOW, HIGH),
    ([0, 5e-4, 1e-3], [0, float("nan"), 0], LOW, HIGH),
    ([0, 6e-4, 5e-4, 1e-3], [0, 1, 2, 3], LOW, HIGH),
    ([0, 5e-4, 1e-3], [0, 1, 0], HIGH, LOW),
    ([0, 5e-4, 1e-3], [0, 1, 0], 0, HIGH),
    ([0, 5e-4, 1e-3], [0, 1, 0], LOW, float("inf")),
])
def test_band_rms_refuses_bad_records(times, values, low, high):
    with pytest.raises(MeasureError):
        trnoise.band_rms(times, values, 0, 1e-3, low, high)


def test_realised_rms_needs_the_whole_last_hold():
    hold = 1e-7
    frequencies, gains = sweep()
    for end, enough in ((1e-3, True), (1e-3 * (1 - 2e-9), False)):
        times = numpy.linspace(0, end, 40001)
        source = numpy.ones_like(times)
        if enough:
            trnoise.realised_rms(times, source, 0, 10000, hold, LOW, HIGH, frequencies, gains)
        else:
            with pytest.raises(MeasureError):
                trnoise.realised_rms(times, source, 0, 10000, hold, LOW, HIGH, frequencies, gains)
    times = numpy.linspace(0, 1e-3, 40001)
    with pytest.raises(MeasureError):
        trnoise.realised_rms(times, numpy.ones_like(times), 0, 10000.0, hold, LOW, HIGH, frequencies, gains)


def test_gains_outside_the_sweep_fail():
    frequencies, gains = sweep()
    assert trnoise.gains_at(frequencies, gains, [CUTOFF])[0] == pytest.approx(math.sqrt(0.5), rel=1e-3)
    with pytest.raises(MeasureError):
        trnoise.gains_at(frequencies, gains, [9.9e3])
    with pytest.raises(MeasureError):
        trnoise.expected_scatter(frequencies, gains, 50.2e3, 50.8e3, 1e-3, 1e-8)


def test_match_in_both_orders():
    assert trnoise.match_pct(1.05e-9, 1e-9) == pytest.approx(5)
    assert trnoise.match_pct(0.95e-9, 1e-9) == pytest.approx(5)
    assert trnoise.match_pct(1e-9, 1.05e-9) == pytest.approx(4.762, rel=1e-3)


@pytest.mark.parametrize("transient, reference", [(0, 1e-9), (1e-9, 0), (-1e-9, 1e-9), (float("nan"), 1e-9)])
def test_match_refuses_bad_values(transient, reference):
    with pytest.raises(MeasureError):
        trnoise.match_pct(transient, reference)


SPECTRUM = " 5.0e+04 7.59e-12 5.0e+04 7.61e-12\n 1.0e+05 7.07e-12 1.0e+05 7.10e-12\n"


def test_read_spectrum(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(SPECTRUM)
    frequencies, outputs, gains = trnoise.read_spectrum(path)
    assert frequencies == [5e4, 1e5]
    assert outputs == [7.59e-12, 7.07e-12]
    assert gains[1] == pytest.approx(7.07 / 7.10)


@pytest.mark.parametrize("text", ["", SPECTRUM.replace("1.0e+05 7.10", "1.1e+05 7.10"),
                                  SPECTRUM.replace("7.10e-12", "0.0"), SPECTRUM.replace("7.07e-12", "7.07e-1x"),
                                  " 5.0e+04 7.59e-12 5.0e+04\n"])
def test_read_spectrum_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        trnoise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        trnoise.read_spectrum(tmp_path / "noise_spectrum.txt")


def test_trnoise_without_the_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trnoise.main() == 1


def test_trnoise_with_a_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd = 3.3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert trnoise.main() == 1


RC_DECK = """rc under the held source
inoise 0 noisy dc 0 trrandom(2 {hold} 0 {sigma} 0)
vnoise noisy node 0
r1 node sense 1k
vsense sense 0 0
c1 node 0 {capacitance}

.control
set numdgt = 15
setseed 1
tran {hold} {stop} 0 {hold}
let output = i(vsense)
let source = i(vnoise)
wrdata rc_record.txt output source
.endc
.end
"""


def run_rc(folder, hold, sigma, stop):
    text = RC_DECK.format(hold=f"{hold:g}", sigma=f"{sigma:.6g}", stop=f"{stop:.9g}",
                          capacitance=f"{1 / (2 * math.pi * 1e3 * CUTOFF):.6g}")
    spice.run_deck(text, folder, (), seconds=120, name="rc under the held source")
    rows = measure.read_columns(folder / "rc_record.txt", 4)
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def test_held_source_in_ngspice_against_the_hand_figure(tmp_path):
    # the bench's sizing and band rms on an RC in ngspice, twice with the same seed
    frequencies, gains = sweep()
    hold = float(f"{1 / (8 * HIGH):g}")
    sigma = trnoise.source_sigma(frequencies, gains, hand_rms() ** 2, LOW, HIGH, hold)
    length = 1e-3
    scatter = trnoise.expected_scatter(frequencies, gains, LOW, HIGH, length, hold)

    times, output, source = run_rc(tmp_path / "first", hold, sigma, length + hold)
    measured = trnoise.band_rms(times, output, 0, length, LOW, HIGH)
    assert measured == pytest.approx(hand_rms(), rel=4 * scatter)
    realised = trnoise.realised_rms(times, source, 0, round(length / hold), hold, LOW, HIGH, frequencies, gains)
    assert measured == pytest.approx(realised, rel=0.002)

    times, output, _ = run_rc(tmp_path / "second", hold, sigma, length + hold)
    assert trnoise.band_rms(times, output, 0, length, LOW, HIGH) == measured
