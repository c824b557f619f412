import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from lanexp import equations, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLOPE = CASES / "degenerated_slope.sp"
BENCH = CASES / "degenerated_transconductor.sp"
STUB = CASES / "noise_stub.spice"
FIGURES = ("supply_current", "transconductance", "fc_hz", "noise_rms", "flicker_rms", "thd_pct")
BOLTZMANN = 1.380649e-23

TEMP = 27
SUPPLY = 3.3
BIAS = 2e-6
CAPACITANCE = 10e-12
TARGET_THD = 0.01

# V_min of (3), taken as V_GS of about 0.68 V at I0 plus 0.16 V for each of a
# tail and a load source
MINIMUM_SUPPLY = 1.0


def with_parameters(deck, **values):
    for name, value in values.items():
        deck, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:.9g}", deck,
                              flags=re.MULTILINE)
        assert count == 1, f".param {name} is not set exactly once in the deck"
    return deck


@dataclass
class Bench:
    n: float
    peak: float
    degeneration: float
    figures: dict

    @property
    def slope(self):
        return self.n * equations.thermal_voltage(TEMP)

    @property
    def bias(self):
        # the open pair draws 2 I0 from its drain sources and nothing else
        return self.figures["supply_current"] / 2

    @property
    def noise(self):
        return self.figures["noise_rms"] ** 2

    @property
    def excess(self):
        return self.noise * CAPACITANCE / (BOLTZMANN * (TEMP + 273.15))

    @property
    def dynamic_range(self):
        return self.peak ** 2 / 2 / self.noise


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    # n of the undegenerated device at I0
    deck = with_parameters(spice.prepare_bench(SLOPE, STUB, "tt", TEMP, SUPPLY), i0=BIAS)
    slope = spice.run_deck(deck, tmp_path_factory.mktemp("slope"), ("slope_voltage",), seconds=60,
                           name=SLOPE.name)
    n = slope["slope_voltage"] / equations.thermal_voltage(TEMP)

    # V_p and U_R meeting both forms of (3) on the supply
    root = math.sqrt(12 * TARGET_THD)
    peak = (SUPPLY - MINIMUM_SUPPLY + 2 * equations.slope_voltage(n, TEMP)) * root / (1 + 2 * root)
    degeneration = equations.gm_c_degeneration_voltage(peak, TARGET_THD, n, TEMP)

    # pair and low-pass at that design
    deck = with_parameters(spice.prepare_bench(BENCH, STUB, "tt", TEMP, SUPPLY),
                           i0=BIAS, r=degeneration / BIAS, vp=peak, c=CAPACITANCE)
    figures = spice.run_deck(deck, tmp_path_factory.mktemp("bench"), FIGURES, seconds=120, name=BENCH.name)
    return Bench(n, peak, degeneration, figures)


def test_transconductance_of_the_degenerated_pair(bench):
    # 3 %: a factor of 2 on U_R or on n U_T moves the prediction by 48 % or 7 %,
    # and U_T in place of n U_T by 4 %
    predicted = equations.gm_c_transconductance(bench.bias, bench.degeneration, bench.n, TEMP)
    assert bench.figures["transconductance"] == pytest.approx(predicted, rel=0.03)


def test_thd_of_3_bounds_the_pair(bench):
    # design consistent with both forms of (3)
    peak = equations.gm_c_peak_voltage(SUPPLY, MINIMUM_SUPPLY, bench.degeneration)
    assert peak == pytest.approx(bench.peak, rel=1e-9)
    thd = equations.gm_c_thd(bench.peak, bench.degeneration, bench.n, TEMP)
    assert thd == pytest.approx(TARGET_THD, rel=1e-9)

    # bound and first-order figure
    measured = bench.figures["thd_pct"] / 100
    assert measured < TARGET_THD

    # (3) treats the pair as an undegenerated one of slope n U_T + U_R, but
    # only the devices bend, so the third harmonic is lower by
    # n U_T / (n U_T + U_R), 0.077 here; the next order of the series adds
    # about 9 % at this swing. 25 % catches a factor of 2 either way.
    share = bench.slope / (bench.slope + bench.degeneration)
    assert measured == pytest.approx(TARGET_THD * share, rel=0.25)


def test_dynamic_range_of_1(bench):
    # both sides come from the same noise figure, so only rounding separates
    # them, and a lost square or factor of 2 is far outside
    predicted = equations.gm_c_dynamic_range(bench.peak, CAPACITANCE, TEMP, excess=bench.excess)
    assert predicted == pytest.approx(bench.dynamic_range, rel=1e-6)


def test_noise_excess_against_the_hand_count(bench):
    # With an ideal tail source the output current of the pair is
    #   i = (v_d + (i_1 - i_2) / g_m + R (i_r1 - i_r2)) / (R + 1 / g_m)
    # for drain noise i_1, i_2 of 2 q I0 each and resistor noise i_r1, i_r2
    # of 4 k T / R each. With g_m = I0 / (n U_T) and q U_T = k T the input
    # noise density is 4 k T (n (n U_T) + 2 U_R) / I0. The unity-feedback
    # low-pass passes it with 1 / (1 + (f / f_c)^2), which integrates to
    # (pi / 2) f_c = G_m / (4 C), so
    #   v_n^2 = (k T / C) (n (n U_T) + 2 U_R) / (n U_T + U_R).
    # The kit's flicker noise, about a fifth of the total at this C, is not
    # in the paper's count and is taken out.
    thermal = 1 - (bench.figures["flicker_rms"] / bench.figures["noise_rms"]) ** 2
    measured = bench.excess * thermal
    hand = (bench.n * bench.slope + 2 * bench.degeneration) / (bench.slope + bench.degeneration)

    # 3 %: doubling the devices' 2 q I0 moves the count by 8 %, counting one
    # resistor by 46 %; the kit's drain noise comes out under 2 q I0, which
    # costs 1.3 % here
    assert measured == pytest.approx(hand, rel=0.03)


def test_bias_current_of_2(bench):
    # with DR of (1), (2) reduces to 2 pi f_c C (n U_T + U_R); the bench's
    # G_m and the device capacitance on out take 0.4 % of the 3 %, and a
    # factor of 2 is far outside
    predicted = equations.gm_c_bias_current(bench.figures["fc_hz"], bench.dynamic_range, bench.peak,
                                            bench.degeneration, bench.n, TEMP, excess=bench.excess)
    assert predicted == pytest.approx(bench.bias, rel=0.03)


def test_power_of_5(bench):
    # (5) books 4 I0 on V_DD for the integrator, twice what the open pair
    # draws; the THD is the design figure of (3), not the bench's much lower one
    power = 4 * bench.bias * SUPPLY

    # 3 %, as for (2), which (5) is with (3) substituted
    predicted = equations.gm_c_power(bench.figures["fc_hz"], bench.dynamic_range, TARGET_THD, SUPPLY,
                                     MINIMUM_SUPPLY, bench.n, TEMP, excess=bench.excess)
    assert predicted == pytest.approx(power, rel=0.03)
