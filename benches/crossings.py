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

from wesplit import records, simout  # noqa: E402

CONFIG  = "benches/crossings.toml"
SIGNOFF = "signoff/wesplit.toml"
LIMITS  = "signoff/wesplit.limits.toml"
TOP     = "spice/wesplit.spice"
RECORD  = "doc/records/crossings.csv"
TABLE   = "doc/records/crossings.rst"

BENCHES   = ["ac", "sp", "noise", "current"]
COILS     = ["l_in", "l_tail", "l_drn"]
FIGURES   = ["gain_db", "cmrr_db", "phase_imbalance_deg", "s11_db", "nf_db", "idd_ma"]

# Devices that the op bench prints a margin from triode for. The bias
# devices are held to MARGIN_FLOOR_MV, the signal devices and the mixer
# copy's sink are recorded only.
BIAS_DEVICES   = ["mt", "ms1", "ms2", "mref", "mfeed", "mfeedr", "mpd", "mpt", "mpf",
                  "mprd", "mpr", "mdt", "mdf", "mr"]
SIGNAL_DEVICES = ["m1", "m2", "mf1", "mf2", "mixer_sink"]
MARGIN_FLOOR_MV = 100
BIAS_MARGINS   = [f"{device}_margin_mv" for device in BIAS_DEVICES]
SIGNAL_MARGINS = [f"{device}_margin_mv" for device in SIGNAL_DEVICES]
OPERATING = ["mt_gds_ms", *BIAS_MARGINS, *SIGNAL_MARGINS]
COLUMNS   = ["crossing", "corner", "settings", *FIGURES, *OPERATING, "misses", "failures"]

# short heading, unit and format of each figure in the tables
DISPLAY = {
    "gain_db":              ("gain",  "dB",  "{:.2f}"),
    "cmrr_db":              ("cmrr",  "dB",  "{:.2f}"),
    "phase_imbalance_deg":  ("phase", "deg", "{:.2f}"),
    "s11_db":               ("s11",   "dB",  "{:.2f}"),
    "nf_db":                ("nf",    "dB",  "{:.2f}"),
    "idd_ma":               ("idd",   "mA",  "{:.2f}"),
    "mt_gds_ms":            ("gds",   "mS",  "{:.3f}"),
    **{margin: (margin.removesuffix("_margin_mv").replace("_sink", ""), "mV", "{:.0f}")
       for margin in BIAS_MARGINS + SIGNAL_MARGINS},
}

SUFFIXES = {"", "t", "g", "meg", "k", "m", "u", "n", "p", "f"}

# Every step runs at every corner of the limits and of benches/crossings.toml.
# c_wind scales every coil's winding capacitance, by the spread of the kit's
# two spirals against the scaling rule, and 7.5 is the kit spiral's own Q.
COIL_TOLERANCE = 0.05
WINDING_SCALES = {"low": "0.8", "high": "1.2"}
KIT_Q          = "7.5"

# supply and temperature flipped against a locked corner's process
SUPPLY_CROSSINGS = [
    ("ff_hot_low_supply",   "ff_hot",  {"vdd": "1.62", "temp": "85"}),
    ("ss_cold_high_supply", "ss_cold", {"vdd": "1.98", "temp": "-40"}),
    ("ss_hot_high_supply",  "ss_hot",  {"vdd": "1.98", "temp": "85"}),
    ("ff_cold_low_supply",  "ff_cold", {"vdd": "1.62", "temp": "-40"}),
]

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


def read_corners():
    locked = tomllib.loads((ROOT / LIMITS).read_text())["corner"]
    passive = tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])
    return [corner["name"] for corner in locked + passive]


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


def steps(coils):
    found = [("", {})]
    for name, value in coils.items():
        found.append((f"{name}_low",  {name: scaled(value, 1 - COIL_TOLERANCE)}))
        found.append((f"{name}_high", {name: scaled(value, 1 + COIL_TOLERANCE)}))
    for side, scale in WINDING_SCALES.items():
        found.append((f"c_wind_{side}", {"c_wind": scale}))
    found.append(("q_kit", {"q_coil": KIT_Q}))
    return found


def crossings(coils, corners):
    rows = list(SUPPLY_CROSSINGS)
    for corner in corners:
        for step, settings in steps(coils):
            rows.append((f"{corner}_{step}" if step else corner, corner, settings))
    return rows

# ==============================================================================
# Simulation
# ==============================================================================


def run_sim(benches, corners, settings, out, jobs, schematic=False):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    if schematic:
        command.append("--schematic")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return "", None, f"signoff sim did not start: {error}"
    last = (result.stderr.strip().splitlines() or ["no message"])[-1]
    return result.stdout, result.returncode, last


# Each bench prints "BENCH CORNER [NAME=VALUE ...]: figures" for every corner
# of the run. Only the lines of the crossing's own settings are read, because
# rows with settings of their own add lines to the same run. A corner that
# lacks a bench's line, or whose line is not figures, fails at that corner.
def read_corners_output(stdout, returncode, message, benches, corners, settings=None):
    figures = {corner: {} for corner in corners}
    failures = {corner: [] for corner in corners}
    seen = set()
    view, missed_row, lines = simout.scan_run(stdout)
    for words, body in lines:
        if words[0] not in benches or words[1] not in figures:
            continue
        if not simout.same_settings(words, settings):
            continue
        bench, corner = words[0], words[1]
        seen.add((bench, corner))
        parsed = simout.parse_figures(body)
        if parsed is None:
            failures[corner].append(f"{bench}: {body}")
        else:
            figures[corner].update(parsed)

    for corner in corners:
        failures[corner] += [f"{bench}: no figures printed" for bench in benches
                             if (bench, corner) not in seen]

    # signoff sim exits 1 when a row misses its limit, which the limits below
    # judge, so only an exit that no missed row explains is a failure
    if returncode is None:
        for corner in corners:
            failures[corner].append(message)
    elif returncode != 0:
        whole = not any(failures.values())
        if not (whole and returncode == 1 and missed_row):
            for corner in corners:
                failures[corner].append(f"signoff sim exited {returncode}: {message}")
    return figures, failures, view


def simulate(benches, corners, settings, out, jobs, schematic=False):
    stdout, returncode, message = run_sim(benches, corners, settings, out, jobs, schematic)
    return read_corners_output(stdout, returncode, message, benches, corners, settings)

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
    for margin in BIAS_MARGINS:
        value = figures.get(margin)
        if value is None:
            found.append(f"{margin} not measured")
        elif value < MARGIN_FLOOR_MV:
            found.append(f"{margin} {value:.0f} < {MARGIN_FLOOR_MV}")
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


# The crossings that share their settings run in one signoff sim over all
# their corners, once for the benches and once for op.
def run_plan(plan, out, jobs, limits):
    groups = {}
    for name, corner, settings in plan:
        key = tuple(settings.items())
        groups.setdefault(key, []).append((name, corner))

    results, bench_views, op_views = {}, [], []
    for number, (key, members) in enumerate(groups.items()):
        settings = dict(key)
        corners = list(dict.fromkeys(corner for _, corner in members))
        folder = out / f"group_{number:02d}"
        shown = " ".join(f"{name}={value}" for name, value in key) or "nominal"
        print(f"crossings: {shown} at {', '.join(corners)}", file=sys.stderr, flush=True)
        figures, failures, view = simulate(BENCHES, corners, settings, folder / "benches", jobs)
        # op reads devices by instance name, which only the schematic keeps
        operating, op_failures, op_view = simulate(["op"], corners, settings, folder / "op",
                                                   jobs, schematic=True)
        for found, views in [(view, bench_views), (op_view, op_views)]:
            if found and found not in views:
                views.append(found)
        for name, corner in members:
            results[name] = ({**figures[corner], **operating[corner]},
                             failures[corner] + op_failures[corner])

    rows = []
    for name, corner, settings in plan:
        figures, failures = results[name]
        rows.append(judge(name, corner, settings, figures, failures, limits))
    return rows, bench_views, op_views


def write_record(path, heading, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(heading + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("" if value is None else value) for key, value in row.items()})


def notes(row):
    return "; ".join(filter(None, [row["misses"], row["failures"] and "FAILED " + row["failures"]]))


def write_rst(path, heading, rows):
    names = [DISPLAY[figure] for figure in FIGURES + OPERATING]
    lines = [".. " + heading.lstrip("# "), "",
             f".. list-table:: Crossings, nominal, with each bias device's margin from triode "
             f"held to {MARGIN_FLOOR_MV} mV",
             "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {short} ({unit})" for short, unit, _ in names]
    lines.append("     - Misses and failures")
    for row in rows:
        lines.append(f"   * - {row['crossing']}")
        for figure, (_, _, form) in zip(FIGURES + OPERATING, names):
            value = row[figure]
            lines.append(f"     - {'-' if value is None else form.format(value)}")
        lines.append(f"     - {notes(row) or 'none'}")
    path.write_text("\n".join(lines) + "\n")


# The printed table gives the least bias margin in place of each one.
def print_table(heading, rows):
    names = [DISPLAY[figure] for figure in FIGURES + ["mt_gds_ms"]]
    width = max(len(row["crossing"]) for row in rows) + 2
    print(heading)
    print(f"{'crossing':<{width}}" + "".join(f"{short:>8}" for short, _, _ in names)
          + f"{'bias':>8}  misses")
    print(f"{'':<{width}}" + "".join(f"{unit:>8}" for _, unit, _ in names) + f"{'mV':>8}")
    for row in rows:
        cells = []
        for figure, (_, _, form) in zip(FIGURES + ["mt_gds_ms"], names):
            value = row[figure]
            cells.append(f"{'-' if value is None else form.format(value):>8}")
        margins = [row[margin] for margin in BIAS_MARGINS if row[margin] is not None]
        cells.append(f"{min(margins):>8.0f}" if margins else f"{'-':>8}")
        print((f"{row['crossing']:<{width}}" + "".join(cells) + "  " + notes(row)).rstrip())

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
    plan = crossings(read_coils(), read_corners())
    if options.only:
        unknown = sorted(set(options.only) - {name for name, _, _ in plan})
        if unknown:
            parser.error(f"no crossing named {', '.join(unknown)}")
        plan = [row for row in plan if row[0] in options.only]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    rows, bench_views, op_views = run_plan(plan, out, options.jobs, limits)

    script = os.path.relpath(Path(sys.argv[0]).resolve(), ROOT)
    command = shlex.join([script, *(sys.argv[1:] if argv is None else argv)])
    drawn = [cell["name"] for cell in tomllib.loads((ROOT / SIGNOFF).read_text())
             .get("cell", []) if cell.get("layout")]
    extracted = "".join(f", and the extracted layout of {name}" for name in drawn)
    heading = (f"# generated by {command} at {started}, {records.commit(ROOT)}, nominal (--samples 0); "
               f"ac sp noise current on: {' / '.join(bench_views) or 'view not printed'}{extracted}; "
               f"op (--schematic) on: {' / '.join(op_views) or 'view not printed'}; "
               f"bias devices held {MARGIN_FLOOR_MV} mV from triode: {', '.join(BIAS_DEVICES)}")

    # A partial run is kept beside its runs, so the committed record is whole
    record, table = ROOT / RECORD, ROOT / TABLE
    if options.only:
        record, table = out / Path(RECORD).name, out / Path(TABLE).name
    write_record(record, heading, rows)
    write_rst(table, heading, rows)
    print_table(heading, rows)
    shown = [path.relative_to(ROOT) if path.is_relative_to(ROOT) else path for path in (record, table)]
    print(f"\nwrote {shown[0]} and {shown[1]}")

    missed = [row["crossing"] for row in rows if row["misses"]]
    print(f"{len(missed)} of {len(rows)} crossings miss a limit or a bias margin"
          + (f": {', '.join(missed)}" if missed else ""))
    failed = [row["crossing"] for row in rows if row["failures"]]
    if failed:
        print(f"crossings: simulation failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
