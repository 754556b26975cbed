# ------------------------------------------------------------------------------
# test_mismatch.py
# Mismatch record from a committed signoff sim run
# ------------------------------------------------------------------------------

import csv
import importlib.util
import shutil
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests" / "cases" / "mismatch"
ROWS_CASE = REPO / "tests" / "cases" / "mismatch_rows"

spec = importlib.util.spec_from_file_location("mismatch", REPO / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

LIMITS = {
    "cmrr_db":             ("cmrr", 30, None),
    "phase_imbalance_deg": ("phase_imbalance", None, 2.5),
}
SETTINGS = {"c_wind": "1.1"}


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def read(folder, stdout=None, returncode=1, samples=4):
    text = (folder / "stdout.txt").read_text() if stdout is None else stdout
    return mismatch.read_case(text, returncode, "a row missed", folder, "ss_cold", samples,
                              SETTINGS)


def row_of(folder, **options):
    nominal, worst, failures, _ = read(folder, **options)
    return mismatch.judge("ss_cold_c_wind_1.1", "ss_cold", SETTINGS, options.get("samples", 4),
                          nominal, worst, failures, LIMITS)

# ==============================================================================
# Reading the run
# ==============================================================================


def test_worst_sample_of_each_figure(case):
    nominal, worst, failures, view = read(case)
    assert failures == []
    assert worst["cmrr_db"][:2] == (29.8, 2)
    assert worst["phase_imbalance_deg"][:2] == (2.61, 3)
    assert worst["cmrr_db"][2] == pytest.approx(0.982)
    assert nominal["cmrr_db"] == 31.958
    assert view == "Schematic of wesplit_bias, wesplit_input, wesplit_coil"


def test_worst_past_its_limit_is_a_miss(case):
    row = row_of(case)
    assert row["misses"] == "cmrr 29.8 < 30 (sample 2); phase_imbalance 2.61 > 2.5 (sample 3)"
    assert row["failures"] == ""
    assert row["cmrr_db_worst_sample"] == 2
    assert row["settings"] == "c_wind=1.1"


def test_missing_sample_fails(case):
    shutil.rmtree(case / "spec" / "ac" / "ss_cold_c_wind_1.1_sample_3")
    row = row_of(case)
    assert "no post.log for sample 3" in row["failures"]
    # the printed range no longer matches the samples that were read
    assert "phase_imbalance_deg: printed greatest 2.61 but the samples give 2.3" in row["failures"]


def test_fewer_samples_than_asked_fails(case):
    row = row_of(case, samples=5)
    assert "no post.log for sample 5" in row["failures"]


def test_figure_missing_from_a_post_log_fails(case):
    post = case / "spec" / "ac" / "ss_cold_c_wind_1.1_sample_1" / "post.log"
    post.write_text(post.read_text().replace("cmrr_db", "dropped"))
    row = row_of(case)
    assert "cmrr_db not in post.log of sample 1" in row["failures"]


def test_no_sample_at_all_is_not_met(case):
    shutil.rmtree(case / "spec")
    row = row_of(case)
    assert "cmrr not measured" in row["misses"]
    assert "phase_imbalance not measured" in row["misses"]
    assert row["failures"]


def test_missing_range_line_fails(case):
    text = "\n".join(line for line in (case / "stdout.txt").read_text().splitlines()
                     if "mismatch:" not in line)
    row = row_of(case, stdout=text)
    assert "cmrr_db: no range over samples printed" in row["failures"]


def test_unexplained_exit_fails(case):
    text = "\n".join(line for line in (case / "stdout.txt").read_text().splitlines()
                     if not line.startswith("row "))
    row = row_of(case, stdout=text)
    assert "signoff sim exited 1: a row missed" in row["failures"]
    assert "signoff sim exited 2" in row_of(case, returncode=2)["failures"]


def test_base_case_reads_only_its_own_samples(tmp_path):
    # The rows' own coil settings add their samples and range lines to a
    # base run; the base case keeps to its own.
    folder = tmp_path / "run"
    shutil.copytree(ROWS_CASE, folder)
    text = (folder / "stdout.txt").read_text()
    nominal, worst, failures, _ = mismatch.read_case(text, 0, "", folder, "tt", 2)
    assert failures == []
    assert nominal["cmrr_db"] == 50.897
    assert worst["cmrr_db"][:2] == (44.8, 2)
    assert worst["phase_imbalance_deg"][:2] == (0.38, 1)


def test_limits_come_from_the_locked_rows():
    assert mismatch.read_limits() == LIMITS

# ==============================================================================
# Cases and record
# ==============================================================================


def test_cases_are_the_five_corners_and_the_coil_tolerance():
    cases = mismatch.read_cases()
    assert [name for name, _, _ in cases] == [
        "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_c_wind_1.1", "ff_hot_c_wind_0.9"]
    assert cases[-2] == ("ss_cold_c_wind_1.1", "ss_cold", {"c_wind": "1.1"})
    assert cases[-1] == ("ff_hot_c_wind_0.9", "ff_hot", {"c_wind": "0.9"})


def test_record_names_command_view_commit_and_date(case, tmp_path):
    row = row_of(case)
    text = mismatch.heading("benches/mismatch.py --samples 4", "2026-01-01 00:00 UTC",
                            "commit 0123456789ab", ["Schematic of wesplit_bias"], ["wesplit_core"])
    mismatch.write_record(tmp_path / "mismatch.csv", text, [row])
    lines = (tmp_path / "mismatch.csv").read_text().splitlines()
    assert lines[0] == ("# generated by benches/mismatch.py --samples 4 at 2026-01-01 00:00 UTC, "
                        "commit 0123456789ab; ac with mismatch on: Schematic of wesplit_bias, "
                        "and the extracted layout of wesplit_core")
    record = list(csv.DictReader(lines[1:]))
    assert list(record[0]) == mismatch.COLUMNS
    assert record[0]["case"] == "ss_cold_c_wind_1.1"
    assert record[0]["samples"] == "4"
    assert float(record[0]["cmrr_db_worst"]) == 29.8
    assert record[0]["phase_imbalance_deg_worst_sample"] == "3"
    assert "cmrr 29.8 < 30 (sample 2)" in record[0]["misses"]


def test_printed_table_lists_the_misses(case, capsys):
    mismatch.print_table("# heading", [row_of(case)])
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "# heading"
    line = [text for text in out if text.startswith("ss_cold_c_wind_1.1")][0]
    assert "29.80" in line and "2.610" in line
    assert "cmrr 29.8 < 30 (sample 2)" in line
