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


STRUCTURES = {
    ("tt_1p20V_27C", "low-voltage", 20.0): (0.2, [16.0, 8.0, 4.0, 2.0, 1.0, 0.5]),
    ("tt_1p20V_27C", "low-voltage", 30.0): (0.3, [32.0, 16.0, 8.0, 4.0, 2.0, 1.0]),
}


def test_structure_interpolates_in_voltage_and_current():
    conductance, diode = predict.structure(STRUCTURES, "tt_1p20V_27C", "low-voltage", 20e-6, 0.275)
    assert conductance == pytest.approx(math.sqrt(4.0 * 2.0) * 1e-6, rel=1e-9)
    assert diode == pytest.approx(0.2)
    conductance, diode = predict.structure(STRUCTURES, "tt_1p20V_27C", "low-voltage", 25e-6, 0.3)
    assert conductance == pytest.approx(3.0e-6, rel=1e-9)
    assert diode == pytest.approx(0.25)


def test_structure_refuses_a_missing_corner():
    with pytest.raises(predict.PredictionError):
        predict.structure(STRUCTURES, "ff_1p32V_85C", "low-voltage", 20e-6, 0.3)


def test_garbled_structure_line(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("## mirror output structures: x\ncorner uA m | 0.15 | structure\n"
                    "tt_1p20V_27C 20 0.2 | 16 8 4 | low-voltage cascode\n")
    with pytest.raises(predict.PredictionError):
        predict.read_structures(path)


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
