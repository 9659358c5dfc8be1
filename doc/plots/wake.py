"""python3 doc/plots/wake.py RUN PICTURE.png: the output after enable, typical and slow cold corners."""

import sys

from plotting import TYPICAL, bench_folder, figure, run_script

from measure import settling  # noqa: E402
from measure.runs import check_log, read_results, read_table  # noqa: E402

WAKE_CORNERS = [TYPICAL, "ss_1p08V_m20C"]

# The lower plot shows the last millivolts, so that the band of 0.6 mV can be seen
ERROR_RANGE_MV = 3


def draw(run):
    plot, (output_axis, error_axis) = figure(2)
    for corner in WAKE_CORNERS:
        folder = bench_folder(run, "wake", f"{corner}_vin_0.6")
        check_log(folder)
        values = read_results(folder)
        final, _ = values["final"][0]
        start, stop = values["window"][0]
        table = read_table(folder, "wake.txt", 2)
        time, out = table[:, 0], table[:, 1]
        settled = settling.settling_time(time, out, final, start, stop)
        after = time >= start
        microseconds = 1e6 * (time[after] - start)
        line, = output_axis.plot(microseconds, out[after], label=f"{corner}, settled in {1e6 * settled:.2f} us")
        error_axis.plot(microseconds, 1000 * (out[after] - final), color=line.get_color())
        for axis in (output_axis, error_axis):
            axis.axvline(1e6 * settled, color=line.get_color(), linestyle="--", linewidth=0.8)
    band = 1000 * settling.BAND_V
    error_axis.axhspan(-band, band, color="grey", alpha=0.2)
    error_axis.set_ylim(-ERROR_RANGE_MV, ERROR_RANGE_MV)
    output_axis.set_ylabel("Output (V)")
    error_axis.set_ylabel("From final (mV)")
    error_axis.set_xlabel("Time from enable (us)")
    output_axis.set_title("Wake at 0.6 V input into 5 pF; shaded: the 0.6 mV band", fontsize=9)
    output_axis.legend(fontsize=7)
    for axis in (output_axis, error_axis):
        axis.grid(True, linewidth=0.3)
    return plot


if __name__ == "__main__":
    sys.exit(run_script("doc/plots/wake.py", draw, sys.argv[1:]))
