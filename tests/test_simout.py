# ------------------------------------------------------------------------------
# test_simout.py
# Reading the lines that signoff sim prints
# ------------------------------------------------------------------------------

from wesplit import simout

OUTPUT = """ac tt: gain_db=15.289, cmrr_db=40.123
row gain, met on the schematic: 15.28863 dB (at least 6) at tt
noise tt: nf_db=5.9353
Not a sign-off. Schematic of wesplit_bias, wesplit_input, wesplit_coil; runs in build/x/spec
"""


def test_figures_and_view():
    figures, problems, view = simout.read_output(OUTPUT, ["ac", "noise"])
    assert figures == {"gain_db": 15.289, "cmrr_db": 40.123, "nf_db": 5.9353}
    assert problems == []
    assert view == "Schematic of wesplit_bias, wesplit_input, wesplit_coil"


def test_silent_bench_is_a_problem():
    _, problems, _ = simout.read_output(OUTPUT, ["ac", "sp"])
    assert problems == ["sp: no figures printed"]


def test_failure_line_is_a_problem():
    text = "sp tt: the deck of bench sp failed; see run.log\n"
    figures, problems, view = simout.read_output(text, ["sp"])
    assert figures == {}
    assert problems == ["sp: the deck of bench sp failed; see run.log"]
    assert view is None


def test_lines_of_other_settings_are_left_out():
    text = OUTPUT + "noise tt gain_low=1.0: nf_db=21.3\nac tt c_wind=0.9: gain_db=16.1, cmrr_db=38.0\n"
    figures, problems, _ = simout.read_output(text, ["ac", "noise"])
    assert figures == {"gain_db": 15.289, "cmrr_db": 40.123, "nf_db": 5.9353}
    assert problems == []
    low, problems, _ = simout.read_output(text, ["noise"], {"gain_low": "1"})
    assert low == {"nf_db": 21.3}
    assert problems == []


def test_a_bench_seen_only_at_other_settings_is_silent():
    text = "sp tt gain_low=1.0: s11_db=-17.2\n"
    figures, problems, _ = simout.read_output(text, ["sp"])
    assert figures == {}
    assert problems == ["sp: no figures printed"]


def test_range_line_keeps_its_settings():
    assert simout.line_settings(["ac", "tt", "c_wind=0.9", "mismatch"]) == {"c_wind": 0.9}
    assert simout.line_settings(["ac", "tt", "mismatch"]) == {}
    assert simout.line_settings(["ac", "tt", "odd"]) is None



def test_missed_rows_are_named():
    text = ("row gain, met on the schematic: 15.3 dB (at least 6) at tt\n"
            "row ip1db_low, missed on the schematic: -13.3 dBm (at least 0) at tt gain_low=0.0\n")
    assert simout.missed_rows(text) == ["ip1db_low"]
    assert simout.scan_run(text)[1] is True
