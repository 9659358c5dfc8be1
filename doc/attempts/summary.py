"""Phase margins over the range, stage gains and the mirror pole of one record, from signoff sim's output."""

import re
import sys
from pathlib import Path

CORNERS = ["tt_1p20V_27C", "ss_1p08V_m20C", "ss_1p08V_85C", "ff_1p32V_85C", "ff_1p08V_85C"]
FIRST_STAGE_MIN_DB = 40
POLE_OVER_UGB = 4


def figures(text):
    """{(bench, corner): {name: value}} from the lines that signoff sim prints for each run."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(\w+) (\w+)( [^:]*)?: (.*)$", line)
        if not match or match[1] == "row":
            continue
        pairs = dict(pair.split("=", 1) for pair in match[4].split(", ") if "=" in pair)
        try:
            found[(match[1], match[2])] = {name: float(value) for name, value in pairs.items()}
        except ValueError:
            continue
    return found


def bottom_margin(runs, corner):
    """Phase margin at the bottom of the range, where gmb is largest, from the range bench's log."""
    logs = sorted(Path(runs).glob(f"follower.sim.*/spec/range/{corner}/post.log"))
    if len(logs) != 1:
        raise SystemExit(f"{len(logs)} range logs for {corner}, not one")
    # the first range line names the columns, and the bench has added columns before
    lines = [line.split(":", 1)[1] for line in logs[0].read_text().splitlines() if line.startswith("range:")]
    if not lines:
        raise SystemExit(f"the range log of {corner} has no range lines")
    columns = [name.strip() for name in lines[0].split(",")]
    try:
        vin, margin = columns.index("vin (V)"), columns.index("phase margin (deg)")
    except ValueError:
        raise SystemExit(f"the range log of {corner} names no vin or phase margin column: {lines[0]!r}")
    for line in lines[1:]:
        words = line.split()
        if len(words) == len(columns) and abs(float(words[vin]) - 0.1) < 1e-6:
            return float(words[margin])
    raise SystemExit(f"the range log of {corner} has no point at 0.1 V")


def main():
    found = figures(sys.stdin.read())
    rows, worst = [], None
    for corner in CORNERS:
        try:
            loop = found[("loop", corner)]
            sweep = found[("range", corner)]
            budget = found[("gain_budget", corner)]
            ugb = loop["ugb_hz"]
            margin = sweep["pm_min_deg"]
            stages = [(place, budget[f"first_stage_{place}_db"], budget[f"second_stage_{place}_db"]) for place in ("bottom", "middle", "top")]
            pole = budget["mirror_pole_middle_hz"]
        except KeyError as missing:
            raise SystemExit(f"no figure {missing} for {corner}")
        rows.append((corner, margin, bottom_margin(sys.argv[1], corner), stages, pole, ugb))
        for place, first, _ in stages:
            if worst is None or first < worst[2]:
                worst = (corner, place, first)
    print("Corner           PM min (deg)  PM at 0.1 V (deg)  First/second stage, bottom, middle, top (dB)      Mirror pole / 4 UGB at 0.6 V (MHz)")
    for corner, margin, bottom, stages, pole, ugb in rows:
        gains = "  ".join(f"{first:5.1f}/{second:5.1f}" for _, first, second in stages)
        print(f"{corner:16} {margin:12.1f}  {bottom:17.1f}  {gains}   {pole / 1e6:6.1f} / {POLE_OVER_UGB * ugb / 1e6:6.1f}")
    corner, place, first = worst
    verdict = "meets" if first >= FIRST_STAGE_MIN_DB else "misses"
    print(f"Least first stage: {first:.1f} dB at {corner}, {place} of the range, which {verdict} {FIRST_STAGE_MIN_DB} dB")


main()
