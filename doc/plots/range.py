"""python3 doc/plots/range.py RUN PICTURE.png: loop gain and phase margin over the input range, every corner."""

import sys

from plotting import CORNERS, LIMITS, bench_folder, figure, run_script

from measure import loop  # noqa: E402
from measure.runs import BenchError, check_log, read_results, read_table  # noqa: E402


def limits():
    """The specification's least gain and phase margin over the range."""
    found = {row["name"]: row.get("min") for row in LIMITS["spec"] if row["name"] in ("gain_over_range", "stability")}
    if len(found) != 2 or None in found.values():
        raise BenchError("the limits hold no minimum for gain_over_range and stability")
    return found["gain_over_range"], found["stability"]


def corner_curves(run, corner):
    """(inputs, gains, margins) of one corner of the range bench."""
    folder = bench_folder(run, "range", corner)
    check_log(folder)
    points = read_results(folder).get("point", [])
    if not points:
        raise BenchError(f"{folder}/results.txt has no point")
    inputs, gains, margins = [], [], []
    for k, point in enumerate(points):
        frequency, ratio = loop.return_ratio(read_table(folder, f"range_voltage_{k}", 6),
                                             read_table(folder, f"range_current_{k}", 3))
        gain, _, margin = loop.figures(frequency, ratio)
        inputs.append(point[0])
        gains.append(gain)
        margins.append(margin)
    return inputs, gains, margins


def draw(run):
    least_gain, least_margin = limits()
    plot, (gain_axis, margin_axis) = figure(2)
    for corner in CORNERS:
        inputs, gains, margins = corner_curves(run, corner)
        gain_axis.plot(inputs, gains, marker=".", label=corner)
        margin_axis.plot(inputs, margins, marker=".", label=corner)
    gain_axis.axhline(least_gain, color="grey", linestyle="--", linewidth=0.8)
    margin_axis.axhline(least_margin, color="grey", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    margin_axis.set_ylabel("Phase margin (deg)")
    margin_axis.set_xlabel("Input (V)")
    gain_axis.set_title("Loop gain and phase margin over the input range; dashed: the specification's limits", fontsize=9)
    gain_axis.legend(fontsize=7, ncol=2)
    for axis in (gain_axis, margin_axis):
        axis.grid(True, linewidth=0.3)
    return plot


if __name__ == "__main__":
    sys.exit(run_script("doc/plots/range.py", draw, sys.argv[1:]))
