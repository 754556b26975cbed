# ------------------------------------------------------------------------------
# test_crossings.py
# Judging of the range crossings on known output
# ------------------------------------------------------------------------------

import csv
import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossings", REPO / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BENCH_LINES = """\
ac {where}: gain_db=15.3, cmrr_db={cmrr}, phase_imbalance_deg=2.46, amp_imbalance_db=0.5
sp {where}: s11_db=-21.98, s11_2g44_db=-23.0
noise {where}: nf_db=6.12
current {where}: idd_ma=8.99, idd_off_ua=20.0
"""
BENCH_VIEW = "Not a sign-off. Schematic of wesplit_bias, wesplit_input, wesplit_coil; runs in /tmp/x/spec\n"
OP_VIEW = ("Not a sign-off. Schematic of wesplit_input, wesplit_core, wesplit_bias, wesplit_coil; "
           "runs in /tmp/x/spec\n")

# every margin 300 mV unless a test sets it
MARGINS = {margin: 300 for margin in crossings.BIAS_MARGINS + crossings.SIGNAL_MARGINS}

LIMITS = [
    {"name": "gain",           "figure": "gain_db", "min": 6,    "max": None, "corners": None},
    {"name": "cmrr",           "figure": "cmrr_db", "min": 30,   "max": None, "corners": None},
    {"name": "s11",            "figure": "s11_db",  "min": None, "max": -8,   "corners": None},
    {"name": "noise_figure",   "figure": "nf_db",   "min": None, "max": 8,    "corners": None},
    {"name": "supply_current", "figure": "idd_ma",  "min": None, "max": 11,   "corners": {"tt"}},
]


def where(corner, settings):
    return " ".join([corner, *(f"{name}={value}" for name, value in settings.items())])


def op_line(corner, settings, margins):
    figures = {**margins, "mt_gds_ms": 0.356, "mpr_ua": 84.0}
    return f"op {where(corner, settings)}: " + ", ".join(f"{name}={value}" for name, value in figures.items())


# signoff sim, printing a line for each bench and corner
class FakeSignoff:
    def __init__(self, cmrr=None, margins=None, edit=None, returncode=0, extra=""):
        self.cmrr = cmrr or {}
        self.margins = margins or {}
        self.edit = edit or (lambda text: text)
        self.returncode = returncode
        self.extra = extra
        self.calls = []

    def __call__(self, benches, corners, settings, out, jobs, schematic=False):
        self.calls.append((tuple(benches), tuple(corners), dict(settings), schematic))
        text = ""
        for corner in corners:
            if benches == ["op"]:
                text += op_line(corner, settings, {**MARGINS, **self.margins.get(corner, {})}) + "\n"
            else:
                text += BENCH_LINES.format(where=where(corner, settings), cmrr=self.cmrr.get(corner, 31.0))
        if benches == ["op"]:
            return text + OP_VIEW, 0, "no message"
        return self.edit(text + self.extra) + BENCH_VIEW, self.returncode, "a bench failed"


def run(monkeypatch, plan, fake):
    monkeypatch.setattr(crossings, "run_sim", fake)
    rows, bench_views, op_views = crossings.run_plan(plan, Path("/nowhere"), 2, LIMITS)
    return {row["crossing"]: row for row in rows}, bench_views, op_views


def without(text, name):
    return text.replace(f", {name}=", ", dropped=").replace(f": {name}=", ": dropped=")

# ==============================================================================
# Judging
# ==============================================================================


def test_whole_output_is_met(monkeypatch):
    rows, bench_views, op_views = run(monkeypatch, [("tt", "tt", {})], FakeSignoff())
    assert rows["tt"]["misses"] == ""
    assert rows["tt"]["failures"] == ""
    assert rows["tt"]["cmrr_db"] == 31.0
    assert rows["tt"]["ms1_margin_mv"] == 300
    assert bench_views == ["Schematic of wesplit_bias, wesplit_input, wesplit_coil"]
    assert op_views == ["Schematic of wesplit_input, wesplit_core, wesplit_bias, wesplit_coil"]


def test_each_corner_of_a_shared_run_keeps_its_own_figures(monkeypatch):
    plan = [("tt_c_wind_high", "tt", {"c_wind": "1.2"}),
            ("ss_hot_c_wind_high", "ss_hot", {"c_wind": "1.2"}),
            ("ss_hot", "ss_hot", {})]
    fake = FakeSignoff(cmrr={"tt": 32.5, "ss_hot": 29.6})
    rows, _, _ = run(monkeypatch, plan, fake)
    assert rows["tt_c_wind_high"]["cmrr_db"] == 32.5
    assert rows["ss_hot_c_wind_high"]["cmrr_db"] == 29.6
    assert rows["ss_hot_c_wind_high"]["misses"] == "cmrr 29.6 < 30"
    assert rows["tt_c_wind_high"]["misses"] == ""
    assert rows["ss_hot_c_wind_high"]["settings"] == "c_wind=1.2"
    # one run of the benches and one of op for each set of settings
    assert [call for call in fake.calls if call[2] == {"c_wind": "1.2"}] == [
        (tuple(crossings.BENCHES), ("tt", "ss_hot"), {"c_wind": "1.2"}, False),
        (("op",), ("tt", "ss_hot"), {"c_wind": "1.2"}, True)]
    assert len(fake.calls) == 4


def test_lines_of_a_row_with_its_own_settings_are_left_out(monkeypatch):
    extra = "noise tt gain_low=1.0: nf_db=21.3\nac tt c_wind=0.9: gain_db=16.1, cmrr_db=12.0\n"
    rows, _, _ = run(monkeypatch, [("tt", "tt", {})], FakeSignoff(extra=extra))
    assert rows["tt"]["nf_db"] == 6.12
    assert rows["tt"]["cmrr_db"] == 31.0
    assert rows["tt"]["misses"] == ""


def test_figure_left_out_of_a_line_fails(monkeypatch):
    fake = FakeSignoff(edit=lambda text: without(text, "cmrr_db"))
    rows, _, _ = run(monkeypatch, [("tt", "tt", {})], fake)
    assert rows["tt"]["cmrr_db"] is None
    assert "cmrr not measured" in rows["tt"]["misses"]
    assert "not printed: cmrr_db" in rows["tt"]["failures"]


def test_silent_bench_fails_at_its_own_corner(monkeypatch):
    def drop(text):
        return "\n".join(line for line in text.splitlines() if not line.startswith("sp ss_hot")) + "\n"
    fake = FakeSignoff(edit=drop, returncode=1)
    rows, _, _ = run(monkeypatch, [("tt", "tt", {}), ("ss_hot", "ss_hot", {})], fake)
    assert "sp: no figures printed" in rows["ss_hot"]["failures"]
    assert "signoff sim exited 1" in rows["ss_hot"]["failures"]
    assert "s11 not measured" in rows["ss_hot"]["misses"]
    assert "sp: no figures printed" not in rows["tt"]["failures"]
    assert rows["tt"]["s11_db"] == -21.98


def test_failed_bench_line_fails(monkeypatch):
    def fail(text):
        return text.replace("noise tt: nf_db=6.12", "noise tt: the deck of bench noise failed; see run.log")
    rows, _, _ = run(monkeypatch, [("tt", "tt", {})], FakeSignoff(edit=fail, returncode=1))
    assert "noise: the deck of bench noise failed" in rows["tt"]["failures"]
    assert "noise_figure not measured" in rows["tt"]["misses"]


def test_missed_row_is_a_miss_and_not_a_failure(monkeypatch):
    missed = "row s11, missed on the schematic: -7 dB (at most -8) at tt\n"
    fake = FakeSignoff(edit=lambda text: text.replace("s11_db=-21.98", "s11_db=-7.0"),
                       returncode=1, extra=missed)
    rows, _, _ = run(monkeypatch, [("tt", "tt", {})], fake)
    assert rows["tt"]["misses"] == "s11 -7 > -8"
    assert rows["tt"]["failures"] == ""


@pytest.mark.parametrize("returncode", [1, 2])
def test_unexplained_exit_fails_every_corner(monkeypatch, returncode):
    fake = FakeSignoff(returncode=returncode)
    rows, _, _ = run(monkeypatch, [("tt", "tt", {}), ("ss_hot", "ss_hot", {})], fake)
    for row in rows.values():
        assert f"signoff sim exited {returncode}: a bench failed" in row["failures"]


def test_signoff_that_does_not_start_fails(monkeypatch):
    def absent(benches, corners, settings, out, jobs, schematic=False):
        return "", None, "signoff sim did not start: no such file"
    rows, _, _ = run(monkeypatch, [("tt", "tt", {})], absent)
    assert "signoff sim did not start" in rows["tt"]["failures"]
    assert "gain not measured" in rows["tt"]["misses"]


def test_missing_figure_never_reads_as_met():
    figures = {"gain_db": 15.3, "cmrr_db": 31.0, "s11_db": -20.0, "nf_db": 6.0, **MARGINS}
    assert crossings.misses(figures, "tt", LIMITS) == ["supply_current not measured"]
    assert crossings.misses(figures, "ss_hot", LIMITS) == []
    del figures["mpr_margin_mv"]
    assert crossings.misses(figures, "ss_hot", LIMITS) == ["mpr_margin_mv not measured"]


def test_limits_both_ways():
    figures = {"gain_db": 5.0, "cmrr_db": 31.0, "s11_db": -7.0, "nf_db": 6.0, "idd_ma": 12.0, **MARGINS}
    assert crossings.misses(figures, "tt", LIMITS) == [
        "gain 5 < 6", "s11 -7 > -8", "supply_current 12 > 11"]

# ==============================================================================
# Bias margins
# ==============================================================================


def test_bias_margin_under_100_mv_is_a_miss(monkeypatch):
    low = {"ss_hot_rc_high": {"ms1_margin_mv": 36.1, "ms2_margin_mv": 49.5, "mpr_margin_mv": 29.9}}
    rows, _, _ = run(monkeypatch, [("ss_hot_rc_high", "ss_hot_rc_high", {})], FakeSignoff(margins=low))
    row = rows["ss_hot_rc_high"]
    assert row["misses"] == ("ms1_margin_mv 36 < 100; ms2_margin_mv 50 < 100; "
                             "mpr_margin_mv 30 < 100")
    assert row["failures"] == ""
    assert row["mpr_margin_mv"] == 29.9


def test_margin_of_exactly_100_mv_is_met():
    figures = {"gain_db": 15.3, "cmrr_db": 31.0, "s11_db": -20.0, "nf_db": 6.0,
               **MARGINS, "mt_margin_mv": 100.0}
    assert crossings.misses(figures, "ss_hot", LIMITS) == []


def test_signal_devices_are_recorded_but_not_held():
    figures = {"gain_db": 15.3, "cmrr_db": 31.0, "s11_db": -20.0, "nf_db": 6.0,
               **MARGINS, "m1_margin_mv": 40.0, "mixer_sink_margin_mv": 20.0}
    assert crossings.misses(figures, "ss_hot", LIMITS) == []


def test_every_bias_device_of_the_bias_block_is_held():
    text = (REPO / "spice" / "wesplit_bias.spice").read_text()
    # transistors that carry bias current: every one but the switches and inverters
    devices = {name.lower() for name in re.findall(r"^X(M\w+)\s", text, re.MULTILINE)
               if not name.upper().startswith("MI")}
    assert devices <= set(crossings.BIAS_DEVICES)
    assert {"mt", "ms1", "ms2"} <= set(crossings.BIAS_DEVICES)


def test_op_bench_prints_every_figure_the_record_holds():
    printed = set(re.findall(r"^echo \"(\w+) = ", (REPO / "benches" / "op.sp").read_text(), re.MULTILINE))
    assert set(crossings.OPERATING) <= printed

# ==============================================================================
# Record
# ==============================================================================


def test_printed_table_marks_the_failure(monkeypatch, capsys):
    fake = FakeSignoff(edit=lambda text: without(text, "nf_db"))
    rows, _, _ = run(monkeypatch, [("tt", "tt", {})], fake)
    crossings.print_table("# generated by test", list(rows.values()))
    out = capsys.readouterr().out
    assert out.startswith("# generated by test\n")
    line = [text for text in out.splitlines() if text.startswith("tt ")][0]
    assert "noise_figure not measured" in line
    assert "FAILED" in line


def test_printed_table_gives_the_least_bias_margin(monkeypatch, capsys):
    low = {"tt": {"mpr_margin_mv": 29.9, "m1_margin_mv": 10}}
    rows, _, _ = run(monkeypatch, [("tt", "tt", {})], FakeSignoff(margins=low))
    crossings.print_table("# heading", list(rows.values()))
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("tt ")][0]
    assert "      30  mpr_margin_mv 30 < 100" in line


def test_record_keeps_the_failure(monkeypatch, tmp_path):
    fake = FakeSignoff(edit=lambda text: without(text, "idd_ma"))
    rows, _, _ = run(monkeypatch, [("tt", "tt", {})], fake)
    crossings.write_rst(tmp_path / "crossings.rst", "# heading", list(rows.values()))
    text = (tmp_path / "crossings.rst").read_text()
    assert "none" not in text
    assert "supply_current not measured" in text
    assert "FAILED not printed: idd_ma" in text


def test_record_lists_each_miss(monkeypatch, tmp_path):
    plan = [("ss_hot_rc_high", "ss_hot_rc_high", {}), ("tt", "tt", {})]
    fake = FakeSignoff(cmrr={"ss_hot_rc_high": 29.5}, margins={"ss_hot_rc_high": {"ms1_margin_mv": 37}})
    rows, _, _ = run(monkeypatch, plan, fake)
    crossings.write_record(tmp_path / "crossings.csv", "# generated by test", list(rows.values()))
    lines = (tmp_path / "crossings.csv").read_text().splitlines()
    assert lines[0] == "# generated by test"
    record = {row["crossing"]: row for row in csv.DictReader(lines[1:])}
    assert list(record) == ["ss_hot_rc_high", "tt"]
    assert record["ss_hot_rc_high"]["misses"] == "cmrr 29.5 < 30; ms1_margin_mv 37 < 100"
    assert float(record["ss_hot_rc_high"]["ms1_margin_mv"]) == 37
    assert record["tt"]["misses"] == ""
    assert set(crossings.BIAS_MARGINS) <= set(record["tt"])

# ==============================================================================
# Plan
# ==============================================================================

COILS = {"l_in": (7.0, "n"), "l_tail": (9.6, "n"), "l_drn": (9.9, "n")}
LOCKED = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PASSIVE = ["ss_cold_rc_low", "ff_cold_rc_low", "ss_hot_rc_high", "ff_hot_rc_high"]
STEPS = {
    "":             {},
    "l_in_low":     {"l_in": "6.65n"},
    "l_in_high":    {"l_in": "7.35n"},
    "l_tail_low":   {"l_tail": "9.12n"},
    "l_tail_high":  {"l_tail": "10.08n"},
    "l_drn_low":    {"l_drn": "9.405n"},
    "l_drn_high":   {"l_drn": "10.395n"},
    "c_wind_low":   {"c_wind": "0.8"},
    "c_wind_high":  {"c_wind": "1.2"},
    "q_kit":        {"q_coil": "7.5"},
}


def test_corners_are_the_locked_and_the_passive_crossings():
    assert crossings.read_corners() == LOCKED + PASSIVE


def test_passive_crossings_flip_the_passives():
    corners = {corner["name"]: corner
               for corner in tomllib.loads((REPO / crossings.CONFIG).read_text())["corner"]}
    expected = {
        "ss_cold_rc_low": ("ss", 1.62, -40, "low"),
        "ff_cold_rc_low": ("ff", 1.98, -40, "low"),
        "ss_hot_rc_high": ("ss", 1.62, 85,  "high"),
        "ff_hot_rc_high": ("ff", 1.98, 85,  "high"),
    }
    assert set(corners) == set(expected)
    for name, (process, vdd, temp, passives) in expected.items():
        corner = corners[name]
        assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp)
        assert corner["res"] == corner["cap"] == passives


def test_every_step_runs_at_every_corner():
    plan = crossings.crossings(COILS, LOCKED + PASSIVE)
    names = [name for name, _, _ in plan]
    assert len(names) == len(set(names))
    table = {name: (corner, settings) for name, corner, settings in plan}
    for corner in LOCKED + PASSIVE:
        for step, settings in STEPS.items():
            assert table[f"{corner}_{step}" if step else corner] == (corner, settings)
    assert len(plan) == len(crossings.SUPPLY_CROSSINGS) + len(LOCKED + PASSIVE) * len(STEPS)


def test_no_step_is_left_to_a_subset_of_corners():
    plan = crossings.crossings(COILS, LOCKED + PASSIVE)
    corners = {}
    for _, corner, settings in plan:
        corners.setdefault(tuple(settings.items()), set()).add(corner)
    for step, settings in STEPS.items():
        assert corners[tuple(settings.items())] == set(LOCKED + PASSIVE)


def test_supply_crossings_flip_the_supply():
    plan = {name: (corner, settings) for name, corner, settings in crossings.crossings(COILS, LOCKED)}
    assert plan["ff_hot_low_supply"] == ("ff_hot", {"vdd": "1.62", "temp": "85"})
    assert plan["ss_cold_high_supply"] == ("ss_cold", {"vdd": "1.98", "temp": "-40"})
    assert plan["ss_hot_high_supply"] == ("ss_hot", {"vdd": "1.98", "temp": "85"})
    assert plan["ff_cold_low_supply"] == ("ff_cold", {"vdd": "1.62", "temp": "-40"})


def test_coils_are_read_from_the_top_level():
    coils = crossings.read_coils()
    assert set(coils) == {"l_in", "l_tail", "l_drn"}
    assert all(suffix == "n" and 0 < value <= 9.9 for value, suffix in coils.values())


def test_unknown_crossing_is_refused():
    result = subprocess.run([sys.executable, "benches/crossings.py",
                             "--only", "tt_q8"], cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "no crossing named tt_q8" in result.stderr


@pytest.mark.parametrize("text", ["ac tt: gain_db=15.3, cmrr_db=abc", "ac tt: layout of wesplit_core: no file"])
def test_unparsed_line_is_no_figure(text):
    figures, failures, _ = crossings.read_corners_output(text, 0, "", ["ac"], ["tt"])
    assert figures["tt"] == {}
    assert failures["tt"] and failures["tt"][0].startswith("ac: ")
