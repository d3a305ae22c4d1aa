import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from records import RecordError, core_netlist

BEGIN = "<!-- signoff table begin -->"
END = "<!-- signoff table end -->"
MODEL_BENCHES = {"model"}
LOGIC_BENCHES = {"ctrl", "flow"}
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")


class TableError(ValueError):
    pass


# CONFIGURATION

def read_config(path):
    """Corners and rows of a configuration with its included files, in the order signoff lists them."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    corners, rows = [], []
    for included in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        more_corners, more_rows = read_config(included)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += config.get("spec", [])
    return corners, rows


def source(figure, netlists):
    bench = figure.split(".")[0]
    if bench in MODEL_BENCHES:
        return "Verilog-A model"
    if bench in LOGIC_BENCHES:
        return "logic"
    try:
        return {"extracted": "extracted core", "schematic": "schematic"}[core_netlist(netlists)]
    except RecordError as error:
        raise TableError(str(error)) from None


# SIGNOFF OUTPUT

def read_table(path):
    """Rows of spec/table.md as dictionaries of its columns."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|") or not set(lines[1]) <= set("|-: "):
        raise TableError(f"{path}: not a Markdown table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header or "Limit" not in header:
        raise TableError(f"{path}: no Row, Limit or Status column")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}:{number}: {len(cells)} cells where the header has {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    """Values of spec/values.csv by row and then by corner, each a list over samples."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for number, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value '{entry['value']}' is not a number") from None
            match = SAMPLE.match(entry["where"] or "")
            corner = match["corner"] if match else entry["where"]
            if not corner:
                raise TableError(f"{path}:{number}: no corner")
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    return values


# TABLE

def number(value):
    return f"{value:.4g}"


def cell(samples):
    if not samples:
        return ""
    if len(samples) == 1:
        return number(samples[0])
    if min(samples) == max(samples):
        return f"{number(samples[0])} ({len(samples)} samples)"
    return f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)"


def status(text):
    text = re.sub(r" on the (schematic|extracted layout|layout)", "", text)
    return text


def verdict_of(report):
    return json.loads(report.read_text()).get("verdict") if report.is_file() else None


def goals(report):
    if not report.is_file():
        return []
    checks = json.loads(report.read_text()).get("checks", {})
    return [(item["name"], item["text"], item["status"]) for item in checks.get("goals", {}).get("items", [])]


def build(spec_dir, config_path, run):
    spec_dir = Path(spec_dir)
    corners, rows = read_config(config_path)
    table = read_table(spec_dir / "table.md")
    values = read_values(spec_dir / "values.csv")
    if len(table) != len(rows):
        raise TableError(f"{spec_dir / 'table.md'} has {len(table)} rows and {config_path} {len(rows)}: not the same configuration")
    for entry, row in zip(table, rows):
        if entry["Row"] not in (row.get("about"), row["name"]):
            raise TableError(f"row '{entry['Row']}' of the table is not {row['name']} of {config_path}")
    unknown = set(values) - {row["name"] for row in rows}
    if unknown:
        raise TableError(f"values of rows that {config_path} does not have: {', '.join(sorted(unknown))}")

    netlists = spec_dir.parent / "netlists"
    verdict = verdict_of(spec_dir.parent / "report.json")
    lines = [f"Generated by `scripts/datasheet_table.py` from {run}" + (f", whose verdict was SIGNOFF {verdict}." if verdict else "."), ""]
    lines.append("| Row | Limit | Unit | " + " | ".join(corners) + " | Status | Bench, netlist |")
    lines.append("|---|---|---|" + "---|" * len(corners) + "---|---|")
    for entry, row in zip(table, rows):
        bench = row["figure"].split(".")[0]
        by_corner = values.get(row["name"], {})
        cells = [cell(by_corner.get(corner, [])) for corner in corners]
        lines.append(f"| {row['name']} | {entry['Limit']} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {status(entry['Status'])} | {bench}, {source(row['figure'], netlists)} |")
    for name, text, verdict in goals(spec_dir.parent / "report.json"):
        lines.append(f"| {name} (goal) | {text.split('(', 1)[-1].rstrip(')')} | | {text.split(' ', 1)[0]} |"
                     + " |" * (len(corners) - 1) + f" {verdict} | chip, across corners |")
    return "\n".join(lines)


def replace_block(text, block):
    begin, end = text.find(BEGIN), text.find(END)
    if begin < 0 or end < 0 or end < begin or text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError(f"the datasheet needs exactly one '{BEGIN}' followed by one '{END}'")
    return text[:begin + len(BEGIN)] + "\n" + block + "\n" + text[end:]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a signoff run's table of every row at each corner into the datasheet")
    parser.add_argument("spec", help="spec folder of a signoff run, e.g. build/signoff/downmixer/spec")
    parser.add_argument("--run", required=True, help="words naming the run, printed above the table")
    parser.add_argument("--config", default="signoff/downmixer.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    options = parser.parse_args(arguments)

    try:
        block = build(options.spec, options.config, options.run)
        path = Path(options.datasheet)
        if not path.is_file():
            raise TableError(f"{path}: no such datasheet")
        text = replace_block(path.read_text(), block)
    except (TableError, KeyError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
