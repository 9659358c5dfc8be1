"""python3 doc/plots/loop.py RUN PICTURE.png: open-loop gain and phase at 0.6 V input, typical corner."""

import sys

import numpy

from plotting import TYPICAL, bench_folder, figure, run_script

from measure import loop  # noqa: E402
from measure.runs import check_log, read_table  # noqa: E402


def draw(run):
    folder = bench_folder(run, "loop", f"{TYPICAL}_vin_0.6")
    check_log(folder)
    voltage_run = read_table(folder, "loop_voltage.txt", 6)
    frequency, ratio = loop.return_ratio(voltage_run, read_table(folder, "loop_current.txt", 3))
    gain, ugb, margin = loop.figures(frequency, ratio)

    plot, (magnitude, phase) = figure(2)
    magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(ratio)))
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("Gain (dB)")
    magnitude.set_title(f"Loop gain at 0.6 V, {TYPICAL}: {gain:.1f} dB, unity at {ugb / 1e6:.1f} MHz, "
                        f"margin {margin:.0f} deg", fontsize=9)
    phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(ratio))))
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (magnitude, phase):
        axis.axvline(ugb, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, which="major", linewidth=0.3)
    return plot


if __name__ == "__main__":
    sys.exit(run_script("doc/plots/loop.py", draw, sys.argv[1:]))
