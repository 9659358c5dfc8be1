"""The datasheet's generated tables, from the run folders of signoff run and signoff sim."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.benches import forward_bias  # noqa: E402
from measure.runs import BenchError, read_results, read_table, single  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
BOUND = re.compile(r"at (least|most) (\S+)")
UNESCAPED_BAR = re.compile(r"(?<!\\)\|")

# Units shown with a prefix, as (divisor, shown unit)
SHOWN_UNITS = {"Hz": (1e6, "MHz")}

SOURCES = {"extracted": "extracted core", "schematic": "schematic"}


class DatasheetError(Exception):
    """A run folder or configuration that cannot give the datasheet's tables."""


# Configuration

def read_config(path):
    """(rows, corners) of a signoff configuration and the files that it includes, in signoff's order."""
    path = ROOT / path
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    rows, corners = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included_rows, included_corners = read_config(include)
        rows += included_rows
        corners += included_corners
    rows += config.get("spec", [])
    corners += config.get("corner", [])
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"a [[spec]] row of {path} has no {key}")
    return rows, corners


def title(row):
    """A row's words in signoff's table: its about, else its name."""
    return row.get("about") or row["name"]


# Run folder

def read_values(run):
    """Lines of spec/values.csv as dictionaries, each with its value as a number."""
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1 is not the header {','.join(VALUES_HEADER)}: {header!r}")
        lines = []
        for fields in reader:
            if len(fields) != len(VALUES_HEADER) or not all(fields[:3]):
                raise DatasheetError(f"{path}:{reader.line_num} is not a row, a place, a value, a unit and a netlist: {fields!r}")
            line = dict(zip(VALUES_HEADER, fields))
            try:
                line["value"] = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{reader.line_num} has no number as its value: {fields!r}") from None
            if not math.isfinite(line["value"]):
                raise DatasheetError(f"{path}:{reader.line_num} has a value that is not finite: {fields!r}")
            lines.append(line)
    return lines


def read_statuses(run):
    """{title: (limit, status)} from spec/table.md."""
    path = Path(run) / "spec" / "table.md"
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    cells = [split_markdown(path, number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or any(set(cell) - {"-"} for cell in cells[1]):
        raise DatasheetError(f"{path} does not begin with the header {' | '.join(TABLE_HEADER)} and its rule")
    statuses = {}
    for number, cell in enumerate(cells[2:], 3):
        if len(cell) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number} has {len(cell)} cells, not {len(TABLE_HEADER)}")
        words, limit, status = cell[0], cell[1], cell[7]
        match = STATUS.fullmatch(status)
        if not match:
            raise DatasheetError(f"{path}:{number} has a status that is not understood: {status!r}")
        statuses[words] = (parse_limit(path, number, limit), match[1])
    return statuses


def parse_limit(path, number, text):
    """{'min': ..., 'max': ...} from 'at least 60', 'at most 3', both joined by a comma, or 'no limit'."""
    if text == "no limit":
        return {}
    bounds = {}
    for part in text.split(", "):
        match = BOUND.fullmatch(part)
        try:
            bounds["min" if match[1] == "least" else "max"] = float(match[2])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number} has a limit that is not understood: {text!r}") from None
    return bounds


def split_markdown(path, number, line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{path}:{number} is not a table line: {line!r}")
    return [cell.strip().replace("\\|", "|") for cell in UNESCAPED_BAR.split(line[1:-1])]


def core_netlist(run):
    """'extracted' or 'schematic': the input core's netlist that the run simulated."""
    folder = Path(run) / "netlists"
    extracted, schematic = folder / "input_core.spice", folder / "input_core.schematic.spice"
    if extracted.exists():
        first = extracted.read_text(errors="replace").partition("\n")[0]
        if "extracted by Magic" not in first:
            raise DatasheetError(f"{extracted} does not say in its first line that Magic extracted it: {first!r}")
        return "extracted"
    if schematic.exists():
        return "schematic"
    raise DatasheetError(f"{folder} holds no netlist of input_core, so the run's source cannot be decided")


def source(figure, netlist, core):
    """Where a figure comes from: the model, the schematic or the extracted core."""
    if figure.startswith("model."):
        return "model"
    if netlist == "layout":
        return "extracted core"
    # signoff 1.6c writes "schematic" here for rows that ran on the extracted core, so the run's netlist decides
    if netlist in ("schematic", "configured", None):
        return SOURCES[core]
    raise DatasheetError(f"the netlist column says {netlist!r}, which names no known source")


def corner_of(where):
    return where.split()[0].rstrip(",")


def folder_of(where):
    """The run's folder of one place, as signoff names it: tt_1p20V_27C temp=85 is tt_1p20V_27C_temp_85."""
    return where.replace(" ", "_").replace("=", "_")


# Run descriptions

def describe_run(config, run, commit, corners=None):
    """The command that made a run folder, with its commit and the input core's netlist."""
    name = Path(run).name
    core = core_netlist(run)
    netlist = "input core extracted" if core == "extracted" else "all on the schematic"
    if ".sim." not in name:
        return f"``signoff run {config}`` on commit {commit}, {netlist}"
    benches = name.split(".sim.", 1)[1].replace("+", " ")
    return f"``signoff sim {config} {benches} --corner {','.join(corners)}`` on commit {commit}, {netlist}"


# Numbers

def shown(value, unit):
    divisor, unit = SHOWN_UNITS.get(unit, (1, unit))
    text = f"{value / divisor:.4g}"
    return f"{text} {unit}".strip()


def plain(value, digits=3):
    """A number to about three significant digits, never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{shown(row['min'], unit)} to {shown(row['max'], unit)}"
    if "min" in row:
        return f"{shown(row['min'], unit)} or more"
    if "max" in row:
        return f"{shown(row['max'], unit)} or less"
    return "none"


def margin(row, value):
    """Distance from the limit, positive when the limit holds; None for a row without a limit."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def check_limit(row, bounds, where):
    """The run's table must show the configuration's limit, or the run was made with another one."""
    wanted = {key: row[key] for key in ("min", "max") if key in row}
    if bounds.keys() != wanted.keys() or not all(math.isclose(bounds[key], wanted[key], rel_tol=1e-6) for key in wanted):
        raise DatasheetError(f"{where} shows the limit of {row['name']} as {bounds}, not the configuration's {wanted}")


# Tables

def signoff_lines(config, run, label):
    """One line per row and place of a run, each a dictionary of the table's cells and the row's stretch flag."""
    rows, _ = read_config(config)
    values = read_values(run)
    statuses = read_statuses(run)
    core = core_netlist(run)
    names = {row["name"] for row in rows}
    for line in values:
        if line["row"] not in names:
            raise DatasheetError(f"{run}: values.csv names the row {line['row']}, which {config} does not hold")
    titles = {title(row) for row in rows}
    for words in statuses:
        if words not in titles:
            raise DatasheetError(f"{run}: table.md holds the row {words!r}, which {config} does not hold")
    lines = []
    for row in rows:
        if title(row) not in statuses:
            raise DatasheetError(f"{run}: table.md has no line for {row['name']}, so the run was made with another configuration")
        bounds, status = statuses[title(row)]
        check_limit(row, bounds, f"{run}/spec/table.md")
        unit = row.get("unit", "")
        measured = [line for line in values if line["row"] == row["name"]]
        common = {"row": row["name"], "limit": limit_text(row), "status": status, "run": label,
                  "stretch": row.get("stretch", False)}
        if not measured:
            lines.append({**common, "where": "", "figure": "not measured", "margin": "",
                          "source": source(row["figure"], None, core)})
        for line in measured:
            if line["unit"] != unit:
                raise DatasheetError(f"{run}: values.csv gives {row['name']} in {line['unit']!r}, not {unit!r}")
            distance = margin(row, line["value"])
            lines.append({**common, "where": line["where"], "figure": shown(line["value"], unit),
                          "margin": "" if distance is None else shown(distance, unit),
                          "source": source(row["figure"], line["netlist"], core)})
    return lines


def list_table(header, lines, widths=None):
    """An RST list-table of text cells."""
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(map(str, widths))}")
    text.append("")
    for cells in [header] + lines:
        for k, cell in enumerate(cells):
            text.append(f"   {'* -' if k == 0 else '  -'} {cell}".rstrip())
    return "\n".join(text) + "\n"


def signoff_table(lines):
    """The rows of a sign-off, each row's name, limit and status given once above its places."""
    header = ["Row", "Corner and condition", "Figure", "Limit", "Margin", "Status", "Source", "Run"]
    cells, previous = [], None
    for line in lines:
        first = (line["row"], line["run"]) != previous
        previous = (line["row"], line["run"])
        cells.append([line["row"] if first else "", line["where"], line["figure"], line["limit"] if first else "",
                      line["margin"], line["status"] if first else "", line["source"], line["run"]])
    return list_table(header, cells, [16, 22, 10, 10, 10, 9, 10, 9])


def generated(script_input):
    return f".. Generated by doc/tables.py from {script_input}; do not edit.\n\n"


def runs_paragraph(runs):
    sentences = [f"Run *{label}* is {description}." for label, description in runs]
    return " ".join(sentences) + "\n\n"


def signoff_files(follower, core, commit):
    """(rows, stretch rows) as RST text, from the follower's and the core's sign-off runs."""
    runs = [("follower", follower), ("core", core)]
    lines, descriptions = [], []
    for label, (config, run) in runs:
        lines += signoff_lines(config, run, label)
        descriptions.append((label, describe_run(config, run, commit)))
    head = generated(" and ".join(str(run) for _, (_, run) in runs)) + runs_paragraph(descriptions)
    binding = [line for line in lines if not line["stretch"]]
    stretch = [line for line in lines if line["stretch"]]
    if not binding:
        raise DatasheetError("the runs hold no binding row")
    return head + signoff_table(binding), head + signoff_table(stretch)


def runs_file(runs, commit):
    """RST substitutions that name each run, for the datasheet's prose: |follower run| and so on."""
    lines = [f".. |{label} run| replace:: {describe_run(config, run, commit, *corners)}\n"
             for label, config, run, *corners in runs]
    return generated(", ".join(str(run) for _, _, run, *_ in runs)) + "".join(lines)


def supply_file(runs, commit):
    """Supply current at every corner of the given runs, with the specification's limit where it holds."""
    cells, descriptions, inputs = [], [], []
    for label, config, run, names in runs:
        rows, corners = read_config(config)
        row = next((row for row in rows if row["name"] == "supply_current"), None)
        if row is None:
            raise DatasheetError(f"{config} has no row supply_current")
        known = {corner["name"]: corner for corner in corners}
        core = core_netlist(run)
        measured = {corner_of(line["where"]): line for line in read_values(run) if line["row"] == "supply_current"}
        for name in names:
            if name not in known:
                raise DatasheetError(f"the corner {name} is not in {config}")
            if name not in measured:
                raise DatasheetError(f"{run}: values.csv holds no supply current at {name}")
            corner, line = known[name], measured[name]
            judged = name in row.get("corners", known)
            cells.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                          shown(line["value"], line["unit"]), limit_text(row) if judged else "none",
                          source(row["figure"], line["netlist"], core), label])
        descriptions.append((label, describe_run(config, run, commit, names)))
        inputs.append(run)
    header = ["Corner", "Process", "VDD", "Temperature", "Supply current", "Limit", "Source", "Run"]
    return generated(" and ".join(map(str, inputs))) + runs_paragraph(descriptions) + list_table(header, cells)


def input_current_file(config, run, commit):
    """Input current at every 0.1 V of the range and at its top, at each corner of the run, at 85 C."""
    _, corners = read_config(config)
    known = {corner["name"]: corner for corner in corners}
    measured = [line for line in read_values(run) if line["row"] == "input_current"]
    if not measured:
        raise DatasheetError(f"{run}: values.csv holds no input current")
    if any(line["unit"] != "nA" for line in measured):
        raise DatasheetError(f"{run}: values.csv gives the input current in another unit than nA")
    columns, largest = [], 0.0
    for line in measured:
        name = corner_of(line["where"])
        if name not in known:
            raise DatasheetError(f"{run}: the corner of {line['where']!r} is not in {config}")
        table = read_table(Path(run) / "spec" / "input_current" / folder_of(line["where"]), "input_current.txt", 4)
        inputs, currents = table[:, 0], table[:, 1]
        top = known[name]["vdd"] - 0.15
        if abs(inputs[0] - 0.1) > 1e-6 or abs(inputs[-1] - top) > 1e-4:
            raise DatasheetError(f"{run}: the input current at {line['where']} runs from {inputs[0]:g} to {inputs[-1]:g} V, "
                                 f"not 0.1 V to {top:g} V")
        column = {}
        for level in [round(0.1 * k, 1) for k in range(1, 20) if 0.1 * k < top - 1e-6]:
            found = abs(inputs - level) < 1e-6
            if found.sum() != 1:
                raise DatasheetError(f"{run}: the input current at {line['where']} has no single point at {level} V")
            column[level] = currents[found][0]
        column["top"] = currents[-1]
        columns.append((line["where"], column))
        largest = max(largest, line["value"])
    levels = sorted({level for _, column in columns for level in column if level != "top"}) + ["top"]
    cells = []
    for level in levels:
        label = "VDD - 0.15 V" if level == "top" else f"{level:.1f} V"
        currents = [column.get(level) for _, column in columns]
        present = [abs(current) for current in currents if current is not None]
        cells.append([label] + ["" if current is None else plain(1e9 * current) for current in currents]
                     + [plain(1e9 * max(present))])
    header = ["Input"] + [corner_of(where) for where, _ in columns] + ["Largest error per kohm (uV)"]
    text = generated(run) + runs_paragraph([("follower", describe_run(config, run, commit))])
    text += (f"Currents in nA, positive out of the pin, with every corner simulated at 85 C. The largest is "
             f"{largest / 1000:.2f} uA.\n\n")
    return text + list_table(header, cells)


def millivolts(volts):
    """Volts in mV to 0.1 mV, without a sign on zero."""
    text = f"{1000 * volts:.1f}"
    return "0.0" if text == "-0.0" else text


def last_output(folder, name):
    """The output at the end of a wrdata run of s, f1, f2, in and out, in volts."""
    return read_table(folder, name, 10)[-1, 9]


def pin_state_file(runs, commit):
    """Power-down and both illegal pin states at every corner of the runs: output, supply current, forward bias."""
    powered_down, illegal, descriptions, inputs = [], [], [], []
    for label, config, run, names in runs:
        spec = Path(run) / "spec"
        for name in names:
            sleep, states = spec / "sleep" / name, spec / "illegal" / name
            for folder in (sleep, states):
                if not folder.is_dir():
                    raise DatasheetError(f"{folder} is missing")
            values = read_results(sleep)
            powered_down.append([name, f"{1000 * last_output(sleep, 'sleep.txt'):.3f}",
                                 plain(-1e9 * single(values, "supply")),
                                 millivolts(forward_bias(sleep, 'sleep.txt')), label])
            values = read_results(states)
            cells = [name]
            for key in ("both_low", "both_high"):
                cells += [plain(-1e9 * single(values, key)), millivolts(forward_bias(states, key + ".txt")),
                          millivolts(last_output(states, key + ".txt"))]
            illegal.append(cells + [label])
        descriptions.append((label, describe_run(config, run, commit, names)))
        inputs.append(run)
    text = generated(" and ".join(map(str, inputs))) + runs_paragraph(descriptions)
    text += "Powered down (en = 0, pd = 1), 0.6 V input:\n\n"
    text += list_table(["Corner", "Output (mV)", "Supply current (nA)", "Forward bias of the pair (mV)", "Run"], powered_down)
    text += "\nBoth pins low (en = pd = 0) and both pins high (en = pd = 1), 0.6 V input:\n\n"
    header = ["Corner", "Both low, supply (nA)", "Both low, forward bias (mV)", "Both low, output (mV)",
              "Both high, supply (nA)", "Both high, forward bias (mV)", "Both high, output (mV)", "Run"]
    return text + list_table(header, illegal)


# Command line

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 doc/tables.py")
    parser.add_argument("--commit", required=True, help="the commit that the runs were made on")
    parser.add_argument("--output", required=True, help="folder of the generated tables")
    parser.add_argument("--follower", nargs=2, required=True, metavar=("CONFIG", "RUN"), help="signoff run of the follower")
    parser.add_argument("--core", nargs=2, required=True, metavar=("CONFIG", "RUN"), help="signoff run of the input core")
    parser.add_argument("--supply", nargs=3, required=True, metavar=("CONFIG", "RUN", "CORNERS"),
                        help="signoff sim of the supply bench at the corners, comma-separated")
    parser.add_argument("--crossings", nargs=3, required=True, metavar=("CONFIG", "RUN", "CORNERS"),
                        help="signoff sim of the supply, sleep and illegal benches at the crossings")
    arguments = parser.parse_args(argv)
    follower = arguments.follower
    supply = (*arguments.supply[:2], arguments.supply[2].split(","))
    crossings = (*arguments.crossings[:2], arguments.crossings[2].split(","))
    try:
        corners = [corner["name"] for corner in read_config(follower[0])[1]]
        rows, stretch = signoff_files(follower, arguments.core, arguments.commit)
        texts = {
            "runs.rst": runs_file([("follower", *follower), ("core", *arguments.core), ("supply", *supply),
                                   ("crossings", *crossings)], arguments.commit),
            "signoff_rows.rst": rows,
            "stretch_rows.rst": stretch,
            "supply.rst": supply_file([("corners", *supply), ("crossings", *crossings)], arguments.commit),
            "input_current.rst": input_current_file(*follower, arguments.commit),
            "pin_states.rst": pin_state_file([("follower", *follower, corners), ("crossings", *crossings)],
                                             arguments.commit),
        }
    except (DatasheetError, BenchError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (output / name).write_text(text)
        print(f"tables: wrote {output / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
