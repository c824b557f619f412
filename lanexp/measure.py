import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy


# C_X is read above ten times f_c, where the feedback currents have settled, in the
# flattest octave. The extracted X net has series resistance that hides its
# capacitance above about 100 MHz, so no fixed band serves.
PLATEAU_LOWEST_OVER_FC = 10
PLATEAU_SPAN = 2.0


class MeasureError(Exception):
    """A measurement that could not be made from its data."""


def read_columns(path, columns):
    """Rows of floats from a wrdata file, which repeats the scale before each vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} does not hold {columns} finite numbers")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def plateau(frequencies, capacitances, lowest, span=2.0):
    """The flattest band [f, span f] above lowest: its mean capacitance, edges and relative spread.

    The spread is (largest - least) / mean over the band's points. A band needs three points.
    """
    if len(frequencies) != len(capacitances):
        raise MeasureError("frequencies and capacitances differ in length")
    if span <= 1:
        raise MeasureError(f"span {span} must exceed 1")
    points = sorted(zip(frequencies, capacitances))
    best = None
    for index, (start, _) in enumerate(points):
        if start < lowest:
            continue
        end = start * span
        if points[-1][0] < end * (1 - 1e-9):
            break
        band = [value for frequency, value in points[index:] if frequency <= end * (1 + 1e-9)]
        if len(band) < 3:
            continue
        mean = sum(band) / len(band)
        if mean <= 0:
            continue
        spread = (max(band) - min(band)) / mean
        if best is None or spread < best[3]:
            best = (mean, start, end, spread)
    if best is None:
        raise MeasureError(f"no band of {span:g} times in frequency with three points above {lowest:g} Hz")
    return best


class RunAborted(Exception):
    """A simulation run that stopped before giving its THD."""


def record(times, values):
    """Times and values as arrays, failing unless they are finite, as long as each other and the times rise."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError("times and values must be two lists of the same length")
    if len(times) < 2:
        raise MeasureError(f"a record needs two points, not {len(times)}")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise MeasureError("the record holds values that are not finite")
    if numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("the record's times do not increase strictly")
    return times, values


def coherent_thd(times, values, frequency, start, stop, points=1024, harmonics=range(2, 10)):
    """THD in percent of the fundamental over a window holding a whole number of cycles.

    The record is resampled linearly onto points uniform samples over [start, stop),
    with no window function, and each harmonic h is read from bin h times the cycle count.
    """
    times, values = record(times, values)
    harmonics = tuple(harmonics)

    # window
    for label, number in (("frequency", frequency), ("start", start), ("stop", stop)):
        if not _is_number(number):
            raise MeasureError(f"{label} {number!r} is not a finite number")
    if frequency <= 0 or stop <= start:
        raise MeasureError(f"no window at {frequency:g} Hz from {start:g} s to {stop:g} s")
    cycles = (stop - start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6:
        raise MeasureError(f"the window from {start:g} s to {stop:g} s holds {cycles:.9g} cycles "
                           f"of {frequency:g} Hz, not coherent")

    # Decks carry their stop time and window edges as rounded text, so a record may
    # end a rounding error short of stop. A millionth of a cycle is let through: it
    # is far below one sample, and stop itself is never sampled.
    slack = 1e-6 / frequency
    if times[0] > start + slack or times[-1] < stop - slack:
        raise MeasureError(f"the record from {times[0]:g} s to {times[-1]:g} s does not cover "
                           f"the window from {start:g} s to {stop:g} s")

    # harmonics and sample count
    if not harmonics or any(not _is_whole(h) or h < 2 for h in harmonics) or len(set(harmonics)) != len(harmonics):
        raise MeasureError(f"harmonics {harmonics!r} must be distinct whole numbers from 2")
    if not _is_whole(points) or points < 2 or points & (points - 1):
        raise MeasureError(f"points {points!r} is not a power of two")
    if points <= 2 * whole * max(harmonics):
        raise MeasureError(f"{points} points put harmonic {max(harmonics)} of {whole} cycles "
                           f"at or above Nyquist")

    # spectrum
    samples = start + (stop - start) * numpy.arange(points) / points
    spectrum = numpy.abs(numpy.fft.rfft(numpy.interp(samples, times, values)))
    fundamental = spectrum[whole]
    if not fundamental > 1e-12 * points * numpy.max(numpy.abs(values)):
        raise MeasureError(f"the record has no fundamental at {frequency:g} Hz")
    distortion = math.sqrt(sum(spectrum[h * whole] ** 2 for h in harmonics))
    return 100 * distortion / fundamental


def coherent_thd_from_file(path, frequency, start, stop, points=1024):
    """THD in percent from a two-column wrdata record of time and value."""
    rows = read_columns(path, 2)
    try:
        return coherent_thd([row[0] for row in rows], [row[1] for row in rows], frequency, start, stop, points)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def integrated_noise(frequencies, densities, low, high):
    """Rms over [low, high] of a noise density in units per root hertz.

    Between points the density squared follows a power law, a straight line on
    log-log axes, which is exact for white and 1/f noise. Each interval is
    integrated exactly for its law, and the band edges are interpolated by it.
    """
    if len(frequencies) != len(densities):
        raise MeasureError("frequencies and densities differ in length")
    if len(frequencies) < 2:
        raise MeasureError(f"a spectrum needs two points, not {len(frequencies)}")
    if not all(_is_number(f) and f > 0 for f in frequencies):
        raise MeasureError("frequencies must be positive finite numbers")
    if not all(_is_number(d) and d >= 0 for d in densities):
        raise MeasureError("densities must be finite and not negative")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies do not increase strictly")

    # band
    if not (_is_number(low) and _is_number(high)) or low >= high:
        raise MeasureError(f"no band from {low!r} to {high!r} Hz")
    first, last = frequencies[0], frequencies[-1]
    if low < first * (1 - 1e-9) or high > last * (1 + 1e-9):
        raise MeasureError(f"the band from {low:g} to {high:g} Hz is outside the data "
                           f"from {first:g} to {last:g} Hz")
    low, high = max(low, first), min(high, last)

    # intervals
    total = 0.0
    powers = [density ** 2 for density in densities]
    for index in range(len(frequencies) - 1):
        left, right = frequencies[index], frequencies[index + 1]
        begin, end = max(left, low), min(right, high)
        if begin < end:
            total += _power_law_area(left, powers[index], right, powers[index + 1], begin, end)
    return math.sqrt(total)


def integrated_noise_from_file(path, low, high):
    """Rms over [low, high] of a two-column wrdata noise spectrum such as onoise_spectrum."""
    rows = read_columns(path, 2)
    try:
        return integrated_noise([row[0] for row in rows], [row[1] for row in rows], low, high)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def _power_law_area(left, left_power, right, right_power, begin, end):
    # a zero end has no power law, so that interval is taken as a straight line
    if left_power == 0 or right_power == 0:
        slope = (right_power - left_power) / (right - left)
        at_begin = left_power + slope * (begin - left)
        at_end = left_power + slope * (end - left)
        return (at_begin + at_end) / 2 * (end - begin)

    # expm1(x) / x tends to 1 as the exponent tends to -1, leaving begin P ln(end / begin)
    exponent = math.log(right_power / left_power) / math.log(right / left)
    at_begin = left_power * (begin / left) ** exponent
    span = math.log(end / begin)
    growth = (exponent + 1) * span
    factor = 1.0 if growth == 0 else math.expm1(growth) / growth
    return at_begin * begin * span * factor


@dataclass
class AmplitudeSearch:
    """The largest amplitude found at or under the THD limit, and the runs that found it."""

    amplitude: float
    bracket: tuple
    runs: list = field(default_factory=list)
    aborted: list = field(default_factory=list)
    reached: bool = True


def one_percent_amplitude(thd_at, low, high, steps, limit=1.0):
    """Bisect for the amplitude whose THD meets limit percent, with steps + 2 runs.

    low must pass, and an aborted run counts as over the limit. When high passes
    too the search stops there with reached False, as the limit lies beyond it.
    """
    if not _is_number(steps) or steps != int(steps) or steps < 1:
        raise MeasureError(f"steps {steps!r} is not a whole number from 1")
    if not (_is_number(low) and _is_number(high)) or not 0 < low < high:
        raise MeasureError(f"no amplitude range from {low!r} to {high!r}")
    if not _is_number(limit) or limit <= 0:
        raise MeasureError(f"limit {limit!r} is not a positive number")
    search = AmplitudeSearch(amplitude=low, bracket=(low, high))

    def passes(amplitude):
        try:
            thd = thd_at(amplitude)
        except RunAborted:
            search.runs.append((amplitude, None))
            search.aborted.append(amplitude)
            return False
        if not _is_number(thd) or thd < 0:
            raise MeasureError(f"THD {thd!r} at amplitude {amplitude:g} is not a finite percentage")
        search.runs.append((amplitude, thd))
        return thd <= limit

    # low amplitude
    if not passes(low):
        thd = search.runs[-1][1]
        if thd is None:
            raise MeasureError(f"the run at the low amplitude {low:g} aborted")
        raise MeasureError(f"THD at the low amplitude {low:g} is {thd:.4g} %, over the {limit:g} % limit")

    # class-A limit
    if passes(high):
        search.amplitude = high
        search.reached = False
        return search

    # bisection
    passing, failing = low, high
    for _ in range(int(steps)):
        middle = (passing + failing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    search.amplitude = passing
    search.bracket = (passing, failing)
    return search


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _is_whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)
