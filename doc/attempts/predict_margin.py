"""Paper predictions of the margin candidates (C, folded with a PMOS driver, and the fallback A' with H)
at ff_1p08V_85C and ss_1p08V_m20C, from the device table and the present circuit's operating points."""

import importlib.util
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("predict", HERE / "predict.py")
predict = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(predict)

OUTPUT = HERE / "predictions_margin.txt"
PLACES = ("bottom", "middle", "top")
INPUTS = (0.1, 0.6, 0.93)
VDD = 1.08
UNIT_A = 5e-6
Q = 1.602e-19
K = 1.381e-23
OXIDE_F_PER_UM2 = 17.5e-15
MIM_F_PER_UM2 = 1.5e-15
# threshold mismatch of a pair of lv devices, V um (the kit's figures, as in the model)
AVT_P, AVT_N = 2.2e-3, 3.9e-3

# Operating points of the present circuit typed in from the runs of commit 8e0d34d on the
# schematic: signoff sim signoff/follower.toml gain_budget, input_current, supply and noise at
# both corners. Per place: gmb1, gds1 (S), s (V), M2's source junction on out (S), M4 through
# MC4 on o1 (S), M1's drain junction (S), second stage (dB).
PRESENT = {
    "ff_1p08V_85C": {
        "scale": 286.45 / 209.2, "temperature": 358.15, "shift_scale": 0.1342 / 0.1071,
        "input_current": 3398.8e-9, "noise": 53.578e-9,
        "bottom": (216.1e-6, 1.894e-6, 0.6719, 76.96e-6, 0.522e-6, 0.088e-6, 13.55),
        "middle": (147.4e-6, 1.593e-6, 0.8060, 0.055e-6, 0.864e-6, 0.0015e-6, 24.26),
        "top": (122.6e-6, 1.448e-6, 0.8723, 0.002e-6, 1.29e-6, 0.0014e-6, 22.17),
    },
    "ss_1p08V_m20C": {
        "scale": 135.37 / 209.2, "temperature": 253.15, "shift_scale": 0.0769 / 0.1071,
        "input_current": None, "noise": 57.792e-9,
        "bottom": (127.3e-6, 2.055e-6, 0.7041, 0.040e-6, 0.244e-6, 0.0001e-6, 19.76),
        "middle": (92.7e-6, 1.338e-6, 0.8145, 0.0, 0.247e-6, 0.0, 26.62),
        "top": (80.6e-6, 1.158e-6, 0.8750, 0.0, 0.246e-6, 0.0, 27.48),
    },
}

# Candidate C at the typical corner: device, length (um), W/L, units of 5 uA
SINK = ("sg13_lv_nmos", 4, 8, 5)
CASCODE = ("sg13_lv_nmos", 2, 16, 1)
MIRROR = ("sg13_lv_pmos", 1, 16, 1)
DRIVER = ("sg13_lv_pmos", 0.3, 333, 20)
LOAD = ("sg13_hv_nmos", 1, 320, 20)
TAIL = ("sg13_lv_pmos", 1, 128, 8)
PAIR = ("sg13_lv_pmos", 1, 250, 4)
# s sits this far above the fold nodes at the bottom of the range at the typical corner (replica)
SHIFT_V = 0.20
MILLER_F, NULLING_OHM = 1.6e-12, 5e3
LOAD_F = 5e-12 + 0.2e-12 + 0.04e-12 + 0.123e-12 + 0.3e-12
DECOUPLING_UM = 58
# branches drawn from vdd, in units: reference core, vg replica, vbn and vc stack, load bias
BIAS_UNITS = 4 + 3 + 2 + 2


def device(table, corner, spec, scale, drain_v):
    """Current, gm, gds and VGS, VDS,sat of one device at its density and drain voltage."""
    name, length, ratio, units = spec
    current = units * UNIT_A * scale
    gm_over_id, vgs, vdsat, gain = predict.look(table, name, corner, length, 1e6 * current / ratio, drain_v)
    return current, current * gm_over_id, current * gm_over_id / gain, vgs, vdsat


def folded(table, corner):
    present = PRESENT[corner]
    scale = present["scale"]
    thermal = K * present["temperature"] / Q
    lines, figures = [], {}
    sink = device(table, corner, SINK, scale, 0.3)
    fold = sink[3]
    s_bottom = fold + SHIFT_V * present["shift_scale"]
    tail_sat = device(table, corner, TAIL, scale, 0.3)[4]
    pair_sat = predict.look(table, PAIR[0], corner, PAIR[1], 0.1)[2]
    for place, vin in zip(PLACES, INPUTS):
        gmb1, gds1, s_present, junction, _, _, _ = present[place]
        s = s_bottom + s_present - present["bottom"][2]
        driver = device(table, corner, DRIVER, scale, VDD - vin)
        o1 = VDD - driver[3]
        mirror = device(table, corner, MIRROR, scale, VDD - o1)
        cascode = device(table, corner, CASCODE, scale, o1 - fold)
        sink = device(table, corner, SINK, scale, fold)
        load = device(table, corner, LOAD, scale, vin)
        fold_conductance = sink[2] + gds1
        cascoded = cascode[2] * fold_conductance / (1.2 * cascode[1] + fold_conductance)
        first = gmb1 / (mirror[2] + cascoded)
        # M2's source junction follows s down by exp(ds / UT)
        junction *= math.exp((s - s_present) / thermal)
        second = driver[1] / (driver[2] + load[2] + junction)
        margins = {
            "MT": VDD - s - tail_sat, "M1": s - fold - pair_sat, "MN": fold - sink[4],
            "MC": o1 - fold - cascode[4], "MP4": VDD - o1 - mirror[4], "M6": VDD - vin - driver[4], "M7": vin - load[4],
        }
        lines.append(
            f"{corner:<14} {place:<6} {20 * math.log10(first):5.1f} {20 * math.log10(second):5.1f} "
            f"{20 * math.log10(first * second):5.1f}  s {s:.3f} f {fold:.3f} o1 {o1:.3f} md {VDD - mirror[3]:.3f}  "
            + " ".join(f"{name} {1000 * value:+.0f}" for name, value in margins.items()))
        figures[place] = dict(gmb1=gmb1, driver=driver, mirror=mirror, cascode=cascode, sink=sink, s=s, fold=fold)
    return lines, figures


def phase_margin(figures):
    """Phase margin at the bottom of the range, where gmb1 is largest, from the poles and zeros."""
    point = figures["bottom"]
    gm6 = point["driver"][1]
    gate = OXIDE_F_PER_UM2 * DRIVER[1] ** 2 * DRIVER[2] * 2 / 3
    c1 = gate + 0.07e-12
    ugb = point["gmb1"] / (2 * math.pi * MILLER_F)
    second = gm6 * MILLER_F / (c1 * LOAD_F + MILLER_F * (c1 + LOAD_F)) / (2 * math.pi)
    zero = 1 / (2 * math.pi * MILLER_F * (NULLING_OHM - 1 / gm6))
    third = 1 / (2 * math.pi * NULLING_OHM * c1)
    mirror_c = 2 * OXIDE_F_PER_UM2 * MIRROR[1] ** 2 * MIRROR[2] * 2 / 3 + 0.05e-12
    mirror = point["mirror"][1] / (2 * math.pi * mirror_c)
    fold = point["cascode"][1] / (2 * math.pi * 0.2e-12)
    angle = lambda pole: math.degrees(math.atan(ugb / pole))
    margin = 90 - angle(second) - angle(mirror) + angle(2 * mirror) - angle(fold) + angle(zero) - angle(third)
    return ugb, second, mirror, fold, zero, third, margin


def offset_and_noise(figures, scale, temperature):
    """Offset sigma at the well from threshold mismatch, and the input noise at 0.6 V, for C."""
    point = figures["middle"]
    pair_current = PAIR[3] * UNIT_A * scale
    pair_gm = pair_current * 23.3
    terms = {
        "pair": pair_gm * AVT_P / math.sqrt(PAIR[1] ** 2 * PAIR[2]),
        "sinks": point["sink"][1] * AVT_N / math.sqrt(SINK[1] ** 2 * SINK[2]),
        "mirror": point["mirror"][1] * AVT_P / math.sqrt(MIRROR[1] ** 2 * MIRROR[2]),
    }
    offset = math.sqrt(sum(value ** 2 for value in terms.values())) / point["gmb1"]
    noise = {
        "pair": 2 * 2 * Q * pair_current,
        "sinks": 2 * 4 * K * temperature * 2 / 3 * point["sink"][1],
        "mirror": 2 * 2 * Q * point["mirror"][0],
    }
    density = math.sqrt(sum(noise.values())) / point["gmb1"]
    return offset, {name: value / point["gmb1"] for name, value in terms.items()}, density, noise


def kick(scale, gate_factor):
    """Charge that a full-range well step puts on vg, its kick and the replica's recovery."""
    oxide = OXIDE_F_PER_UM2 * PAIR[1] ** 2 * PAIR[2] * 2 * gate_factor
    # in weak inversion the gate couples to the well through the depletion layer, about (n - 1) / n of it
    coupling = oxide * 0.2
    charge = coupling * (VDD - 0.15 - 0.1)
    decoupling = MIM_F_PER_UM2 * DECOUPLING_UM ** 2
    step = charge / (decoupling + oxide)
    recovery = step * (decoupling + oxide) / (UNIT_A * scale)
    return charge, step, recovery, decoupling


def fallback(corner):
    """A' (pair 250/2 um) with H (half of the new gds1 cancelled on o1), from the present circuit."""
    lines = []
    for place in PLACES:
        gmb1, gds1, _, _, mirror, junction, second = PRESENT[corner][place]
        gmb1, gds1 = 0.8 * gmb1, 0.5 * gds1
        first = 20 * math.log10(gmb1 / (gds1 + junction + mirror - 0.5 * gds1))
        lines.append(f"{corner:<14} {place:<6} {first:5.1f} {second:5.1f} {first + second:5.1f}")
    return lines


def main():
    try:
        table = predict.read_table()
        text = [
            "# Generated by doc/attempts/predict_margin.py from the device table and the operating points of",
            "# commit 8e0d34d typed into it; do not edit. Paper predictions, not simulations. Gains in dB,",
            "# voltages in V, margins past VDS,sat in mV (positive is saturated).",
            "",
            "## C: folded first stage, PMOS driver, hv NMOS load",
            "corner         input  first second total  node voltages and each device's margin",
        ]
        summary = []
        for corner in PRESENT:
            lines, figures = folded(table, corner)
            text += lines
            summary.append((corner, figures))
        text += ["", "## C: phase margin at the bottom of the range (largest gmb1)"]
        for corner, figures in summary:
            ugb, second, mirror, fold, zero, third, margin = phase_margin(figures)
            text.append(f"{corner:<14} UGB {ugb / 1e6:5.1f} MHz, second pole {second / 1e6:5.1f}, mirror pole {mirror / 1e6:5.1f} "
                        f"(zero at twice), fold pole {fold / 1e6:5.1f}, RZ zero {zero / 1e6:5.1f}, RZ pole {third / 1e6:5.1f}, "
                        f"phase margin {margin:4.1f} deg")
        text += ["", "## C: offset sigma and noise at 0.6 V, supply, input current at 85 C, vg"]
        for corner, figures in summary:
            scale = PRESENT[corner]["scale"]
            offset, split, density, _ = offset_and_noise(figures, scale, PRESENT[corner]["temperature"])
            supply = (TAIL[3] + 2 * MIRROR[3] + DRIVER[3] + BIAS_UNITS) * UNIT_A * scale
            charge, step, recovery, decoupling = kick(scale, 1)
            text.append(f"{corner:<14} offset {1000 * offset:.2f} mV ("
                        + ", ".join(f"{name} {1000 * value:.2f}" for name, value in split.items())
                        + f"), noise {1e9 * density:.1f} nV/rtHz (present {1e9 * PRESENT[corner]['noise']:.1f}), supply {1e6 * supply:.0f} uA")
            text.append(f"{corner:<14} vg: {1e12 * charge:.2f} pC on {1e12 * decoupling:.1f} pF of decoupling, kick {1000 * step:.0f} mV, "
                        f"recovery on one unit {1e9 * recovery:.0f} ns, tail margin at the top less the kick "
                        f"{1000 * (VDD - figures['top']['s'] - step - 0.13):+.0f} mV")
            present = PRESENT[corner]
            if present["input_current"]:
                thermal = K * present["temperature"] / Q
                current = present["input_current"] * math.exp((figures["bottom"]["s"] - present["bottom"][2]) / thermal)
                text.append(f"{corner:<14} input current at 85 C {1e9 * current:.0f} nA (present {1e9 * present['input_current']:.0f} nA)")
        text += ["", "## A' with H: pair 250/2 um, half of its gds1 cancelled on o1, second stage as now",
                 "corner         input  first second total"]
        for corner in PRESENT:
            text += fallback(corner)
        for corner in PRESENT:
            charge, step, recovery, decoupling = kick(PRESENT[corner]["scale"], 2)
            text.append(f"{corner:<14} vg with the pair's gate doubled, on the same decoupling: {1e12 * charge:.2f} pC, "
                        f"kick {1000 * step:.0f} mV, recovery {1e9 * recovery:.0f} ns")
    except predict.PredictionError as error:
        print(f"predict_margin: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text("\n".join(text) + "\n")
    print(f"predict_margin: wrote {OUTPUT.relative_to(predict.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
