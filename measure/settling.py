"""Settling of the output to its final value."""

import numpy

from .runs import BenchError, CircuitFailure

# The specification's settling band
BAND_V = 0.6e-3

# The final value comes from the enabled closed-loop operating point, and must lie this close to the
# input, so that a buffer that settles to the wrong level gives no figure.
FINAL_TOLERANCE_V = 5e-3


def check_final(final, target):
    if abs(final - target) > FINAL_TOLERANCE_V:
        raise CircuitFailure(f"the output settles to {final:.4f} V for an input of {target:.4f} V, "
                         f"more than {1000 * FINAL_TOLERANCE_V:g} mV away")


def settling_time(time, value, final, start, stop):
    """Seconds from start until the output stays within the band around final, up to stop."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise BenchError(f"the run has fewer than two points between {start:g} s and {stop:g} s")
    times, error = time[inside], numpy.abs(value[inside] - final)
    if error[-1] > BAND_V:
        raise CircuitFailure(f"the output is {1000 * error[-1]:.2f} mV from its final value at {stop:g} s, outside the band")
    outside = numpy.nonzero(error > BAND_V)[0]
    if not len(outside):
        return 0.0
    k = outside[-1]
    share = (error[k] - BAND_V) / (error[k] - error[k + 1])
    return times[k] + share * (times[k + 1] - times[k]) - start


def overshoot(time, value, final, start, stop):
    """Volts that the output passes its final value by, in the direction of the step, between start and stop."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise BenchError(f"the run has fewer than two points between {start:g} s and {stop:g} s")
    values = value[inside]
    step = final - values[0]
    if abs(step) <= BAND_V:
        raise BenchError(f"the output starts {1000 * abs(step):.2f} mV from its final value at {start:g} s, so the step has no direction")
    return max(0.0, float(numpy.max(numpy.sign(step) * (values - final))))


def fall_back(time, value, final, start, stop):
    """Volts by which the output falls below the band after it first enters it, between start and stop."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise BenchError(f"the run has fewer than two points between {start:g} s and {stop:g} s")
    error = value[inside] - final
    entered = numpy.nonzero(numpy.abs(error) <= BAND_V)[0]
    if not len(entered):
        raise CircuitFailure(f"the output never comes within {1000 * BAND_V:g} mV of its final value")
    return max(0.0, float(numpy.max(-error[entered[0]:])) - BAND_V)
