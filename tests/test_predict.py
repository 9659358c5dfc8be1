import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("predict", Path(__file__).parents[1] / "doc/attempts/predict.py")
predict = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(predict)


def flat_table(gm_over_id, gain):
    """A device table in which every entry has the same gm/ID and gm/gds."""
    return {("sg13_lv_nmos", "tt_1p20V_27C", length, density): (gm_over_id, 0.3, 0.12, [gain] * len(predict.DRAIN_V))
            for length in (1, 2) for density in predict.DENSITIES_UA}


def test_self_cascode_without_degeneration():
    # lower device ratio 8: below = I / (8 UT); upper gm = I gm/ID, gds = gm / gain, source slope 1 / (UT gm/ID)
    ut = predict.thermal_voltage("tt_1p20V_27C")
    current, gm_over_id, gain = 20e-6, 25.0, 30.0
    point = {"ids4": current, "r4": 4950.0}
    output, _, _ = predict.self_cascode(point, "tt_1p20V_27C", 0.35, flat_table(gm_over_id, gain), degeneration=0)
    below = current / (8 * ut)
    gm = current * gm_over_id
    slope = 1 / (ut * gm_over_id)
    assert output == pytest.approx(below * (gm / gain) / (below + gm / gain + slope * gm), rel=1e-9)
    assert output < below / 10


def test_degeneration_lowers_the_output_conductance():
    table = flat_table(25.0, 30.0)
    point = {"ids4": 20e-6, "r4": 4950.0}
    plain, _, _ = predict.self_cascode(point, "tt_1p20V_27C", 0.35, table, degeneration=0)
    degenerated, _, _ = predict.self_cascode(point, "tt_1p20V_27C", 0.35, table, degeneration=0.5)
    assert degenerated < plain


def test_missing_table(tmp_path):
    with pytest.raises(predict.PredictionError):
        predict.read_table(tmp_path / "devices.txt")


def test_garbled_table(tmp_path):
    (tmp_path / "devices.txt").write_text("## sg13_lv_nmos tt_1p20V_27C\nL_um uA/sq\n0.5 0.1 nonsense\n")
    with pytest.raises(predict.PredictionError):
        predict.read_table(tmp_path / "devices.txt")


def test_missing_run(tmp_path):
    with pytest.raises(predict.PredictionError):
        predict.read_points("tt_1p20V_27C", tmp_path)


def test_lookup_refuses_a_length_the_table_lacks():
    with pytest.raises(predict.PredictionError):
        predict.look(flat_table(25.0, 30.0), "sg13_lv_nmos", "tt_1p20V_27C", 4, 0.5)
    assert math.isclose(predict.look(flat_table(25.0, 30.0), "sg13_lv_nmos", "tt_1p20V_27C", 2, 0.5, 0.2)[3], 30.0)
