"""Predicted stage gains, headroom and mirror pole of the gain candidates, from the first circuit's
operating points (project bench gain_budget) and the device table of make characterise."""

import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "characterise/devices.txt"
RUNS = ROOT / "build/signoff/follower.sim.gain_budget/spec/gain_budget"
OUTPUT = Path(__file__).resolve().parent / "predictions.txt"

CORNERS = ("tt_1p20V_27C", "ss_1p08V_m20C", "ss_1p08V_85C", "ff_1p32V_85C")
PLACES = ("bottom", "middle", "top")
DRAIN_V = [0.1, 0.15, 0.2, 0.3, 0.45, 0.6]
OUTPUT_V = [0.15, 0.2, 0.25, 0.3, 0.35, 0.4]
DENSITIES_UA = [0.1, 0.3, 1, 3]

# mirror and driver of the first circuit
MIRROR_GATE_UM2 = 160
DRIVER = (1, 60)
# s - o1 that the candidates' replica holds at the bottom of the range
REPLICA_MARGIN_V = 0.28


class PredictionError(Exception):
    """An input of the prediction is missing or cannot be read."""


def read_table(path=TABLE):
    """{(device, corner, L, density): (gm/ID, VGS, VDS,sat, [gm/gds at each DRAIN_V])}"""
    if not path.exists():
        raise PredictionError(f"{path} is missing; run make characterise")
    table, device, corner = {}, None, None
    for line in path.read_text().splitlines():
        if line.startswith("## sg13"):
            _, device, corner = line.split()
            continue
        words = line.split()
        if device and len(words) == 5 + 1 + len(DRAIN_V) and re.fullmatch(r"[0-9.]+", words[0]):
            number = [float("nan") if word == "-" else float(word) for word in words[:5] + words[6:]]
            table[(device, corner, number[0], number[1])] = (number[2], number[3], number[4], number[5:])
    if not table:
        raise PredictionError(f"{path} holds no device rows")
    return table


def read_structures(path=TABLE):
    """{(corner, structure, current in uA): (voltage on m, [conductance in uS at each OUTPUT_V])}"""
    structures, inside = {}, False
    for line in path.read_text().splitlines():
        if line.startswith("## mirror output structures"):
            inside = True
            continue
        if inside and line.startswith("##"):
            break
        words = line.split("|")
        if inside and len(words) == 3 and not line.startswith("corner"):
            corner, current, diode = words[0].split()
            conductance = [float(word) for word in words[1].split()]
            if len(conductance) != len(OUTPUT_V):
                raise PredictionError(f"{path} has a garbled structure line: {line!r}")
            structures[(corner, words[2].strip().split()[0], float(current))] = (float(diode), conductance)
    if not structures:
        raise PredictionError(f"{path} holds no mirror output structures; run make characterise")
    return structures


def structure(structures, corner, kind, current, o1):
    """Conductance on o1 (S) and voltage on m of a mirror structure, interpolated in current and o1."""
    rows = sorted((key[2], value) for key, value in structures.items() if key[:2] == (corner, kind))
    if len(rows) < 2:
        raise PredictionError(f"the table has no {kind} structure at {corner}")
    currents = [row[0] for row in rows]
    at_o1 = [float(numpy.exp(numpy.interp(o1, OUTPUT_V, numpy.log(row[1][1])))) for row in rows]
    microamperes = 1e6 * current
    conductance = float(numpy.interp(microamperes, currents, at_o1))
    diode = float(numpy.interp(microamperes, currents, [row[1][0] for row in rows]))
    return 1e-6 * conductance, diode


def look(table, device, corner, length, density_ua, drain_v=None):
    """gm/ID, VGS and VDS,sat (and gm/gds at drain_v), interpolated in the log of the density."""
    rows = [table.get((device, corner, length, density)) for density in DENSITIES_UA]
    if None in rows:
        raise PredictionError(f"the table has no {device} of L = {length} um at {corner}")
    density = math.log(min(max(density_ua, DENSITIES_UA[0]), DENSITIES_UA[-1]))
    between = lambda values: float(numpy.interp(density, numpy.log(DENSITIES_UA), values))
    found = [between([row[k] for row in rows]) for k in range(3)]
    if drain_v is not None:
        drain = min(max(drain_v, DRAIN_V[0]), DRAIN_V[-1])
        found.append(between([numpy.interp(drain, DRAIN_V, row[3]) for row in rows]))
    return found


def read_points(corner, runs=RUNS):
    """The three operating points of one corner's gain_budget run, as dictionaries."""
    path = runs / corner / "results.txt"
    if not path.exists():
        raise PredictionError(f"{path} is missing; run signoff sim signoff/follower.toml gain_budget --schematic")
    lines = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words:
            lines.setdefault(words[0], []).append([float(word) for word in words[1:]])
    names = {
        "pair": "vin gmb1 gds1 gjd1 gmb2 gjs2 gjd2 gdst",
        "mirror": "_ gm4 gmb4 gds4 vds4 vdss4 ids4 r4 gm3",
        "pole": "_ gm3 r3 cgg3 cgg4 cjd3 cdd2",
        "output": "_ gm6 gds6 vds6 vdss6 ids6 gds7 vds7 vdss7 gdso gdsh",
        "nodes": "_ vdd s m o1 out vg",
    }
    if any(len(lines.get(key, [])) != 3 for key in names):
        raise PredictionError(f"{path} does not hold three points of every group")
    points = []
    for k in range(3):
        point = {}
        for key, fields in names.items():
            point.update(zip(fields.split(), lines[key][k]))
        point["gjd1"] = abs(point["gjd1"])
        point["junctions2"] = abs(point["gjs2"]) + abs(point["gjd2"])
        points.append(point)
    return points


def driver(point, corner, table, length, squares):
    """gm6, gds6 at the point's output voltage and the change of o1 against the first circuit's driver."""
    current = point["ids6"]
    gm_over_id, vgs, _, gain = look(table, "sg13_lv_nmos", corner, length, current / squares * 1e6, point["out"])
    _, before, _ = look(table, "sg13_lv_nmos", corner, DRIVER[0], current / DRIVER[1] * 1e6)
    return current * gm_over_id, current * gm_over_id / gain, vgs - before


def pair_factor(point, corner, table, vds):
    """gds of M1 at L = 2 um and the candidate's VDS over its gds in the first circuit (L = 1 um)."""
    _, _, _, short = look(table, "sg13_lv_pmos", corner, 1, 0.1, point["s"] - point["o1"])
    _, _, _, long = look(table, "sg13_lv_pmos", corner, 2, 0.16, vds)
    return short / long


def predict(name, corner, points, table, structures):
    """One line a point: gains, headroom, the mirror's conductance on o1 and the mirror pole."""
    new_output = name == "candidate 3"

    # o1 follows the driver's VGS, s follows the replica
    stages = []
    for point in points:
        if new_output:
            stages.append(driver(point, corner, table, 0.2, 600))
        else:
            stages.append((point["gm6"], point["gds6"], 0.0))
    shift_s = points[0]["o1"] + stages[0][2] + REPLICA_MARGIN_V - points[0]["s"] if new_output else 0.0

    lines = []
    for place, point, (gm6, gds6, shift_o1) in zip(PLACES, points, stages):
        o1, s = point["o1"] + shift_o1, point["s"] + shift_s
        capacitance = point["cgg3"] + point["cgg4"]
        drains = abs(point["cjd3"]) + abs(point["cdd2"])
        if name == "first circuit":
            m = point["m"]
            mirror = point["gds4"] / (1 + (point["gm4"] + point["gmb4"] + point["gds4"]) * point["r4"])
            pole = point["gm3"] / (1 + point["gm3"] * point["r3"]) / (2 * math.pi * (capacitance + drains))
        elif name == "candidate 1":
            mirror, m = structure(structures, corner, "self-cascode", point["ids4"], o1)
            area = 40 * 1 + 20 * 4
            pole = point["gm3"] / (1 + point["gm3"] * point["r3"] / 2) / (2 * math.pi * (capacitance * area / MIRROR_GATE_UM2 + drains))
        else:
            mirror, m = structure(structures, corner, "low-voltage", point["ids4"], o1)
            pole = point["gm3"] / (2 * math.pi * (capacitance + drains))
        gds1 = point["gds1"] * (pair_factor(point, corner, table, s - o1) if new_output else 1.0)
        first = 20 * math.log10(point["gmb2"] / (gds1 + point["gjd1"] + mirror))
        second = 20 * math.log10(gm6 / (gds6 + point["gds7"] + point["junctions2"]))
        lines.append(
            f"{corner:<14} {place:<6} {first:5.1f} {second:5.1f} {first + second:5.1f} "
            f"{1e6 * mirror:6.2f} {1e6 * gds1:6.2f} {o1:6.3f} {m:6.3f} {s - m:6.3f} {s - o1:6.3f} {point['vdd'] - s:6.3f} {pole / 1e6:6.1f}")
    return lines


def main():
    try:
        table = read_table()
        structures = read_structures()
        points = {corner: read_points(corner) for corner in CORNERS}
    except PredictionError as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    text = [
        "# Generated by doc/attempts/predict.py from the gain_budget runs and the device table; do not edit.",
        "# Paper predictions, not simulations of the candidates. Gains in dB, conductances on o1 in uS (the mirror's",
        "# from the table's mirror output structures at the corner's current and o1), voltages in V, the mirror pole in MHz.",
    ]
    for name in ("first circuit", "candidate 1", "candidate 2", "candidate 3"):
        text += ["", f"## {name}",
                 "corner         input  first second total mirror   gds1     o1      m    s-m   s-o1  vdd-s   pole"]
        for corner in CORNERS:
            text += predict(name, corner, points[corner], table, structures)
    OUTPUT.write_text("\n".join(text) + "\n")
    print(f"predict: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
