import csv
from pathlib import Path

import pytest

from lanexp import optimiser, sizing
from lanexp.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "cells" / "log_lowpass" / "sizing.toml"


@pytest.fixture
def base():
    return sizing.load(COMMITTED)


def test_committed_point_maps_to_committed_sizing(base):
    values = optimiser.committed_values(base)
    assert optimiser.decode(optimiser.encode(values)) == values
    candidate = optimiser.candidate_sizing(base, values)
    assert candidate.groups == base.groups
    assert candidate.bias == base.bias
    area = base.capacitor["width"] * base.capacitor["length"]
    assert candidate.capacitor["width"] == candidate.capacitor["length"]
    assert candidate.capacitor["width"] ** 2 == pytest.approx(area, rel=1e-3)


def test_every_grid_point_keeps_unity_gain(base):
    values = optimiser.committed_values(base)
    for k in optimiser.K_CHOICES:
        for ratio in optimiser.RATIO_CHOICES:
            fingers = {name: device.fingers for name, device in
                       optimiser.candidate_sizing(base, dict(values, k=k, ratio=ratio)).devices().items()}
            gain = fingers["m3"] / fingers["m1"] * fingers["m6"] / fingers["m5"] * fingers["p5"] / fingers["pd"]
            assert gain == pytest.approx(1.0)
            assert fingers["m9"] / fingers["m8"] == fingers["m4"] / fingers["m2"] == ratio * k


def test_fractional_fingers_refused(base):
    values = dict(optimiser.committed_values(base), k=0.125, ratio=11)
    with pytest.raises(SizingError) as caught:
        optimiser.candidate_sizing(base, values)
    assert caught.value.field == "group.integrator.fingers.m3"
    assert "5.5 fingers" in str(caught.value)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_chosen_point_has_largest_fc_per_ua(order):
    records = [{"index": 1, "feasible": True, "fc_per_ua": 60e3, "dr_margin_db": 0.5},
               {"index": 2, "feasible": True, "fc_per_ua": 50e3, "dr_margin_db": 2.0}]
    assert optimiser.choose([records[index] for index in order])["index"] == 1


def test_sizing_writer_round_trip(base, tmp_path):
    candidate = optimiser.candidate_sizing(base, dict(optimiser.committed_values(base), k=0.125, ratio=14))
    for written in (base, candidate):
        path = tmp_path / "sizing.toml"
        optimiser.dump(written, path, "# round trip")
        loaded = sizing.load(path)
        assert (loaded.bias, loaded.groups, loaded.capacitor) == (written.bias, written.groups, written.capacitor)


@pytest.mark.parametrize("broken, reason", [("template", "absent.spice.j2: (file): cannot be read"),
                                            ("root", "benches/ac.sp: cannot be read")])
def test_failed_evaluation_is_infeasible(base, tmp_path, broken, reason):
    arguments = {"root": ROOT}
    if broken == "template":
        arguments["template"] = tmp_path / "absent.spice.j2"
    else:
        arguments["root"] = tmp_path
        arguments["template"] = ROOT / "cells" / "log_lowpass" / "log_lowpass.spice.j2"
    record = optimiser.evaluate(base, tmp_path / "evaluation", optimiser.CORNERS, **arguments)
    assert record["feasible"] is False
    assert reason in record["reason"]
    assert optimiser.constraints(record) == [optimiser.FAILED_VIOLATION] * len(optimiser.CONSTRAINTS)


def test_smoke_optimisation(base, tmp_path):
    lines = []
    records, _ = optimiser.optimise(base, 4, 1, 1, 2, tmp_path, corners=optimiser.CORNERS[:1], root=ROOT,
                                    report=lines.append)
    assert len(records) == 4
    assert lines == [optimiser.progress(1, 1, records)]
    with open(tmp_path / "evaluations.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["index"] for row in rows] == ["1", "2", "3", "4"]

    # the committed point comes first and was simulated, which needs ngspice
    first = records[0]
    assert first["k"] == base.bias["k"] and first["ratio"] == base.bias["ratio"]
    assert 0.9e6 < first["fc_hz_tt"] < 1.4e6, first["reason"]
    assert first["noise_rms"] > 0
