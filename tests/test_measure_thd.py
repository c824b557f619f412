import math
import re
from pathlib import Path

import numpy
import pytest

from lanexp import spice
from lanexp.measure import (MeasureError, RunAborted, coherent_thd, coherent_thd_from_file, integrated_noise,
                            integrated_noise_from_file, one_percent_amplitude)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
FREQUENCY = 1e3


def sine(times, amplitudes, offset=0.0):
    """Harmonic h of FREQUENCY with amplitudes[h - 1], each at its own phase."""
    values = numpy.full(len(times), offset)
    for harmonic, amplitude in enumerate(amplitudes, start=1):
        values += amplitude * numpy.sin(2 * math.pi * harmonic * FREQUENCY * numpy.asarray(times) + 0.3 * harmonic)
    return values


def write_record(path, times, values):
    path.write_text("".join(f" {t:.12e}  {v:.12e} \n" for t, v in zip(times, values)))
    return path


def harmonics_for(thd, second_share, third_share):
    """Second and third harmonic amplitudes of a unit fundamental giving thd percent."""
    norm = math.hypot(second_share, third_share)
    return thd / 100 * second_share / norm, thd / 100 * third_share / norm


@pytest.mark.parametrize("cycles", [1, 3])
@pytest.mark.parametrize("second_share, third_share", [(0.8, 0.6), (0.6, 0.8)])
@pytest.mark.parametrize("thd", [0.99, 1.01])
def test_thd_of_known_harmonics(thd, second_share, third_share, cycles):
    second, third = harmonics_for(thd, second_share, third_share)
    start = 2 / FREQUENCY
    stop = start + cycles / FREQUENCY
    times = numpy.linspace(0, stop, 512 * (2 + cycles) + 1)
    values = sine(times, [1.0, second, third], offset=0.4)
    assert coherent_thd(times, values, FREQUENCY, start, stop) == pytest.approx(thd, rel=1e-3)


def test_thd_counts_only_the_chosen_harmonics():
    # a tenth harmonic lies outside the default 2 to 9
    times = numpy.linspace(0, 1 / FREQUENCY, 4097)
    values = sine(times, [1.0, 0.006, 0, 0, 0, 0, 0, 0, 0, 0.5])
    assert coherent_thd(times, values, FREQUENCY, 0, 1 / FREQUENCY) == pytest.approx(0.6, rel=1e-3)
    both = coherent_thd(times, values, FREQUENCY, 0, 1 / FREQUENCY, harmonics=range(2, 11))
    assert both == pytest.approx(100 * math.hypot(0.006, 0.5), rel=1e-3)


def test_thd_of_a_non_uniform_record():
    # steps varying tenfold, as a transient with breakpoints gives
    second, third = harmonics_for(0.99, 0.6, 0.8)
    steps = numpy.random.default_rng(7).uniform(0.2, 2.0, 30000)
    times = numpy.concatenate([[0], numpy.cumsum(steps)])
    times *= 3 / FREQUENCY / times[-1]
    values = sine(times, [1.0, second, third])
    thd = coherent_thd(times, values, FREQUENCY, 1 / FREQUENCY, 3 / FREQUENCY)
    assert thd == pytest.approx(0.99, rel=1e-3)


@pytest.mark.parametrize("cycles", [2.5, 1 + 1e-5, 0.4])
def test_thd_refuses_a_window_that_is_not_coherent(cycles):
    times = numpy.linspace(0, 4 / FREQUENCY, 4001)
    with pytest.raises(MeasureError, match="not coherent"):
        coherent_thd(times, sine(times, [1.0, 0.01]), FREQUENCY, 0, cycles / FREQUENCY)


@pytest.mark.parametrize("points", [1000, 1023, 0, 1024.0, 16])
def test_thd_refuses_a_bad_sample_count(points):
    # 16 points hold harmonics up to 7 of one cycle, not 9
    times = numpy.linspace(0, 1 / FREQUENCY, 1001)
    with pytest.raises(MeasureError):
        coherent_thd(times, sine(times, [1.0, 0.01]), FREQUENCY, 0, 1 / FREQUENCY, points)


def test_thd_takes_the_least_sample_count_above_nyquist():
    times = numpy.linspace(0, 1 / FREQUENCY, 1001)
    assert coherent_thd(times, sine(times, [1.0, 0.01]), FREQUENCY, 0, 1 / FREQUENCY, 32) > 0


@pytest.mark.parametrize("first, last", [(0, 1.999e-3), (0.001e-3, 2e-3), (1.5e-3, 3e-3)])
def test_thd_refuses_a_record_short_of_the_window(first, last):
    times = numpy.linspace(first, last, 2001)
    with pytest.raises(MeasureError, match="does not cover"):
        coherent_thd(times, sine(times, [1.0, 0.01]), FREQUENCY, 0, 2 / FREQUENCY)


@pytest.mark.parametrize("times, values", [
    ([0, 1e-3], [0, float("nan")]),
    ([0, float("inf")], [0, 1]),
    ([0, 0.5e-3, 0.5e-3, 1e-3], [0, 1, 1, 0]),
    ([0, 0.6e-3, 0.5e-3, 1e-3], [0, 1, 1, 0]),
    ([0], [1]),
    ([0, 1e-3], [0]),
    ([0, 1e-3], [0.7, 0.7]),
    ([0, 1e-3], [0, 0]),
])
def test_thd_refuses_a_bad_record(times, values):
    with pytest.raises(MeasureError):
        coherent_thd(times, values, FREQUENCY, 0, 1 / FREQUENCY)


def test_thd_from_a_file(tmp_path):
    second, third = harmonics_for(1.01, 0.6, 0.8)
    times = numpy.linspace(0, 2 / FREQUENCY, 2049)
    path = write_record(tmp_path / "thd_record.txt", times, sine(times, [2.5e-6, 2.5e-6 * second, 2.5e-6 * third]))
    assert coherent_thd_from_file(path, FREQUENCY, 1 / FREQUENCY, 2 / FREQUENCY) == pytest.approx(1.01, rel=1e-3)


@pytest.mark.parametrize("text", ["", "0 1\n1e-3\n", "0 1\n1e-3 x\n", "0 1\n1e-3 nan\n", "0 1 2\n1e-3 1 2\n"])
def test_thd_from_a_garbled_file(tmp_path, text):
    path = tmp_path / "thd_record.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        coherent_thd_from_file(path, FREQUENCY, 0, 1 / FREQUENCY)


def test_thd_from_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        coherent_thd_from_file(tmp_path / "absent.txt", FREQUENCY, 0, 1 / FREQUENCY)


def test_thd_agrees_with_ngspice_fourier(tmp_path):
    # 2 % is far inside the factor of two that summing powers where amplitudes
    # belong, or reading bin h rather than h times the cycle count, would give
    bench = CASES / "thd_polynomial.sp"
    deck = spice.prepare_bench(bench, CASES / "noise_stub.spice", "tt", 27, 3.3)
    figures = spice.run_deck(deck, tmp_path, ("thd_frequency", "window_start", "window_stop"), seconds=60,
                             name=str(bench))
    log = (tmp_path / "run.log").read_text()
    fourier = float(re.search(r"THD:\s*(\S+)\s*%", log)[1])
    thd = coherent_thd_from_file(tmp_path / "thd_record.txt", figures["thd_frequency"], figures["window_start"],
                                 figures["window_stop"])
    assert thd == pytest.approx(fourier, rel=0.02)
    assert thd == pytest.approx(100 * 0.01 / 1.024, rel=1e-3)


def log_grid(low, high, per_decade):
    count = round(per_decade * math.log10(high / low))
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def test_noise_of_a_white_spectrum():
    frequencies = log_grid(10, 1e6, 5)
    densities = [4e-12] * len(frequencies)
    assert integrated_noise(frequencies, densities, 10, 1e6) == pytest.approx(4e-12 * math.sqrt(1e6 - 10), rel=1e-9)


def test_noise_of_a_flicker_spectrum():
    frequencies = log_grid(1, 1e6, 3)
    densities = [math.sqrt(2e-20 / f) for f in frequencies]
    expected = math.sqrt(2e-20 * math.log(1e6 / 1))
    assert integrated_noise(frequencies, densities, 1, 1e6) == pytest.approx(expected, rel=1e-9)


def test_noise_of_an_rc_low_pass_is_kt_over_c():
    # The grid stops at 100 times the corner, which leaves out 0.64 % of kT/C; 1 %
    # still refuses the factor of two of a density squared twice or taken as power.
    resistance, capacitance, temperature = 10e3, 1e-12, 300.15
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequencies = log_grid(1, 100 * corner, 20)
    densities = [math.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (f / corner) ** 2)) for f in frequencies]
    rms = integrated_noise(frequencies, densities, frequencies[0], frequencies[-1])
    assert rms ** 2 == pytest.approx(BOLTZMANN * temperature / capacitance, rel=0.01)


@pytest.mark.parametrize("low, high", [(15, 75), (3, 7), (12, 99.9), (10, 100)])
def test_noise_band_edges_between_samples(low, high):
    # one point a decade, yet exact, as both parts follow their power law between points
    frequencies = [1, 10, 100, 1000]
    white = integrated_noise(frequencies, [3e-9] * 4, low, high)
    flicker = integrated_noise(frequencies, [math.sqrt(5e-18 / f) for f in frequencies], low, high)
    assert white == pytest.approx(3e-9 * math.sqrt(high - low), rel=1e-9)
    assert flicker == pytest.approx(math.sqrt(5e-18 * math.log(high / low)), rel=1e-9)


def test_noise_with_a_zero_density():
    # no power law reaches zero, so that interval is a straight line in power
    assert integrated_noise([1, 2, 3], [0, 1, 1], 1, 3) == pytest.approx(math.sqrt(1.5))


@pytest.mark.parametrize("frequencies, densities, low, high", [
    ([10, 100, 1000], [1e-9] * 3, 5, 100),
    ([10, 100, 1000], [1e-9] * 3, 10, 2000),
    ([10, 100, 1000], [1e-9] * 3, 100, 100),
    ([10, 100, 1000], [1e-9] * 3, 200, 100),
    ([10, 1000, 100], [1e-9] * 3, 10, 100),
    ([10, 10, 100], [1e-9] * 3, 10, 100),
    ([0, 10, 100], [1e-9] * 3, 10, 100),
    ([-10, 10, 100], [1e-9] * 3, 10, 100),
    ([10, 100, 1000], [1e-9, -1e-9, 1e-9], 10, 100),
    ([10, 100, 1000], [1e-9, float("nan"), 1e-9], 10, 100),
    ([10, 100, 1000], [1e-9, float("inf"), 1e-9], 10, 100),
    ([10, 100, 1000], [1e-9] * 2, 10, 100),
    ([10], [1e-9], 10, 10),
])
def test_noise_refuses_bad_input(frequencies, densities, low, high):
    with pytest.raises(MeasureError):
        integrated_noise(frequencies, densities, low, high)


def test_noise_from_a_file(tmp_path):
    path = write_record(tmp_path / "noise.txt", log_grid(10, 1e6, 10), [2e-12] * 41)
    assert integrated_noise_from_file(path, 100, 1e5) == pytest.approx(2e-12 * math.sqrt(1e5 - 100), rel=1e-9)


def test_noise_from_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        integrated_noise_from_file(tmp_path / "absent.txt", 10, 100)


class Curve:
    """A stand-in THD of amplitude squared, 1 % at the crossing, counting its calls."""

    def __init__(self, crossing=0.73, aborts=(), scale=1.0):
        self.crossing = crossing
        self.aborts = aborts
        self.scale = scale
        self.calls = []

    def __call__(self, amplitude):
        self.calls.append(amplitude)
        if amplitude in self.aborts:
            raise RunAborted(f"timestep too small at {amplitude}")
        return self.scale * (amplitude / self.crossing) ** 2


@pytest.mark.parametrize("steps", [1, 4, 10])
def test_amplitude_found_after_a_fixed_count(steps):
    curve = Curve()
    search = one_percent_amplitude(curve, 0.5, 1.0, steps)
    low, high = search.bracket
    assert len(curve.calls) == steps + 2
    assert curve.calls[:2] == [0.5, 1.0]
    assert [amplitude for amplitude, _ in search.runs] == curve.calls
    assert low <= 0.73 <= high
    assert high - low == pytest.approx(0.5 / 2 ** steps)
    assert search.amplitude == low
    assert search.reached and search.aborted == []


@pytest.mark.parametrize("abort", [0.75, 0.625])
def test_amplitude_search_counts_an_abort_as_over(abort):
    # 0.625 would pass, so its abort pulls the bracket below the real crossing
    curve = Curve(aborts=(abort,))
    search = one_percent_amplitude(curve, 0.5, 1.0, 6)
    assert len(curve.calls) == 8
    assert search.aborted == [abort]
    assert (abort, None) in search.runs
    assert search.bracket[1] <= abort
    assert search.amplitude < abort
    assert search.reached


def test_amplitude_never_reaching_the_limit():
    curve = Curve(scale=0.5)
    search = one_percent_amplitude(curve, 0.5, 1.0, 6)
    assert curve.calls == [0.5, 1.0]
    assert search.amplitude == 1.0
    assert not search.reached
    assert search.runs == [(0.5, pytest.approx(0.5 * (0.5 / 0.73) ** 2)), (1.0, pytest.approx(0.5 / 0.73 ** 2))]


def test_amplitude_search_fails_when_the_low_amplitude_fails():
    with pytest.raises(MeasureError, match=r"low amplitude 0\.5 is 4 %"):
        one_percent_amplitude(Curve(crossing=0.25), 0.5, 1.0, 6)


def test_amplitude_search_fails_when_the_low_amplitude_aborts():
    curve = Curve(aborts=(0.5,))
    with pytest.raises(MeasureError, match=r"low amplitude 0\.5 aborted"):
        one_percent_amplitude(curve, 0.5, 1.0, 6)
    assert curve.calls == [0.5]


@pytest.mark.parametrize("steps", [0, -1, 1.5, True, float("nan")])
def test_amplitude_search_refuses_a_bad_step_count(steps):
    curve = Curve()
    with pytest.raises(MeasureError):
        one_percent_amplitude(curve, 0.5, 1.0, steps)
    assert curve.calls == []
