import sys

import numpy

from measure.runs import BenchError

from . import bench, equations, parameters


def usage():
    sys.exit("usage: python3 -m model bench | python3 -m model PARAMETER_FILE")


def figures(path):
    """The model's figures from a parameter file."""
    model = parameters.read(path)
    equations.check(model)
    ugb, margin = equations.loop_figures(model, numpy.logspace(3, 9, 601))
    first, second = equations.stage_gains(model)
    print(f"first stage {first:.1f}, second stage {second:.1f}, gain {equations.gain_db(model):.2f} dB")
    print(f"gmb1 {1e6 * model.gmb1:.1f} uS, gmb of a pair device {1e6 * model.gmb_pair:.1f} uS")
    print(f"Cc {1e12 * model.cc:.3f} pF, Rz {1e-3 * model.rz:.2f} kohm, Cdb2 {1e15 * model.cdb2:.0f} fF")
    for name, value in equations.poles_and_zeros(model).items():
        print(f"{name} {value:.4g}")
    print(f"ugb {ugb:.4g} Hz (gmb1 / (2 pi Cc) gives {equations.estimated_ugb_hz(model):.4g}), phase margin {margin:.1f} deg")
    print(f"offset sigma {1e3 * equations.offset_sigma_v(model):.3f} mV")
    for device, part in sorted(equations.offset_split(model).items(), key=lambda item: -item[1]):
        print(f"  {device} {1e3 * part ** 0.5:.3f} mV")
    print(f"noise at 100 kHz {1e9 * equations.noise_v(model):.1f} nV/rtHz")
    for device, part in sorted(equations.noise_split(model).items(), key=lambda item: -item[1])[:6]:
        print(f"  {device} {1e9 * part ** 0.5:.1f} nV/rtHz")


if len(sys.argv) != 2:
    usage()
try:
    if sys.argv[1] == "bench":
        bench.main()
    else:
        figures(sys.argv[1])
except (BenchError, equations.ModelError) as error:
    sys.exit(f"model: {error}")
