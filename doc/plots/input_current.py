"""python3 doc/plots/input_current.py RUN PICTURE.png: input current over the input range at 85 C, every corner."""

import sys

import numpy

from plotting import CORNERS, bench_folder, figure, run_script

from measure.runs import check_log, read_table  # noqa: E402


def draw(run):
    plot, (linear, logarithmic) = figure(2)
    for corner in CORNERS:
        folder = bench_folder(run, "input_current", f"{corner}_temp_85")
        check_log(folder)
        table = read_table(folder, "input_current.txt", 4)
        linear.plot(table[:, 0], 1e6 * table[:, 1], label=corner)
        logarithmic.semilogy(table[:, 0], 1e6 * numpy.abs(table[:, 1]), label=corner)
    linear.axhline(0, color="grey", linewidth=0.8)
    linear.set_ylabel("Out of the pin (uA)")
    logarithmic.set_ylabel("Magnitude (uA)")
    logarithmic.set_xlabel("Input at the source (V)")
    # 1 uA through a source of 1 kohm is 1 mV, so one axis serves both
    for axis in (linear, logarithmic):
        axis.secondary_yaxis("right").set_ylabel("mV per kohm", fontsize=8)
        axis.grid(True, linewidth=0.3)
    linear.set_title("Input current at 85 C, at each corner's process and supply", fontsize=9)
    linear.legend(fontsize=7)
    return plot


if __name__ == "__main__":
    sys.exit(run_script("doc/plots/input_current.py", draw, sys.argv[1:]))
