#!/usr/bin/env python3
"""Wire-load table of the datasheet"""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

BEGIN = "<!-- wire-load table: written by tools/wires_table.py from two sign-off runs; do not edit by hand -->"
END = "<!-- end of wire-load table -->"
HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def limits(*paths):
    """Every [[spec]] row of the configuration files, by name."""
    rows = {}
    for path in paths:
        try:
            data = tomllib.loads(pathlib.Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
        for spec in data.get("spec", []):
            if "name" not in spec:
                raise TableError(f"{path}: a [[spec]] row has no name")
            rows[spec["name"]] = spec
    return rows


def values(path):
    """Figures of one run's values.csv, by row and corner."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    reader = csv.reader(text.splitlines())
    if next(reader, None) != HEADER:
        raise TableError(f"{path}: the first line is not {','.join(HEADER)}")
    figures = {}
    for number, line in enumerate(reader, start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        row, where, value = line[0], line[1], line[2]
        try:
            figure = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise TableError(f"{path}:{number}: {value!r} is not finite")
        if (row, where) in figures:
            raise TableError(f"{path}:{number}: {row} at {where} is given twice")
        figures[(row, where)] = figure
    if not figures:
        raise TableError(f"{path}: no figures")
    return figures


def logged(folder, specs, figures):
    """Figures that values.csv leaves out, read from each bench's own log in a run's spec folder.

    The sign-off drops a row from values.csv when any of its corners gave no figure, so the corners
    that did are read from the last 'name = number' line of spec/BENCH/CORNER/command.log. A corner
    whose log exists but holds no such line is kept as failed (NaN)."""
    found = dict(figures)
    for name, spec in specs.items():
        bench, _, figure = spec.get("figure", "").partition(".")
        if not figure or any(row == name for row, _ in figures):
            continue
        for log in sorted(pathlib.Path(folder).glob(f"{bench}/*/command.log")):
            if "corners" in spec and log.parent.name not in spec["corners"]:
                continue
            lines = [line.split("=", 1)[1].strip() for line in log.read_text().splitlines()
                     if line.split("=", 1)[0].strip() == figure and "=" in line]
            try:
                found[(name, log.parent.name)] = float(lines[-1]) if lines else math.nan
            except ValueError:
                raise TableError(f"{log}: {figure} = {lines[-1]!r} is not a number") from None
    return found


def margin(spec, value):
    """Distance to the nearer limit in the row's unit, positive inside the limits; None without a limit."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides) if sides else None


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return ", ".join(parts) if parts else "printed"


def source(spec):
    """Where a row's figure comes from, by its bench."""
    bench = spec.get("figure", "").split(".")[0]
    return {"model": "model", "noise": "estimate", "logic": "logic", "reset": "logic",
            "flow": "flow"}.get(bench, "schematic")


def number(value):
    if value is None:
        return "not run"
    return "failed" if math.isnan(value) else f"{value:.4g}"


def table(specs, nominal, doubled):
    corners = ["tt", "ss_hot", "ff_cold"]
    measured = {row for row, _ in nominal} | {row for row, _ in doubled}
    names = list(specs) + sorted(measured - set(specs))
    lines = ["| Row | Source | Limit | Unit | Corner | Nominal | Margin | Doubled wires | Margin | Change |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        if name not in specs:
            raise TableError(f"row {name} of a run is in neither configuration file")
        spec = specs[name]
        wheres = sorted({where for row, where in list(nominal) + list(doubled) if row == name},
                        key=lambda where: corners.index(where) if where in corners else len(corners))
        if not wheres:
            # A row that neither run measured is listed once, unmeasured
            wheres = [", ".join(spec.get("corners", corners))]
        for where in wheres:
            first, second = nominal.get((name, where)), doubled.get((name, where))
            cells = [name + (" (stretch)" if spec.get("stretch") else ""), source(spec), limit_text(spec),
                     spec.get("unit", ""),
                     where, number(first)]
            usable = [value is not None and not math.isnan(value) for value in (first, second)]
            cells.append(number(margin(spec, first)) if usable[0] and margin(spec, first) is not None else "")
            cells.append(number(second))
            cells.append(number(margin(spec, second)) if usable[1] and margin(spec, second) is not None else "")
            cells.append(f"{second - first:+.3g}" if all(usable) else "")
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def replace(datasheet, lines, caption):
    text = pathlib.Path(datasheet).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{datasheet} must hold the table's two markers once each, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    block = "\n".join([BEGIN, caption, ""] + lines + [END])
    pathlib.Path(datasheet).write_text(head + block + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", required=True, help="values.csv of the run as drawn")
    parser.add_argument("--doubled", required=True, help="values.csv of the run with -D wires=2")
    parser.add_argument("--nominal-run", required=True, help="name of the run as drawn")
    parser.add_argument("--doubled-run", required=True, help="name of the run with doubled wires")
    parser.add_argument("--nominal-logs", help="spec folder of the run as drawn, for rows that values.csv leaves out")
    parser.add_argument("--doubled-logs", help="spec folder of the run with doubled wires, likewise")
    parser.add_argument("--config", nargs="+", default=["signoff/bogle.limits.toml", "signoff/bogle.toml"])
    parser.add_argument("--datasheet", help="document whose marked table is rewritten; else print")
    args = parser.parse_args()
    try:
        print(f"wire-load table: reading {args.nominal} and {args.doubled}", file=sys.stderr)
        specs = limits(*args.config)
        nominal, doubled = values(args.nominal), values(args.doubled)
        if args.nominal_logs:
            nominal = logged(args.nominal_logs, specs, nominal)
        if args.doubled_logs:
            doubled = logged(args.doubled_logs, specs, doubled)
        lines = table(specs, nominal, doubled)
        caption = (f"Nominal figures from {args.nominal_run}, doubled wire loads from {args.doubled_run}. "
                   "A margin is the distance to the nearer limit in the row's unit, negative where it is missed.")
        if args.datasheet:
            replace(args.datasheet, lines, caption)
            print(f"wire-load table: {len(lines) - 2} lines written to {args.datasheet}", file=sys.stderr)
        else:
            print("\n".join([caption, ""] + lines))
    except TableError as error:
        sys.exit(f"wire-load table: {error}")


if __name__ == "__main__":
    main()
