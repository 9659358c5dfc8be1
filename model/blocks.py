"""Parameters of the model from the block runs: the operating run and the held-port run."""

import math
import re
from pathlib import Path

import numpy

from measure import devices
from measure.runs import BenchError, check_reference, read_results, read_table

from .equations import COUPLINGS, OFFSET_DEVICES, Parameters

# ports of the held-port run, in the order of its wrdata columns
PORTS = ("inp", "inn", "o1_core", "o1_stage", "out", "vbo", "vbo_reference")

# model nodes and the ports that join into each
NODE_PORTS = {"o1": ("o1_core", "o1_stage"), "out": ("out",), "inn": ("inn",), "vbo": ("vbo", "vbo_reference")}

# conductances are read at the lowest frequency of the run
LOW_FREQUENCY_HZ = 1e3

# Below 20 MHz the first stage's two poles turn its phase by a few degrees only and cannot be told
# apart, and above 100 MHz further poles of the fold and mirror nodes appear.
FIRST_STAGE_BAND_HZ = (20e6, 100e6)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE number such as 31.25u or 0.10873n."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise BenchError(f"{word!r} is no SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def port_admittances(folder):
    """(frequency, Y) from the held-port run: Y[k, i, j] is the current into the circuit at port i
    per volt on port j, so a source's current i(V), which leaves the circuit, enters with its sign
    turned."""
    frequency, matrix = None, None
    for column, port in enumerate(PORTS):
        name = f"ports_{port}.txt"
        table = read_table(folder, name, 3 * len(PORTS))
        if frequency is None:
            frequency = table[:, 0]
            matrix = numpy.zeros((len(frequency), len(PORTS), len(PORTS)), complex)
        elif len(table) != len(frequency) or not numpy.allclose(table[:, 0], frequency):
            raise BenchError(f"{name} has other frequencies than ports_{PORTS[0]}.txt")
        for row in range(len(PORTS)):
            matrix[:, row, column] = -(table[:, 3 * row + 1] + 1j * table[:, 3 * row + 2])
    return frequency, matrix


def node_admittances(frequency, ports):
    """{(row, column): Y over frequency} between the model's nodes, summing joined ports."""
    index = {port: k for k, port in enumerate(PORTS)}
    joined = {}
    for row, row_ports in NODE_PORTS.items():
        for column, column_ports in NODE_PORTS.items():
            joined[row, column] = sum(ports[:, index[a], index[b]] for a in row_ports for b in column_ports)
    return joined


def at(frequency, values, wanted):
    """(value, angular frequency) at the wanted frequency, interpolated on a log scale within the run's span."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise BenchError(f"{wanted:g} Hz lies outside the run's {frequency[0]:g} to {frequency[-1]:g} Hz")
    scale = numpy.log(frequency)
    value = numpy.interp(math.log(wanted), scale, values.real) + 1j * numpy.interp(math.log(wanted), scale, values.imag)
    return value, 2 * math.pi * wanted


def small_signal(folder, reading_hz):
    """The model's small-signal parameters, with capacitances read at reading_hz."""
    frequency, ports = port_admittances(folder)
    nodes = node_admittances(frequency, ports)
    index = {port: k for k, port in enumerate(PORTS)}
    low = lambda values: at(frequency, values, LOW_FREQUENCY_HZ)[0]
    high = lambda values: at(frequency, values, reading_hz)

    # Miller network, from the output stage alone
    miller = -ports[:, index["o1_stage"], index["out"]]
    value, w = high(miller)
    if abs(value) == 0:
        raise BenchError("the output stage shows no Miller network")
    series = 1 / value
    cc, rz = -1 / (w * series.imag), series.real

    # first stage: gmb1 at low frequency, then its poles and Cdb2 where the poles show
    transconductance = -nodes["o1", "inn"]
    gmb1 = low(transconductance).real
    band = (frequency >= FIRST_STAGE_BAND_HZ[0]) & (frequency <= FIRST_STAGE_BAND_HZ[1])
    fold_pole_hz, mirror_pole_hz, cdb2 = first_stage_fit(gmb1, frequency[band], transconductance[band])

    # node admittances without the Miller network
    o1 = nodes["o1", "o1"] - miller
    out = nodes["out", "out"] - miller
    driver = nodes["out", "o1"] + miller
    # each coupling through vbo and inn as a conductance at low frequency and a capacitance at reading_hz
    couplings = {}
    for key in COUPLINGS:
        value, w = high(nodes[key])
        couplings[key] = (low(nodes[key]).real, value.imag / w)

    return dict(gmb1=gmb1, fold_pole_hz=fold_pole_hz, mirror_pole_hz=mirror_pole_hz, cdb2=cdb2, g1=low(o1).real,
                c1=high(o1)[0].imag / high(o1)[1], cc=cc, rz=rz, gm6=low(driver).real, g2=low(out).real,
                c2=high(out)[0].imag / high(out)[1], couplings=couplings)


def first_stage_fit(gmb1, frequency, transconductance):
    """(fold pole Hz, mirror pole Hz, Cdb2 F) that fit Gm(s) best over the given points.

    Gm(s) = (gmb1 + s r) / (1 + s p + s^2 q) with p the sum and q the product of the two time
    constants and r = gmb1 tm / 2 - Cdb2. Multiplied out, each point gives an equation linear in
    p, q and r (after Levy), solved by least squares. The slower pole is taken as the fold pole,
    since f1 and f2 carry the wide pair and sink drains while the mirror diode carries two small
    gates."""
    if len(frequency) < 2:
        raise BenchError("the run has too few points to fit the first stage")
    rows, right = [], []
    for f, value in zip(frequency, transconductance):
        s = 2j * math.pi * f
        row = numpy.array([value, s * value, -1])
        target = (gmb1 - value) / s
        rows += [row.real, row.imag]
        right += [target.real, target.imag]
    (p, q, r), *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(right), rcond=None)
    if p <= 0 or q <= 0 or p * p < 4 * q:
        raise BenchError(f"the first stage's transconductance over {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                         "fits no two real poles")
    root = math.sqrt(p * p - 4 * q)
    fold, mirror = (p + root) / 2, (p - root) / 2
    return 1 / (2 * math.pi * fold), 1 / (2 * math.pi * mirror), gmb1 * mirror / 2 - r


def kit_mismatch(path):
    """{"n" or "p": (A_VT in V m, A_beta in m)} from the kit's mismatch parameters."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    values = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text(), re.M))
    found = {}
    for polarity in ("n", "p"):
        names = [f"sg13g2_lv_{polarity}mos_delvto_mm", f"sg13g2_lv_{polarity}mos_factuo_mm"]
        missing = [name for name in names if name not in values]
        if missing:
            raise BenchError(f"{path} has no {', '.join(missing)}")
        # the kit divides by the root of the area in square microns
        found[polarity] = tuple(spice_number(values[name]) * 1e-6 for name in names)
    return found


def core_areas(folder):
    """{role: gate area in m2} of the input core, from the run's netlist."""
    path = Path(folder) / "cells.spice"
    sizes = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if words and words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "input_core"
        elif words and words[0] == ".ends":
            inside = False
        elif inside and words and words[0].startswith("x"):
            given = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" in given and "l" in given:
                multiplier = spice_number(given.get("m", "1"))
                sizes[words[0]] = spice_number(given["w"]) * spice_number(given["l"]) * multiplier
    areas = {}
    for instance, role in devices.core_roles(folder).items():
        if role in OFFSET_DEVICES:
            if instance not in sizes:
                raise BenchError(f"{path}: {instance} of the input core has no w and l")
            areas[role] = areas.get(role, 0.0) + sizes[instance]
    return areas


def mismatch(folder):
    """{device: (gm, ids, area)} of the devices that set the offset, and the mean gmb of the pair."""
    shown = devices.read_show(Path(folder) / "devices.txt")
    roles = devices.core_roles(folder)
    areas = core_areas(folder)
    found = {}
    for device, polarity in OFFSET_DEVICES.items():
        model = f"sg13_lv_{polarity}mos"
        gm = devices.role_sum(shown, roles, device, model, "gm", core="xcore")
        ids = abs(devices.role_sum(shown, roles, device, model, "ids", core="xcore"))
        found[device] = (gm, ids, areas[device])
    gmb = [devices.role_sum(shown, roles, pair, "sg13_lv_pmos", "gmb", core="xcore") for pair in ("M1", "M2")]
    return found, sum(gmb) / 2


def noise(folder, name):
    """{device: short-circuit current noise density at 100 kHz, A2/Hz} from a noise run."""
    names, table = devices.read_raw(Path(folder) / name)
    if len(table) != 1 or "onoise_spectrum" not in names:
        raise BenchError(f"{name} holds no single point of output noise")
    # the output is a current sensed as 1 V per A, so each device's density is a current's
    return devices.noise_by_device(names, table[0], devices.core_roles(folder))


def operating_levels(folder):
    """(o1, step, vbo) from the operating run, after checking that the reference runs."""
    values = read_results(folder)
    check_reference(values.get("reference", []) or [(0, 0)])
    levels = values.get("levels", [])
    if len(levels) != 1 or len(levels[0]) != 3:
        raise BenchError("results.txt of the operating run has no single line of three levels")
    return tuple(levels[0])


def parameters(operating_folder, ports_folder, reading_hz, kit_file):
    devices_found, gmb_pair = mismatch(operating_folder)
    return Parameters(**small_signal(ports_folder, reading_hz), gmb_pair=gmb_pair, mismatch=devices_found,
                      kit_mismatch=kit_mismatch(kit_file), noise_o1=noise(operating_folder, "noise_core.raw"),
                      noise_out=noise(operating_folder, "noise_stage.raw"))
