#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py
# Balun benches at the crossings of the specification's ranges
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wesplit import simout  # noqa: E402

CONFIG = "benches/crossings.toml"
LIMITS = "signoff/wesplit.limits.toml"
TOP    = "spice/wesplit.spice"
RECORD = "doc/records/crossings.csv"
TABLE  = "doc/records/crossings.rst"

BENCHES   = ["ac", "sp", "noise", "current"]
COILS     = ["l_in", "l_tail", "l_drn"]
FIGURES   = ["gain_db", "cmrr_db", "phase_imbalance_deg", "s11_db", "nf_db", "idd_ma"]
OPERATING = ["mt_gds_ms", "m1_margin_mv", "mt_margin_mv", "mf1_margin_mv",
             "ms1_margin_mv", "mixer_sink_margin_mv"]
COLUMNS   = ["crossing", "corner", "settings", *FIGURES, *OPERATING, "misses", "failures"]

# short heading, unit and format of each figure in the printed table
DISPLAY = {
    "gain_db":              ("gain",  "dB",  "{:.2f}"),
    "cmrr_db":              ("cmrr",  "dB",  "{:.2f}"),
    "phase_imbalance_deg":  ("phase", "deg", "{:.2f}"),
    "s11_db":               ("s11",   "dB",  "{:.2f}"),
    "nf_db":                ("nf",    "dB",  "{:.2f}"),
    "idd_ma":               ("idd",   "mA",  "{:.2f}"),
    "mt_gds_ms":            ("gds",   "mS",  "{:.3f}"),
    "m1_margin_mv":         ("m1",    "mV",  "{:.0f}"),
    "mt_margin_mv":         ("mt",    "mV",  "{:.0f}"),
    "mf1_margin_mv":        ("mf1",   "mV",  "{:.0f}"),
    "ms1_margin_mv":        ("ms1",   "mV",  "{:.0f}"),
    "mixer_sink_margin_mv": ("mixer", "mV",  "{:.0f}"),
}

SUFFIXES = {"", "t", "g", "meg", "k", "m", "u", "n", "p", "f"}

# The coils' crossings run at tt and at the corner with the least CMRR.
# c_wind scales every coil's winding capacitance, by the spread of the kit's
# two spirals against the scaling rule, and 7.5 is the kit spiral's own Q.
WORST_CMRR_CORNER = "ss_hot"
COIL_TOLERANCE    = 0.05
WINDING_SCALES    = {"low": "0.8", "high": "1.2"}
KIT_Q             = "7.5"

# ==============================================================================
# Inputs
# ==============================================================================


def read_coils():
    text = (ROOT / TOP).read_text()
    coils = {}
    for name in COILS:
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)([a-z]*)\s*$", text,
                          re.MULTILINE | re.IGNORECASE)
        if not match or match.group(2).lower() not in SUFFIXES:
            sys.exit(f"crossings: no plain value of {name} in {TOP}")
        coils[name] = (float(match.group(1)), match.group(2))
    return coils


def read_limits():
    table = tomllib.loads((ROOT / LIMITS).read_text())
    every_corner = {corner["name"] for corner in table["corner"]}
    limits = []
    for row in table["spec"]:
        bench, figure = row["figure"].split(".")
        if bench not in BENCHES or row.get("stretch"):
            continue
        corners = set(row.get("corners", every_corner))
        limits.append({
            "name":    row["name"],
            "figure":  figure,
            "min":     row.get("min"),
            "max":     row.get("max"),
            "corners": None if corners == every_corner else corners,
        })
    return limits


def scaled(value, factor):
    number, suffix = value
    return f"{number * factor:.6g}{suffix}"


def crossings(coils):
    # the two corners named rc are added by benches/crossings.toml
    rows = [
        ("ff_hot_low_supply",   "ff_hot",         {"vdd": "1.62", "temp": "85"}),
        ("ss_cold_high_supply", "ss_cold",        {"vdd": "1.98", "temp": "-40"}),
        ("ss_hot_high_supply",  "ss_hot",         {"vdd": "1.98", "temp": "85"}),
        ("ff_cold_low_supply",  "ff_cold",        {"vdd": "1.62", "temp": "-40"}),
        ("ss_cold_rc_low",      "ss_cold_rc_low", {}),
        ("ff_hot_rc_high",      "ff_hot_rc_high", {}),
    ]
    for corner in ["tt", WORST_CMRR_CORNER]:
        rows.append((corner, corner, {}))
        for name, value in coils.items():
            rows.append((f"{corner}_{name}_low",  corner, {name: scaled(value, 1 - COIL_TOLERANCE)}))
            rows.append((f"{corner}_{name}_high", corner, {name: scaled(value, 1 + COIL_TOLERANCE)}))
        for side, scale in WINDING_SCALES.items():
            rows.append((f"{corner}_c_wind_{side}", corner, {"c_wind": scale}))
        rows.append((f"{corner}_q_kit", corner, {"q_coil": KIT_Q}))
    return rows

# ==============================================================================
# Simulation
# ==============================================================================


def simulate(benches, corner, settings, out, jobs, schematic=False):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner,
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    if schematic:
        command.append("--schematic")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return {}, [f"{' '.join(benches)}: signoff sim did not start: {error}"], None

    figures, failures, view = simout.read_output(result.stdout, benches)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        failures.append(f"signoff sim exited {result.returncode}: {last}")
    return figures, failures, view

# ==============================================================================
# Judging and output
# ==============================================================================


def misses(figures, corner, limits):
    found = []
    for limit in limits:
        if limit["corners"] is not None and corner not in limit["corners"]:
            continue
        value = figures.get(limit["figure"])
        if value is None:
            found.append(f"{limit['name']} not measured")
            continue
        if limit["min"] is not None and value < limit["min"]:
            found.append(f"{limit['name']} {value:.4g} < {limit['min']}")
        if limit["max"] is not None and value > limit["max"]:
            found.append(f"{limit['name']} {value:.4g} > {limit['max']}")
    return found


def judge(name, corner, settings, figures, failures, limits):
    failures = list(failures)
    missing = [figure for figure in FIGURES + OPERATING if figure not in figures]
    if missing:
        failures.append(f"not printed: {', '.join(missing)}")
    return {
        "crossing": name,
        "corner":   corner,
        "settings": " ".join(f"{key}={value}" for key, value in settings.items()),
        **{figure: figures.get(figure) for figure in FIGURES + OPERATING},
        "misses":   "; ".join(misses(figures, corner, limits)),
        "failures": "; ".join(failures),
    }


def run_plan(plan, out, jobs, limits):
    rows, bench_views, op_views = [], [], []
    for name, corner, settings in plan:
        print(f"crossings: {name}", file=sys.stderr, flush=True)
        figures, failures, view = simulate(BENCHES, corner, settings, out / name / "benches", jobs)
        # op reads devices by instance name, which only the schematic keeps
        operating, op_failures, op_view = simulate(["op"], corner, settings, out / name / "op",
                                                   jobs, schematic=True)
        figures.update(operating)
        for found, views in [(view, bench_views), (op_view, op_views)]:
            if found and found not in views:
                views.append(found)
        rows.append(judge(name, corner, settings, figures, failures + op_failures, limits))
    return rows, bench_views, op_views


def write_record(path, heading, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(heading + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("" if value is None else value) for key, value in row.items()})


def write_rst(path, heading, rows):
    names = [DISPLAY[figure] for figure in FIGURES + OPERATING]
    lines = [".. " + heading.lstrip("# "), "", ".. list-table:: Crossings, nominal",
             "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {short} ({unit})" for short, unit, _ in names]
    lines.append("     - Misses and failures")
    for row in rows:
        lines.append(f"   * - {row['crossing']}")
        for figure, (_, _, form) in zip(FIGURES + OPERATING, names):
            value = row[figure]
            lines.append(f"     - {'-' if value is None else form.format(value)}")
        notes = "; ".join(filter(None, [row["misses"], row["failures"]]))
        lines.append(f"     - {notes or 'none'}")
    path.write_text("\n".join(lines) + "\n")


def print_table(rows):
    names = [DISPLAY[figure] for figure in FIGURES + OPERATING]
    width = max(len(row["crossing"]) for row in rows) + 2
    print(f"{'crossing':<{width}}" + "".join(f"{short:>8}" for short, _, _ in names) + "  misses")
    print(f"{'':<{width}}" + "".join(f"{unit:>8}" for _, unit, _ in names))
    for row in rows:
        cells = []
        for figure, (_, _, form) in zip(FIGURES + OPERATING, names):
            value = row[figure]
            cells.append(f"{'-' if value is None else form.format(value):>8}")
        notes = row["misses"] or ""
        if row["failures"]:
            notes = "; ".join(filter(None, [notes, "FAILED " + row["failures"]]))
        print((f"{row['crossing']:<{width}}" + "".join(cells) + "  " + notes).rstrip())

# ==============================================================================
# Main
# ==============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the balun's benches at the range crossings.")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--only", nargs="+", metavar="CROSSING",
                        help="run these crossings alone, recorded under --out in place of doc/records")
    options = parser.parse_args(argv)
    out = Path(options.out)
    if not out.is_absolute():
        out = ROOT / out

    limits = read_limits()
    plan = crossings(read_coils())
    if options.only:
        unknown = sorted(set(options.only) - {name for name, _, _ in plan})
        if unknown:
            parser.error(f"no crossing named {', '.join(unknown)}")
        plan = [row for row in plan if row[0] in options.only]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    rows, bench_views, op_views = run_plan(plan, out, options.jobs, limits)

    script = os.path.relpath(Path(sys.argv[0]).resolve(), ROOT)
    command = shlex.join([script, *(sys.argv[1:] if argv is None else argv)])
    drawn = [cell["name"] for cell in tomllib.loads((ROOT / "signoff/wesplit.toml").read_text())
             .get("cell", []) if cell.get("layout")]
    extracted = "".join(f", and the extracted layout of {name}" for name in drawn)
    heading = (f"# generated by {command} at {started}, nominal (--samples 0); "
               f"ac sp noise current on: {' / '.join(bench_views) or 'view not printed'}{extracted}; "
               f"op (--schematic) on: {' / '.join(op_views) or 'view not printed'}")

    # A partial run is kept beside its runs, so the committed record is whole
    record, table = ROOT / RECORD, ROOT / TABLE
    if options.only:
        record, table = out / Path(RECORD).name, out / Path(TABLE).name
    write_record(record, heading, rows)
    write_rst(table, heading, rows)
    print_table(rows)
    shown = [path.relative_to(ROOT) if path.is_relative_to(ROOT) else path for path in (record, table)]
    print(f"\nwrote {shown[0]} and {shown[1]}")

    failed = [row["crossing"] for row in rows if row["failures"]]
    if failed:
        print(f"crossings: simulation failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
