#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---|---|---|---|---|---|---|---|"
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
NETLISTS = ("schematic", "configured", "layout")

# WHAT EACH BENCH SIMULATES
# The spec tables only say whether every cell of a bench was drawn, and here only the TDC core
# is, so the netlist column alone cannot tell an extracted core from a schematic.
BASIS = {
    "dco": "schematic",
    "div": "schematic",
    "hop": "schematic",
    "rat": "schematic",
    "dcc": "schematic",
    "tdc": "extracted core, schematic samplers",
    "core": "extracted layout",
    "model": "model, blocks measured on transistors",
    "compare": "model against transistors, extracted core",
    "loop": "transistors, extracted core, behavioural oscillator and dividers",
    "inlock": "transistors, extracted core",
    "logic": "RTL in Icarus around the model",
    "flow": "OpenROAD flow",
}


class ResultsError(Exception):
    pass


# CONFIGURATIONS

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"cannot read {path}: {error}")


def read_config(root, path, seen=()):
    """Corners and [[spec]] rows in sign-off's order: limits files first, other includes, then the file's own."""
    if path.resolve() in seen:
        raise ResultsError(f"{path} includes itself")
    config = read_toml(path)
    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [read_config(root, root / name, (*seen, path.resolve())) for name in included]
    parts.sort(key=lambda part: not part[2])
    corners, rows = {}, []
    for part_corners, part_rows, _ in parts:
        corners.update(part_corners)
        rows += part_rows
    for entry in config.get("corner", []):
        if "name" not in entry:
            raise ResultsError(f"{path}: a [[corner]] without a name")
        corners.setdefault(entry["name"], entry)
    rows += config.get("spec", [])
    return corners, rows, path.name.endswith(".limits.toml")


def load_rows(root, path):
    corners, entries, _ = read_config(root, path)
    if not corners:
        raise ResultsError(f"{path} names no corner")
    typical = [name for name, entry in corners.items() if entry.get("process") == "tt"][:1] or [next(iter(corners))]
    rows = []
    for entry in entries:
        name = entry.get("name", "")
        if not name or name in [row["name"] for row in rows]:
            raise ResultsError(f"{path}: a [[spec]] row without a name of its own ({name!r})")
        unknown = [corner for corner in entry.get("corners", []) if corner not in corners]
        if unknown:
            raise ResultsError(f"{path}: row {name} names unknown corners {unknown}")
        wanted = entry.get("corners") or (typical if entry.get("samples") else list(corners))
        rows.append({
            "name": name,
            "bench": entry.get("figure", "").rpartition(".")[0],
            "about": entry.get("about", ""),
            "min": entry.get("min"),
            "max": entry.get("max"),
            "unit": entry.get("unit", ""),
            "stretch": bool(entry.get("stretch", False)),
            "corners": wanted,
        })
    return list(corners), rows


# SPEC TABLES

def read_values(path, corners, rows):
    known = {row["name"]: row for row in rows}
    values = {name: [] for name in known}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, csv.Error) as error:
        raise ResultsError(f"cannot read {path}: {error}")
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultsError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise ResultsError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {fields}")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise ResultsError(f"{path}:{number}: row {name!r} is in no [[spec]] of its configuration")
        corner = where.split(" ")[0]
        if corner not in corners:
            raise ResultsError(f"{path}:{number}: {where!r} is at no corner of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path}:{number}: {text!r} is not a number")
        if not math.isfinite(value):
            raise ResultsError(f"{path}:{number}: {text!r} is not finite")
        if unit != known[name]["unit"]:
            raise ResultsError(f"{path}:{number}: unit {unit!r} where row {name} has {known[name]['unit']!r}")
        if netlist not in NETLISTS:
            raise ResultsError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values[name].append((corner, value, netlist))
    return values


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_statuses(path, rows):
    """Each row's status as sign-off printed it. Rows are matched by position and checked by their text."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}")
    if lines[:2] != [TABLE_HEADER, TABLE_RULE]:
        raise ResultsError(f"{path}: not a spec table, its first lines must be {TABLE_HEADER} and its rule")
    body = lines[2:]
    if len(body) != len(rows):
        raise ResultsError(f"{path}: {len(body)} rows where the configuration has {len(rows)}")
    statuses = {}
    for number, (line, row) in enumerate(zip(body, rows), 3):
        cells = split_cells(line)
        if cells is None or len(cells) != 8:
            raise ResultsError(f"{path}:{number}: expected 8 cells in {line!r}")
        if cells[0] != (row["about"] or row["name"]):
            raise ResultsError(f"{path}:{number}: {cells[0]!r} is not row {row['name']}")
        match = STATUS.fullmatch(cells[7])
        if not match:
            raise ResultsError(f"{path}:{number}: unknown status {cells[7]!r}")
        if bool(match[3]) != row["stretch"]:
            raise ResultsError(f"{path}:{number}: status {cells[7]!r} disagrees with the stretch setting of {row['name']}")
        statuses[row["name"]] = cells[7]
    return statuses


def read_pending(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}")
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()
        if len(reason.split()) < 3 or len(key.split(":")) > 3:
            raise ResultsError(f"{path}:{number}: expected a key and a reason of three words or more, got {line!r}")
        entries.append((key, reason))
    return entries


def read_remarks(path, rows_by_config):
    """Remarks that the status of a row carries after sign-off's own words, one line each: CONFIG:ROW text."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}")
    remarks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, remark = line.strip().partition(" ")
        config, _, row = key.partition(":")
        if not row or len(remark.split()) < 3:
            raise ResultsError(f"{path}:{number}: expected CONFIG:ROW and a remark of three words or more, got {line!r}")
        if row not in rows_by_config.get(config, ()):
            raise ResultsError(f"{path}:{number}: no row {row!r} in configuration {config!r}")
        if (config, row) in remarks:
            raise ResultsError(f"{path}:{number}: a second remark for {key}")
        remarks[(config, row)] = remark.strip().replace("|", "/")
    return remarks


def is_pending(entries, config, row):
    for key, _ in entries:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) and fnmatch.fnmatchcase(row, parts[2]):
            return True
    return False


# FIGURES

def margin(value, low, high):
    return min([sign * (value - bar) for sign, bar in ((1, low), (-1, high)) if bar is not None], default=0)


def worst(values, low, high):
    """The value nearest to failing its limits, or beyond them the farthest; the first on a tie."""
    if not values:
        raise ResultsError("no value to choose from")
    return min(values, key=lambda value: margin(value, low, high))


def number(value):
    return f"{value:.4g}"


def limit(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return f"= {number(low)}" if low == high else f"{number(low)} to {number(high)}"
    if high is not None:
        return f"≤ {number(high)}"
    if low is not None:
        return f"≥ {number(low)}"
    return "none"


def basis(row, found):
    if row["bench"] not in BASIS:
        raise ResultsError(f"row {row['name']}: bench {row['bench']!r} has no entry in BASIS, so its figures cannot be placed")
    if any(netlist == "layout" for _, _, netlist in found):
        return "extracted layout"
    return BASIS[row["bench"]]


def results_table(config, corners, rows, values, statuses, pending, remarks):
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | From | Status |",
             "|---" * (len(corners) + 5) + "|"]
    for row in rows:
        found = values[row["name"]]
        status = statuses[row["name"]]
        if (status == "not measured" or status.startswith("not measured ")) != (not found):
            raise ResultsError(f"row {row['name']}: status {status!r} with {len(found)} values")
        cells = []
        for corner in corners:
            here = [value for place, value, _ in found if place == corner]
            if corner not in row["corners"]:
                if here:
                    raise ResultsError(f"row {row['name']} has values at {corner}, which it does not name")
                cells.append("–")
            elif not found:
                cells.append("")
            elif not here:
                raise ResultsError(f"row {row['name']} has no value at {corner}")
            else:
                cells.append(number(worst(here, row["min"], row["max"])))
        source = basis(row, found) if found else ""
        if is_pending(pending, config, row["name"]):
            status += ", pending"
        if (config, row["name"]) in remarks:
            status += "; " + remarks[(config, row["name"])]
        lines.append("| " + " | ".join([row["name"], limit(row), row["unit"], *cells, source, status]) + " |")
    return lines


def section(root, build, configs, pending_path, commit, command):
    pending = read_pending(pending_path)
    lines = [BEGIN, "",
             f"This section is generated by doc/datasheet_results.py from the spec tables of `{command}` "
             f"on commit {commit}. Each corner shows the worst value over its temperature ends, resistor "
             "spreads and mismatch samples, and the status is copied from sign-off's own table, followed by "
             "any remark of doc/results_remarks.txt. A dash marks a corner that the row does not name.", ""]
    loaded = {path.stem: load_rows(root, path) for path in configs}
    remarks = read_remarks(root / "doc" / "results_remarks.txt",
                           {name: [row["name"] for row in rows] for name, (_, rows) in loaded.items()})
    for name, (corners, rows) in loaded.items():
        folder = build / name / "spec"
        values = read_values(folder / "values.csv", corners, rows)
        statuses = read_statuses(folder / "table.md", rows)
        lines += [f"### {name}", ""]
        lines += results_table(name, corners, rows, values, statuses, pending, remarks) + [""]
    lines += ["### Pending", "", "| Item | Reason and best figure |", "|---|---|"]
    lines += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in pending]
    return lines + ["", END]


def replace_section(path, lines):
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}")
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError(f"{path} must hold {BEGIN} once, followed by {END} once")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    path.write_text(head + "\n".join(lines) + tail)


def main(argv):
    parser = argparse.ArgumentParser(description="results section of the datasheet from a whole sign-off run")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--command", required=True, help="command of the run, as it was given")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root")
    parser.add_argument("--build", type=Path, help="the run's build/signoff folder")
    parser.add_argument("--config", type=Path, action="append", help="configurations, default every signoff/*.toml")
    parser.add_argument("--datasheet", type=Path, help="default doc/datasheet.md")
    args = parser.parse_args(argv[1:])
    root = args.root
    build = args.build or root / "build" / "signoff"
    configs = args.config or sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not configs:
        print("datasheet_results: no configuration found", file=sys.stderr)
        return 1
    if re.search(r"--only|--early|\bsim\b", args.command):
        print(f"datasheet_results: {args.command!r} is not a whole sign-off run", file=sys.stderr)
        return 1
    try:
        lines = section(root, build, configs, root / "signoff" / "pending", args.commit, args.command)
        replace_section(args.datasheet or root / "doc" / "datasheet.md", lines)
    except ResultsError as error:
        print(f"datasheet_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
