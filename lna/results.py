"""Results tables for the README and the datasheet, from a signoff run's values.csv."""

import argparse
import csv
import json
import math
import sys
import tomllib
from fnmatch import fnmatchcase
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


def configured_netlist(run):
    """What a models run's configured netlists are: 'extracted' when every cell's netlist in the
    run folder comes from the layout, else 'configured' as the run writes it. The kit's standard
    cells that a bench uses as host logic are not part of the amplifier and are passed over."""
    netlists = sorted(path for path in (Path(run) / "netlists").glob("*.spice")
                      if not path.name.startswith("sg13g2_"))
    if netlists and all("extracted" in path.read_text().split("\n", 1)[0] for path in netlists):
        return "extracted"
    return "configured"


def source_of(row, netlist):
    """Where a row's figure comes from: the model (whose stage benches simulate the netlist) or the netlist."""
    return f"model ({netlist} stages)" if row["figure"].startswith("model.") else netlist


def summary(rows, values, configured="configured"):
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
        netlists = sorted({configured if r["netlist"] == "configured" else r["netlist"] for r in records})
        sources = ", ".join(source_of(row, netlist) for netlist in netlists)
        lines.append(f"| {row['name']} ({kind}) | {row['figure']} | {limit_text(row)} | {typical_text} "
                     f"| {value:.5g} ({where}) | {sources} |")
    return "\n".join(lines)


def corners(rows, values, configured="configured"):
    lines = ["| row | unit | " + " | ".join(CORNERS) + " | from |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        records = {r["where"]: r for r in values.get(row["name"], []) if r["where"] in CORNERS}
        if not records or row.get("samples"):
            continue
        cells = [f"{float(records[c]['value']):.5g}" if c in records else "" for c in CORNERS]
        netlists = sorted({configured if r["netlist"] == "configured" else r["netlist"] for r in records.values()})
        sources = ", ".join(source_of(row, netlist) for netlist in netlists)
        lines.append(f"| {row['name']} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {sources} |")
    return "\n".join(lines)


def read_pending(path):
    pending = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"{path}:{number}: {parts[0]} has no reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def read_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    names = {config.get("name", Path(path).stem), Path(path).stem}
    benches = {bench["name"] for bench in config.get("bench", [])}
    return names, benches, config.get("spec", [])


def pending_reason(pending, names, row_name):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) not in (2, 3) or parts[1] != "spec":
            continue
        if not any(fnmatchcase(name, parts[0]) for name in names):
            continue
        if len(parts) == 2 or fnmatchcase(row_name, parts[2]):
            return reason
    return None


def typical_value(row, records):
    """Worst value of the row at tt, or None when any run there gave no number."""
    at_tt = [record for record in records if record["where"].split(" ")[0] == "tt"]
    if not at_tt:
        return None
    for record in at_tt:
        try:
            number = float(record["value"])
        except ValueError:
            return None
        if math.isnan(number):
            return None
    return worst(row, at_tt)[0]


def judged_at_typical(row):
    return not row.get("samples") and "tt" in row.get("corners", ["tt"])


def typical(rows, values, pending, names, benches):
    table = []
    counts = {"met": 0, "open": 0, "missed": 0, "not measured": 0}
    failed = False
    for row in filter(judged_at_typical, rows):
        value = typical_value(row, values.get(row["name"], []))
        reason = pending_reason(pending, names, row["name"])
        bench = row["figure"].split(".")[0]

        if value is None:
            status = value_text = "not measured"
        else:
            status = "missed" if misses(row, value) else "met"
            unit = row.get("unit", "")
            value_text = f"{value:.5g}" + (f" {unit}" if unit else "")
        if row.get("stretch"):
            table.append((row["name"], value_text, limit_text(row), f"{status}, stretch"))
            continue

        # only a pending row whose bench is not built yet may lack its figure, because a
        # bench that exists and gave no number broke, pending or not
        if reason is not None and (status == "missed" or status == "not measured" and bench not in benches):
            status = "open"
        counts[status] += 1
        failed = failed or status in ("missed", "not measured")
        verdict = f"{status}: {reason}" if status == "open" else status
        table.append((row["name"], value_text, limit_text(row), verdict))

    lines = []
    if table:
        widths = [max(len(entry[column]) for entry in table) for column in range(3)]
        for entry in table:
            lines.append("  ".join(text.ljust(width) for text, width in zip(entry, widths)) + "  " + entry[3])
    lines.append(f"{sum(counts.values())} rows judged at tt: "
                 + ", ".join(f"{count} {status}" for status, count in counts.items()))
    parts = [key for key in pending if ":" not in key]
    if parts:
        lines.append("open parts: " + ", ".join(parts))
    return lines, failed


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


INTEGRATION_CASES = ["nominal", "tolerance", "ground5", "ground10", "ground20",
                     "supply100", "supply300", "supply1000"]


def integration(runs):
    """Least mu in each mode and high-gain S21 over the integration cases at each corner."""
    lines = ["| case | figure | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    figures = {corner: bench_figures(runs / "sp_integration" / corner) for corner in CORNERS}
    names = [("mu_hg_{case}", "mu, high gain", ".4f"), ("mu_lg_{case}", "mu, low gain", ".4f"),
             ("gain_hg_{case}_db", "S21 (dB), high gain", ".2f")]
    for case in INTEGRATION_CASES:
        for pattern, label, style in names:
            name = pattern.format(case=case)
            cells = []
            for corner in CORNERS:
                if name not in figures[corner]:
                    raise KeyError(f"sp_integration.{name} is missing at {corner}")
                cells.append(format(figures[corner][name], style))
            lines.append(f"| {case} | {label} | " + " | ".join(cells) + " |")
    cells = []
    for corner in CORNERS:
        if "vcc_rmin_ohm" not in figures[corner]:
            raise KeyError(f"sp_integration.vcc_rmin_ohm is missing at {corner}")
        cells.append(f"{figures[corner]['vcc_rmin_ohm']:.2f}")
    lines.append("| VCC pin, 0.1 to 1 GHz | least real part (ohm) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def _impedance(pair):
    real, imag = pair
    return f"{real:.1f} {'+' if imag >= 0 else '-'} j{abs(imag):.1f}"


def _db(factor):
    return 10.0 * math.log10(factor)


MODEL_ROWS = [
    ("Q1 collector current", "mA", lambda r: f"{abs(r['operating_point']['input_hg']['ic1_ma']):.3f}"),
    ("Zout1, high gain", "ohm", lambda r: _impedance(r["interface"]["zout1_hg_ohm"])),
    ("Zout1, low gain", "ohm", lambda r: _impedance(r["interface"]["zout1_lg_ohm"])),
    ("Zin2", "ohm", lambda r: _impedance(r["interface"]["zin2_ohm"])),
    ("input stage gain, high gain", "dB", lambda r: f"{r['stages']['input_hg']['gain_db']:.2f}"),
    ("input stage gain, low gain", "dB", lambda r: f"{r['stages']['input_lg']['gain_db']:.2f}"),
    ("second stage gain, high gain", "dB", lambda r: f"{r['stages']['second_hg']['gain_db']:.2f}"),
    ("second stage gain, low gain", "dB", lambda r: f"{r['stages']['second_lg']['gain_db']:.2f}"),
    ("input stage noise figure", "dB", lambda r: f"{_db(r['stages']['input_hg']['noise_factor']):.2f}"),
    ("second stage noise figure", "dB", lambda r: f"{_db(r['stages']['second_hg']['noise_factor']):.2f}"),
    ("input stage IP1dB, high gain", "dBm", lambda r: f"{r['stages']['input_hg']['ip1db_dbm']:.1f}"),
    ("input stage IP1dB, low gain", "dBm", lambda r: f"{r['stages']['input_lg']['ip1db_dbm']:.1f}"),
    ("second stage IP1dB, high gain", "dBm", lambda r: f"{r['stages']['second_hg']['ip1db_dbm']:.1f}"),
    ("second stage IP1dB, low gain", "dBm", lambda r: f"{r['stages']['second_lg']['ip1db_dbm']:.1f}"),
    ("input stage IIP3, high gain", "dBm", lambda r: f"{r['stages']['input_hg']['iip3_dbm']:.1f}"),
    ("input stage IIP3, low gain", "dBm", lambda r: f"{r['stages']['input_lg']['iip3_dbm']:.1f}"),
    ("second stage IIP3, high gain", "dBm", lambda r: f"{r['stages']['second_hg']['iip3_dbm']:.1f}"),
    ("second stage IIP3, low gain", "dBm", lambda r: f"{r['stages']['second_lg']['iip3_dbm']:.1f}"),
    ("largest fit residual (rms)", "dB",
     lambda r: f"{max(stage['fit_rms_db'] for stage in r['stages'].values()):.3f}"),
    ("amplifier gain, high gain (AC)", "dB", lambda r: f"{r['amplifier']['gain_hg_db']:.2f}"),
    ("amplifier noise figure (.noise)", "dB", lambda r: f"{r['amplifier']['nf_db']:.2f}"),
    ("amplifier IP1dB, high gain (staircase)", "dBm", lambda r: f"{r['amplifier']['ip1db_hg_dbm']:.2f}"),
    ("amplifier IP1dB, low gain (staircase)", "dBm", lambda r: f"{r['amplifier']['ip1db_lg_dbm']:.2f}"),
]


def model_table(runs):
    """Stage parameters of the model bench at each corner, from each run's parameter file."""
    records = {}
    for corner in CORNERS:
        path = runs / "model" / corner / "model" / "model_parameters.json"
        if not path.is_file():
            raise KeyError(f"no model parameters at {corner} ({path})")
        records[corner] = json.loads(path.read_text())
    lines = ["| parameter | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, unit, value in MODEL_ROWS:
        try:
            cells = [value(records[corner]) for corner in CORNERS]
        except (KeyError, TypeError, ValueError) as error:
            raise KeyError(f"model parameters lack {name}: {error}") from None
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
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
    configured = configured_netlist(Path(folder).parent)
    netlists = sorted({configured if r["netlist"] == "configured" else r["netlist"]
                       for records in values.values() for r in records if r["where"] in crossings})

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


RC_COLUMNS = [
    ("gain (dB), C", "capacitance", "gain_hg"), ("gain (dB), RC", "resistance", "gain_hg_rc"),
    ("NF (dB), C", "capacitance", "nf_hg"), ("NF (dB), RC", "resistance", "nf_hg_rc"),
    ("S11 (dB), C", "capacitance", "s11_hg"), ("S11 (dB), RC", "resistance", "s11_hg_rc"),
    ("mu, C", "capacitance", "mu_hg"), ("mu, RC", "resistance", "mu_hg_rc"),
    ("gain (dB), RC, tolerance", "resistance", "gain_hg_tolerance"),
    ("mu, RC, tolerance", "resistance", "mu_hg_tolerance"),
]


def corner_values(values, row):
    return {record["where"]: float(record["value"]) for record in values.get(row, [])}


def rc_table(capacitance, resistance):
    """High-gain figures at each corner on the capacitance-only and the RC extraction."""
    runs = {"capacitance": capacitance, "resistance": resistance}
    header = "| corner | " + " | ".join(title for title, _, _ in RC_COLUMNS) + " |"
    lines = [header, "|" + "---|" * (len(RC_COLUMNS) + 1)]
    for corner in CORNERS:
        cells = []
        for _, run, row in RC_COLUMNS:
            found = corner_values(runs[run], row)
            if corner not in found:
                raise KeyError(f"no value of {row} at {corner}")
            cells.append(f"{found[corner]:.4f}" if row.startswith("mu") else f"{found[corner]:.2f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def list_table(markdown, source):
    """A markdown pipe table as an RST list-table, under a comment naming the run it came from."""
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in markdown.splitlines() if line.strip() and not set(line) <= set("|-: ")]
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError("not a table of equal rows")
    lines = [f".. generated by python3 -m lna.results from {source}", "", ".. list-table::",
             "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.results", description=__doc__)
    parser.add_argument("table", choices=["summary", "corners", "extras", "model", "crossings", "typical", "rc",
                                          "integration"])
    parser.add_argument("values_file", nargs="?", metavar="VALUES", help="values.csv, in place of --values")
    parser.add_argument("--values", default="build/signoff/lna/spec/values.csv")
    parser.add_argument("--limits", default="signoff/lna.limits.toml")
    parser.add_argument("--config", default="signoff/lna.toml", help="adds its own rows and benches (typical)")
    parser.add_argument("--pending", default="signoff/pending", help="open rows and parts (typical)")
    parser.add_argument("--rc", default="build/signoff/lna_rc/spec/values.csv", help="the RC run's values.csv (rc)")
    parser.add_argument("--rst", action="store_true",
                        help="an RST list-table (summary, corners, extras, model, rc, integration)")
    arguments = parser.parse_args(argv)
    if arguments.values_file:
        arguments.values = arguments.values_file
    paths = [arguments.values, arguments.limits]
    if arguments.table == "typical":
        paths += [arguments.config, arguments.pending]
    if arguments.table == "rc":
        paths.append(arguments.rc)
    for path in paths:
        if not Path(path).is_file():
            print(f"results: no file {path}", file=sys.stderr)
            return 1
    rows, values = load(arguments.values, arguments.limits)
    if arguments.table == "typical":
        try:
            pending = read_pending(arguments.pending)
        except ValueError as error:
            print(f"results: {error}", file=sys.stderr)
            return 1
        names, benches, own_rows = read_config(arguments.config)
        lines, failed = typical(rows + own_rows, values, pending, names, benches)
        print("\n".join(lines))
        return 1 if failed else 0
    folder = Path(arguments.values).parent
    try:
        if arguments.table == "crossings":
            print(crossings_table(rows, values, folder))
            return 0
        if arguments.table == "rc":
            _, resistance = load(arguments.rc, arguments.limits)
            table = rc_table(values, resistance)
            print(list_table(table, f"{folder} and {Path(arguments.rc).parent}") if arguments.rst else table)
            return 0
        table = {"extras": lambda: extras(folder), "integration": lambda: integration(folder), "model": lambda: model_table(folder), "summary": lambda: summary(rows, values, configured_netlist(folder.parent)),
                 "corners": lambda: corners(rows, values, configured_netlist(folder.parent))}[arguments.table]()
        print(list_table(table, folder) if arguments.rst else table)
    except (KeyError, ValueError) as error:
        print(f"results: {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
