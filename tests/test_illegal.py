"""Tests of the illegal pin states' figures: supply current and the pair's forward bias."""

import numpy
import pytest

from measure.benches import illegal_bench
from measure.runs import BenchError


def write_states(folder, low_peak, high_peak):
    """Runs in which one node of the pair peaks above its well by a known amount."""
    folder.mkdir()
    (folder / "run.log").write_text("")
    (folder / "results.txt").write_text("both_low -100e-9\nboth_high -250e-9\n")
    time = numpy.linspace(0, 2e-6, 201)
    for name, peak in (("both_low.txt", low_peak), ("both_high.txt", high_peak)):
        vin = numpy.full_like(time, 0.6)
        out = numpy.full_like(time, 0.6)
        s = 0.5 + peak * numpy.exp(-((time - 1e-6) / 2e-7) ** 2)
        f1 = numpy.full_like(time, 0.1)
        f2 = numpy.full_like(time, 0.1)
        # wrdata repeats the time before every vector
        columns = [time, s, time, f1, time, f2, time, vin, time, out]
        numpy.savetxt(folder / name, numpy.column_stack(columns))
    return folder


def figures(printed):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


@pytest.mark.parametrize("low_peak, high_peak", [(0.25, 0.35), (0.35, 0.25)])
def test_forward_bias_of_each_state(tmp_path, capsys, low_peak, high_peak):
    illegal_bench(write_states(tmp_path / "run", low_peak, high_peak))
    found = figures(capsys.readouterr().out)
    # s sits at 0.5 V plus the peak against a well at 0.6 V
    assert found["forward_both_low_mv"] == pytest.approx(1000 * (low_peak - 0.1), abs=0.5)
    assert found["forward_both_high_mv"] == pytest.approx(1000 * (high_peak - 0.1), abs=0.5)
    assert found["idd_both_low_na"] == pytest.approx(100)
    assert found["idd_both_high_na"] == pytest.approx(250)


# each drain counts against its own device's well: f1 against in, f2 against out
@pytest.mark.parametrize("column, well_column, forward", [(3, 7, 120), (5, 9, 70)])
def test_forward_bias_counts_each_drain_against_its_well(tmp_path, capsys, column, well_column, forward):
    folder = write_states(tmp_path / "run", 0.0, 0.0)
    table = numpy.loadtxt(folder / "both_high.txt")
    table[:, 9] = 0.65
    table[:, column] = table[:, well_column] + forward / 1000
    numpy.savetxt(folder / "both_high.txt", table)
    illegal_bench(folder)
    assert figures(capsys.readouterr().out)["forward_both_high_mv"] == pytest.approx(forward, abs=0.5)


def test_missing_state_fails(tmp_path, capsys):
    folder = write_states(tmp_path / "run", 0.25, 0.35)
    (folder / "both_low.txt").unlink()
    with pytest.raises(BenchError):
        illegal_bench(folder)
    assert "_mv" not in capsys.readouterr().out


def test_garbled_state_fails(tmp_path):
    folder = write_states(tmp_path / "run", 0.25, 0.35)
    (folder / "both_high.txt").write_text("0 0.5 0 0.1\nnot numbers\n")
    with pytest.raises(BenchError):
        illegal_bench(folder)
