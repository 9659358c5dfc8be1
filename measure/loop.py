"""Loop gain from a double-injection probe, after Middlebrook.

The probe breaks the wire from out (the driving side) to inn (the loaded side). One run injects a
voltage in series, the other a current into the inn side. With Tv = -v(out)/v(inn) from the first
and Ti = -i(out to inn)/i(into inn) from the second, the return ratio is

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which holds for any impedance on either side, so the load that the inn well puts on out is kept.
"""

import numpy

from .runs import BenchError, CircuitFailure


def return_ratio(voltage_run, current_run):
    """T over frequency from the two wrdata tables (frequency, real, imaginary per vector)."""
    frequency = voltage_run[:, 0]
    if len(current_run) != len(frequency) or not numpy.allclose(current_run[:, 0], frequency):
        raise BenchError("the two probe runs have different frequencies")
    out = voltage_run[:, 1] + 1j * voltage_run[:, 2]
    inn = voltage_run[:, 4] + 1j * voltage_run[:, 5]
    # i(vprobe) flows from inn to out through the probe, against the loop's direction
    through = current_run[:, 1] + 1j * current_run[:, 2]
    voltage_ratio = -out / inn
    current_ratio = through / (1 - through)
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def figures(frequency, ratio):
    """(gain_db, ugb_hz, pm_deg): gain at the lowest frequency, first unity crossing, phase margin."""
    if numpy.any(numpy.diff(frequency) <= 0):
        raise BenchError("the frequencies do not rise")
    magnitude = 20 * numpy.log10(numpy.abs(ratio))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))
    gain = magnitude[0]
    if gain <= 0:
        raise CircuitFailure(f"the loop gain is {gain:.1f} dB at {frequency[0]:g} Hz, so it never crosses unity")
    below = numpy.nonzero(magnitude <= 0)[0]
    if not len(below):
        raise CircuitFailure(f"the loop gain stays above unity up to {frequency[-1]:g} Hz")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    log_f = numpy.log10(frequency[k - 1]) + share * (numpy.log10(frequency[k]) - numpy.log10(frequency[k - 1]))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # T is positive at low frequency, so its phase starts near 0 and the margin is to -180 degrees
    if abs(phase[0]) > 90:
        raise CircuitFailure(f"the loop's phase is {phase[0]:.0f} degrees at {frequency[0]:g} Hz: the feedback is positive")
    return gain, 10 ** log_f, 180 + crossing


def voltage_only_gain_db(voltage_run):
    """The low-frequency gain that the voltage injection alone reports, -v(out)/v(inn), for comparison."""
    out = voltage_run[0, 1] + 1j * voltage_run[0, 2]
    inn = voltage_run[0, 4] + 1j * voltage_run[0, 5]
    return 20 * numpy.log10(abs(out / inn))
