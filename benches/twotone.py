#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# twotone.py
# Two-tone intermodulation record and IIP3
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wesplit import measure, records  # noqa: E402

CONFIG  = "signoff/wesplit.toml"
BENCH   = "twotone"
DECK    = "benches/twotone.sp"
RECORD  = "doc/records/twotone.csv"
SUMMARY = "doc/records/iip3.csv"
PLOT    = "doc/records/twotone.png"
OUT     = "build/twotone"
JOBS    = 2

# ==============================================================================
# Modes, corners and tone powers
# ==============================================================================
# The low-gain powers sit 21 dB above the high-gain ones. At 16 dB above,
# the same distance from compression as the gain step, the lowest point's
# third-order product lay near the numerical floor (-133 dBm) and bent the
# first slope to 3.25; the low-gain IIP3 near +12 dBm leaves room above.

MODES = records.GAIN_MODES

HIGH_POWERS_DBM = [-50, -45, -40, -35, -30, -25, -20]
LOW_POWERS_DBM  = [-29, -24, -19, -14, -9, -4, 1]

# mode         corner     powers
SERIES = [
    ("high gain", "tt",      HIGH_POWERS_DBM),
    ("high gain", "ss_cold", HIGH_POWERS_DBM),
    ("high gain", "ff_hot",  HIGH_POWERS_DBM),
    ("low gain",  "tt",      LOW_POWERS_DBM),
]

# ==============================================================================
# Tones and window, as set in benches/twotone.sp
# ==============================================================================

F_LOW_HZ    = 2.43e9
F_HIGH_HZ   = 2.45e9
WINDOW_S    = 100e-9
SETTLE_S    = 20e-9
STEP_S      = 2e-12
RELTOL      = 1e-5
IM3_LOW_HZ  = 2 * F_LOW_HZ - F_HIGH_HZ
IM3_HIGH_HZ = 2 * F_HIGH_HZ - F_LOW_HZ
PERIODS_LOW = round(F_LOW_HZ * WINDOW_S)

# ==============================================================================
# Limits of the record
# ==============================================================================

DIFF_OHMS        = 100.0
SETTLED_DB       = 0.05
SOURCE_DB        = 0.01
SLOPE_TOLERANCE  = 0.2
SPAN_TOLERANCE_S = 2 * STEP_S
MIN_FIT_POINTS   = 2

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

RECORD_COLUMNS  = ["mode", "corner", "pin_dbm", "fundamental_dbm", "im3_dbm",
                   "im3_lower_dbm", "im3_upper_dbm", "gain_db", "window_change_db"]
SUMMARY_COLUMNS = ["mode", "corner", "iip3_dbm", "oip3_dbm", "fit_pin_dbm",
                   "fundamental_slope", "im3_slope", "status"]

# ==============================================================================
# Deck
# ==============================================================================


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_settings(text):
    found = {}
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if tran:
        step, stop, start, largest = (spice_number(field) for field in tran.groups())
        found.update({"time step": max(step, largest), "settling": start,
                      "window": (stop - start) / 2})
    reltol = re.search(r"^\.options\b.*\breltol=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if reltol:
        found["reltol"] = spice_number(reltol.group(1))
    for name in ("VS1", "VS2"):
        tone = re.search(rf"^{name}\s.*\bsin\(\s*0\s+\{{amp\}}\s+(\S+)", text, re.MULTILINE)
        if tone:
            found[f"{name} frequency"] = spice_number(tone.group(1))
    return found


def check_deck():
    expected = {"time step": STEP_S, "settling": SETTLE_S, "window": WINDOW_S, "reltol": RELTOL,
                "VS1 frequency": F_LOW_HZ, "VS2 frequency": F_HIGH_HZ}
    found = deck_settings((ROOT / DECK).read_text())
    problems = []
    for name, value in expected.items():
        if name not in found:
            problems.append(f"{name} not found")
        elif not math.isclose(found[name], value, rel_tol=1e-9):
            problems.append(f"{name} is {found[name]:g}, expected {value:g}")
    return problems

# ==============================================================================
# Simulation
# ==============================================================================


def series_name(mode, corner):
    return f"{corner}, {mode}"


def simulate(mode, corner, powers, out, jobs=JOBS):
    name = series_name(mode, corner)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0",
               "--at", "pin_dbm=" + ",".join(f"{power:g}" for power in powers),
               "--at", f"gain_low={MODES[mode]}",
               "-j", str(jobs), "--out", str(out)]
    print(f"twotone: {' '.join(command)}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return None, [f"{name}: signoff sim did not start ({error})"]

    view = None
    for line in result.stdout.splitlines():
        if line.startswith("Not a sign-off."):
            view = line.removeprefix("Not a sign-off.").split("; runs in")[0].strip()
            view = view[:1].lower() + view[1:]

    failures = []
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        failures.append(f"{name}: signoff sim exited {result.returncode} ({last})")
    return view, failures


# signoff names a run after its swept parameters in alphabetical order
def run_folder(out, mode, corner, power):
    return out / "spec" / BENCH / f"{corner}_gain_low_{float(MODES[mode])}_pin_dbm_{float(power)}"


def series_folder(out, mode, corner):
    return out / f"{corner}_{mode.replace(' ', '_')}"

# ==============================================================================
# Tone powers
# ==============================================================================


def output_dbm(amplitude):
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * DIFF_OHMS) / 1e-3)


def windows(time):
    late = measure.window_grid(time, F_LOW_HZ, PERIODS_LOW)
    early = late - WINDOW_S
    if early[0] < time[0] - SPAN_TOLERANCE_S:
        raise measure.DataError(f"the record starts at {time[0]:.4g} s, after the "
                                f"settling window's start at {early[0]:.4g} s")
    recorded = np.count_nonzero((time >= early[0]) & (time < late[0]))
    if recorded < measure.MIN_RECORD_POINTS * PERIODS_LOW:
        raise measure.DataError(f"{recorded} time points in the settling window, expected "
                                f"at least {measure.MIN_RECORD_POINTS} a period")
    return early, late


def check_span(time):
    expected = (SETTLE_S, SETTLE_S + 2 * WINDOW_S)
    if abs(time[0] - expected[0]) > SPAN_TOLERANCE_S or abs(time[-1] - expected[1]) > SPAN_TOLERANCE_S:
        raise measure.DataError(f"record spans {time[0]:.6g}..{time[-1]:.6g} s, expected "
                                f"{expected[0]:.6g}..{expected[1]:.6g} s as in {DECK}")
    largest = float(np.max(np.diff(time)))
    if largest > STEP_S + SPAN_TOLERANCE_S / 100:
        raise measure.DataError(f"time step of {largest:.4g} s in the record, "
                                f"expected at most {STEP_S:g} s")


def measure_run(path, power):
    with measure.blame(path):
        table = measure.read_table(path, "time")
        time = table.scale
        check_span(time)
        early, late = windows(time)
        diff = table.real("v(out_p)") - table.real("v(out_n)")
        source = table.real("v(src)")

        for frequency in (F_LOW_HZ, F_HIGH_HZ):
            available = measure.available_power_dbm(measure.tone(time, source, late, frequency))
            if abs(available - power) > SOURCE_DB:
                raise measure.DataError(f"source tone at {measure.describe_hz(frequency)} has "
                                        f"{available:.3f} dBm available, expected {power:g} dBm")

        def level(grid, frequency):
            return output_dbm(measure.tone(time, diff, grid, frequency))

        fundamentals = [level(late, F_LOW_HZ), level(late, F_HIGH_HZ)]
        earlier = [level(early, F_LOW_HZ), level(early, F_HIGH_HZ)]
        products = [level(late, IM3_LOW_HZ), level(late, IM3_HIGH_HZ)]
        change = max(abs(now - before) for now, before in zip(fundamentals, earlier))

        # the weaker tone and the stronger product, so IIP3 errs low
        return measure.finite({
            "fundamental_dbm":  min(fundamentals),
            "im3_dbm":          max(products),
            "im3_lower_dbm":    products[0],
            "im3_upper_dbm":    products[1],
            "gain_db":          min(fundamentals) - power,
            "window_change_db": change,
        })

# ==============================================================================
# Intercept
# ==============================================================================


def holds(fundamental_slope, im3_slope):
    return abs(fundamental_slope - 1) <= SLOPE_TOLERANCE and abs(im3_slope - 3) <= SLOPE_TOLERANCE


def intercept(rows):
    power = np.array([row["pin_dbm"] for row in rows], dtype=float)
    fundamental = np.array([row["fundamental_dbm"] for row in rows])
    im3 = np.array([row["im3_dbm"] for row in rows])
    step = np.diff(power)
    fundamental_slopes = np.diff(fundamental) / step
    im3_slopes = np.diff(im3) / step

    # The run of holding segments must start at the lowest power, whose point
    # shows that the products stand above the numerical floor.
    count = 0
    while count < len(step) and holds(fundamental_slopes[count], im3_slopes[count]):
        count += 1
    if count + 1 < MIN_FIT_POINTS:
        raise measure.DataError(
            f"slopes do not hold from {power[0]:g} to {power[1]:g} dBm "
            f"(fundamental {fundamental_slopes[0]:.3f}, IM3 {im3_slopes[0]:.3f})")

    fit = slice(0, count + 1)
    iip3 = float(np.mean(power[fit] + (fundamental[fit] - im3[fit]) / 2))
    gain = float(np.mean(fundamental[fit] - power[fit]))
    return {
        "iip3_dbm":          iip3,
        "oip3_dbm":          iip3 + gain,
        "gain_db":           gain,
        "offset_db":         float(np.mean(im3[fit] - 3 * power[fit])),
        "fit_pin_dbm":       [float(value) for value in power[fit]],
        "fundamental_slope": float(np.polyfit(power[fit], fundamental[fit], 1)[0]),
        "im3_slope":         float(np.polyfit(power[fit], im3[fit], 1)[0]),
    }

# ==============================================================================
# Output
# ==============================================================================


def describe_series():
    parts = []
    for mode, gain_low in MODES.items():
        corners = [corner for name, corner, _ in SERIES if name == mode]
        powers = next(powers for name, _, powers in SERIES if name == mode)
        parts.append(f"{mode} (gain_low = {gain_low}) at {', '.join(corners)}, "
                     f"pin_dbm {powers[0]:g} to {powers[-1]:g} in steps of {powers[1] - powers[0]:g}")
    return "; ".join(parts)


def heading(started, commit, views, failures):
    view = " / ".join(views) or "view not printed"
    lines = [
        "generated by benches/twotone.py",
        "command: make twotone",
        f"view: extracted core (wesplit_core from its layout; {view}), nominal (--samples 0), transient",
        f"run: {started}, {commit}",
        f"modes: {describe_series()}",
        f"tones: {F_LOW_HZ / 1e9:g} and {F_HIGH_HZ / 1e9:g} GHz, each of available power pin_dbm "
        f"from a 50 ohm source; products at {IM3_LOW_HZ / 1e9:g} and {IM3_HIGH_HZ / 1e9:g} GHz",
        f"window: the last {WINDOW_S * 1e9:g} ns of a {(SETTLE_S + 2 * WINDOW_S) * 1e9:g} ns "
        f"transient from the operating point, whole periods of both tones and both products; "
        f"the {WINDOW_S * 1e9:g} ns before it must give the same tones within {SETTLED_DB} dB",
        f"time step: at most {STEP_S * 1e12:g} ps, reltol {RELTOL:g}",
        f"output power: differential tone amplitude into {DIFF_OHMS:g} ohm, "
        f"|v(out_p) - v(out_n)|^2 / (2 x {DIFF_OHMS:g} ohm), at the mixer copy's gates",
        "fundamental: the weaker tone; im3: the stronger product",
        f"fit: from the lowest power up while the fundamental slope is within "
        f"{SLOPE_TOLERANCE} of 1 and the IM3 slope within {SLOPE_TOLERANCE} of 3; "
        "iip3 = mean of pin + (fundamental - im3) / 2 there; slopes: least squares there",
    ]
    if failures:
        lines += [f"FAILED: {failure}" for failure in failures]
    else:
        lines.append("failures: none")
    return "".join(f"# {line}\n" for line in lines)


def write_csv(path, head, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(head)
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: format_cell(row.get(key)) for key in columns})


def format_cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.4f}"
    if isinstance(value, list):
        return " ".join(f"{item:g}" for item in value)
    return value


def plot(path, rows_of, fits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(SERIES), figsize=(12.5, 3.6), sharey=True)
    for axis, (mode, corner, _) in zip(axes, SERIES):
        key = (mode, corner)
        rows = rows_of.get(key, [])
        axis.set_title(series_name(mode, corner), fontsize=10)
        axis.set_xlabel("input power per tone (dBm)")
        axis.grid(True, linewidth=0.4, alpha=0.5)
        if not rows:
            axis.text(0.5, 0.5, "no runs", transform=axis.transAxes, ha="center")
            continue

        power = np.array([row["pin_dbm"] for row in rows], dtype=float)
        axis.plot(power, [row["fundamental_dbm"] for row in rows], "o", color="tab:blue",
                  markersize=4, label="fundamental")
        axis.plot(power, [row["im3_dbm"] for row in rows], "s", color="tab:red",
                  markersize=4, label="IM3")

        fit = fits.get(key)
        if fit is None:
            axis.text(0.5, 0.9, "slopes do not hold", transform=axis.transAxes, ha="center")
            continue
        line = np.linspace(power[0], fit["iip3_dbm"] + 2, 50)
        axis.plot(line, line + fit["gain_db"], "--", color="tab:blue", linewidth=0.8,
                  label="1:1 fit")
        axis.plot(line, 3 * line + fit["offset_db"], "--", color="tab:red", linewidth=0.8,
                  label="3:1 fit")
        axis.plot([fit["iip3_dbm"]], [fit["oip3_dbm"]], "kx", markersize=8)
        axis.axvline(fit["iip3_dbm"], color="black", linestyle=":", linewidth=0.8)
        axis.annotate(f"IIP3 {fit['iip3_dbm']:.1f} dBm", (fit["iip3_dbm"], fit["oip3_dbm"]),
                      textcoords="offset points", xytext=(-90, 6), fontsize=8)

    axes[0].set_ylabel("differential output (dBm, 100 ohm)")
    axes[0].set_ylim(-150, 30)
    axes[0].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": "benches/twotone.py (make twotone)"})
    plt.close(figure)

# ==============================================================================
# Main
# ==============================================================================


def main():
    parser = argparse.ArgumentParser(description="Record the balun's two-tone IIP3.")
    parser.add_argument("--out", default=OUT, help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="cores that signoff sim may use")
    options = parser.parse_args()
    out = Path(options.out)
    if not out.is_absolute():
        out = ROOT / out

    problems = check_deck()
    if problems:
        sys.exit(f"twotone: {DECK} does not match this script: {'; '.join(problems)}")

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = records.commit(ROOT)
    failures, views = [], []
    rows_of, fits, summary = {}, {}, []

    for mode, corner, powers in SERIES:
        name = series_name(mode, corner)
        folder = series_folder(out, mode, corner)
        view, simulated = simulate(mode, corner, powers, folder, options.jobs)
        failures += simulated
        if view and view not in views:
            views.append(view)

        rows, unsettled = [], []
        for power in powers:
            path = run_folder(folder, mode, corner, power) / "twotone.txt"
            try:
                figures = measure_run(str(path), power)
            except measure.MeasureError as error:
                failures.append(f"{name} at {power:g} dBm: {error}")
                continue
            if figures["window_change_db"] > SETTLED_DB:
                unsettled.append(f"{power:g} dBm")
                failures.append(f"{name} at {power:g} dBm: fundamental moved "
                                f"{figures['window_change_db']:.3f} dB between windows")
            rows.append({"mode": mode, "corner": corner, "pin_dbm": power, **figures})
        rows_of[(mode, corner)] = rows

        entry = {"mode": mode, "corner": corner}
        if len(rows) < len(powers):
            entry["status"] = "missing runs"
        else:
            try:
                fit = intercept(rows)
            except measure.DataError as error:
                failures.append(f"{name}: {error}")
                entry["status"] = str(error)
            else:
                fits[(mode, corner)] = fit
                entry.update(fit)
                entry["status"] = f"not settled at {', '.join(unsettled)}" if unsettled else "ok"
        summary.append(entry)

    head = heading(started, commit, views, failures)
    write_csv(ROOT / RECORD, head, RECORD_COLUMNS,
              [row for mode, corner, _ in SERIES for row in rows_of[(mode, corner)]])
    write_csv(ROOT / SUMMARY, head, SUMMARY_COLUMNS, summary)
    plot(ROOT / PLOT, rows_of, fits)

    for entry in summary:
        iip3 = entry.get("iip3_dbm")
        figure = f"{iip3:.2f} dBm" if iip3 is not None else "none"
        print(f"{series_name(entry['mode'], entry['corner']):<20} IIP3 {figure}  {entry['status']}")
    print(f"wrote {RECORD}, {SUMMARY} and {PLOT}")

    if failures:
        for failure in failures:
            print(f"twotone: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
