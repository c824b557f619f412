import math
from pathlib import Path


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
