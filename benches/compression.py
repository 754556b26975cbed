#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# compression.py
# Gain compression curves of both gain modes
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wesplit import measure, records, simout  # noqa: E402

CONFIG = "signoff/wesplit.toml"
BENCH  = "compression"
RECORD = "doc/records/compression.csv"
FIGURE = "doc/compression.png"
OUT    = "build/compression"
CORNER = "tt"
JOBS   = 2

MODES = records.GAIN_MODES

# ==============================================================================
# Window, as the bench's post takes it
# ==============================================================================

FREQUENCY_HZ = measure.CENTER_HZ
PERIODS      = 20
SOURCE_DB    = 0.01
AGREEMENT_DB = 0.01
MIN_LEVELS   = 3

LEVEL_FILE = re.compile(r"compression_([-+]?\d+(?:\.\d+)?)\.txt")
STOPPED    = "so the sweep stopped short of the 1 dB point"

COLUMNS = ["mode", "gain_low", "pin_dbm", "gain_db", "compression_db"]


class RecordError(Exception):
    pass

# ==============================================================================
# Bench and post
# ==============================================================================


def check_post(config_text):
    benches = tomllib.loads(config_text).get("bench", [])
    post = next((bench.get("post", "") for bench in benches if bench.get("name") == BENCH), None)
    if post is None:
        return [f"no bench called {BENCH} in {CONFIG}"]
    words = post.split()
    if words[-1:] != [BENCH]:
        return [f"the post of bench {BENCH} is '{post}', which sets its own window; "
                f"this script takes {PERIODS} periods at {FREQUENCY_HZ / 1e9:g} GHz"]
    return []


def simulate(out, jobs=JOBS):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", "0",
               "--at", "gain_low=" + ",".join(str(value) for value in MODES.values()),
               "-j", str(jobs), "--out", str(out)]
    print(f"compression: {' '.join(command)}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"signoff sim did not start ({error})") from None
    return result.returncode, result.stdout, result.stderr


def run_folder(out, mode):
    return out / "spec" / BENCH / f"{CORNER}_gain_low_{float(MODES[mode])}"


def printed_view(stdout):
    view, _, _ = simout.scan_run(stdout)
    if view is None:
        return "view not printed"
    return view[:1].lower() + view[1:]


# The bench's own line for one mode: its figures, or the post's complaint
def printed_result(stdout, mode):
    _, _, lines = simout.scan_run(stdout)
    for words, body in lines:
        if words[:2] != [BENCH, CORNER] or not simout.same_settings(words, {"gain_low": MODES[mode]}):
            continue
        figures = simout.parse_figures(body)
        if figures and "ip1db_dbm" in figures:
            return figures["ip1db_dbm"], body
        return None, body
    return None, None

# ==============================================================================
# Levels
# ==============================================================================


def level_files(folder):
    found = []
    for path in sorted(folder.glob("compression_*.txt")):
        match = LEVEL_FILE.fullmatch(path.name)
        if not match:
            raise RecordError(f"{path}: no input power in the file name")
        found.append((float(match.group(1)), path))
    if len(found) < MIN_LEVELS:
        raise RecordError(f"{folder}: {len(found)} compression_*.txt files, "
                          f"expected at least {MIN_LEVELS}")
    return sorted(found)


def measure_level(path, named_dbm):
    with measure.blame(str(path)):
        v_p, v_n, v_src = measure.read_tones(str(path), ("v(out_p)", "v(out_n)", "v(src)"),
                                             FREQUENCY_HZ, PERIODS)
        power = float(measure.available_power_dbm(v_src))
        if abs(power - named_dbm) > SOURCE_DB:
            raise measure.DataError(f"source has {power:.3f} dBm available, "
                                    f"expected {named_dbm:g} dBm from the file name")
        return measure.finite({"pin_dbm": power, "gain_db": measure.ratio_db(v_p - v_n, v_src)})


def curve(folder):
    levels = []
    for named, path in level_files(folder):
        try:
            levels.append(measure_level(path, named))
        except measure.MeasureError as error:
            raise RecordError(f"{error.path}: {error.problem}") from None
    return levels


# The 1 dB point as the bench's post finds it, or None where the sweep ends first
def compression_point(levels):
    powers = [level["pin_dbm"] for level in levels]
    gains = [level["gain_db"] for level in levels]
    try:
        p1db, small_signal = measure.input_p1db(powers, gains)
    except measure.DataError:
        return None, gains[int(np.argmin(powers))]
    return p1db, small_signal


def describe_point(mode, levels, p1db, small_signal):
    top = round(max(level["pin_dbm"] for level in levels), 2) + 0.0
    if p1db is None:
        fall = small_signal - min(level["gain_db"] for level in levels)
        return (f"{mode}: not reached, the gain falls at most {fall:.2f} dB "
                f"up to the highest level, {top:.2f} dBm")
    return f"{mode}: {p1db:.2f} dBm input, small-signal gain {small_signal:.2f} dB"

# ==============================================================================
# Output
# ==============================================================================


def heading(started, commit, view, points, notes, failures):
    lines = [
        "generated by benches/compression.py",
        "command: make compression",
        f"view: extracted core (wesplit_core from its layout; {view}), nominal (--samples 0), "
        f"transient, {CORNER}",
        f"run: {started}, {commit}",
        f"bench: {BENCH} at {FREQUENCY_HZ / 1e9:g} GHz from a 50 ohm source, "
        f"gain_low = 0 (high gain) and 1 (low gain), every level that the run folder holds",
        "gain: differential output v(out_p) - v(out_n) over the source EMF, "
        f"over the last {PERIODS} periods of each level, as the bench's post takes it",
        "compression: the small-signal gain (the lowest level's) less the gain",
        "1 dB point: interpolated between the levels on either side, as the bench's post finds it",
    ]
    lines += [f"1 dB point, {point}" for point in points]
    lines += notes
    if failures:
        lines += [f"FAILED: {failure}" for failure in failures]
    else:
        lines.append("failures: none")
    return "".join(f"# {line}\n" for line in lines)


def write_record(path, head, curves):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(head)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for mode, (levels, _, small_signal) in curves.items():
            for level in levels:
                writer.writerow([mode, MODES[mode], f"{level['pin_dbm']:.3f}",
                                 f"{level['gain_db']:.4f}", f"{small_signal - level['gain_db']:.4f}"])


def plot(path, title, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"high gain": "tab:blue", "low gain": "tab:red"}
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for mode, (levels, p1db, small_signal) in curves.items():
        power = [level["pin_dbm"] for level in levels]
        gain = [level["gain_db"] for level in levels]
        colour = colours.get(mode, "black")
        axis.plot(power, gain, "o-", color=colour, markersize=3.5, linewidth=1.0, label=mode)
        axis.axhline(small_signal - 1, color=colour, linestyle=":", linewidth=0.7)
        if p1db is None:
            axis.annotate("1 dB point above the sweep", (power[-1], gain[-1]),
                          textcoords="offset points", xytext=(-150, 10), fontsize=8, color=colour)
            continue
        gain_at = float(np.interp(p1db, power, gain))
        axis.plot([p1db], [gain_at], "kx", markersize=8)
        axis.annotate(f"P1dB {p1db:.1f} dBm", (p1db, gain_at), textcoords="offset points",
                      xytext=(-85, -14), fontsize=8)

    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain, differential output over EMF (dB)")
    axis.set_title(title, fontsize=7)
    axis.grid(True, linewidth=0.4, alpha=0.5)
    axis.legend(fontsize=8, loc="center left")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": "benches/compression.py (make compression)"})
    plt.close(figure)

# ==============================================================================
# Main
# ==============================================================================


def gather(out, stdout):
    curves, points, failures = {}, [], []
    for mode in MODES:
        try:
            levels = curve(run_folder(out, mode))
        except RecordError as error:
            failures.append(f"{mode}: {error}")
            continue
        p1db, small_signal = compression_point(levels)
        curves[mode] = (levels, p1db, small_signal)
        points.append(describe_point(mode, levels, p1db, small_signal))

        # The bench's post reads the same files, so its line must agree
        printed, text = printed_result(stdout, mode)
        if text is None:
            failures.append(f"{mode}: signoff sim printed no line for this mode")
        elif p1db is None and STOPPED not in text:
            failures.append(f"{mode}: the bench's post says '{text}'")
        elif p1db is not None and (printed is None or abs(printed - p1db) > AGREEMENT_DB):
            failures.append(f"{mode}: 1 dB point {p1db:.3f} dBm here, the bench's post says '{text}'")
    return curves, points, failures


# signoff sim fails where a post fails, and the post fails where the sweep
# stops short, which the record states in place of a 1 dB point. It also
# exits 1 where a row misses, and row ip1db_low judges the high-gain run of
# this sweep against the low-gain limit, so that exit is only noted.
def exit_notes(status, stderr, curves, failures, stdout=""):
    if status == 0:
        return []
    short = [mode for mode, (_, p1db, _) in curves.items() if p1db is None]
    if short and not failures:
        return [f"signoff sim exited {status}, because the bench's post finds no "
                f"1 dB point in {' and '.join(short)}"]
    missed = simout.missed_rows(stdout)
    if status == 1 and missed and not short and not failures:
        return [f"signoff sim exited 1, because row {' and '.join(missed)} judged both modes' "
                f"points against its own mode's limit"]
    last = (stderr.strip().splitlines() or ["no message"])[-1]
    failures.append(f"signoff sim exited {status} ({last})")
    return []


def main():
    parser = argparse.ArgumentParser(description="Record the gain compression of both gain modes.")
    parser.add_argument("--out", default=OUT, help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="cores that signoff sim may use")
    options = parser.parse_args()
    out = Path(options.out)
    if not out.is_absolute():
        out = ROOT / out

    problems = check_post((ROOT / CONFIG).read_text())
    if problems:
        sys.exit(f"compression: {'; '.join(problems)}")

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = records.commit(ROOT)
    try:
        status, stdout, stderr = simulate(out, options.jobs)
    except RecordError as error:
        sys.exit(f"compression: {error}")

    curves, points, failures = gather(out, stdout)
    notes = exit_notes(status, stderr, curves, failures, stdout)

    view = printed_view(stdout)
    write_record(ROOT / RECORD, heading(started, commit, view, points, notes, failures), curves)
    title = (f"Gain compression at {CORNER}, make compression, {started}, {commit}\n"
             f"extracted core (wesplit_core from its layout; {view}), nominal")
    if curves:
        plot(ROOT / FIGURE, title, curves)

    for point in points:
        print(point)
    print(f"wrote {RECORD}" + (f" and {FIGURE}" if curves else ""))

    if failures:
        for failure in failures:
            print(f"compression: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
