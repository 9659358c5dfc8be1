import math
from pathlib import Path

import numpy
import pytest

from model import blocks, equations, parameters
from model.equations import ModelError, Parameters
from measure.runs import BenchError

CASES = Path(__file__).parent / "cases" / "model"
FREQUENCY = numpy.logspace(3, 10, 1401)


def stage(**changes):
    """A two-stage amplifier with no mirror delay, no junction and a held vbp, changed as given."""
    values = dict(gmb1=100e-6, mirror_pole_hz=1e18, cdb2=0.0, g1=1e-6, c1=1e-12, cc=0.0, rz=0.0, gm6=1e-3,
                  g2=1e-4, c2=0.0, couplings={("vbp", "vbp"): (1e-3, 0.0)},
                  mismatch={device: (0.0, 0.0, 1.0) for device in equations.OFFSET_DEVICES},
                  kit_mismatch={"n": (4e-9, 5e-9), "p": (2e-9, 3e-9)}, noise_o1={}, noise_out={})
    values.update(changes)
    return Parameters(**values)


def test_single_pole():
    # gain 1000 and a pole at g1 / (2 pi c1), so the crossing is at the gain-bandwidth product
    model = stage()
    assert equations.gain_db(model) == pytest.approx(60.0)
    pole = 1e-6 / (2 * math.pi * 1e-12)
    ugb, margin = equations.loop_figures(model, FREQUENCY)
    assert ugb == pytest.approx(pole * math.sqrt(1000 ** 2 - 1), rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(ugb / pole)), abs=0.05)


def test_miller_zero_lags():
    # With only Cc, T = Gm (gm6 - s Cc) / (g1 g2 + s Cc (g1 + g2 + gm6)): a pole and a right-half-plane zero.
    gm, g1, g2, gm6, cc = 100e-6, 1e-6, 1e-4, 3e-4, 1e-12
    model = stage(gmb1=gm, g1=g1, g2=g2, gm6=gm6, cc=cc, c1=0.0)
    w = math.sqrt((gm ** 2 * gm6 ** 2 - (g1 * g2) ** 2) / (cc ** 2 * ((g1 + g2 + gm6) ** 2 - gm ** 2)))
    expected = 180 - math.degrees(math.atan(w * cc / gm6)) - math.degrees(math.atan(w * cc * (g1 + g2 + gm6) / (g1 * g2)))
    ugb, margin = equations.loop_figures(model, FREQUENCY)
    assert ugb == pytest.approx(w / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)
    assert margin < 80


def test_first_stage_zero_is_a_zero():
    model = stage(mirror_pole_hz=20e6, cdb2=0.6e-12, cc=1e-12)
    zero = equations.poles_and_zeros(model)["first_stage_zero_hz"]
    assert zero > 0
    assert abs(equations.first_stage(model, 2 * math.pi * zero)) < 1e-6 * model.gmb1
    assert abs(equations.first_stage(model, 0)) == pytest.approx(model.gmb1)


def test_offset_of_one_device():
    mismatch = {device: (0.0, 0.0, 1.0) for device in equations.OFFSET_DEVICES}
    mismatch["M3"] = (50e-6, 10e-6, 100e-12)
    model = stage(mismatch=mismatch)
    expected = math.hypot(4e-9 * 50e-6, 5e-9 * 10e-6) / math.sqrt(100e-12) / 100e-6
    assert equations.offset_sigma_v(model) == pytest.approx(expected)


def test_offset_needs_every_device():
    with pytest.raises(ModelError):
        equations.offset_sigma_v(stage(mismatch={"M1": (1e-4, 1e-5, 1e-10)}))


def test_noise_of_the_first_stage():
    model = stage(noise_o1={"M1": (4e-12) ** 2}, noise_out={"M6": 0.0})
    assert equations.noise_v(model) == pytest.approx(4e-12 / 100e-6, rel=1e-6)


def test_parameter_file_round_trip(tmp_path):
    model = stage(couplings={("vbp", "vbp"): (1e-3, 2e-12), ("out", "vbp"): (2e-3, -1e-12)},
                  noise_o1={"M1": 1e-24}, noise_out={"M6": 2e-25})
    couplings = {key: (0.0, 0.0) for key in equations.COUPLINGS} | model.couplings
    model.couplings = couplings
    parameters.write(model, tmp_path / "parameters.txt", "test")
    again = parameters.read(tmp_path / "parameters.txt")
    assert again == model


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError):
        parameters.read(tmp_path / "none.txt")


@pytest.mark.parametrize("line", ["gmb1 = 1.2e-4u", "gmb1 1.2e-4", "gmb1 = ", "coupling o1 = 1 2", "noise vdd M1 = 1e-24",
                                  "shoe = 3", "g1 = nan"])
def test_garbled_parameter_file(tmp_path, line):
    model = stage(couplings={key: (0.0, 0.0) for key in equations.COUPLINGS})
    path = tmp_path / "parameters.txt"
    parameters.write(model, path, "test")
    text = path.read_text().replace("gmb1 = 0.0001\n", "")
    path.write_text(text + line + "\n")
    with pytest.raises(ModelError):
        parameters.read(path)


def test_parameter_file_missing_a_coupling(tmp_path):
    model = stage()
    parameters.write(model, tmp_path / "parameters.txt", "test")
    with pytest.raises(ModelError):
        parameters.read(tmp_path / "parameters.txt")


def test_spice_numbers():
    assert blocks.spice_number("31.25u") == pytest.approx(31.25e-6)
    assert blocks.spice_number("0.10873n") == pytest.approx(0.10873e-9)
    assert blocks.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(BenchError):
        blocks.spice_number("u31")


def test_kit_mismatch():
    figures = blocks.kit_mismatch(CASES / "mismatch.lib")
    assert figures["n"] == pytest.approx((4e-9, 5e-9))
    assert figures["p"] == pytest.approx((2e-9, 3e-9))
    with pytest.raises(BenchError):
        blocks.kit_mismatch(CASES / "mismatch_short.lib")
    with pytest.raises(BenchError):
        blocks.kit_mismatch(CASES / "none.lib")


def test_port_tables_must_be_whole(tmp_path):
    with pytest.raises(BenchError):
        blocks.port_admittances(tmp_path)
    for port in blocks.PORTS:
        (tmp_path / f"ports_{port}.txt").write_text("1e3 0 0\n1e4 0 0\n")
    with pytest.raises(BenchError):
        blocks.port_admittances(tmp_path)
