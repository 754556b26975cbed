# ------------------------------------------------------------------------------
# test_crossings.py
# Judging of the range crossings on known output
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossings", REPO / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BENCH_OUTPUT = """\
ac tt: gain_db=15.3, cmrr_db=31.0, phase_imbalance_deg=2.46, amp_imbalance_db=0.5
sp tt: s11_db=-21.98, s11_2g44_db=-23.0
noise tt: nf_db=6.12
current tt: idd_ma=8.99, idd_off_ua=20.0
row gain, met on the schematic: 15.3 dB (at least 6) at tt
Not a sign-off. Schematic of wesplit_bias, wesplit_input, wesplit_coil; runs in /tmp/x/spec
"""

OP_OUTPUT = """\
op tt: m1_margin_mv=508, mt_margin_mv=439, mf1_margin_mv=943, ms1_margin_mv=390, mixer_sink_margin_mv=236, mt_gds_ms=0.356
Not a sign-off. Schematic of wesplit_input, wesplit_core, wesplit_bias, wesplit_coil; runs in /tmp/x/spec
"""

LIMITS = [
    {"name": "gain",           "figure": "gain_db", "min": 6,    "max": None, "corners": None},
    {"name": "cmrr",           "figure": "cmrr_db", "min": 30,   "max": None, "corners": None},
    {"name": "s11",            "figure": "s11_db",  "min": None, "max": -8,   "corners": None},
    {"name": "noise_figure",   "figure": "nf_db",   "min": None, "max": 8,    "corners": None},
    {"name": "supply_current", "figure": "idd_ma",  "min": None, "max": 11,   "corners": {"tt"}},
]


def fake_simulate(outputs, status=0):
    def simulate(benches, corner, settings, out, jobs, schematic=False):
        stdout = outputs["op" if benches == ["op"] else "benches"]
        figures, failures, view = crossings.simout.read_output(stdout, benches)
        if status:
            failures.append(f"signoff sim exited {status}: a bench failed")
        return figures, failures, view
    return simulate


def without(text, name):
    return text.replace(f", {name}=", ", dropped=").replace(f": {name}=", ": dropped=")

# ==============================================================================
# Judging
# ==============================================================================


def test_whole_output_is_met(monkeypatch):
    monkeypatch.setattr(crossings, "simulate", fake_simulate({"benches": BENCH_OUTPUT, "op": OP_OUTPUT}))
    rows, bench_views, op_views = crossings.run_plan([("tt", "tt", {})], Path("/nowhere"), 2, LIMITS)
    assert rows[0]["misses"] == ""
    assert rows[0]["failures"] == ""
    assert rows[0]["cmrr_db"] == 31.0
    assert bench_views == ["Schematic of wesplit_bias, wesplit_input, wesplit_coil"]


def test_figure_left_out_of_a_line_fails(monkeypatch):
    output = without(BENCH_OUTPUT, "cmrr_db")
    monkeypatch.setattr(crossings, "simulate", fake_simulate({"benches": output, "op": OP_OUTPUT}))
    rows, _, _ = crossings.run_plan([("tt", "tt", {})], Path("/nowhere"), 2, LIMITS)
    assert rows[0]["cmrr_db"] is None
    assert "cmrr not measured" in rows[0]["misses"]
    assert "not printed: cmrr_db" in rows[0]["failures"]


def test_silent_bench_fails(monkeypatch):
    output = "\n".join(line for line in BENCH_OUTPUT.splitlines() if not line.startswith("sp "))
    monkeypatch.setattr(crossings, "simulate", fake_simulate({"benches": output, "op": OP_OUTPUT}, 1))
    rows, _, _ = crossings.run_plan([("tt", "tt", {})], Path("/nowhere"), 2, LIMITS)
    assert "sp: no figures printed" in rows[0]["failures"]
    assert "signoff sim exited 1" in rows[0]["failures"]
    assert "s11 not measured" in rows[0]["misses"]


def test_failed_bench_line_fails(monkeypatch):
    output = BENCH_OUTPUT.replace("noise tt: nf_db=6.12", "noise tt: the deck of bench noise failed; see run.log")
    monkeypatch.setattr(crossings, "simulate", fake_simulate({"benches": output, "op": OP_OUTPUT}, 1))
    rows, _, _ = crossings.run_plan([("tt", "tt", {})], Path("/nowhere"), 2, LIMITS)
    assert "noise: the deck of bench noise failed" in rows[0]["failures"]
    assert "noise_figure not measured" in rows[0]["misses"]


def test_missing_figure_never_reads_as_met():
    figures = {"gain_db": 15.3, "cmrr_db": 31.0, "s11_db": -20.0, "nf_db": 6.0}
    assert crossings.misses(figures, "tt", LIMITS) == ["supply_current not measured"]
    assert crossings.misses(figures, "ss_hot", LIMITS) == []


def test_limits_both_ways():
    figures = {"gain_db": 5.0, "cmrr_db": 31.0, "s11_db": -7.0, "nf_db": 6.0, "idd_ma": 12.0}
    assert crossings.misses(figures, "tt", LIMITS) == [
        "gain 5 < 6", "s11 -7 > -8", "supply_current 12 > 11"]


def test_printed_table_marks_the_failure(monkeypatch, capsys):
    output = without(BENCH_OUTPUT, "nf_db")
    monkeypatch.setattr(crossings, "simulate", fake_simulate({"benches": output, "op": OP_OUTPUT}))
    rows, _, _ = crossings.run_plan([("tt", "tt", {})], Path("/nowhere"), 2, LIMITS)
    crossings.print_table(rows)
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("tt ")][0]
    assert "noise_figure not measured" in line
    assert "FAILED" in line


def test_record_keeps_the_failure(monkeypatch, tmp_path):
    output = without(BENCH_OUTPUT, "idd_ma")
    monkeypatch.setattr(crossings, "simulate", fake_simulate({"benches": output, "op": OP_OUTPUT}))
    rows, _, _ = crossings.run_plan([("tt", "tt", {})], Path("/nowhere"), 2, LIMITS)
    crossings.write_rst(tmp_path / "crossings.rst", "# heading", rows)
    text = (tmp_path / "crossings.rst").read_text()
    assert "none" not in text
    assert "supply_current not measured" in text

# ==============================================================================
# Plan
# ==============================================================================


def test_plan_moves_the_coils():
    coils = {"l_in": (7.0, "n"), "l_tail": (9.9, "n"), "l_drn": (9.9, "n")}
    plan = {name: (corner, settings) for name, corner, settings in crossings.crossings(coils)}
    for corner in ["tt", crossings.WORST_CMRR_CORNER]:
        assert plan[f"{corner}_c_wind_low"] == (corner, {"c_wind": "0.8"})
        assert plan[f"{corner}_c_wind_high"] == (corner, {"c_wind": "1.2"})
        assert plan[f"{corner}_q_kit"] == (corner, {"q_coil": "7.5"})
        assert plan[f"{corner}_l_tail_low"] == (corner, {"l_tail": "9.405n"})
        assert plan[f"{corner}_l_in_high"] == (corner, {"l_in": "7.35n"})
    assert not any("q8" in name or settings.get("q_coil") == "8" for name, (_, settings) in plan.items())


def test_coils_are_read_from_the_top_level():
    coils = crossings.read_coils()
    assert set(coils) == {"l_in", "l_tail", "l_drn"}
    assert all(suffix == "n" and 0 < value <= 9.9 for value, suffix in coils.values())


def test_worst_corner_is_a_corner_of_the_limits():
    limits = tomllib.loads((REPO / crossings.LIMITS).read_text())
    assert crossings.WORST_CMRR_CORNER in {corner["name"] for corner in limits["corner"]}


def test_unknown_crossing_is_refused():
    result = subprocess.run([sys.executable, "benches/crossings.py",
                             "--only", "tt_q8"], cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "no crossing named tt_q8" in result.stderr


@pytest.mark.parametrize("text", ["ac tt: gain_db=15.3, cmrr_db=abc", "ac tt: layout of wesplit_core: no file"])
def test_unparsed_line_is_no_figure(text):
    figures, problems, _ = crossings.simout.read_output(text, ["ac"])
    assert figures == {}
    assert problems and problems[0].startswith("ac: ")
