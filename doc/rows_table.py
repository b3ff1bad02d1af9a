"""The datasheet's table of rows from a sign-off run: one line a row of the configuration (with its
included limits files), its limit, its figure at tt and its least and greatest over the corners at
which it ran, the netlist that made it and whether the limit is met.

    python3 doc/rows_table.py --config signoff/serlume.toml --values build/signoff/serlume/spec/values.csv

prints the Markdown table on stdout. A row with no figure in the run is printed as 'no figure'.
Sigma rows give their sigma at each corner; sample rows (a value for each mismatch sample) give the
least and the greatest sample."""

import argparse
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


class TableError(Exception):
    pass


def load_config(path):
    """(rows in file order, benches by name) of a configuration and the files it includes."""
    path = pathlib.Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows, benches = [], {}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches = load_config(ROOT / include)
        rows += more_rows
        benches.update(more_benches)
    rows += config.get("spec", [])
    benches.update({bench["name"]: bench for bench in config.get("bench", [])})
    return rows, benches


def load_values(path):
    """{row: [(corner, value, unit), ...]} from a run's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise TableError(f"{path}: no column {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError as error:
                raise TableError(f"{path}: row {line['row']}: value {line['value']!r} is not a number") from error
            corner = line["where"].split(",")[0].split()[0]
            values.setdefault(line["row"], []).append((corner, value, line["unit"]))
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row and "max" in row:
        parts.append(f"{number(row['min'])} to {number(row['max'])}")
    elif "min" in row:
        parts.append(f"at least {number(row['min'])}")
    elif "max" in row:
        parts.append(f"at most {number(row['max'])}")
    else:
        parts.append("reported")
    return parts[0] + (" (goal)" if row.get("stretch") and ("min" in row or "max" in row) else "")


def source(row, benches):
    bench_name = row["figure"].split(".")[0]
    bench = benches.get(bench_name, {})
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if bench_name == "model":
        kind = "model"
    elif bench_name in ("logic", "cosim_smoke"):
        kind = "RTL"
    elif bench_name == "flow":
        kind = "routed"
    elif "column" in cells or row.get("cell") == "column":
        kind = "extracted"
    else:
        kind = "schematic"
    return kind if kind == bench_name else f"{kind}, {bench_name}"


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def line(row, found, benches):
    unit = row.get("unit", "")
    if not found:
        return f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | - | no figure | - | {unit} | {source(row, benches)} | **no figure** |"
    typical = [value for corner, value, _ in found if corner == "tt"]
    low = min(found, key=lambda item: item[1])
    high = max(found, key=lambda item: item[1])
    several = len({corner for corner, _, _ in found}) > 1 or len(found) > 1
    typ = number(typical[0]) if len(typical) == 1 else ("-" if not typical else f"{number(min(typical))}..{number(max(typical))}")
    # a single figure away from tt (a row run at one other corner) stands in both columns
    least = f"{number(low[1])} ({low[0]})" if several or not typical else "-"
    greatest = f"{number(high[1])} ({high[0]})" if several or not typical else "-"
    if "min" not in row and "max" not in row:
        result = "reported"
    else:
        every = all(met(row, value) for _, value, _ in found)
        result = ("met" if every else "**not met**") if not row.get("stretch") else ("goal met" if every else "goal not met")
    return f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | {least} | {typ} | {greatest} | {unit} | {source(row, benches)} | {result} |"


def table(config, values_path, only=None):
    rows, benches = load_config(config)
    values = load_values(values_path)
    lines = ["| Row | Parameter | Limit | Min | Typ | Max | Unit | Source | Result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if only and not any(row["name"].startswith(prefix) for prefix in only):
            continue
        lines.append(line(row, values.get(row["name"], []), benches))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--only", nargs="*", help="row name prefixes")
    args = parser.parse_args(argv)
    try:
        print(table(args.config, args.values, args.only))
    except (OSError, TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"rows_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
