# ------------------------------------------------------------------------------
# test_twotone.py
# Two-tone record series, folders and intercept
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from wesplit import datasheet

REPO = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("twotone", REPO / "benches" / "twotone.py")
twotone = importlib.util.module_from_spec(spec)
spec.loader.exec_module(twotone)


def test_series_cover_both_modes():
    assert [(mode, corner) for mode, corner, _ in twotone.SERIES] == [
        ("high gain", "tt"), ("high gain", "ss_cold"), ("high gain", "ff_hot"), ("low gain", "tt")]
    assert [power - 21 for power in twotone.LOW_POWERS_DBM] == twotone.HIGH_POWERS_DBM
    assert twotone.describe_series() == (
        "high gain (gain_low = 0) at tt, ss_cold, ff_hot, pin_dbm -50 to -20 in steps of 5; "
        "low gain (gain_low = 1) at tt, pin_dbm -29 to 1 in steps of 5")


@pytest.mark.parametrize("mode, power, name", [
    ("high gain", -50,   "tt_gain_low_0.0_pin_dbm_-50.0"),
    ("low gain",  -4,    "tt_gain_low_1.0_pin_dbm_-4.0"),
    ("low gain",  -12.5, "tt_gain_low_1.0_pin_dbm_-12.5"),
])
def test_run_folder(mode, power, name):
    out = Path("build/twotone") / "tt_low_gain"
    assert twotone.run_folder(out, mode, "tt", power) == out / "spec" / "twotone" / name


def test_series_folders_differ():
    folders = {twotone.series_folder(Path("out"), mode, corner) for mode, corner, _ in twotone.SERIES}
    assert len(folders) == len(twotone.SERIES)


def test_project_deck_matches_the_script():
    assert twotone.check_deck() == []


# A series with a fundamental of unit slope 3 dB under the input and products
# of slope 3 that meet it at +12 dBm
def test_known_series_gives_its_intercept():
    rows = [{"pin_dbm": power, "fundamental_dbm": power - 3.0, "im3_dbm": 3 * power - 27.0}
            for power in twotone.LOW_POWERS_DBM]
    fit = twotone.intercept(rows)
    assert fit["iip3_dbm"] == pytest.approx(12.0)
    assert fit["oip3_dbm"] == pytest.approx(9.0)
    assert fit["fit_pin_dbm"] == twotone.LOW_POWERS_DBM


def test_heading_names_the_run():
    head = twotone.heading("2026-01-01 00:00 UTC", "commit 0123456789ab", ["schematic of wesplit_input"], [])
    record = datasheet.Record(Path("iip3.csv"), [line.lstrip("#").strip() for line in head.splitlines()], [], [])
    stamp = datasheet.record_stamp(Path("."), record)
    assert "made by `make twotone`, commit 0123456789ab, 2026-01-01 00:00 UTC" in stamp
    assert "# modes: high gain (gain_low = 0)" in head


def test_committed_summary_has_every_series():
    record = datasheet.read_record(REPO / twotone.SUMMARY)
    assert record.columns == twotone.SUMMARY_COLUMNS
    assert [row[:2] for row in record.rows] == [[mode, corner] for mode, corner, _ in twotone.SERIES]
