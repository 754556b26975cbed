#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wideband.py
# Balun swept from 0.5 to 6 GHz at every corner
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import datetime
import io
import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))

from wesplit import measure, simout  # noqa: E402

CONFIG  = "signoff/wesplit.toml"
LIMITS  = "signoff/wesplit.limits.toml"
CORE    = "wesplit_core"
RECORD  = "doc/records/wideband.csv"
FIGURE  = "doc/records/wideband.png"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

WIDE_POINTS = 45
BAND_POINTS = 81

FIGURES = ["gain_db", "cmrr_db", "amp_imbalance_db", "phase_imbalance_deg", "s11_db", "nf_db"]
COLUMNS = ["corner", "frequency_hz", *FIGURES]

# in-band worst of each figure
WORST = {
    "gain_db":             lambda values: float(np.min(values)),
    "cmrr_db":             lambda values: float(np.min(values)),
    "amp_imbalance_db":    measure.worst_magnitude,
    "phase_imbalance_deg": measure.worst_magnitude,
    "s11_db":              measure.worst_highest,
    "nf_db":               measure.worst_highest,
}

# signed-off benches against this record at the same points
REFERENCE_BENCHES = ["ac", "sp", "noise"]
AGREEMENT = [
    # record figure          where      bench figure
    ("gain_db",              "center",  "gain_db"),
    ("cmrr_db",              "center",  "cmrr_db"),
    ("s11_db",               "center",  "s11_2g44_db"),
    ("nf_db",                "center",  "nf_db"),
    ("phase_imbalance_deg",  "band",    "phase_imbalance_deg"),
    ("s11_db",               "band",    "s11_db"),
]
AGREEMENT_TOLERANCE = 0.05

# panels: figure, specification row, axis label
PANELS = [
    ("gain_db",             "gain",            "Gain (dB)"),
    ("cmrr_db",             "cmrr",            "CMRR (dB)"),
    ("phase_imbalance_deg", "phase_imbalance", "Phase imbalance (deg)"),
    ("s11_db",              "s11",             "S11 (dB)"),
    ("nf_db",               "noise_figure",    "Noise figure (dB)"),
]

# ==============================================================================
# Simulation
# ==============================================================================


class RunFailure(Exception):
    pass


def relative(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def sim_command(benches, corner, out):
    return ["signoff", "sim", CONFIG, *benches, "--corner", corner,
            "--samples", "0", "-j", "1", "--out", relative(out)]


def simulate(benches, corner, out):
    command = sim_command(benches, corner, out)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RunFailure(f"signoff sim did not start ({error})") from None

    figures, problems, view = simout.read_output(result.stdout, benches)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or result.stdout.strip().splitlines()
                or ["no message"])[-1]
        problems.append(f"signoff sim exited {result.returncode}: {last}")
    if view is None:
        problems.append("signoff sim printed no view line")
    elif CORE in view:
        problems.append(f"{CORE} was simulated from its schematic ({view})")
    if problems:
        raise RunFailure("; ".join(problems))
    return figures, view

# ==============================================================================
# Reading a run
# ==============================================================================


def read_ac(path):
    with measure.blame(path):
        table = measure.read_table(path, "frequency")
        v_p = table.complex("v(out_p)")
        v_n = table.complex("v(out_n)")
        v_in = table.complex("v(rf_in)")
        return table.scale, {
            "gain_db":             measure.differential_gain_db(v_p, v_n, v_in),
            "cmrr_db":             measure.cmrr_db(v_p, v_n),
            "amp_imbalance_db":    measure.amp_imbalance_db(v_p, v_n),
            "phase_imbalance_deg": measure.phase_imbalance_deg(v_p, v_n),
        }


def read_noise(path):
    with measure.blame(path):
        table = measure.read_table(path, "frequency")
        return table.scale, {"nf_db": measure.noise_figure_db(table.real("inoise_spectrum"))}


def read_sp(path):
    with measure.blame(path):
        frequency, s11 = measure.read_s11(str(path))
        return frequency, {"s11_db": measure.s11_db(s11)}


def read_sweep(directory, suffix, points):
    frequency, values = read_ac(directory / f"ac_{suffix}.txt")
    for reader, name in [(read_noise, f"noise_{suffix}.txt"), (read_sp, f"sp_{suffix}.s2p")]:
        path = directory / name
        other, figures = reader(path)
        if len(other) != len(frequency) or np.any(
                np.abs(other - frequency) > measure.POINT_TOLERANCE_HZ):
            raise RunFailure(f"{relative(path)}: frequencies differ from "
                             f"ac_{suffix}.txt")
        values.update(figures)
    if len(frequency) != points:
        raise RunFailure(f"{relative(directory)}/ac_{suffix}.txt: {len(frequency)} points, "
                         f"expected {points}")
    return frequency, values


def read_run(directory):
    try:
        wide_frequency, wide = read_sweep(directory, "wide", WIDE_POINTS)
        band_frequency, band = read_sweep(directory, "band", BAND_POINTS)
    except measure.MeasureError as error:
        raise RunFailure(f"{relative(Path(error.path))}: {error.problem}") from None

    frequency = np.concatenate([wide_frequency, band_frequency])
    order = np.argsort(frequency, kind="stable")
    frequency = frequency[order]
    if np.any(np.diff(frequency) <= measure.POINT_TOLERANCE_HZ):
        raise RunFailure("the wide and band sweeps share a point")
    values = {name: np.concatenate([wide[name], band[name]])[order] for name in FIGURES}
    for name, column in values.items():
        if not np.all(np.isfinite(column)):
            raise RunFailure(f"{name} is not finite at some frequency")
    return frequency, values


def summarize(frequency, values):
    try:
        center = measure.index_at(frequency, measure.CENTER_HZ)
        band = measure.band_mask(frequency)
        measure.check_band_edges(frequency, band)
    except measure.DataError as error:
        raise RunFailure(str(error)) from None
    return ({name: float(values[name][center]) for name in FIGURES},
            {name: WORST[name](values[name][band]) for name in FIGURES})

# ==============================================================================
# One corner
# ==============================================================================


def run_corner(corner, out):
    result = {"corner": corner, "commands": [], "failures": [], "agreement": [],
              "frequency": None, "values": None, "center": None, "worst": None, "view": None}

    run_folder = out / corner
    result["commands"].append(shlex.join(sim_command(["wideband"], corner, run_folder)))
    try:
        printed, result["view"] = simulate(["wideband"], corner, run_folder)
        for name, expected in [("wide_points", WIDE_POINTS), ("band_points", BAND_POINTS)]:
            if printed.get(name) != expected:
                raise RunFailure(f"deck printed {name} = {printed.get(name)}, expected {expected}")
        frequency, values = read_run(run_folder / "spec" / "wideband" / corner)
        center, worst = summarize(frequency, values)
    except RunFailure as error:
        result["failures"].append(str(error))
        return result
    result.update(frequency=frequency, values=values, center=center, worst=worst)

    reference_folder = out / "reference" / corner
    result["commands"].append(shlex.join(sim_command(REFERENCE_BENCHES, corner, reference_folder)))
    try:
        bench, _ = simulate(REFERENCE_BENCHES, corner, reference_folder)
    except RunFailure as error:
        result["failures"].append(f"reference benches: {error}")
        return result

    for name, where, bench_name in AGREEMENT:
        recorded = (center if where == "center" else worst)[name]
        if bench_name not in bench:
            result["failures"].append(f"reference benches: {bench_name} not printed")
            continue
        difference = recorded - bench[bench_name]
        label = "at 2.44 GHz" if where == "center" else "in-band worst"
        result["agreement"].append(f"{name} {label} {recorded:.4f} against "
                                   f"{bench_name} {bench[bench_name]:.4f}")
        if abs(difference) > AGREEMENT_TOLERANCE:
            result["failures"].append(f"{name} {label} is {recorded:.4f}, but the signed-off "
                                      f"bench prints {bench_name} = {bench[bench_name]:.4f}")
    return result

# ==============================================================================
# Output
# ==============================================================================


def read_limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / LIMITS).read_text())["spec"]}
    limits = {}
    for _, row_name, _ in PANELS:
        row = rows.get(row_name)
        if row is None:
            sys.exit(f"wideband: no row {row_name} in {LIMITS}")
        limits[row_name] = row
    return limits


def heading(started, results):
    views = sorted({result["view"] for result in results if result["view"]})
    lines = [
        "generated by benches/wideband.py (make wideband)",
        f"view: extracted core ({CORE} from its layout), and the rest as signoff sim "
        f"printed it ({' / '.join(views) or 'not printed'}); nominal, no mismatch (--samples 0)",
        f"run started: {started}",
    ]
    for result in results:
        for command in result["commands"]:
            lines.append(f"{result['corner']}: {command}")
    for result in results:
        if result["agreement"]:
            lines.append(f"{result['corner']}, this record against the ac, sp and noise benches: "
                         + ", ".join(result["agreement"]))
    for result in results:
        for failure in result["failures"]:
            lines.append(f"{result['corner']} FAILED: {' '.join(failure.split())}")
    return ["# " + line for line in lines]


def write_record(path, lines, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("\n".join(lines) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for result in results:
            if result["frequency"] is None:
                continue
            for index, frequency in enumerate(result["frequency"]):
                writer.writerow([result["corner"], f"{round(frequency, -3):.0f}",
                                 *(f"{result['values'][name][index]:.4f}" for name in FIGURES)])


def write_figure(path, results, limits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FixedLocator, FuncFormatter, NullLocator
    from PIL import Image, PngImagePlugin

    figure, axes = plt.subplots(3, 2, figsize=(9, 7), dpi=100, sharex=True)
    panels = axes.flatten()
    plotted = [result for result in results if result["frequency"] is not None]
    for axis, (name, row_name, label) in zip(panels, PANELS):
        axis.axvspan(measure.BAND_LOW_HZ / 1e9, measure.BAND_HIGH_HZ / 1e9,
                     color="0.85", label="2.40 to 2.48 GHz")
        for result in plotted:
            axis.plot(result["frequency"] / 1e9, result["values"][name],
                      linewidth=1.2, label=result["corner"])

        row = limits[row_name]
        bounds = [row[key] for key in ("min", "max") if key in row]
        if name == "phase_imbalance_deg":
            bounds = [-row["max"], row["max"]]
        for index, bound in enumerate(bounds):
            axis.axhline(bound, color="black", linestyle="--", linewidth=1,
                         label="limit, in band" if index == 0 else None)

        axis.set_ylabel(label)
        axis.set_xscale("log")
        axis.grid(True, which="major", color="0.9", linewidth=0.6)

    for axis in panels[3:5]:
        axis.set_xlabel("Frequency (GHz)")
        axis.tick_params(labelbottom=True)
        axis.xaxis.set_major_locator(FixedLocator([0.5, 1, 2, 3, 4, 6]))
        axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.xaxis.set_minor_locator(NullLocator())
    if plotted:
        panels[3].set_xlim(plotted[0]["frequency"][0] / 1e9, plotted[0]["frequency"][-1] / 1e9)

    legend = panels[5]
    legend.axis("off")
    handles, labels = panels[0].get_legend_handles_labels()
    legend.legend(handles, labels, loc="center", frameon=False,
                  title="Extracted core, nominal")

    # A palette of 256 colours keeps the file near a third of matplotlib's RGBA
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        stamp = PngImagePlugin.PngInfo()
        stamp.add_text("Software", "benches/wideband.py (make wideband)")
        image.convert("RGB").quantize(colors=256).save(path, optimize=True, pnginfo=stamp)


def print_summary(results):
    short = ["gain", "cmrr", "amp", "phase", "s11", "nf"]
    units = ["dB", "dB", "dB", "deg", "dB", "dB"]
    print(f"{'corner':<9}{'where':<15}" + "".join(f"{name:>9}" for name in short))
    print(f"{'':<24}" + "".join(f"{unit:>9}" for unit in units))
    for result in results:
        if result["center"] is None:
            print(f"{result['corner']:<9}FAILED")
            continue
        for where, figures in [("2.44 GHz", result["center"]), ("in-band worst", result["worst"])]:
            cells = "".join(f"{figures[name]:>9.3f}" for name in FIGURES)
            print(f"{result['corner'] if where == '2.44 GHz' else '':<9}{where:<15}{cells}")

# ==============================================================================
# Main
# ==============================================================================


def main():
    parser = argparse.ArgumentParser(description="Sweep the balun from 0.5 to 6 GHz at every corner.")
    parser.add_argument("--out", default="build/wideband", help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=[1, 2],
                        help="corners run at a time, each on one core")
    options = parser.parse_args()
    out = Path(options.out)
    if not out.is_absolute():
        out = ROOT / out

    limits = read_limits()
    cells = tomllib.loads((ROOT / CONFIG).read_text()).get("cell", [])
    layouts = [cell.get("layout") for cell in cells if cell.get("name") == CORE]
    if not layouts or not layouts[0]:
        sys.exit(f"wideband: {CONFIG} gives {CORE} no layout")
    if not (ROOT / layouts[0]).is_file():
        sys.exit(f"wideband: {layouts[0]} is missing; run make layout first")

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_corner, corner, out) for corner in CORNERS]
        results = []
        for corner, future in zip(CORNERS, futures):
            results.append(future.result())
            print(f"wideband: {corner} {'failed' if results[-1]['failures'] else 'done'}",
                  file=sys.stderr, flush=True)

    write_record(ROOT / RECORD, heading(started, results), results)
    write_figure(ROOT / FIGURE, results, limits)
    print_summary(results)
    print(f"\nwrote {RECORD} and {FIGURE}")

    failed = False
    for result in results:
        for failure in result["failures"]:
            print(f"wideband: {result['corner']}: {failure}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
