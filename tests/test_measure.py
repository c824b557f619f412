import math

import pytest

from lanexp.measure import MeasureError, plateau, read_columns


def decade(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_plateau_of_a_flat_band():
    frequencies = decade(1e3, 1e9, 20)
    capacitances = [5e-12 if 1e7 <= f <= 1e8 else 3e-12 for f in frequencies]
    mean, low, high, spread = plateau(frequencies, capacitances, 1e7)
    assert mean == pytest.approx(5e-12)
    assert spread == 0
    assert low >= 1e7 and high <= 1e8 * 1.0001
    assert high == pytest.approx(2 * low)


def test_plateau_ignores_the_order_of_the_points():
    frequencies = decade(1e3, 1e9, 20)
    capacitances = [4e-12 * (1 + 1e-3 * i) for i in range(len(frequencies))]
    forward = plateau(frequencies, capacitances, 1e5)
    backward = plateau(frequencies[::-1], capacitances[::-1], 1e5)
    assert forward == backward


@pytest.mark.parametrize("flat_first", [True, False])
def test_plateau_takes_the_flatter_of_two_bands(flat_first):
    # two octaves, one with 1 % spread and one with 5 %, split by a steep step
    frequencies = decade(1e6, 1e8, 20)
    flat = [5e-12 * (1 + 0.01 * (i % 2)) for i in range(len(frequencies))]
    rough = [5e-12 * (1 + 0.05 * (i % 2)) for i in range(len(frequencies))]
    half = len(frequencies) // 2
    capacitances = (flat[:half] + rough[half:]) if flat_first else (rough[:half] + flat[half:])
    mean, low, high, spread = plateau(frequencies, capacitances, 1e6)
    assert spread == pytest.approx(0.01, rel=0.02)
    assert (low < frequencies[half]) == flat_first


def test_plateau_needs_three_points_in_a_band():
    # points at 1, 1.9 and 2 MHz make one band of three, moving the last past 2 MHz leaves two
    assert plateau([1e6, 1.9e6, 2e6], [1e-12, 1e-12, 1e-12], 1e6)[0] == pytest.approx(1e-12)
    with pytest.raises(MeasureError):
        plateau([1e6, 1.9e6, 2.01e6], [1e-12, 1e-12, 1e-12], 1e6)


def test_plateau_starts_at_the_lowest_frequency():
    frequencies = [1e6, 1.5e6, 2e6, 3e6, 4e6]
    capacitances = [1e-12] * 5
    assert plateau(frequencies, capacitances, 2e6)[1] == 2e6
    with pytest.raises(MeasureError):
        plateau(frequencies, capacitances, 2.01e6)


@pytest.mark.parametrize("frequencies, capacitances, span", [
    ([1e6, 2e6], [1e-12], 2.0),
    ([1e6, 1.5e6, 2e6], [1e-12] * 3, 1.0),
    ([], [], 2.0),
    ([1e6, 1.5e6, 2e6], [-1e-12] * 3, 2.0),
])
def test_plateau_refuses_bad_input(frequencies, capacitances, span):
    with pytest.raises(MeasureError):
        plateau(frequencies, capacitances, 0, span)


def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.000000e+03  2.5e-12  0.0\n\n 2.000000e+03  2.6e-12  0.0\n")
    assert read_columns(path, 3) == [[1e3, 2.5e-12, 0.0], [2e3, 2.6e-12, 0.0]]


@pytest.mark.parametrize("text", ["", "1 2\n", "1 2 3\n1 2\n", "1 x 3\n", "1 nan 0\n", "1 inf 0\n"])
def test_read_columns_refuses_garbled_data(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_columns(path, 3)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", 3)
