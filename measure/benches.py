"""The figures of each bench, from the files that its deck writes in the run folder."""


from pathlib import Path

import numpy

from . import loop, settling
from .runs import BenchError, check_log, check_reference, read_results, read_table, single

# The specification's input range, from its bottom to VDD less this
BOTTOM_V = 0.1
TOP_BELOW_VDD_V = 0.15
STEP_MAX_V = 0.05
NOISE_FREQUENCY_HZ = 100e3


def show(name, value):
    print(f"{name} = {value:.6g}")


def loop_bench(folder):
    check_log(folder)
    values = read_results(folder)
    check_reference(values["reference"])
    frequency, ratio = loop.return_ratio(read_table(folder, "loop_voltage.txt", 6), read_table(folder, "loop_current.txt", 3))
    gain, ugb, margin = loop.figures(frequency, ratio)
    show("gain_db", gain)
    show("ugb_hz", ugb)
    show("pm_deg", margin)


def range_bench(folder):
    check_log(folder)
    values = read_results(folder)
    points = values.get("point", [])
    if not points:
        raise BenchError("results.txt has no point")
    # columns: vin, s, o1, m, vdd, and the two ends of the reference's resistor
    if any(len(point) != 7 for point in points):
        raise BenchError("a point in results.txt does not hold vin, s, o1, m, vdd and the reference's two ends")
    check_reference([(rx, vsr) for *_, rx, vsr in points])
    inputs = numpy.array([point[0] for point in points])
    vdd = points[0][4]
    top = vdd - TOP_BELOW_VDD_V
    if abs(inputs.min() - BOTTOM_V) > 1e-6 or abs(inputs.max() - top) > 1e-6:
        raise BenchError(f"the sweep runs from {inputs.min():.4f} V to {inputs.max():.4f} V, not {BOTTOM_V} V to {top:.4f} V")
    if numpy.diff(numpy.sort(inputs)).max() > STEP_MAX_V + 1e-9:
        raise BenchError(f"the sweep has a step wider than {1000 * STEP_MAX_V:g} mV")
    gains, margins, loading = [], [], []
    print("range: vin (V), s - o1 (V), s - m (V), vdd - s (V), gain (dB), phase margin (deg), voltage injection alone (dB)")
    for k, (vin, s, o1, m, vdd_point, _, _) in enumerate(points):
        voltage_run = read_table(folder, f"range_voltage_{k}", 6)
        frequency, ratio = loop.return_ratio(voltage_run, read_table(folder, f"range_current_{k}", 3))
        gain, _, margin = loop.figures(frequency, ratio)
        alone = loop.voltage_only_gain_db(voltage_run)
        gains.append(gain)
        margins.append(margin)
        loading.append(alone - gain)
        print(f"range: {vin:.4f} {s - o1:.4f} {s - m:.4f} {vdd_point - s:.4f} {gain:.2f} {margin:.2f} {alone:.2f}")
    show("gain_min_db", min(gains))
    show("pm_min_deg", min(margins))
    show("s_minus_o1_min_v", min(s - o1 for _, s, o1, *_ in points))
    show("s_minus_m_min_v", min(s - m for _, s, _, m, *_ in points))
    show("drain_margin_min_v", min(s - max(o1, m) for _, s, o1, m, *_ in points))
    show("vdd_minus_s_min_v", min(vdd_point - s for _, s, _, _, vdd_point, _, _ in points))
    show("probe_loading_max_db", max(loading))


def offset_bench(folder):
    check_log(folder)
    values = read_results(folder)
    check_reference(values["reference"])
    show("offset_mv", 1000 * (single(values, "output") - single(values, "input")))


def supply_bench(folder):
    check_log(folder)
    values = read_results(folder)
    check_reference(values["reference"])
    show("idd_ua", -1e6 * single(values, "supply"))


def sleep_bench(folder):
    check_log(folder)
    values = read_results(folder)
    # columns: time and value of s, o1, m, in and out, the pair's p+ nodes and its wells
    table = read_table(folder, "sleep.txt", 10)
    s, o1, m, vin, out = (table[:, column] for column in (1, 3, 5, 7, 9))
    forward = numpy.max([s - vin, o1 - vin, s - out, m - out])
    show("idd_na", -1e9 * single(values, "supply"))
    show("forward_max_mv", 1000 * forward)


def settled(folder, table, events):
    """Settling time of each (name, start, stop, final, input) event of one transient."""
    time, out = table[:, 0], table[:, 1]
    show("final_error_max_mv", 1000 * max(abs(final - target) for _, _, _, final, target in events))
    times = {}
    for name, start, stop, final, target in events:
        settling.check_final(final, target)
        times[name] = settling.settling_time(time, out, final, start, stop)
    return times


def wake_bench(folder):
    check_log(folder)
    values = read_results(folder)
    check_reference(values["reference"])
    final, target = values["final"][0]
    start, stop = values["window"][0]
    table = read_table(folder, "wake.txt", 2)
    times = settled(folder, table, [("wake", start, stop, final, target)])
    show("settle_us", 1e6 * times["wake"])
    show("overshoot_mv", 1000 * settling.overshoot(table[:, 0], table[:, 1], final, start, stop))


def startup_bench(folder):
    check_log(folder)
    values = read_results(folder)
    check_reference(values["reference"])
    final, target = values["final"][0]
    start, stop = values["window"][0]
    times = settled(folder, read_table(folder, "startup.txt", 2), [("startup", start, stop, final, target)])
    show("settle_us", 1e6 * times["startup"])


def frame_bench(folder):
    check_log(folder)
    values = read_results(folder)
    check_reference(values["reference"])
    # each final line holds the output and the input pin of the enabled operating point, and the source's level
    finals = {round(level, 6): (final, pin) for final, pin, level in values["final"]}
    if len(values.get("event", [])) < 2:
        raise BenchError("results.txt holds no input step after the wake")
    events = []
    for k, (start, stop, level) in enumerate(values["event"]):
        if round(level, 6) not in finals:
            raise BenchError(f"no final value was simulated for an input of {level} V")
        events.append((f"event_{k}", start, stop, *finals[round(level, 6)]))
    table = read_table(folder, "frame.txt", 2)
    times = settled(folder, table, events)
    overshoots = []
    for (name, start, stop, final, target), seconds in zip(events, times.values()):
        passed = settling.overshoot(table[:, 0], table[:, 1], final, start, stop)
        overshoots.append(passed)
        print(f"frame: from {1e6 * start:.2f} us to {target:.4f} V, settled in {1e6 * seconds:.3f} us, "
              f"overshoot {1000 * passed:.1f} mV")
    show("settle_max_us", 1e6 * max(times.values()))

    # the first event is the wake, which the wake bench judges; the rest are the input's steps
    show("step_overshoot_max_mv", 1000 * max(overshoots[1:]))


def noise_bench(folder):
    check_log(folder)
    values = read_results(folder)
    check_reference(values["reference"])
    names_path = Path(folder) / "noise_devices.txt"
    if not names_path.exists():
        raise BenchError(f"{names_path} is missing")
    names = names_path.read_text().split()
    table = read_table(folder, "noise.txt", 2 * (2 + len(names)))
    rows = numpy.nonzero(numpy.isclose(table[:, 0], NOISE_FREQUENCY_HZ, rtol=1e-6))[0]
    if len(rows) != 1:
        raise BenchError(f"the noise run has no single point at {NOISE_FREQUENCY_HZ:g} Hz")
    row = table[rows[0]]
    densities = row[5::2]
    total = row[3] ** 2
    show("vn_nv", 1e9 * row[1])
    print(f"noise: share of the output noise power at {NOISE_FREQUENCY_HZ:g} Hz, by device")
    for density, name in sorted(zip(densities, names), reverse=True):
        print(f"noise: {name} {100 * density ** 2 / total:.1f} %")


def input_current_bench(folder):
    check_log(folder)
    table = read_table(folder, "input_current.txt", 4)
    check_reference(zip(table[:, 3], numpy.zeros(len(table))))
    show("iin_max_na", 1e9 * numpy.max(numpy.abs(table[:, 1])))


def bulk_factor_bench(folder):
    check_log(folder)
    values = read_results(folder)
    points = values.get("point", [])
    if len(points) != 3:
        raise BenchError(f"results.txt has {len(points)} points, not 3")
    check_reference([(rx, vsr) for _, _, _, rx, vsr in points])
    ratios = []
    for vin, gm, gmb, _, _ in points:
        if gm <= 0:
            raise BenchError(f"the pair device has gm = {gm:g} at {vin} V")
        ratios.append(gmb / gm)
        print(f"bulk_factor: at {vin:.4f} V, gm {1e6 * gm:.1f} uS, gmb {1e6 * gmb:.1f} uS, gmb/gm {gmb / gm:.3f}")
    show("gmb_over_gm_min", min(ratios))


def illegal_bench(folder):
    check_log(folder)
    values = read_results(folder)
    show("idd_both_low_na", -1e9 * single(values, "both_low"))
    show("idd_both_high_na", -1e9 * single(values, "both_high"))


BENCHES = {
    "loop": loop_bench, "range": range_bench, "offset": offset_bench, "supply": supply_bench, "sleep": sleep_bench,
    "wake": wake_bench, "startup": startup_bench, "frame": frame_bench, "noise": noise_bench,
    "input_current": input_current_bench, "bulk_factor": bulk_factor_bench, "illegal": illegal_bench,
}

