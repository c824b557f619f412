import math
from pathlib import Path

import numpy
import pytest

from lanexp import cli, devices, equations, sizing
from lanexp.devices import DeviceTableError

from helpers import edited_copy

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "cells" / "log_lowpass" / "sizing.toml"
NETLIST = ROOT / "cells" / "log_lowpass" / "log_lowpass.spice"
BENCH = ROOT / "benches" / "devices.sp"
COMMITTED = ROOT / "cells" / "log_lowpass" / "devices_tt_27.toml"

FREQUENCIES = numpy.logspace(1, 8, 141)
WHITE = 1.3e-24
COEFFICIENT = 3e-21

ENTRY = {"kind": "nfet", "width": 100.0, "length": 1.0, "fingers": 10, "current": 6.25e-7, "n_low": 2.19,
         "n_high": 2.16, "specific_current": 1.6e-4, "white_excess": 0.66, "flicker_coefficient": 8.4e-22,
         "flicker_exponent": 0.89, "flicker_integral": 2.7e-20}


@pytest.mark.parametrize("reverse", [False, True])
def test_fit_of_white_noise(reverse):
    frequencies = FREQUENCIES[::-1] if reverse else FREQUENCIES
    fit = devices.fit_noise(frequencies, numpy.full(len(frequencies), WHITE))
    assert fit.white == pytest.approx(WHITE, rel=1e-12)
    assert fit.flicker_coefficient == 0.0
    assert fit.flicker_exponent is None
    assert fit.flicker_integral(10, 1.725e6) == 0.0


@pytest.mark.parametrize("exponent", [1.0, 0.89])
@pytest.mark.parametrize("reverse", [False, True])
def test_fit_of_white_and_flicker_noise(exponent, reverse):
    frequencies = FREQUENCIES[::-1] if reverse else FREQUENCIES
    density = WHITE + COEFFICIENT / frequencies ** exponent
    fit = devices.fit_noise(frequencies, density)
    assert fit.white == pytest.approx(WHITE, rel=1e-6)
    assert fit.flicker_coefficient == pytest.approx(COEFFICIENT, rel=1e-6)
    assert fit.flicker_exponent == pytest.approx(exponent, abs=1e-6)

    # integral against a sum over a fine logarithmic grid
    grid = numpy.logspace(1, math.log10(1.725e6), 20001)
    flicker = COEFFICIENT / grid ** exponent
    expected = numpy.trapezoid(flicker * grid, numpy.log(grid))
    assert fit.flicker_integral(10, 1.725e6) == pytest.approx(expected, rel=1e-6)


def test_fit_rejects_a_negative_density():
    density = numpy.full(len(FREQUENCIES), WHITE)
    density[5] = -WHITE
    with pytest.raises(ValueError, match="above zero"):
        devices.fit_noise(FREQUENCIES, density)


def charge_model(specific, n, charges):
    """Gate voltage, drain current and g_m of a device that follows the EKV relation exactly.

    With the normalised inversion charge q, IC = q^2 + q, V_G = V_T0 + n U_T (2 q + ln q)
    and g_m = I_spec q / (n U_T). V_T0 is 0.8 V.
    """
    thermal_voltage = equations.thermal_voltage(27)
    charges = numpy.asarray(charges, dtype=float)
    gate = 0.8 + n * thermal_voltage * (2 * charges + numpy.log(charges))
    return gate, specific * (charges ** 2 + charges), specific * charges / (n * thermal_voltage)


def test_specific_current_of_the_charge_model():
    _, current, transconductance = charge_model(2e-6, 1.4, [0.5])
    assert devices.specific_current(current[0], transconductance[0], 1.4, 27) == pytest.approx(2e-6, rel=1e-12)
    _, current, transconductance = charge_model(2e-6, 1.4, [1e-3])
    with pytest.raises(ValueError):
        devices.specific_current(current[0], transconductance[0], 1.5, 27)


@pytest.mark.parametrize("sign", [1, -1])
def test_unit_inversion_current_of_the_charge_model(sign):
    gate, current, _ = charge_model(2e-6, 1.4, numpy.logspace(-3, 2, 4001))
    found = devices.unit_inversion_current(sign * gate, current, 1.4, 27, above=1e-8)
    assert found == pytest.approx(2e-6, rel=1e-3)
    with pytest.raises(ValueError):
        devices.unit_inversion_current(sign * gate, current, 1.4, 27, above=3e-6)


def test_shot_noise_of_a_bipolar_stand_in(tmp_path):
    # No device of the kit has a noise figure known by hand: its holistic
    # thermal-noise model (tnoimod 1, rnoia 0.794 for the nfet, 0.577 for the
    # pfet) gives about 0.65 and 0.36 of 2 q I_D in weak inversion. An ideal
    # npn in the same bench has I_C / (g_m U_T) = 1 and a collector noise of
    # exactly 2 q I_C, as its base noise flows into the gate source. Its
    # 1 ohm emitter resistance, which keeps the sweep to 3.3 V finite, moves
    # both by under 0.1 %, so 10 % is ample, while a slip of a factor 2
    # (amplitude taken as power, 4 q I for 2 q I) gives 0.5 or 2.
    bench = edited_copy(BENCH, tmp_path / "devices.sp", "xdut d g s s {model} w={width} l={length} nf={fingers}",
                        "qdut d g s shot\n.model shot npn is=1e-16 re=1")
    deck = devices.bench_deck(ROOT, NETLIST, "tt", 27, bench=bench)
    stand_in = sizing.Device("q1", "stand_in", "nfet", "shot", 1.0, 1.0, 1)
    measurement = devices.measure(stand_in, 0.5e-6, 5e-6, deck, tmp_path)

    assert devices.slope_factor(0.5e-6, measurement.transconductance_low, 27) == pytest.approx(1, rel=0.01)
    assert devices.slope_factor(5e-6, measurement.transconductance_high, 27) == pytest.approx(1, rel=0.01)
    assert devices.white_excess(measurement.noise.white, 5e-6) == pytest.approx(1, rel=0.1)


def test_slope_factor_of_m3_against_its_log_slope(tmp_path):
    loaded = sizing.load(SIZING)
    device = loaded.devices()["m3"]
    share = equations.rest_currents(loaded)["m3"]
    deck = devices.bench_deck(ROOT, NETLIST, "tt", 27)
    measurement = devices.measure(device, share * devices.I0_LOW, share * devices.I0_HIGH, deck, tmp_path)
    entry, _ = devices.row(device, measurement, 27)

    # n from a line through ln I_D against V_G within 2 mV of the low point
    sweep = numpy.loadtxt(measurement.folder / "sweep.txt", ndmin=2)
    gate, current = sweep[:, 0], sweep[:, 1]
    near = numpy.abs(gate - measurement.gate_low) <= 2e-3
    assert numpy.count_nonzero(near) >= 7
    slope = numpy.polyfit(gate[near], numpy.log(current[near]), 1)[0]
    thermal_voltage = equations.thermal_voltage(27)
    assert entry["n_low"] == pytest.approx(1 / (slope * thermal_voltage), rel=0.01)

    # I_D / g_m of the kit's nfets in weak inversion is about 55 mV
    assert 0.050 < entry["n_low"] * thermal_voltage < 0.060
    for field in devices.POSITIVE_FIELDS:
        if field in entry:
            assert entry[field] > 0, field


def test_missing_sizing_file(tmp_path, capsys):
    status = cli.main(["--root", str(tmp_path), "devices", "log_lowpass", "--corner", "tt", "--temp", "27"])
    assert status == 2
    assert "sizing.toml" in capsys.readouterr().err


def test_unknown_corner(capsys):
    status = cli.main(["--root", str(ROOT), "devices", "log_lowpass", "--corner", "nocorner", "--temp", "27"])
    assert status == 1
    assert "nocorner" in capsys.readouterr().err


def table(tmp_path):
    text = devices.render("# device table for a test", devices.conditions("tt", 27), {"m3": (ENTRY, None)})
    path = tmp_path / "devices.toml"
    path.write_text(text)
    return path


def test_table_reads_back(tmp_path):
    loaded = devices.load(table(tmp_path))
    assert loaded["conditions"]["band_high"] == 1.725e6
    assert loaded["device"]["m3"] == ENTRY


def test_committed_table_loads():
    loaded = devices.load(COMMITTED)
    assert {"m3", "m5", "m6", "md", "pm", "pr"} <= set(loaded["device"])
    assert "pk" not in loaded["device"]


@pytest.mark.parametrize("value", ['"2.19"', "-2.19", "0.0", "nan", "inf"])
def test_garbled_value(tmp_path, value):
    path = edited_copy(table(tmp_path), tmp_path / "garbled.toml", "n_low = 2.19", f"n_low = {value}")
    with pytest.raises(DeviceTableError) as caught:
        devices.load(path)
    assert caught.value.field == "device.m3.n_low"
    assert str(path) in str(caught.value)


def test_missing_field(tmp_path):
    path = edited_copy(table(tmp_path), tmp_path / "short.toml", "flicker_integral = 2.7e-20\n", "")
    with pytest.raises(DeviceTableError) as caught:
        devices.load(path)
    assert caught.value.field == "device.m3.flicker_integral"
    assert "missing" in str(caught.value)


def test_garbled_syntax(tmp_path):
    path = edited_copy(table(tmp_path), tmp_path / "syntax.toml", "[device.m3]", "[device.m3")
    with pytest.raises(DeviceTableError) as caught:
        devices.load(path)
    assert caught.value.field == "(syntax)"


def test_missing_table_file(tmp_path):
    with pytest.raises(DeviceTableError) as caught:
        devices.load(tmp_path / "devices_tt_27.toml")
    assert caught.value.field == "(file)"
