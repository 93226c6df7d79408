# ------------------------------------------------------------------
# margins.py  row margins of two sign-off runs, as a table
# ------------------------------------------------------------------
import argparse
import csv
import sys
import tomllib
from pathlib import Path

from junrail.measure import MeasureError

CORNERS = ("tt", "ss", "ff")


def limits(path):
    """Rows of the limits file by name: figure, bound, kind and unit."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    for spec in data.get("spec", []):
        if ("min" in spec) == ("max" in spec):
            raise MeasureError(f"row {spec.get('name')} has no single bound")
        kind = "min" if "min" in spec else "max"
        rows[spec["name"]] = dict(figure=spec["figure"], kind=kind, bound=float(spec[kind]),
                                  unit=spec.get("unit", ""), stretch=bool(spec.get("stretch", False)))
    return rows


def values(path):
    """Figures of a run by (row, corner), from its values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} has no row, where and value columns")
        for record in reader:
            # a run with --at names its corner first, as in "tt cwire=3e-16"
            key = (record["row"], (record["where"] or "").split(" ")[0])
            if key in found:
                raise MeasureError(f"{path} gives {key[0]} at {key[1]} twice")
            try:
                found[key] = float(record["value"])
            except ValueError as error:
                raise MeasureError(f"{path}: unreadable value {record['value']!r} for {record['row']}") from error
    return found


def margin(row, value):
    """Distance to the bound in the row's unit, positive when the row is met."""
    return value - row["bound"] if row["kind"] == "min" else row["bound"] - value


def table(rows, single, double, names):
    """Text of an RST table: each row's margin at every corner with 1x and 2x wire load."""
    header = ["Row", "Limit"] + [f"{corner} {load}" for corner in CORNERS for load in ("1x", "2x")]
    body = []
    for name in names:
        row = rows[name]
        cells = [name, f"{'>=' if row['kind'] == 'min' else '<='} {row['bound']:g} {row['unit']}".strip()]
        for corner in CORNERS:
            for run in (single, double):
                value = run.get((name, corner))
                cells.append("not run" if value is None else f"{margin(row, value):+.3g}")
        body.append(cells)
    widths = [max(len(line[k]) for line in [header] + body) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(line, widths)) for line in body]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins at 1x and 2x wire load")
    parser.add_argument("limits")
    parser.add_argument("single", help="values.csv of the run at 1x wire load")
    parser.add_argument("double", help="values.csv of the run at 2x wire load")
    parser.add_argument("--own", action="append", default=[], help="a configuration with more [[spec]] rows")
    parser.add_argument("--rows", nargs="*", help="rows to list, all measured ones by default")
    args = parser.parse_args(argv)
    try:
        rows = limits(args.limits)
        for path in args.own:
            more = limits(path)
            twice = sorted(set(rows) & set(more))
            if twice:
                raise MeasureError(f"rows {twice} are in {args.limits} and {path}")
            rows.update(more)
        single, double = values(args.single), values(args.double)
        names = args.rows or [name for name in rows if any((name, corner) in double for corner in CORNERS)]
        unknown = [name for name in names if name not in rows]
        if unknown or not names:
            raise MeasureError(f"no such rows: {unknown}" if unknown else "the 2x run measured no row")
        sys.stdout.write(table(rows, single, double, names))
    except MeasureError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
