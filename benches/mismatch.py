#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py
# Worst CMRR and phase imbalance over mismatch samples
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

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wesplit import records, simout  # noqa: E402

CONFIG = "signoff/wesplit.toml"
LIMITS = "signoff/wesplit.limits.toml"
RECORD = "doc/records/mismatch.csv"
BENCH  = "ac"

# figure, the limit row that holds it, and which end of the samples is worst
FIGURES = [
    ("cmrr_db",             "cmrr",            min),
    ("phase_imbalance_deg", "phase_imbalance", max),
]

# every coil's winding capacitance 10% off where the band's quadrature
# residual is closest to its budget
COIL_CASES = [
    ("ss_cold", {"c_wind": "1.1"}),
    ("ff_hot",  {"c_wind": "0.9"}),
]

PARTS   = ["nominal", "worst", "worst_sample", "sigma"]
COLUMNS = ["case", "corner", "settings", "samples",
           *[f"{figure}_{part}" for figure, _, _ in FIGURES for part in PARTS],
           "misses", "failures"]

SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
POST_LINE     = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# ==============================================================================
# Inputs
# ==============================================================================


def read_limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / LIMITS).read_text())["spec"]}
    return {figure: (name, rows[name].get("min"), rows[name].get("max"))
            for figure, name, _ in FIGURES}


def read_cases():
    corners = [corner["name"] for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]]
    cases = [(corner, corner, {}) for corner in corners]
    for corner, settings in COIL_CASES:
        name = corner + "".join(f"_{key}_{value}" for key, value in settings.items())
        cases.append((name, corner, settings))
    return cases

# ==============================================================================
# Simulation
# ==============================================================================


def run_sim(corner, settings, samples, out, jobs):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return "", None, f"signoff sim did not start: {error}"
    last = (result.stderr.strip().splitlines() or ["no message"])[-1]
    return result.stdout, result.returncode, last


def read_post(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = POST_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


# The nominal line and the range line come from signoff sim's output, and
# each sample's figures from its post.log under spec/BENCH/. The range line
# must agree with the samples read, so that no sample is left out unseen.
# Rows of signoff/wesplit.toml that carry their own settings (the coils'
# tolerance) add samples at those settings to the same run, each with its
# own range line ("ac tt c_wind=0.9 mismatch") and folders
# ("tt_c_wind_0.9_sample_N"), so only the case's own are read.
def read_case(stdout, returncode, message, folder, corner, samples, settings=None):
    settings = settings or {}
    where  = [f"{key}={value}" for key, value in settings.items()]
    prefix = corner + "".join(f"_{key}_{value}" for key, value in settings.items())
    failures, nominal, spread = [], {}, {}
    view, missed_row, lines = simout.scan_run(stdout)
    for words, body in lines:
        if words[0] != BENCH or words[1] != corner:
            continue
        parsed = simout.parse_figures(body)
        if parsed is None:
            failures.append(f"{BENCH}: {body}")
        elif words[-1] == "mismatch":
            if words[2:-1] == where:
                spread.update(parsed)
        elif words[2:] == where:
            nominal.update(parsed)
    if returncode is None:
        failures.append(message)

    found = {}
    for post in sorted((folder / "spec" / BENCH).glob("*_sample_*/post.log")):
        match = SAMPLE_FOLDER.match(post.parent.name)
        if match.group(1) == prefix:
            found[int(match.group(2))] = read_post(post)
    absent = sorted(set(range(1, samples + 1)) - set(found))
    if absent:
        failures.append(f"no post.log for sample {', '.join(map(str, absent))}")

    worst = {}
    for figure, _, pick in FIGURES:
        values = {number: figures[figure] for number, figures in found.items() if figure in figures}
        short = sorted(set(found) - set(values))
        if short:
            failures.append(f"{figure} not in post.log of sample {', '.join(map(str, short))}")
        if figure not in nominal:
            failures.append(f"{figure}: no nominal figure printed")
        if not values:
            failures.append(f"{figure}: no sample measured")
            continue
        number = pick(values, key=values.get)
        printed = spread.get(figure)
        if not isinstance(printed, simout.Spread):
            failures.append(f"{figure}: no range over samples printed")
            sigma = None
        else:
            sigma = printed.sigma
            for end, value in [("least", printed.low), ("greatest", printed.high)]:
                read = min(values.values()) if end == "least" else max(values.values())
                if abs(read - value) > 1e-3 * max(abs(value), 1):
                    failures.append(f"{figure}: printed {end} {value:g} but the samples give {read:g}")
        worst[figure] = (values[number], number, sigma)

    # signoff sim exits 1 when a row misses, which the limits below judge
    if returncode not in (None, 0) and (failures or returncode != 1 or not missed_row):
        failures.append(f"signoff sim exited {returncode}: {message}")
    return nominal, worst, failures, view


def simulate(corner, settings, samples, out, jobs):
    stdout, returncode, message = run_sim(corner, settings, samples, out, jobs)
    return read_case(stdout, returncode, message, out, corner, samples, settings)

# ==============================================================================
# Judging and output
# ==============================================================================


def judge(name, corner, settings, samples, nominal, worst, failures, limits):
    row = {
        "case":     name,
        "corner":   corner,
        "settings": " ".join(f"{key}={value}" for key, value in settings.items()),
        "samples":  samples,
    }
    misses = []
    for figure, _, _ in FIGURES:
        value, number, sigma = worst.get(figure, (None, None, None))
        row[f"{figure}_nominal"] = nominal.get(figure)
        row[f"{figure}_worst"] = value
        row[f"{figure}_worst_sample"] = number
        row[f"{figure}_sigma"] = sigma
        limit_name, low, high = limits[figure]
        if value is None:
            misses.append(f"{limit_name} not measured")
            continue
        if low is not None and value < low:
            misses.append(f"{limit_name} {value:.4g} < {low} (sample {number})")
        if high is not None and value > high:
            misses.append(f"{limit_name} {value:.4g} > {high} (sample {number})")
    row["misses"] = "; ".join(misses)
    row["failures"] = "; ".join(failures)
    return row


def heading(command, started, revision, views, drawn):
    extracted = "".join(f", and the extracted layout of {name}" for name in drawn)
    return (f"# generated by {command} at {started}, {revision}; "
            f"{BENCH} with mismatch on: {' / '.join(views) or 'view not printed'}{extracted}")


def write_record(path, text, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(text + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("" if value is None else value) for key, value in row.items()})


def print_table(text, rows):
    width = max(len(row["case"]) for row in rows) + 2
    print(text)
    print(f"{'case':<{width}}{'cmrr':>8}{'worst':>8}{'sample':>8}{'phase':>8}{'worst':>8}"
          f"{'sample':>8}  misses")
    print(f"{'':<{width}}{'dB':>8}{'dB':>8}{'':>8}{'deg':>8}{'deg':>8}")
    for row in rows:
        cells = ""
        for figure, form in [("cmrr_db", "{:.2f}"), ("phase_imbalance_deg", "{:.3f}")]:
            for key, shape in [("nominal", form), ("worst", form), ("worst_sample", "{}")]:
                value = row[f"{figure}_{key}"]
                cells += f"{'-' if value is None else shape.format(value):>8}"
        notes = "; ".join(filter(None, [row["misses"],
                                        row["failures"] and "FAILED " + row["failures"]]))
        print(f"{row['case']:<{width}}{cells}  {notes}".rstrip())

# ==============================================================================
# Main
# ==============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Record the worst CMRR and phase imbalance over mismatch samples.")
    parser.add_argument("--samples", type=int, default=100, help="mismatch samples at each case")
    parser.add_argument("--out", default="build/mismatch", help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--record", default=RECORD, help="CSV to write")
    options = parser.parse_args(argv)
    if options.samples < 1:
        parser.error("--samples must be at least 1")
    out = Path(options.out)
    if not out.is_absolute():
        out = ROOT / out
    record = Path(options.record)
    if not record.is_absolute():
        record = ROOT / record

    limits = read_limits()
    drawn = [cell["name"] for cell in tomllib.loads((ROOT / CONFIG).read_text())
             .get("cell", []) if cell.get("layout")]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    rows, views = [], []
    for name, corner, settings in read_cases():
        print(f"mismatch: {name}, {options.samples} samples", file=sys.stderr, flush=True)
        nominal, worst, failures, view = simulate(corner, settings, options.samples,
                                                  out / name, options.jobs)
        if view and view not in views:
            views.append(view)
        failures += [f"{cell} simulated from its schematic" for cell in drawn
                     if view and cell in view]
        rows.append(judge(name, corner, settings, options.samples, nominal, worst, failures, limits))

    script = os.path.relpath(Path(sys.argv[0]).resolve(), ROOT)
    command = shlex.join([script, *(sys.argv[1:] if argv is None else argv)])
    text = heading(command, started, records.commit(ROOT), views, drawn)
    write_record(record, text, rows)
    print_table(text, rows)
    print(f"\nwrote {os.path.relpath(record, ROOT)}")

    failed = [row["case"] for row in rows if row["failures"]]
    if failed:
        print(f"mismatch: simulation failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
