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
