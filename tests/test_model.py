import math
import shutil
from pathlib import Path

import numpy
import pytest

from model import blocks, equations, parameters
from model.equations import ModelError, Parameters
from measure.runs import BenchError

CASES = Path(__file__).parent / "cases" / "model"
FREQUENCY = numpy.logspace(3, 10, 1401)


def stage(**changes):
    """A two-stage amplifier with no fold or mirror delay, no junction and a held vbo, changed as given."""
    values = dict(gmb1=100e-6, gmb_pair=110e-6, fold_pole_hz=1e18, mirror_pole_hz=1e18, cdb2=0.0, g1=1e-6, c1=1e-12,
                  cc=0.0, rz=0.0, gm6=1e-3, g2=1e-4, c2=0.0, couplings={("vbo", "vbo"): (1e-3, 0.0)},
                  mismatch={device: (0.0, 0.0, 1.0) for device in equations.OFFSET_DEVICES},
                  kit_mismatch={"n": (4e-9, 5e-9), "p": (2e-9, 3e-9)}, noise_o1={}, noise_out={})
    values.update(changes)
    return Parameters(**values)


def two_pole_crossing(gain, first_hz, second_hz):
    """Crossing of gain / ((1 + s/w1)(1 + s/w2)) in Hz, from the quadratic in f squared."""
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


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


def test_fold_pole_delays_both_halves():
    # at the fold pole, with the mirror and junction gone, Gm = gmb1 / (1 + j)
    model = stage(fold_pole_hz=50e6)
    value = equations.first_stage(model, 2j * math.pi * 50e6)
    assert value == pytest.approx(100e-6 / (1 + 1j), rel=1e-9)


def test_mirror_pole_delays_one_half():
    # at the mirror pole only M2's half is delayed: gmb1/2 + gmb1/2 / (1 + j) = gmb1 (3 - j) / 4
    model = stage(mirror_pole_hz=200e6)
    value = equations.first_stage(model, 2j * math.pi * 200e6)
    assert value == pytest.approx(100e-6 * (3 - 1j) / 4, rel=1e-9)


def test_junction_lags():
    # M2's junction alone gives Gm = gmb1 - s Cdb2, so at w = gmb1 / Cdb2 the value is gmb1 (1 - j)
    model = stage(cdb2=100e-15)
    w = 100e-6 / 100e-15
    assert equations.first_stage(model, 1j * w) == pytest.approx(100e-6 * (1 - 1j), rel=1e-9)


def test_loop_with_the_fold_pole():
    # T = 1000 / ((1 + s/p1)(1 + s/wf)), whose crossing solves a quadratic in f squared
    model = stage(fold_pole_hz=100e6)
    pole = 1e-6 / (2 * math.pi * 1e-12)
    crossing = two_pole_crossing(1000, pole, 100e6)
    ugb, margin = equations.loop_figures(model, FREQUENCY)
    assert ugb == pytest.approx(crossing, rel=2e-3)
    expected = 180 - math.degrees(math.atan(crossing / pole)) - math.degrees(math.atan(crossing / 100e6))
    assert margin == pytest.approx(expected, abs=0.1)
    assert margin == pytest.approx(42.86, abs=0.1)


def test_first_stage_zero_is_a_zero():
    model = stage(fold_pole_hz=90e6, mirror_pole_hz=20e6, cdb2=0.6e-12, cc=1e-12)
    zero = equations.poles_and_zeros(model)["first_stage_zero_hz"]
    assert zero > 0
    assert abs(equations.first_stage(model, 2 * math.pi * zero)) < 1e-6 * model.gmb1
    assert abs(equations.first_stage(model, 0)) == pytest.approx(model.gmb1)


def test_first_stage_fit_finds_its_parameters():
    model = stage(fold_pole_hz=90e6, mirror_pole_hz=240e6, cdb2=115e-15)
    frequency = numpy.logspace(math.log10(20e6), math.log10(100e6), 29)
    values = numpy.array([equations.first_stage(model, 2j * math.pi * f) for f in frequency])
    fold, mirror, cdb2 = blocks.first_stage_fit(model.gmb1, frequency, values)
    assert fold == pytest.approx(90e6, rel=1e-6)
    assert mirror == pytest.approx(240e6, rel=1e-6)
    assert cdb2 == pytest.approx(115e-15, rel=1e-6)


def test_first_stage_fit_refuses_complex_poles():
    # a resonance at 50 MHz with a Q of 2 has no two real poles
    frequency = numpy.logspace(math.log10(20e6), math.log10(100e6), 29)
    s = 2j * math.pi * frequency
    w = 2 * math.pi * 50e6
    values = 100e-6 / (1 + s / (2 * w) + (s / w) ** 2)
    with pytest.raises(BenchError):
        blocks.first_stage_fit(100e-6, frequency, values)


def test_offset_of_a_sink():
    # MN1 sits on f1, so it is referred to the well by the pair device's gmb
    mismatch = {device: (0.0, 0.0, 1.0) for device in equations.OFFSET_DEVICES}
    mismatch["MN1"] = (50e-6, 10e-6, 100e-12)
    model = stage(mismatch=mismatch)
    expected = math.hypot(4e-9 * 50e-6, 5e-9 * 10e-6) / math.sqrt(100e-12) / 110e-6
    assert equations.offset_sigma_v(model) == pytest.approx(expected)


def test_offset_of_the_mirror():
    # MP4 drives o1 directly, so it is referred by gmb1
    mismatch = {device: (0.0, 0.0, 1.0) for device in equations.OFFSET_DEVICES}
    mismatch["MP4"] = (80e-6, 5e-6, 4e-12)
    model = stage(mismatch=mismatch)
    expected = math.hypot(2e-9 * 80e-6, 3e-9 * 5e-6) / math.sqrt(4e-12) / 100e-6
    assert equations.offset_sigma_v(model) == pytest.approx(expected)


def test_offset_split_names_the_folded_stage():
    mismatch = {device: (1e-4, 1e-5, 1e-10) for device in equations.OFFSET_DEVICES}
    split = equations.offset_split(stage(mismatch=mismatch))
    assert set(split) == {"M1", "M2", "MN1", "MN2", "MP3", "MP4"}
    assert split["M1"] == pytest.approx(split["M2"])
    # same figures, referred by 110 uS on the fold nodes and 100 uS in the mirror
    assert split["MP3"] / split["M1"] == pytest.approx((110 / 100) ** 2)


def test_offset_needs_every_device():
    with pytest.raises(ModelError):
        equations.offset_sigma_v(stage(mismatch={"M1": (1e-4, 1e-5, 1e-10)}))


def test_noise_of_the_first_stage():
    model = stage(noise_o1={"M1": (4e-12) ** 2}, noise_out={"M6": 0.0})
    assert equations.noise_v(model) == pytest.approx(4e-12 / 100e-6, rel=1e-6)


def test_noise_through_the_fold_pole():
    # with the fold pole at 100 kHz, |Gm| there is gmb1 / sqrt(2), so the input noise grows by sqrt(2)
    model = stage(fold_pole_hz=100e3, noise_o1={"MP3": (4e-12) ** 2})
    assert equations.noise_v(model) == pytest.approx(math.sqrt(2) * 4e-12 / 100e-6, rel=1e-6)


def test_noise_split_by_device():
    # a current on out is referred to o1 by |g1 + s c1| / gm6 at 100 kHz
    model = stage(noise_o1={"M1": 1e-24, "MN2": 2e-24}, noise_out={"M6": 3e-22, "M1": 1e-30})
    s = 2j * math.pi * 100e3
    to_o1 = abs(1e-6 + s * 1e-12) / 1e-3
    split = equations.noise_split(model)
    assert set(split) == {"M1", "MN2", "M6"}
    assert split["MN2"] == pytest.approx(2e-24 / 100e-6 ** 2)
    assert split["M6"] == pytest.approx(3e-22 * to_o1 ** 2 / 100e-6 ** 2)
    assert split["M1"] == pytest.approx((1e-24 + 1e-30 * to_o1 ** 2) / 100e-6 ** 2)


def test_noise_keeps_the_reference_apart(tmp_path):
    # the reference's MN1 must not add to the core's MN1
    shutil.copy(CASES / "noise" / "cells.spice", tmp_path / "cells.spice")
    shutil.copy(CASES / "noise" / "noise_spectrum.txt", tmp_path / "noise.raw")
    power = blocks.noise(tmp_path, "noise.raw")
    assert power["MN1"] == pytest.approx(2e-12 ** 2)
    assert power["bias.MN1"] == pytest.approx(3e-12 ** 2)
    assert power["out.M6"] == pytest.approx(1e-12 ** 2)


def test_parameter_file_round_trip(tmp_path):
    model = stage(couplings={("vbo", "vbo"): (1e-3, 2e-12), ("out", "vbo"): (2e-3, -1e-12)},
                  noise_o1={"M1": 1e-24, "bias.MN1": 1e-27}, noise_out={"M6": 2e-25})
    couplings = {key: (0.0, 0.0) for key in equations.COUPLINGS} | model.couplings
    model.couplings = couplings
    parameters.write(model, tmp_path / "parameters.txt", "test")
    again = parameters.read(tmp_path / "parameters.txt")
    assert again == model


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError):
        parameters.read(tmp_path / "none.txt")


@pytest.mark.parametrize("line", ["gmb1 = 1.2e-4u", "gmb1 1.2e-4", "gmb1 = ", "coupling o1 = 1 2", "noise vdd M1 = 1e-24",
                                  "shoe = 3", "g1 = nan", "coupling o1 vbp = 1 2"])
def test_garbled_parameter_file(tmp_path, line):
    model = stage(couplings={key: (0.0, 0.0) for key in equations.COUPLINGS})
    path = tmp_path / "parameters.txt"
    parameters.write(model, path, "test")
    text = path.read_text().replace("gmb1 = 0.0001\n", "")
    path.write_text(text + line + "\n")
    with pytest.raises(ModelError):
        parameters.read(path)


@pytest.mark.parametrize("name", ["fold_pole_hz", "gmb_pair"])
def test_parameter_file_missing_a_scalar(tmp_path, name):
    model = stage(couplings={key: (0.0, 0.0) for key in equations.COUPLINGS})
    path = tmp_path / "parameters.txt"
    parameters.write(model, path, "test")
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{name} =")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match=name):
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
