"""Tabulate gm/gds, gm/ID and VDS,sat of the candidate devices at the specification's corners."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
LIMITS = ROOT / "signoff/follower.limits.toml"
WORK = ROOT / "build/characterise"
TABLE = Path(__file__).resolve().parent / "devices.txt"

# internal device name, polarity and lengths; the lv devices also get the short lengths that a
# weak-inversion driver with a raised VGS would use, which the hv device does not reach
DEVICES = {
    "sg13_lv_nmos": ("nsg13_lv_nmos", 1, [0.2, 0.3, 0.5, 1, 2, 4, 8]),
    "sg13_hv_nmos": ("nsg13_hv_nmos", 1, [0.5, 1, 2, 4, 8]),
    "sg13_lv_pmos": ("nsg13_lv_pmos", -1, [0.2, 0.3, 0.5, 1, 2, 4, 8]),
}
SQUARES = 10
DRAIN_V = [0.1, 0.15, 0.2, 0.3, 0.45, 0.6]
# drain current per square (ID / (W/L)): pair 0.08, PMOS current units 0.31, mirror 0.5, driver 2 uA
DENSITIES_UA = [0.1, 0.3, 1, 3]
GATE_STEP_V = 0.002
# the drain voltage at which gm/ID, VGS and VDS,sat are quoted
QUOTE_V = 0.3
RESISTOR = (1, 19)
CAPACITOR = (32, 32)


def deck(corner, device):
    internal, sign, lengths = DEVICES[device]
    process = corner["process"]
    lines = [
        f"* {device} at {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        "vg g 0 0",
        "vd d 0 0.1",
    ]
    for k, length in enumerate(lengths):
        width = SQUARES * length
        fingers = max(1, round(width / 10))
        if sign > 0:
            lines.append(f"x{k} d g 0 0 {device} w={width}u l={length}u ng={fingers}")
        else:
            # A PMOS sees the negated gate and drain, so one positive sweep serves both polarities.
            lines.append(f"x{k} n{k} m{k} 0 0 {device} w={width}u l={length}u ng={fingers}")
            lines.append(f"e{k}d n{k} 0 d 0 -1")
            lines.append(f"e{k}g m{k} 0 g 0 -1")
    lines.append("vr r 0 0.1")
    lines.append(f"xr r 0 0 rppd w={RESISTOR[0]}u l={RESISTOR[1]}u b=0")
    lines.append("vc c 0 dc 0 ac 1")
    lines.append(f"xc c 0 cap_cmim w={CAPACITOR[0]}u l={CAPACITOR[1]}u")
    saves = " ".join(f"@n.x{k}.{internal}[{name}]" for k in range(len(lengths)) for name in ("ids", "gm", "gds", "vdss"))
    lines += [
        ".control",
        "op",
        "let resistor = 0.1 / abs(i(vr))",
        "echo $&resistor > resistor.txt",
        "ac lin 1 1meg 1meg",
        "let capacitor = abs(i(vc)) / (2 * pi * 1e6)",
        "echo $&capacitor > capacitor.txt",
        f"save {saves}",
        f"dc vg 0 {corner['vdd']} {GATE_STEP_V} vd {DRAIN_V[0]} {DRAIN_V[-1]} 0.05",
        f"wrdata sweep.txt {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, device):
    folder = WORK / corner["name"] / device
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {OSDI}/{name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    (folder / "deck.sp").write_text(deck(corner, device))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        sys.exit(f"characterise: ngspice failed for {device} at {corner['name']}, see {folder / 'run.log'}")
    lengths = DEVICES[device][2]
    table = numpy.loadtxt(folder / "sweep.txt")
    gates = int(round(corner["vdd"] / GATE_STEP_V)) + 1
    drains = numpy.round(numpy.arange(DRAIN_V[0], DRAIN_V[-1] + 1e-9, 0.05), 4)
    if table.shape != (gates * len(drains), 2 * 4 * len(lengths)):
        sys.exit(f"characterise: {folder / 'sweep.txt'} has shape {table.shape}")
    gate = table[:gates, 0]
    values = table[:, 1::2].reshape(len(drains), gates, len(lengths), 4)
    resistor = float((folder / "resistor.txt").read_text())
    capacitor = float((folder / "capacitor.txt").read_text())
    return gate, drains, numpy.abs(values), (resistor, capacitor)


def at_density(gate, current, density):
    """Gate voltage at which the current per square reaches density, or None out of the sweep."""
    per_square = current / SQUARES
    if per_square[-1] < density or per_square[0] > density:
        return None
    return numpy.interp(numpy.log(density), numpy.log(numpy.maximum(per_square, 1e-30)), gate)


def rows(corner, device):
    gate, drains, values, passives = simulate(corner, device)
    out = []
    for k, length in enumerate(DEVICES[device][2]):
        for density in DENSITIES_UA:
            cells = []
            quoted = None
            for drain in DRAIN_V:
                d = int(numpy.argmin(numpy.abs(drains - drain)))
                current, gm, gds, vdss = (values[d, :, k, column] for column in range(4))
                vgs = at_density(gate, current, density * 1e-6)
                if vgs is None:
                    cells.append(None)
                    continue
                point = [numpy.interp(vgs, gate, series) for series in (current, gm, gds, vdss)]
                cells.append(point[1] / point[2])
                if abs(drain - QUOTE_V) < 1e-9:
                    quoted = (point[1] / point[0], vgs, point[3])
            out.append((length, density, quoted, cells))
    return out, passives


# Mirror output structures, each with its diode side fed by the bench's ideal source and its output
# swept, so that the table gives the conductance that the structure puts on o1
STRUCTURES = {
    "plain mirror 80/2 um, rppd 1/19 um": """
x3 m m r3 0 sg13_lv_nmos w=80u l=2u ng=4
xr3 r3 0 0 rppd w=1u l=19u b=0
x4 o1 m r4 0 sg13_lv_nmos w=80u l=2u ng=4
xr4 r4 0 0 rppd w=1u l=19u b=0
iref 0 m {current}
""",
    "self-cascode 40/1 um over 20/4 um, rppd 1/9.5 um": """
x3u m m x3 0 sg13_lv_nmos w=40u l=1u ng=4
x3l x3 m r3 0 sg13_lv_nmos w=20u l=4u ng=2
xr3 r3 0 0 rppd w=1u l=9.5u b=0
x4u o1 m x4 0 sg13_lv_nmos w=40u l=1u ng=4
x4l x4 m r4 0 sg13_lv_nmos w=20u l=4u ng=2
xr4 r4 0 0 rppd w=1u l=9.5u b=0
iref 0 m {current}
""",
    "low-voltage cascode 80/2 um over 80/2 um, drain held at m": """
x3 m m 0 0 sg13_lv_nmos w=80u l=2u ng=4
x4 d4 m 0 0 sg13_lv_nmos w=80u l=2u ng=4
xc4 o1 vc d4 0 sg13_lv_nmos w=80u l=2u ng=4
xcr vc vc m 0 sg13_lv_nmos w=80u l=2u ng=4
iref 0 vc {current}
""",
}
STRUCTURE_CURRENTS_UA = [12, 20, 30]
OUTPUT_V = [0.15, 0.2, 0.25, 0.3, 0.35, 0.4]
STEP_V = 0.005


def structure(corner, name, current_ua):
    """Conductance (uS) that a mirror structure puts on o1 at each OUTPUT_V, and the voltage on m."""
    folder = WORK / corner["name"] / "structures" / f"{list(STRUCTURES).index(name)}_{current_ua}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {OSDI}/{osdi}\n" for osdi in ("psp103.osdi", "r3_cmc.osdi")))
    levels = " ".join(f"{v:g} {v + STEP_V:g}" for v in OUTPUT_V)
    text = "\n".join([
        f"* {name} at {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".temp {corner['temp']}",
        "vo o1 0 0.3",
        STRUCTURES[name].format(current=f"{current_ua}u"),
        ".control",
        "echo > points.txt",
        f"foreach level {levels}",
        "  alter vo dc = $level",
        "  op",
        "  echo $level $&i(vo) $&v(m) >> points.txt",
        "end",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        sys.exit(f"characterise: ngspice failed for {name} at {corner['name']}, see {folder / 'run.log'}")
    points = numpy.loadtxt(folder / "points.txt", ndmin=2)
    if points.shape != (2 * len(OUTPUT_V), 3):
        sys.exit(f"characterise: {folder / 'points.txt'} has shape {points.shape}")
    conductance = numpy.abs(numpy.diff(numpy.abs(points[:, 1]))[::2]) / STEP_V
    return conductance * 1e6, points[0, 2]


def main():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    text = [
        "# Generated by characterise/characterise.py (make characterise); do not edit.",
        f"# ngspice DC sweeps of single devices, W/L = {SQUARES}, bulk tied to source, corner libraries of the kit.",
        f"# gm/ID (1/V), VGS (V) and VDS,sat (V, the model's vdss) at VDS = {QUOTE_V} V; gm/gds at each VDS.",
        "# Current per square is ID / (W/L). A dash marks a density that the gate cannot reach below the corner's supply.",
        "",
    ]
    resistors = []
    for corner in corners:
        for device in DEVICES:
            table, (resistor, capacitor) = rows(corner, device)
            text.append(f"## {device} {corner['name']}")
            text.append("L_um  uA/sq  gm/ID   VGS    VDSsat | gm/gds at VDS (V)")
            text.append(" " * 34 + " | " + " ".join(f"{v:>6g}" for v in DRAIN_V))
            for length, density, quoted, cells in table:
                head = f"{length:<5g} {density:<5g} " + (
                    f"{quoted[0]:6.1f} {quoted[1]:6.3f} {quoted[2]:6.3f}" if quoted else f"{'-':>6} {'-':>6} {'-':>6}")
                text.append(head + " | " + " ".join(f"{c:6.1f}" if c is not None else f"{'-':>6}" for c in cells))
            text.append("")
        resistors.append(f"{corner['name']:<15} {resistor / 1e3:.3f} kohm {1e12 * capacitor:.3f} pF")
    text.append("## mirror output structures: conductance on o1 (uS) at each o1 voltage (V), and the voltage on m (V)")
    text.append(f"{'corner':<15} {'uA':>3} {'m':>6} | " + " ".join(f"{v:>6g}" for v in OUTPUT_V) + " | structure")
    for corner in corners:
        for name in STRUCTURES:
            for current_ua in STRUCTURE_CURRENTS_UA:
                conductance, diode = structure(corner, name, current_ua)
                text.append(f"{corner['name']:<15} {current_ua:>3} {diode:6.3f} | " + " ".join(f"{g:6.2f}" for g in conductance) + f" | {name}")
    text.append("")
    text.append(f"## rppd {RESISTOR[0]}/{RESISTOR[1]} um (the mirror's degeneration) at 0.1 V, "
                f"cap_cmim {CAPACITOR[0]}/{CAPACITOR[1]} um (the Miller capacitor) at 1 MHz")
    text += resistors
    TABLE.write_text("\n".join(text) + "\n")
    print(f"characterise: wrote {TABLE.relative_to(ROOT)}, {TABLE.stat().st_size} bytes")


if __name__ == "__main__":
    main()
