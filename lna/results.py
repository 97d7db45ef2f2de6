"""Results tables for the README and the datasheet, from a signoff run's values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def load(values_path, limits_path):
    with open(limits_path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    return rows, values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    unit = row.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def worst(row, records):
    numbers = [(float(record["value"]), record["where"]) for record in records]
    if "min" in row and "max" not in row:
        return min(numbers)
    if "max" in row and "min" not in row:
        return max(numbers)
    centre = (row["min"] + row["max"]) / 2
    return max(numbers, key=lambda pair: abs(pair[0] - centre))


def summary(rows, values):
    lines = ["| row | figure | limit | typical | worst (where) | from |", "|---|---|---|---|---|---|"]
    for row in rows:
        records = values.get(row["name"], [])
        kind = "stretch" if row.get("stretch") else "binding"
        if not records:
            lines.append(f"| {row['name']} ({kind}) | {row['figure']} | {limit_text(row)} | not measured | | |")
            continue
        typical = [r for r in records if r["where"] == "tt"]
        typical_text = f"{float(typical[0]['value']):.5g}" if typical else ""
        value, where = worst(row, records)
        netlists = sorted({r["netlist"] for r in records})
        lines.append(f"| {row['name']} ({kind}) | {row['figure']} | {limit_text(row)} | {typical_text} "
                     f"| {value:.5g} ({where}) | {', '.join(netlists)} |")
    return "\n".join(lines)


def corners(rows, values):
    lines = ["| row | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for row in rows:
        records = {r["where"]: r for r in values.get(row["name"], []) if r["where"] in CORNERS}
        if not records or row.get("samples"):
            continue
        cells = [f"{float(records[c]['value']):.5g}" if c in records else "" for c in CORNERS]
        lines.append(f"| {row['name']} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


EXTRAS = [
    ("dc", "vx_v", "V"), ("dc", "istack_ma", "mA"), ("dc", "idis_ua", "uA"),
    ("dc", "vce_max_v", "V"), ("dc_iref_loss", "vce_max_v", "V"),
    ("tran", "gain_lg_db", "dB"), ("tran", "gain_hg_db_h2_dbc", "dBc"),
]


def bench_figures(folder):
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name.strip().isidentifier():
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
    return figures


def extras(runs):
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for bench, name, unit in EXTRAS:
        cells = []
        for corner in CORNERS:
            figures = bench_figures(runs / bench / corner)
            if name not in figures:
                raise KeyError(f"{bench}.{name} is missing at {corner}")
            cells.append(f"{figures[name]:.5g}")
        lines.append(f"| {bench}.{name} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


CROSSINGS = ["ss_cold_2v6", "ff_hot_2v4", "tt_hot_2v4", "ff_cold_2v4", "tt_passives_wcs", "tt_passives_bcs"]
CROSSING_FIGURES = [
    "sp_hg.gain_db", "sp_hg.s11_db", "sp_hg.mu_min", "sp_lg.gain_db", "sp_lg.mu_min",
    "dc.vce_max_v", "dc.t_on_ns", "dc.pdc_mw",
]
MISS = "✗"


def figure_limit(rows, figure):
    judging = [row for row in rows
               if row["figure"] == figure and not row.get("stretch") and "statistic" not in row]
    if not judging:
        raise KeyError(f"no row of the limits judges {figure}")
    limit = {"unit": judging[0].get("unit", "")}
    mins = [row["min"] for row in judging if "min" in row]
    maxes = [row["max"] for row in judging if "max" in row]
    if mins:
        limit["min"] = max(mins)
    if maxes:
        limit["max"] = min(maxes)
    return limit


def misses(limit, value):
    return value < limit.get("min", value) or value > limit.get("max", value)


def crossing_values(rows, values, figures, crossings):
    table = {}
    for figure in figures:
        names = [row["name"] for row in rows if row["figure"] == figure and not row.get("samples")]
        for crossing in crossings:
            found = [r for name in names for r in values.get(name, []) if r["where"] == crossing]
            if not found:
                raise KeyError(f"{figure} is missing at {crossing}")
            table[crossing, figure] = float(found[0]["value"])
    return table


def crossings_table(rows, values, folder, figures=CROSSING_FIGURES, crossings=CROSSINGS):
    limits = {figure: figure_limit(rows, figure) for figure in figures}
    table = crossing_values(rows, values, figures, crossings)
    netlists = sorted({r["netlist"] for records in values.values() for r in records if r["where"] in crossings})

    lines = [
        f".. generated by make crossings from the runs in {folder}",
        "",
        "Crossings",
        "=========",
        "",
        "The shortest bench of each block (dc, sp_hg and sp_lg) is run once, outside CI, at each crossing "
        "of the specification's ranges that benches/crossings.toml defines. "
        f"The values come from the {' and '.join(netlists)} netlist of lna_core. "
        f"A value marked {MISS} misses the limit given under its figure.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - crossing",
    ]
    lines += [f"     - {figure} ({limit_text(limits[figure])})" for figure in figures]
    for crossing in crossings:
        lines.append(f"   * - {crossing}")
        for figure in figures:
            value = table[crossing, figure]
            lines.append(f"     - {value:.5g}" + (f" {MISS}" if misses(limits[figure], value) else ""))

    # rows that the specification holds at fewer corners
    for figure in figures:
        judged_at = {corner for row in rows if row["figure"] == figure and not row.get("samples")
                     for corner in row.get("corners", CORNERS)}
        if judged_at != set(CORNERS):
            lines += ["", f"The specification holds {figure} at {', '.join(sorted(judged_at))} only, "
                      "so its mark at a crossing is for information."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.results", description=__doc__)
    parser.add_argument("table", choices=["summary", "corners", "extras", "crossings"])
    parser.add_argument("values_file", nargs="?", metavar="VALUES", help="values.csv, in place of --values")
    parser.add_argument("--values", default="build/signoff/lna/spec/values.csv")
    parser.add_argument("--limits", default="signoff/lna.limits.toml")
    arguments = parser.parse_args(argv)
    if arguments.values_file:
        arguments.values = arguments.values_file
    for path in (arguments.values, arguments.limits):
        if not Path(path).is_file():
            print(f"results: no file {path}", file=sys.stderr)
            return 1
    rows, values = load(arguments.values, arguments.limits)
    if arguments.table in ("extras", "crossings"):
        folder = Path(arguments.values).parent
        try:
            print(extras(folder) if arguments.table == "extras" else crossings_table(rows, values, folder))
        except KeyError as error:
            print(f"results: {error.args[0]}", file=sys.stderr)
            return 1
    else:
        print(summary(rows, values) if arguments.table == "summary" else corners(rows, values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
