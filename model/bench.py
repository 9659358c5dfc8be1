"""The model bench: block runs, the model, and the whole follower's loop at the same corner."""

import os
import re
import subprocess
from pathlib import Path

import numpy

from measure import devices, loop
from measure.runs import BenchError, check_reference, read_results, read_table

from . import blocks, equations, parameters

ROOT = Path(__file__).resolve().parent.parent
VIN = 0.6

# capacitances are read again at the model's own crossing until it moves by less than this
READING_TOLERANCE = 0.01
READING_STEPS = 8
FIRST_READING_HZ = 1e6

# ngspice's words for a run that went wrong, and the fallback that hides an unsettled start
FAILED = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|transient op", re.I | re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: the model bench runs under signoff")
    return value


def loads():
    """SPICE lines for the wire loads of the amplifier and the bench's load on out, on the nodes of the block decks."""
    lines = []
    amplifier = (ROOT / "spice/amplifier.spice").read_text()
    for name, node, value in re.findall(r"^(x\w+)\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)", amplifier, re.M):
        lines.append(f"{name} {'o1_stage' if node == 'o1' else node} 0 cparasitic c={value}")
    bench = (ROOT / "benches/loop.sp").read_text()
    for line in bench.splitlines():
        words = line.split()
        if len(words) >= 4 and words[1:3] == ["out", "0"] and words[0][0].lower() in "cx":
            lines.append(f"{words[0]}_bench {' '.join(words[1:])}")
    if not any(line.startswith("Cload") for line in lines):
        raise BenchError("benches/loop.sp has no load capacitor on out")
    return "\n".join(lines) + "\n"


def deck(source, folder, parameters_line, extra=()):
    """A run deck in folder from a project deck: its title, then our includes, then its body."""
    text = (ROOT / source).read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include")]
    includes = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}", *extra]
    path = Path(folder) / Path(source).name
    path.write_text("\n".join([text[0], *includes, parameters_line, *body]) + "\n")
    return path


def simulate(path):
    """Run ngspice on a deck in its own folder; any failure stops the bench."""
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (match := FAILED.search(text)):
        reason = f"ngspice said '{match[0].strip()}'" if done.returncode == 0 else f"ngspice exited with {done.returncode}"
        raise BenchError(f"the run {path.name} failed: {reason}, see {log}")


def block_runs(folder):
    folder = Path(folder)
    (folder / "loads.spice").write_text(loads())

    operating = folder / "operating"
    operating.mkdir(exist_ok=True)
    (operating / "cells.spice").write_text(Path(environment("SIGNOFF_NETLIST")).read_text())
    simulate(deck("benches/blocks/operating.sp", operating, f".param vin={VIN}", [f".include {folder / 'loads.spice'}"]))
    o1, step, vbo = blocks.operating_levels(operating)

    held = folder / "ports"
    held.mkdir(exist_ok=True)
    (held / "cells.spice").write_text((operating / "cells.spice").read_text())
    simulate(deck("benches/blocks/ports.sp", held, f".param vin={VIN} o1={o1:.9g} step={step:.9g} vbo={vbo:.9g}",
                  [f".include {folder / 'loads.spice'}"]))
    check_reference(read_results(held)["reference"])
    return operating, held, step


def model_parameters(operating, held, kit_file):
    """Parameters with capacitances read at the model's own unity-gain frequency."""
    frequency = numpy.logspace(3, 9, 601)
    # the first reading is taken low, where every parameter is defined, and then follows the crossing
    reading = FIRST_READING_HZ
    for _ in range(READING_STEPS):
        model = blocks.parameters(operating, held, reading, kit_file)
        equations.check(model)
        ugb, _ = equations.loop_figures(model, frequency)
        if abs(ugb / reading - 1) < READING_TOLERANCE:
            return model, ugb
        reading = ugb
    raise BenchError(f"the model's crossing did not settle in {READING_STEPS} readings (last {reading:g} Hz)")


def transistor_loop(folder):
    """(gain_db, ugb_hz, pm_deg) of the whole follower's loop, as the loop bench measures it."""
    run = Path(folder) / "loop"
    run.mkdir(exist_ok=True)
    simulate(deck("benches/loop.sp", run, f".param vin={VIN}", [f".include {ROOT / 'spice/amplifier.spice'}"]))
    check_reference(read_results(run)["reference"])
    frequency, ratio = loop.return_ratio(read_table(run, "loop_voltage.txt", 6), read_table(run, "loop_current.txt", 3))
    return loop.figures(frequency, ratio)


def transistor_noise(folder):
    """Input-referred noise of the whole follower at 100 kHz, as the noise bench measures it."""
    run = Path(folder) / "noise"
    run.mkdir(exist_ok=True)
    simulate(deck("benches/noise.sp", run, f".param vin={VIN}",
                  [f".include {ROOT / 'spice/follower.spice'}"]))
    names, table = devices.read_raw(run / "noise.raw")
    rows = numpy.nonzero(numpy.isclose(table[:, names.index("frequency")], equations.NOISE_FREQUENCY_HZ, rtol=1e-6))[0]
    if len(rows) != 1 or "inoise_spectrum" not in names:
        raise BenchError("the follower's noise run has no single point at 100 kHz")
    return table[rows[0], names.index("inoise_spectrum")]


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    kit_file = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    operating, held, step = block_runs(folder)
    model, ugb = model_parameters(operating, held, kit_file)
    parameters.write(model, folder / "parameters.txt", f"model parameters at {environment('SIGNOFF_CORNER')}, {VIN} V input")
    report(model, ugb, step, folder)


def report(model, ugb, step, folder):
    frequency = numpy.logspace(3, 9, 601)
    _, margin = equations.loop_figures(model, frequency)
    first, second = equations.stage_gains(model)
    print(f"model: gmb1 {1e6 * model.gmb1:.1f} uS, gm6 {1e3 * model.gm6:.3f} mS, Cc {1e12 * model.cc:.3f} pF, "
          f"Rz {1e-3 * model.rz:.2f} kohm, Cdb2 {1e15 * model.cdb2:.0f} fF, gmb of a pair device {1e6 * model.gmb_pair:.1f} uS, "
          f"stages {first:.1f} and {second:.1f}")
    for name, value in equations.poles_and_zeros(model).items():
        print(f"model: {name} {value:.4g}")
    print(f"model: gmb1 / (2 pi Cc) {equations.estimated_ugb_hz(model):.4g}")
    show("gain_db", equations.gain_db(model))
    show("ugb_hz", ugb)
    show("pm_deg", margin)
    show("offset_sigma_mv", 1e3 * equations.offset_sigma_v(model))
    show("systematic_offset_mv", -1e3 * step)
    show("noise_nv", 1e9 * equations.noise_v(model))

    gain, transistor_ugb, transistor_margin = transistor_loop(folder)
    transistor_noise_v = transistor_noise(folder)
    show("transistor_gain_db", gain)
    show("transistor_ugb_hz", transistor_ugb)
    show("transistor_pm_deg", transistor_margin)
    show("transistor_noise_nv", 1e9 * transistor_noise_v)
    show("ugb_error_pct", 100 * abs(ugb / transistor_ugb - 1))
    show("gain_error_db", equations.gain_db(model) - gain)
    show("pm_error_deg", margin - transistor_margin)
    show("noise_error_pct", 100 * (equations.noise_v(model) / transistor_noise_v - 1))
