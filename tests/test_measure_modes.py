# ------------------------------------------------------------------------------
# test_measure_modes.py
# Tests of the low-gain mode's figures
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wesplit import measure

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"

CENTER = 2.44e9
PERIOD = 1 / CENTER
SETTLE_TONE = "100e6"

# ==============================================================================
# Helpers
# ==============================================================================


def write_table(path, scale, vectors):
    names = ["time"] + list(vectors)
    columns = [scale] + [np.broadcast_to(values, scale.shape) for values in vectors.values()]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run(kind, directory, *options):
    return subprocess.run([sys.executable, "-m", "wesplit.measure", kind, "--dir", str(directory),
                           *options], capture_output=True, text=True, cwd=REPO)


def figures(kind, directory, *options):
    result = run(kind, directory, *options)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def failure(kind, directory, *options):
    result = run(kind, directory, *options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("measure: ")
    return result.stderr

# ==============================================================================
# Gain step
# ==============================================================================


def test_gain_step_of_known_pair():
    assert measure.gain_step_db(16.6, 0.05) == pytest.approx(16.55)


def test_case_gain_step():
    values = figures("gainstep", CASES / "gainstep")
    assert values["gain_high_db"] == pytest.approx(16.5, abs=1e-6)
    assert values["gain_low_db"] == pytest.approx(0.3, abs=1e-6)
    assert values["gain_step_db"] == pytest.approx(16.2, abs=1e-6)


def test_gain_step_needs_both_modes(tmp_path):
    (tmp_path / "gain_high.txt").write_text((CASES / "gainstep" / "gain_high.txt").read_text())
    assert "gain_low.txt: file not found" in failure("gainstep", tmp_path)

# ==============================================================================
# Gain change
# ==============================================================================


def test_envelope_of_a_steady_tone():
    time = np.arange(0, 40 * PERIOD, PERIOD / 20)
    centre, amplitude = measure.tone_envelope(time, 0.25 * np.sin(2 * np.pi * CENTER * time + 1), CENTER)
    assert np.ptp(amplitude) < 1e-6
    assert np.mean(amplitude) == pytest.approx(0.25, rel=0.01)
    assert centre[0] == pytest.approx(2 * PERIOD, rel=0.01)


def test_envelope_needs_enough_points():
    time = np.arange(0, 40 * PERIOD, PERIOD / 5)
    with pytest.raises(measure.DataError, match="time points a period"):
        measure.tone_envelope(time, np.sin(2 * np.pi * CENTER * time), CENTER)


def test_case_gain_settle():
    values = figures("settle", CASES / "settle", "--freq", SETTLE_TONE)
    assert values["settle_to_low_us"] == pytest.approx(0.4390, abs=0.002)
    assert values["settle_to_high_us"] == pytest.approx(0.3913, abs=0.002)
    assert values["gain_settle_us"] == values["settle_to_low_us"]
    assert values["step_to_low_db"] == pytest.approx(6.0206, abs=0.01)
    assert values["step_to_high_db"] == pytest.approx(6.0206, abs=0.01)


def copy_settle(directory, edit=None):
    for name in ("settle_to_low.txt", "settle_to_high.txt"):
        lines = (CASES / "settle" / name).read_text().splitlines()
        if edit:
            lines = edit(name, lines)
        (directory / name).write_text("\n".join(lines) + "\n")


def test_settle_record_cut_before_the_final_value(tmp_path):
    copy_settle(tmp_path, lambda name, lines: lines[:551])
    assert "amplitude moves" in failure("settle", tmp_path, "--freq", SETTLE_TONE)


def test_settle_edges_swapped(tmp_path):
    copy_settle(tmp_path)
    low = (tmp_path / "settle_to_low.txt").read_text()
    (tmp_path / "settle_to_low.txt").write_text((tmp_path / "settle_to_high.txt").read_text())
    (tmp_path / "settle_to_high.txt").write_text(low)
    assert "expected it to rise into low gain" in failure("settle", tmp_path, "--freq", SETTLE_TONE)


def test_settle_without_an_edge(tmp_path):
    time = np.arange(0, 400e-9, 1e-9)
    tone = np.cos(2 * np.pi * 100e6 * time)
    for name in ("settle_to_low.txt", "settle_to_high.txt"):
        write_table(tmp_path / name, time, {"v(out_p)": 0.9 + tone / 2, "v(out_n)": 0.9 - tone / 2,
                                            "v(vdd)": 1.8, "v(gain_low)": 0.0})
    assert "never crosses half the supply" in failure("settle", tmp_path, "--freq", SETTLE_TONE)


def test_settled_at_the_edge_reads_zero():
    time = np.linspace(0, 1e-6, 2001)
    settle, final = measure.gain_settling(time, np.full(time.shape, 0.2), 0.3e-6)
    assert settle == 0.0
    assert final == pytest.approx(20 * np.log10(0.2))

# ==============================================================================
# Tone at 0 dBm
# ==============================================================================
# The bypass gate sits 1.6 V below a channel at 1.6 V that swings 0.3 V, and
# the shunt switch's drain swings 20 mV about vss.


def write_tone(directory, gain_low):
    time = np.arange(0, 50 * PERIOD, PERIOD / 40)
    swing = np.sin(2 * np.pi * CENTER * time)
    write_table(directory / "tone.txt", time, {
        "v(out_p)":    0.9 + 0.15 * swing + 0.0015 * np.cos(2 * np.pi * CENTER * time),
        "v(out_n)":    0.9 - 0.15 * swing,
        "v(rf_in)":    0.3 * swing,
        "v(vdd)":      1.8,
        "v(gain_low)": 1.8 * gain_low,
        "bypass_gate": 0.0,
        "shunt_gate":  1.8,
        "switch_a":    1.6 + 0.3 * swing,
        "switch_b":    1.7 + 0.01 * swing,
        "shunt_drain": 0.02 * swing,
    })


def test_tone_in_low_gain(tmp_path):
    write_tone(tmp_path, 1)
    values = figures("tone", tmp_path)
    assert values["tone_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert values["tone_vout_mv"] == pytest.approx(300.0, rel=3e-3)
    assert values["tone_cmrr_db"] == pytest.approx(20 * np.log10(300 / 1.5), abs=0.05)
    assert values["bypass_off_vgs_mv"] == pytest.approx(-1300.0, abs=1.0)
    assert values["bypass_off_margin_mv"] == pytest.approx(1300.0, abs=1.0)
    assert values["bypass_channel_min_mv"] == pytest.approx(1300.0, abs=1.0)
    assert values["sw_a_min_mv"] == pytest.approx(1300.0, abs=1.0)
    assert values["sw_b_min_mv"] == pytest.approx(1690.0, abs=1.0)
    assert values["sh_d_min_mv"] == pytest.approx(-20.0, abs=0.1)
    assert "shunt_off_vgs_mv" not in values


def test_tone_in_high_gain_judges_the_shunt_switch(tmp_path):
    write_tone(tmp_path, 0)
    values = figures("tone", tmp_path)
    assert values["shunt_off_vgs_mv"] == pytest.approx(1820.0, abs=1.0)
    assert not any(name.startswith("bypass_") for name in values)


def test_off_gate_drive_takes_the_lower_terminal():
    gate = np.array([0.0, 0.0, 0.0])
    assert measure.off_gate_drive(gate, np.array([1.0, 0.2, 1.0]), np.array([0.5, 1.0, 1.0])) \
        == pytest.approx(-0.2)
