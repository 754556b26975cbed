# ------------------------------------------------------------------------------
# test_simout_command.py
# Printing figures from signoff sim's output
# ------------------------------------------------------------------------------

import io

import pytest

from wesplit import simout

OUTPUT = """\
ac tt: gain_db=15.461, cmrr_db=28.351, phase_imbalance_deg=2.3968, amp_imbalance_db=0.61715
sp tt: s11_db=-18.021, s11_2g44_db=-22.986
noise tt: nf_db=5.9606
current tt: idd_ma=8.9943, idd_off_ua=20.001
row gain, met on the schematic: 15.46131 dB (at least 6) at tt
Not a sign-off. Schematic of wesplit_bias, wesplit_input, wesplit_coil; runs in /tmp/x/spec
"""

MISMATCH = """\
ripple tt mismatch: ripple_100m_db=-47.864..-38.753(sigma 2.48), ripple_peak_ghz=2.5..2.51(sigma 0.0051)
row ripple_100m, met on the schematic: -38.75289 dB (at most -30) at tt sample 14
"""

TYPICAL = ["gain_db", "phase_imbalance_deg", "amp_imbalance_db", "cmrr_db", "s11_db", "nf_db", "idd_ma"]


def run(monkeypatch, capsys, text, *argv):
    monkeypatch.setattr("sys.stdin", io.StringIO(text))
    status = simout.main(list(argv))
    output = capsys.readouterr()
    return status, output.out, output.err


def test_each_figure_once_with_its_unit(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, OUTPUT, "ac", "sp", "noise", "current", "--show", *TYPICAL)
    assert status == 0, err
    lines = out.splitlines()
    for name in TYPICAL:
        assert sum(line.split()[0] == name for line in lines) == 1
    assert "gain_db                   15.46  dB" in lines
    assert "phase_imbalance_deg       2.397  deg" in lines
    assert "idd_ma                    8.994  mA" in lines
    assert lines[-1] == "view: Schematic of wesplit_bias, wesplit_input, wesplit_coil"


def test_bench_lines_are_echoed(monkeypatch, capsys):
    status, out, _ = run(monkeypatch, capsys, OUTPUT, "sp", "noise")
    assert status == 0
    assert out.splitlines()[:2] == ["sp tt: s11_db=-18.021, s11_2g44_db=-22.986", "noise tt: nf_db=5.9606"]


def test_mismatch_spread_is_read(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, MISMATCH, "ripple", "--show", "ripple_100m_db")
    assert status == 0, err
    assert out.splitlines() == ["ripple_100m_db  -47.864 to -38.753 (sigma 2.48)  dB"]
    figures, problems, _ = simout.read_output(MISMATCH, ["ripple"])
    assert problems == []
    assert figures["ripple_peak_ghz"] == simout.Spread(2.5, 2.51, 0.0051)


def test_missing_figure_fails(monkeypatch, capsys):
    text = OUTPUT.replace("nf_db=5.9606", "nf_x=5.9606")
    status, out, err = run(monkeypatch, capsys, text, "ac", "sp", "noise", "current", "--show", *TYPICAL)
    assert status == 1
    assert out == ""
    assert "simout: nf_db: not printed" in err


def test_failed_bench_fails_and_passes_on_the_reason(monkeypatch, capsys):
    text = OUTPUT.replace("sp tt: s11_db=-18.021, s11_2g44_db=-22.986",
                          "sp tt: layout of wesplit_core: there is no file build/gds/wesplit_core.gds")
    status, out, err = run(monkeypatch, capsys, text, "ac", "sp", "--show", "gain_db")
    assert status == 1
    assert out == ""
    assert "there is no file build/gds/wesplit_core.gds" in err


def test_no_output_fails(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, "SIGNOFF ERROR: signoff/nokit.toml: no such file\n", "ac")
    assert status == 1
    assert out == ""
    assert "SIGNOFF ERROR" in err
    assert "simout: ac: no figures printed" in err


@pytest.mark.parametrize("name, unit", [
    ("gain_db", "dB"), ("ip1db_dbm", "dBm"), ("phase_imbalance_deg", "deg"), ("ripple_peak_ghz", "GHz"),
    ("idd_ma", "mA"), ("idd_off_ua", "uA"), ("mt_gds_ms", "mS"), ("m1_margin_mv", "mV"), ("tail_v", "V"),
    ("ring_ratio", ""),
])
def test_units(name, unit):
    assert simout.unit(name) == unit


def test_missed_row_follows_the_figures(monkeypatch, capsys):
    text = OUTPUT.replace("row gain, met on the schematic: 15.46131 dB (at least 6) at tt",
                          "row cmrr_typical, missed on the schematic: 28.35085 dB (at least 40) at tt")
    status, out, _ = run(monkeypatch, capsys, text, "ac", "--show", "cmrr_db")
    assert status == 0
    assert out.splitlines()[1] == "row cmrr_typical, missed on the schematic: 28.35085 dB (at least 40) at tt"


CORNERS = """\
ac tt temp=-40.0 vdd=1.62: gain_db=16.386, cmrr_db=58.517
sp tt temp=-40.0 vdd=1.62: s11_db=-15.3, s11_2g44_db=-17.392
sp tt gain_low=1 temp=-40.0 vdd=1.62: s11_db=-16.708, s11_2g44_db=-16.792
Not a sign-off. Schematic of wesplit_bias, wesplit_input, wesplit_coil; runs in /tmp/x/spec
"""


def test_settings_given_read_their_own_lines(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, CORNERS, "ac", "sp", "--at", "vdd=1.62", "--at", "temp=-40",
                           "--show", "gain_db", "s11_db")
    assert status == 0, err
    assert "-15.3" in out and "-16.708" not in out


def test_settings_left_out_find_no_lines(monkeypatch, capsys):
    status, _, err = run(monkeypatch, capsys, CORNERS, "ac", "sp")
    assert status == 1
    assert "ac: no figures printed" in err
