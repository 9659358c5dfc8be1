"""The follower's small-signal model: two stages, the Miller network and the load's bias node.

Four nodes carry the signal: o1, out, inn and vbo. The first stage drives o1 from inn through

    Gm(s) = [gmb1/2 + (gmb1/2 - s Cdb2) / (1 + s/wm)] / (1 + s/wf)

M1's half folds into f1 and reaches o1 through the cascode MC1 after the fold pole wf. M2's half
folds into f2 and passes the cascode MC2 and the mirror MP3/MP4, so it waits for the mirror pole
wm as well. M2's drain junction (Cdb2, from its well on out into f2) feeds the mirror with the
opposite sign, a right-half-plane zero. The Miller network is Yc(s) = s Cc / (1 + s Cc Rz). A
rise on o1 takes gm6 v(o1) from the current that the driver M6 gives out. M7's gate-drain
capacitance moves vbo with the output, and the load's current follows, so vbo is a node of its
own. The loop is broken between out and inn, as the loop bench breaks it, and the voltage and
current injections are combined after Middlebrook.
"""

import math
from dataclasses import dataclass, fields

import numpy

from measure import loop

NODES = ("o1", "out", "inn", "vbo")

# admittances that the model takes as a conductance and a capacitance, (row, column) as in Y
COUPLINGS = (("out", "vbo"), ("vbo", "out"), ("vbo", "vbo"), ("inn", "o1"), ("inn", "inn"), ("inn", "out"),
             ("out", "inn"))

# devices whose mismatch the offset sums, with the polarity of the kit's figures
OFFSET_DEVICES = {"M1": "p", "M2": "p", "MN1": "n", "MN2": "n", "MP3": "p", "MP4": "p"}

# The pair and the sinks feed the fold nodes, whose currents reach o1 through the cascodes less
# what the nodes' own conductance takes. They are referred to the well by the pair device's own
# gmb, and the mirror, whose currents reach o1 in full, by gmb1.
FOLD_DEVICES = ("M1", "M2", "MN1", "MN2")

NOISE_FREQUENCY_HZ = 100e3


class ModelError(Exception):
    """The model cannot give a figure from these parameters."""


@dataclass
class Parameters:
    gmb1: float            # S, pair transconductance from the wells into o1
    gmb_pair: float        # S, bulk transconductance of one pair device, mean of M1 and M2
    fold_pole_hz: float
    mirror_pole_hz: float
    cdb2: float            # F, M2's drain junction, out into f2
    g1: float              # S, conductance on o1 without the Miller network
    c1: float              # F
    cc: float              # F
    rz: float              # ohm
    gm6: float             # S
    g2: float              # S, conductance on out without the Miller network
    c2: float              # F, with the sample capacitor and the wire
    couplings: dict        # (row, column): (conductance S, capacitance F)
    mismatch: dict         # device: (gm S, ids A, area m2)
    kit_mismatch: dict     # "n" or "p": (A_VT V m, A_beta m)
    noise_o1: dict         # device: short-circuit current noise on o1, A2/Hz
    noise_out: dict        # device: short-circuit current noise on out, A2/Hz


def stage_gains(parameters):
    """(first, second) stage gains at low frequency."""
    return parameters.gmb1 / parameters.g1, parameters.gm6 / parameters.g2


def gain_db(parameters):
    first, second = stage_gains(parameters)
    return 20 * math.log10(first * second)


def poles_and_zeros(parameters):
    """The textbook estimates, in Hz: a negative zero lies in the left half plane."""
    p = parameters
    dominant = p.g1 * p.g2 / (2 * math.pi * p.gm6 * p.cc)
    second = p.gm6 * p.cc / (2 * math.pi * (p.c1 * p.c2 + p.cc * (p.c1 + p.c2)))
    miller_zero = 1 / (2 * math.pi * p.cc * (1 / p.gm6 - p.rz))

    # the mirror's doublet and M2's junction give Gm(s) one zero
    lead = p.gmb1 / (2 * 2 * math.pi * p.mirror_pole_hz)
    first_stage_zero = p.gmb1 / (2 * math.pi * (p.cdb2 - lead)) if p.cdb2 != lead else math.inf
    return {"dominant_pole_hz": dominant, "second_pole_hz": second, "miller_zero_hz": miller_zero,
            "fold_pole_hz": p.fold_pole_hz, "mirror_pole_hz": p.mirror_pole_hz,
            "first_stage_zero_hz": first_stage_zero}


def estimated_ugb_hz(parameters):
    return parameters.gmb1 / (2 * math.pi * parameters.cc)


def first_stage(parameters, s):
    p = parameters
    wf = 2 * math.pi * p.fold_pole_hz
    wm = 2 * math.pi * p.mirror_pole_hz
    return (p.gmb1 / 2 + (p.gmb1 / 2 - s * p.cdb2) / (1 + s / wm)) / (1 + s / wf)


def miller(parameters, s):
    return s * parameters.cc / (1 + s * parameters.cc * parameters.rz)


def admittances(parameters, s):
    """Y (4 x 4, currents into the circuit at each node) at one complex frequency."""
    p = parameters
    index = {name: k for k, name in enumerate(NODES)}
    y = numpy.zeros((4, 4), complex)
    yc = miller(p, s)
    y[0, 0] = p.g1 + s * p.c1 + yc
    y[0, 1] = -yc
    y[0, 2] = -first_stage(p, s)
    y[1, 0] = p.gm6 - yc
    y[1, 1] = p.g2 + s * p.c2 + yc
    for (row, column), (conductance, capacitance) in p.couplings.items():
        y[index[row], index[column]] += conductance + s * capacitance
    return y


def return_ratio(parameters, frequency):
    """Loop gain T over frequency, broken between out and inn as the loop bench breaks it."""
    ratios = []
    for f in frequency:
        y = admittances(parameters, 2j * math.pi * f)

        # unknowns o1, out, vbo; inn is out plus the probe's voltage
        rows = (y[0], y[1] + y[2], y[3])
        matrix = numpy.array([[row[0], row[1] + row[2], row[3]] for row in rows])

        def solve(probe_voltage, probe_current):
            right = numpy.array([-row[2] * probe_voltage for row in rows])
            right[1] += probe_current
            try:
                o1, out, vbo = numpy.linalg.solve(matrix, right)
            except numpy.linalg.LinAlgError:
                raise ModelError(f"the model's node equations are singular at {f:g} Hz") from None
            voltages = numpy.array([o1, out, out + probe_voltage, vbo])
            return voltages, y[1] @ voltages

        voltages, _ = solve(1, 0)
        voltage_ratio = -voltages[1] / voltages[2]
        # the current through the probe into out's side, for a unit current into inn
        _, through = solve(0, 1)
        ratios.append((voltage_ratio * through - 1 + through) / (voltage_ratio * (1 - through) + 2 - through))
    return numpy.array(ratios)


def loop_figures(parameters, frequency):
    """(ugb_hz, pm_deg) of the model's loop."""
    _, ugb, margin = loop.figures(frequency, return_ratio(parameters, frequency))
    return ugb, margin


def offset_sigma_v(parameters):
    """Input offset sigma from the kit's mismatch figures, each device referred to the well by its
    gm over the bulk transconductance that carries its current into o1."""
    return math.sqrt(sum(part for part in offset_split(parameters).values()))


def offset_split(parameters):
    """{device: offset variance at the input, V2}."""
    split = {}
    for device, polarity in OFFSET_DEVICES.items():
        if device not in parameters.mismatch:
            raise ModelError(f"the parameters give no mismatch figures for {device}")
        gm, ids, area = parameters.mismatch[device]
        threshold, current_factor = parameters.kit_mismatch[polarity]
        spread = (threshold * gm) ** 2 + (current_factor * ids) ** 2
        bulk = parameters.gmb_pair if device in FOLD_DEVICES else parameters.gmb1
        split[device] = spread / area / bulk ** 2
    return split


def noise_split(parameters):
    """{device: input-referred noise density at 100 kHz, V2/Hz}."""
    s = 2j * math.pi * NOISE_FREQUENCY_HZ
    transconductance = abs(first_stage(parameters, s))
    # a current on out is referred to o1 through the driver, then to the input through o1's load
    y = admittances(parameters, s)
    to_o1 = abs(y[0, 0]) / abs(y[1, 0])
    split = {}
    for device, density in parameters.noise_o1.items():
        split[device] = split.get(device, 0.0) + density / transconductance ** 2
    for device, density in parameters.noise_out.items():
        split[device] = split.get(device, 0.0) + density * (to_o1 / transconductance) ** 2
    return split


def noise_v(parameters):
    return math.sqrt(sum(noise_split(parameters).values()))


def check(parameters):
    """Refuse parameters that no circuit of this kind can have."""
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if isinstance(value, float) and not math.isfinite(value):
            raise ModelError(f"parameter {field.name} is not finite")
    for name in ("gmb1", "gmb_pair", "fold_pole_hz", "mirror_pole_hz", "g1", "cc", "gm6", "g2", "c2"):
        if getattr(parameters, name) <= 0:
            raise ModelError(f"parameter {name} is {getattr(parameters, name):g}, not positive")
    for key in parameters.couplings:
        if key not in COUPLINGS:
            raise ModelError(f"the model has no coupling from {key[1]} into {key[0]}")
