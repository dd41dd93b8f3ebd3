"""Writes the datasheet's results table, in reStructuredText, from a values.csv that `signoff run`
left in build/signoff/bagsel/spec and from the limits that judged it."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bagsel.limits.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}


class TableError(RuntimeError):
    """A missing or garbled input, or a figure that fits no row."""


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no limits file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is not TOML: {error}") from None
    corners = [corner.get("name") for corner in table.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise TableError(f"{path} names no corners")
    rows = {}
    for entry in table.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str) or name in rows:
            raise TableError(f"{path} holds a row without a name of its own: {entry!r}")
        if "min" not in entry and "max" not in entry:
            raise TableError(f"row {name} of {path} has neither min nor max")
        wrong = [corner for corner in entry.get("corners", corners) if corner not in corners]
        if wrong:
            raise TableError(f"row {name} of {path} names unknown corners {', '.join(wrong)}")
        rows[name] = entry
    if not rows:
        raise TableError(f"{path} holds no [[spec]] rows")
    return corners, rows


def read_values(path, corners, rows):
    """{row: {corner: [(value, netlist)]}} from signoff's values.csv, every line checked against the
    limits."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not begin with the line {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(line) != len(HEADER):
            raise TableError(f"{where}: {len(line)} fields, expected {len(HEADER)}: {line!r}")
        name, point, text, unit, netlist = line
        if name not in rows:
            raise TableError(f"{where}: row {name!r} is not in the limits")
        row = rows[name]
        corner = corner_of(point, row, corners, where)
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{where}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where}: value {text!r} is not finite")
        if unit != row.get("unit", ""):
            raise TableError(f"{where}: unit {unit!r} where the limits give {row.get('unit', '')!r}")
        if netlist not in NETLISTS and netlist != "configured":
            raise TableError(f"{where}: unknown netlist {netlist!r}")
        values.setdefault(name, {}).setdefault(corner, []).append((value, netlist))
    if not values:
        raise TableError(f"{path} holds no figures")
    return values


def corner_of(point, row, corners, where):
    """The corner of a 'where' field, which is the corner's name followed by the row's own
    name=value settings when the row has them."""
    words = point.split()
    if not words or words[0] not in corners:
        raise TableError(f"{where}: unknown corner {point!r}")
    if words[0] not in row.get("corners", corners):
        raise TableError(f"{where}: row {row['name']} is not judged at {words[0]}")
    settings = {}
    for word in words[1:]:
        key, equals, setting = word.partition("=")
        if not equals:
            raise TableError(f"{where}: unparsed setting {word!r} in {point!r}")
        try:
            settings[key] = float(setting)
        except ValueError:
            raise TableError(f"{where}: unparsed setting {word!r} in {point!r}") from None
    wanted = {key: float(setting) for key, setting in row.get("at", {}).items()}
    if settings != wanted:
        raise TableError(f"{where}: settings {point!r} are not those of row {row['name']}")
    return words[0]


def margin(row, value):
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    return min(found)


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "min" in row:
        text = f"at least {number(row['min'])}"
    else:
        text = f"at most {number(row['max'])}"
    return text + " (stretch)" * bool(row.get("stretch"))


def number(value):
    return f"{value:g}"


def source(row, netlists):
    """Model, schematic or routed layout, from the row's words and the netlist column of its
    figures."""
    about = row.get("about", "")
    if "configured" in netlists:
        if netlists != {"configured"}:
            raise TableError(f"row {row['name']} mixes netlists {', '.join(sorted(netlists))}")
        # in kind models only the flow's command names its own netlist, the routed design
        return "routed layout"
    if "Icarus" in about or "logic's" in about:
        return "RTL on the model"
    if "model" in about and "transistors" in about:
        return "model and schematic"
    if about.startswith("model ") or about.endswith(", model") or ", model," in about:
        return "model"
    if len(netlists) > 1:
        raise TableError(f"row {row['name']} mixes netlists {', '.join(sorted(netlists))}")
    if netlists:
        return NETLISTS[next(iter(netlists))]
    if "transistors" in about:
        return "schematic"
    raise TableError(f"row {row['name']} says neither what it simulates nor on which netlist")


def cell(row, found):
    if found is None:
        return "no figure"
    value = min((value for value, _ in found), key=lambda value: margin(row, value))
    return number(value) + " (missed)" * (margin(row, value) < 0)


def table(values_path, label, limits_path=LIMITS):
    corners, rows = read_limits(limits_path)
    values = read_values(values_path, corners, rows)
    lines = [f".. Generated by doc/results_table.py from {shown(values_path)} ({label})",
             f"   and {shown(limits_path)}. Rerun the generator rather than edit this file.",
             "",
             f".. list-table:: Sign-off rows, {label}",
             "   :header-rows: 1",
             "",
             "   * - Row",
             "     - Description",
             "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Unit", "     - Source"]
    for name, row in rows.items():
        judged = row.get("corners", corners)
        found = values.get(name, {})
        netlists = {netlist for points in found.values() for _, netlist in points}
        lines += [f"   * - ``{name}``", f"     - {row.get('about', '')}", f"     - {limit_text(row)}"]
        lines += [f"     - {cell(row, found.get(corner)) if corner in judged else ''}".rstrip()
                  for corner in corners]
        lines += [f"     - {row.get('unit', '')}".rstrip(), f"     - {source(row, netlists)}"]
    return "\n".join(lines) + "\n"


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's results table from signoff's values.csv")
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("label", help="the run, for example 'CI on commit e943bb7'")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--output", "-o", help="the rst file to write (default: standard output)")
    arguments = parser.parse_args(argv)
    if not arguments.label.strip():
        parser.error("the run label is empty")
    try:
        text = table(arguments.values, arguments.label.strip(), arguments.limits)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    if arguments.output:
        Path(arguments.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
