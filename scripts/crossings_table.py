#!/usr/bin/env python3
"""Write doc/crossings.rst from the runs of `make crossings`.

Each table sets a row of the specification or of the project against the
crossings of the ranges, one column a crossing. Where a row has several values
at one crossing (a setting such as temp=85 on top of it), the one with the
least margin to the limits stands. A value outside its limits is marked
"miss".

    crossings_table.py --corners sweeps/corners.toml \\
        --part "channel" signoff/wetbridge.limits.toml,signoff/wetbridge.toml \\
            build/signoff/crossings/spec/values.csv \\
        --part "op-amp" signoff/wb_mdoa.limits.toml \\
            build/signoff/crossings_mdoa/spec/values.csv \\
        --command "make crossings" --output doc/crossings.rst
"""

import argparse
import sys
import tomllib

import results_table as rt


def read_corners(path):
    """Names and settings of the crossings, in file order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise rt.TableError(f"{path}: {err}") from err
    corners = data.get("corner", [])
    if not corners:
        raise rt.TableError(f"{path}: no [[corner]]")
    return corners


def corner_text(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner or "cap" in corner:
        parts.append(f"R {corner.get('res', 'typical')}, C {corner.get('cap', 'typical')}")
    else:
        parts.append("R and C typical")
    return ", ".join(parts)


def value_cell(spec, points):
    """Text of a cell, and whether its value lies outside the limits."""
    if not points:
        return "-", False
    pick = rt.worst(spec, points)
    if pick is None:
        low = min(value for _, value in points)
        high = max(value for _, value in points)
        return (rt.number(low) if low == high else f"{rt.number(low)} to {rt.number(high)}"), False
    missed = rt.margin(spec, pick[1]) < 0
    return rt.number(pick[1]) + (" miss" if missed else ""), missed


def moves_corner(spec, corner):
    """True where the row's own supply or temperature replaces the crossing's."""
    setting = spec.get("at", {})
    return any(key in setting and setting[key] != corner.get(key) for key in ("vdd", "temp"))


def part_table(title, rows, values, corners):
    """An rst list-table of the rows that have a value at some crossing."""
    names = [corner["name"] for corner in corners]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {name}" for name in names]
    misses = []
    count = 0
    for spec in rows:
        points = values.get(spec["name"], [])
        if not points:
            continue
        count += 1
        lines.append(f"   * - {spec['name']}")
        lines.append(f"     - {rt.limit_text(spec)}")
        for corner in corners:
            name = corner["name"]
            here = [point for point in points if rt.corner_of(point[0]) == name]
            text, missed = ("n/a", False) if moves_corner(spec, corner) else value_cell(spec, here)
            if missed:
                misses.append((spec["name"], name))
            lines.append(f"     - {text}")
    if count == 0:
        raise rt.TableError(f"{title}: no row has a value at any crossing")
    return "\n".join(lines) + "\n", misses


def document(corners, parts, command, reasons):
    out = [
        "=========================",
        "Crossings of the ranges",
        "=========================",
        "",
        ".. This file is written by scripts/crossings_table.py from the run",
        f"   ``{command}``; do not edit it by hand.",
        "",
        f"The run ``{command}`` simulated the benches below once at each crossing of",
        "process, supply, temperature and passives that the specification's ranges",
        "allow, on the four extracted blocks and the final counts of the sequencer.",
        "A row over mismatch samples gives its worst sample, and the other rows ran",
        "with none. Where a row sets its own supply or temperature",
        "(``at`` in the configuration) and that setting differs from the",
        "crossing's, the run was not at the crossing and the cell reads n/a.",
        "The crossings are these:",
        "",
    ]
    out += [f"- ``{corner['name']}``: {corner_text(corner)}" for corner in corners]
    out.append("")
    listed = []
    for title, table, misses in parts:
        out += [table]
        listed += [f"- {title}: {row} at {name}: {reasons.get(row, 'not yet mended')}" for row, name in misses]
    out.append("Rows outside their limits at a crossing:")
    out.append("")
    out += listed or ["- none"]
    out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", required=True)
    parser.add_argument("--part", nargs=3, action="append", required=True,
                        metavar=("TITLE", "SPECS", "VALUES"),
                        help="a title, TOML files with [[spec]] rows joined by commas, and values.csv")
    parser.add_argument("--command", required=True, help="the run that made the values")
    parser.add_argument("--listed", action="append", default=[], metavar="ROW=REASON",
                        help="why a row outside its limits at a crossing is listed and not mended")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        reasons = {}
        for item in args.listed:
            row, sep, reason = item.partition("=")
            if not sep or not row or not reason:
                raise rt.TableError(f"--listed {item!r} is not ROW=REASON")
            reasons[row] = reason
        corners = read_corners(args.corners)
        parts = []
        for title, specs, values in args.part:
            table, misses = part_table(title, rt.read_rows(specs.split(",")), rt.read_values(values), corners)
            parts.append((title, table, misses))
        text = document(corners, parts, args.command, reasons)
    except rt.TableError as err:
        print(f"crossings_table: {err}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
