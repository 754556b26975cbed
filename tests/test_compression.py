# ------------------------------------------------------------------------------
# test_compression.py
# Compression record on known gain curves
# ------------------------------------------------------------------------------

import csv
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from wesplit import datasheet

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests" / "cases" / "compression"

spec = importlib.util.spec_from_file_location("compression", REPO / "benches" / "compression.py")
compression = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compression)

FREQUENCY = compression.FREQUENCY_HZ
POINTS    = 64

# high gain falls from 9.5 to 8.0 dB between -10 and -5 dBm, so 9.0 dB is
# crossed a third of the way, at -8.333 dBm
HIGH_P1DB = -10 + 5 * (0.5 / 1.5)

# ==============================================================================
# Case writers
# ==============================================================================


def curves():
    with (CASE / "curves.csv").open() as handle:
        return list(csv.DictReader(handle))


def stdout():
    return (CASE / "stdout.txt").read_text()


# The case's output as it reads where the low-gain sweep reaches its 1 dB
# point at 2.5 dBm
def low_gain_reached():
    lines = stdout().splitlines()
    lines[1] = "compression tt gain_low=1.0: ip1db_dbm=2.5, gain_small_db=-6"
    return "\n".join(lines) + "\n"


def level_name(power):
    return f"compression_{power:g}.txt"


# One level as ngspice's wrdata leaves it, sampled on the post's own grid
def write_level(path, power, gain_db):
    time = np.arange((compression.PERIODS + 1) * POINTS + 1) / (FREQUENCY * POINTS)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
    source = emf * np.sin(2 * np.pi * FREQUENCY * time)
    half = 0.5 * 10 ** (gain_db / 20) * source
    lines = [" " + " ".join(f"{name:<15}" for name in ("time", "v(out_p)", "v(out_n)", "v(src)"))]
    lines += [" " + " ".join(f"{value: .10e}" for value in row)
              for row in zip(time, half, -half, source)]
    path.write_text("\n".join(lines) + "\n")


def write_run(out, rows=None):
    for row in rows or curves():
        folder = compression.run_folder(out, row["mode"])
        folder.mkdir(parents=True, exist_ok=True)
        write_level(folder / level_name(float(row["pin_dbm"])), float(row["pin_dbm"]), float(row["gain_db"]))
    return out

# ==============================================================================
# Curves and 1 dB points
# ==============================================================================


def test_known_curves_give_their_1db_points(tmp_path):
    found, points, failures = compression.gather(write_run(tmp_path), stdout())
    assert failures == []

    levels, p1db, small_signal = found["high gain"]
    assert [round(level["pin_dbm"], 6) for level in levels] == [-30, -20, -10, -5, -2.5]
    assert [round(level["gain_db"], 6) for level in levels] == [10.0, 9.8, 9.5, 8.0, 6.0]
    assert p1db == pytest.approx(HIGH_P1DB, abs=1e-4)
    assert small_signal == pytest.approx(10.0, abs=1e-6)

    levels, p1db, small_signal = found["low gain"]
    assert p1db is None
    assert small_signal == pytest.approx(-6.0, abs=1e-6)
    assert points == ["high gain: -8.33 dBm input, small-signal gain 10.00 dB",
                      "low gain: not reached, the gain falls at most 0.50 dB "
                      "up to the highest level, 0.00 dBm"]


def test_levels_are_read_from_whatever_files_the_folder_holds(tmp_path):
    rows = curves() + [{"mode": "low gain", "pin_dbm": "5", "gain_db": "-7.5"}]
    found, points, failures = compression.gather(write_run(tmp_path, rows), stdout())
    levels, p1db, _ = found["low gain"]
    assert [round(level["pin_dbm"], 6) for level in levels] == [-20, -10, 0, 5]
    assert p1db == pytest.approx(0 + 5 * (0.5 / 1.0), abs=1e-4)

    # the post's line still says the sweep stopped short, so the two disagree
    assert failures == [f"low gain: 1 dB point {p1db:.3f} dBm here, the bench's post says "
                        f"'{compression.printed_result(stdout(), 'low gain')[1]}'"]


def test_post_that_disagrees_fails(tmp_path):
    text = stdout().replace("ip1db_dbm=-8.3333", "ip1db_dbm=-8.5")
    _, _, failures = compression.gather(write_run(tmp_path), text)
    assert len(failures) == 1 and failures[0].startswith("high gain: 1 dB point -8.333 dBm here")


def test_post_failing_otherwise_fails(tmp_path):
    text = stdout().replace("so the sweep stopped short of the 1 dB point", "file is empty")
    _, _, failures = compression.gather(write_run(tmp_path), text)
    assert len(failures) == 1 and failures[0].startswith("low gain: the bench's post says")


def test_missing_line_fails(tmp_path):
    text = "".join(line + "\n" for line in stdout().splitlines() if "gain_low=0.0:" not in line)
    _, _, failures = compression.gather(write_run(tmp_path), text)
    assert failures == ["high gain: signoff sim printed no line for this mode"]


def test_missing_mode_fails(tmp_path):
    rows = [row for row in curves() if row["mode"] == "high gain"]
    found, _, failures = compression.gather(write_run(tmp_path, rows), stdout())
    assert list(found) == ["high gain"]
    assert len(failures) == 1 and failures[0].startswith("low gain: ")
    assert "0 compression_*.txt files" in failures[0]


def test_source_that_differs_from_the_file_name_fails(tmp_path):
    write_run(tmp_path)
    folder = compression.run_folder(tmp_path, "high gain")
    (folder / level_name(-10)).rename(folder / level_name(-12.5))
    _, _, failures = compression.gather(tmp_path, stdout())
    assert len(failures) == 1 and "expected -12.5 dBm from the file name" in failures[0]


def test_garbled_level_fails(tmp_path):
    write_run(tmp_path)
    path = compression.run_folder(tmp_path, "low gain") / level_name(-10)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    _, _, failures = compression.gather(tmp_path, stdout())
    assert len(failures) == 1 and "line 41" in failures[0] and "is not a number" in failures[0]


def test_file_without_a_power_fails(tmp_path):
    write_run(tmp_path)
    (compression.run_folder(tmp_path, "high gain") / "compression_top.txt").write_text("time\n")
    _, _, failures = compression.gather(tmp_path, stdout())
    assert len(failures) == 1 and "no input power in the file name" in failures[0]

def test_exit_explained_by_a_missed_point(tmp_path):
    found, _, failures = compression.gather(write_run(tmp_path), stdout())
    assert compression.exit_notes(1, "", found, failures) == [
        "signoff sim exited 1, because the bench's post finds no 1 dB point in low gain"]
    assert failures == []


def test_exit_not_explained_fails(tmp_path):
    rows = curves() + [{"mode": "low gain", "pin_dbm": "5", "gain_db": "-7.5"}]
    text = low_gain_reached()
    found, _, failures = compression.gather(write_run(tmp_path, rows), text)
    assert failures == []
    assert compression.exit_notes(2, "error: out of disk\n", found, failures) == []
    assert failures == ["signoff sim exited 2 (error: out of disk)"]
    assert compression.exit_notes(0, "", found, []) == []


def test_exit_of_a_row_of_the_other_mode_is_noted(tmp_path):
    rows = curves() + [{"mode": "low gain", "pin_dbm": "5", "gain_db": "-7.5"}]
    text = low_gain_reached()
    found, _, failures = compression.gather(write_run(tmp_path, rows), text)
    missed = "row ip1db_low, missed on the schematic: -13.3 dBm (at least 0) at tt gain_low=0.0\n"
    assert compression.exit_notes(1, "", found, failures, missed) == [
        "signoff sim exited 1, because row ip1db_low judged both modes' points against its own mode's limit"]
    assert failures == []
    assert compression.exit_notes(2, "", found, failures, missed) == []
    assert failures == ["signoff sim exited 2 (no message)"]

# ==============================================================================
# Bench, post and output
# ==============================================================================


def test_printed_result():
    assert compression.printed_result(stdout(), "high gain") == (
        -8.3333, "ip1db_dbm=-8.3333, gain_small_db=10")
    figure, text = compression.printed_result(stdout(), "low gain")
    assert figure is None and compression.STOPPED in text
    assert compression.printed_view(stdout()) == "schematic of wesplit_bias, wesplit_input, wesplit_coil"


@pytest.mark.parametrize("post, problem", [
    (".venv/bin/python -m wesplit.measure compression", None),
    (".venv/bin/python -m wesplit.measure compression --periods 40", "sets its own window"),
])
def test_check_post(post, problem):
    config = f'[[bench]]\nname = "compression"\ndeck = "benches/compression.sp"\npost = "{post}"\n'
    problems = compression.check_post(config)
    assert (problems == []) if problem is None else (problem in problems[0])


def test_check_post_of_the_project():
    assert compression.check_post((REPO / compression.CONFIG).read_text()) == []


def test_record_names_its_run_and_the_missed_point(tmp_path):
    found, points, failures = compression.gather(write_run(tmp_path / "run"), stdout())
    head = compression.heading("2026-01-01 00:00 UTC", "commit 0123456789ab",
                               compression.printed_view(stdout()), points,
                               ["signoff sim exited 1, because the bench's post finds no "
                                "1 dB point in low gain"], failures)
    path = tmp_path / "compression.csv"
    compression.write_record(path, head, found)

    record = datasheet.read_record(path)
    assert record.columns == compression.COLUMNS
    assert len(record.rows) == len(curves())
    assert record.rows[3][:3] == ["high gain", "0", "-5.000"]
    assert datasheet.record_stamp(tmp_path, record) == (
        "Generated by `make datasheet` from compression.csv, made by `make compression`, "
        "commit 0123456789ab, 2026-01-01 00:00 UTC, view: extracted core (wesplit_core from its "
        "layout; schematic of wesplit_bias, wesplit_input, wesplit_coil), nominal (--samples 0), "
        "transient, tt.")
    assert "# 1 dB point, low gain: not reached" in path.read_text()
    assert "# signoff sim exited 1, because" in path.read_text()

    figure = tmp_path / "compression.png"
    compression.plot(figure, "title", found)
    assert figure.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert figure.stat().st_size < 100_000


def test_a_line_that_is_not_figures_gives_no_point():
    text = stdout().replace("gain_low=1.0: the post", "gain_low=1.0: ip1db_dbm=2.5, gain_small_db=-6 the post")
    figure, body = compression.printed_result(text, "low gain")
    assert figure is None and body.startswith("ip1db_dbm=2.5")
