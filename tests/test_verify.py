from pathlib import Path

import pytest
from helpers import lanexp

from lanexp import verify
from lanexp.verify import Point, Row, VerifyError

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "log_lowpass"
PREDICTION = CELL / "prediction.csv"
HEADER = "bench,label,corner,temp,vdd,i0,params,figure,value"
AC_TT = Point("ac", "tt", "tt", 27.0, 3.3, 5e-6)


def write(path, *rows):
    path.write_text("\n".join(["# a test prediction", HEADER, *rows]) + "\n")
    return path


@pytest.mark.parametrize("figure, predicted, inside, outside", [
    ("fc_hz", 1.0e6, 1.0199e6, 1.0201e6),
    ("supply_ratio_max", 4.0, 3.921, 3.919),
    ("gain_db", 0.1, 0.2999, 0.3001),
    ("thd_pct", 0.5, 0.4501, 0.4499),
    ("noise_rms", 7e-9, 7e-9 * 10 ** (0.499 / 20), 7e-9 * 10 ** (0.501 / 20)),
])
def test_tolerance_edges(figure, predicted, inside, outside):
    assert Row(AC_TT, figure, predicted, inside).passed
    assert not Row(AC_TT, figure, predicted, outside).passed


@pytest.mark.parametrize("figure, predicted, simulated", [
    ("fc_hz", 2.3e6, 1.15e6),
    ("fc_hz", 0.575e6, 1.15e6),
    ("supply_with_inputs_ratio_max", 7.7, 3.85),
    ("gain_db", 6.02, 0.0),
    ("thd_pct", 0.25, 0.5),
    ("noise_rms", 14e-9, 7e-9),
])
def test_factor_of_two_fails(figure, predicted, simulated):
    assert not Row(AC_TT, figure, predicted, simulated).passed


def test_prediction_read_back(tmp_path):
    path = write(tmp_path / "prediction.csv",
                 "ac,tt,tt,27,3.3,5e-06,-,fc_hz,1157867",
                 "ac,tt,tt,27,3.3,5e-06,-,gain_db,-0.0321",
                 "review/noise,tt,tt,27,3.3,5e-06,band_high=1.7368e6,noise_rms,7.22e-09")
    points = verify.read_prediction(path)
    assert points[AC_TT] == {"fc_hz": 1157867.0, "gain_db": -0.0321}
    noise = Point("review/noise", "tt", "tt", 27.0, 3.3, 5e-6, (("band_high", "1.7368e6"),))
    assert points[noise] == {"noise_rms": 7.22e-9}


@pytest.mark.parametrize("rows, says", [
    (["ac,tt,tt,27,3.3,5e-06,-,fc_hz"], "missing or extra field"),
    (["ac,tt,tt,27,3.3,5e-06,-,fc_hz,1e6,7"], "missing or extra field"),
    (["ac,tt,tt,27,3.3,5e-06,-,fc_hz,fast"], "not a number"),
    (["ac,tt,tt,27,3.3,5e-06,-,fc_hz,nan"], "out of range"),
    (["ac,tt,tt,27,3.3,5e-06,-,fc_hz,-1e6"], "must be above zero"),
    (["ac,tt,tt,27,3.3,5e-06,-,phase_db,1"], "has no tolerance"),
    (["dc,tt,tt,27,3.3,5e-06,-,fc_hz,1e6"], "is not known"),
    (["ac,tt,tt,27,3.3,5e-06,band_high,fc_hz,1e6"], "is not NAME=VALUE"),
    (["ac,tt,tt,27,3.3,5e-06,-,fc_hz,1e6", "ac,tt,tt,27,3.3,5e-06,-,fc_hz,1.1e6"], "given twice"),
    ([], "holds no prediction"),
])
def test_garbled_prediction_fails(tmp_path, rows, says):
    with pytest.raises(VerifyError, match=says):
        verify.read_prediction(write(tmp_path / "prediction.csv", *rows))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "prediction.csv"
    path.write_text("bench,label,figure,value\nac,tt,fc_hz,1e6\n")
    with pytest.raises(VerifyError, match="the header is"):
        verify.read_prediction(path)


def test_missing_prediction_fails(tmp_path):
    with pytest.raises(VerifyError, match="cannot be read"):
        verify.verify(tmp_path / "absent.csv", CELL / "sizing.toml", CELL / "log_lowpass.spice.j2", tmp_path,
                      root=ROOT)


def test_committed_prediction_agrees(tmp_path):
    rows = verify.verify(PREDICTION, CELL / "sizing.toml", CELL / "log_lowpass.spice.j2", tmp_path, root=ROOT,
                         workers=2)
    assert len(rows) == sum(len(figures) for figures in verify.read_prediction(PREDICTION).values())
    failed = [row for row in rows if not row.passed]
    assert not failed, verify.table(failed)


def test_doubled_prediction_fails_on_simulation(tmp_path):
    # one ac run, with f_c predicted at twice the committed figure
    committed = verify.read_prediction(PREDICTION)[AC_TT]["fc_hz"]
    path = write(tmp_path / "prediction.csv", f"ac,tt,tt,27,3.3,5e-06,-,fc_hz,{2 * committed:.7g}")
    rows = verify.verify(path, CELL / "sizing.toml", CELL / "log_lowpass.spice.j2", tmp_path / "run", root=ROOT)
    assert [row.passed for row in rows] == [False]
    assert rows[0].error == pytest.approx(0.5, abs=0.01)


def test_command_fails_without_prediction(tmp_path):
    finished = lanexp("verify", "log_lowpass", "--prediction", str(tmp_path / "absent.csv"))
    assert finished.returncode == 1
    assert "absent.csv: cannot be read" in finished.stderr
