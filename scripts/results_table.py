#!/usr/bin/env python3
"""Write the results table of the README from two sign-off runs.

The table sets each row of the specification and of the project beside its
limit, at tt and at its worst corner, on the schematic op-amp and on the
extracted one, with the change between them (extracted minus schematic).

Inputs are the values.csv files that signoff writes under spec/ of a run
folder (columns row, where, value, unit, netlist) and the TOML files that hold
the [[spec]] rows. The worst value of a row is the one with the least margin
to its limits; a row with no limit shows its least and greatest values.
Mismatch samples are drawn apart in the two netlists, so where a worst value
is a sample the change is given as the change of its margin to the limits.

    results_table.py --spec signoff/wetbridge.limits.toml signoff/wetbridge.toml \\
        --schematic build/signoff/schematic/spec/values.csv \\
        --extracted build/signoff/wetbridge/spec/values.csv \\
        [--readme README.md]

--spec, --schematic and --extracted each take several files, so that the
rows of the drawn blocks' own configurations join those of the channel; a row
found in two values files is an error.

With --readme the table replaces the lines between the two marker lines
BEGIN and END below in that file; otherwise it goes to standard output.
"""

import argparse
import csv
import math
import sys
import tomllib

BEGIN = "<!-- results table: begin, written by scripts/results_table.py -->"
END = "<!-- results table: end -->"
DEFAULT_CORNERS = ("tt", "ss", "ff")


class TableError(Exception):
    """An input that cannot be read."""


def read_rows(paths):
    """Return the [[spec]] rows of the given TOML files, in file order."""
    rows = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise TableError(f"{path}: {err}") from err
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise TableError(f"{path}: a [[spec]] row lacks name or figure")
            rows.append(spec)
    if not rows:
        raise TableError("no [[spec]] row in " + ", ".join(paths))
    return rows


def read_values(path):
    """Return {row: [(where, value)]} from a values.csv of signoff."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: header must hold row, where and value")
            for number, record in enumerate(reader, start=2):
                text = (record.get("value") or "").strip()
                if text == "":
                    continue  # a row that was not measured in this run
                try:
                    value = float(text)
                except ValueError as err:
                    raise TableError(f"{path}:{number}: value {text!r} is not a number") from err
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: value {text!r} is not finite")
                where = (record.get("where") or "").strip()
                if not where:
                    raise TableError(f"{path}:{number}: no corner given")
                values.setdefault(record["row"], []).append((where, value))
    except OSError as err:
        raise TableError(f"{path}: {err}") from err
    return values


def read_all_values(paths):
    """read_values over several files, with every row in one of them alone."""
    merged, found_in = {}, {}
    for path in paths:
        for row, points in read_values(path).items():
            if row in found_in:
                raise TableError(f"row {row} stands in both {found_in[row]} and {path}")
            found_in[row] = path
            merged[row] = points
    return merged


def margin(spec, value):
    """Distance of value inside the limits of spec (negative when outside)."""
    lower = spec.get("min")
    upper = spec.get("max")
    gaps = []
    if lower is not None:
        gaps.append(value - lower)
    if upper is not None:
        gaps.append(upper - value)
    return min(gaps) if gaps else None


def worst(spec, points):
    """The (where, value) of points with the least margin, or None."""
    if not points or (spec.get("min") is None and spec.get("max") is None):
        return None
    return min(points, key=lambda point: margin(spec, point[1]))


def corner_of(where):
    return where.split()[0]


def in_corners(spec, points):
    corners = spec.get("corners") or DEFAULT_CORNERS
    return [point for point in points if corner_of(point[0]) in corners]


def limit_text(spec):
    unit = spec.get("unit") or ""
    lower, upper = spec.get("min"), spec.get("max")
    space = f" {unit}" if unit else ""
    if lower is not None and upper is not None:
        return f"{lower:g} to {upper:g}{space}"
    if lower is not None:
        return f"{lower:g}{space} or more"
    if upper is not None:
        return f"{upper:g}{space} or less"
    return "reported"


def number(value):
    return f"{value:.4g}"


def cell(spec, points):
    """Text of the worst point, or the range for a row with no limit."""
    if not points:
        return "-"
    pick = worst(spec, points)
    if pick is None:
        low = min(value for _, value in points)
        high = max(value for _, value in points)
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    return f"{number(pick[1])} ({pick[0]})"


def change(spec, before, after):
    if not before or not after:
        return "-"
    first, second = worst(spec, before), worst(spec, after)
    if first is None or second is None:
        return "-"
    if "sample" in first[0] or "sample" in second[0]:
        # mismatch draws differ between the two netlists, so the worst
        # samples are compared by their margin to the limits
        return f"margin {margin(spec, second[1]) - margin(spec, first[1]):+.3g}"
    return f"{second[1] - first[1]:+.3g}"


def view_of(spec, views):
    """What the extracted run's figure of a row comes from, by its bench."""
    return views.get(spec["figure"].split(".", 1)[0], "extracted")


def parse_views(items):
    views = {}
    for item in items or []:
        bench, sep, text = item.partition("=")
        if not sep or not bench or not text:
            raise TableError(f"a view is BENCH=TEXT, not {item!r}")
        views[bench] = text
    return views


def table(rows, schematic, extracted, views=None):
    views = views or {}
    lines = [
        "| Row | Figure | Limit | View | tt, schematic | tt, extracted | change | worst, schematic | worst, extracted | change |",
        "|-----|--------|-------|------|---------------|---------------|--------|------------------|------------------|--------|",
    ]
    for spec in rows:
        name = spec["name"]
        sch = in_corners(spec, schematic.get(name, []))
        ext = in_corners(spec, extracted.get(name, []))
        if not sch and not ext:
            lines.append(f"| {name} | {spec['figure']} | {limit_text(spec)} | - | not built | not built | - | - | - | - |")
            continue
        sch_tt = [point for point in sch if corner_of(point[0]) == "tt"]
        ext_tt = [point for point in ext if corner_of(point[0]) == "tt"]
        lines.append(
            f"| {name} | {spec['figure']} | {limit_text(spec)} | {view_of(spec, views)} "
            f"| {cell(spec, sch_tt)} | {cell(spec, ext_tt)} | {change(spec, sch_tt, ext_tt)} "
            f"| {cell(spec, sch)} | {cell(spec, ext)} | {change(spec, sch, ext)} |"
        )
    return "\n".join(lines) + "\n"


def replace_between_markers(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError("the README must hold each marker line exactly once")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + block + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", nargs="+", required=True, help="TOML files with [[spec]] rows")
    parser.add_argument("--schematic", nargs="+", required=True, help="values.csv of the schematic runs")
    parser.add_argument("--extracted", nargs="+", required=True, help="values.csv of the extracted runs")
    parser.add_argument("--readme", help="file whose marked table is replaced")
    parser.add_argument("--view", action="append", metavar="BENCH=TEXT",
                        help="view of a bench's figures where it is not the extracted op-amp")
    args = parser.parse_args(argv)
    try:
        block = table(read_rows(args.spec), read_all_values(args.schematic), read_all_values(args.extracted),
                      parse_views(args.view))
        if args.readme:
            with open(args.readme) as handle:
                text = replace_between_markers(handle.read(), block)
            with open(args.readme, "w") as handle:
                handle.write(text)
        else:
            sys.stdout.write(block)
    except (TableError, OSError) as err:
        print(f"results_table: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
