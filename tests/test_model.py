# ------------------------------------------------------------------------------
# test_model.py
# Arithmetic of the two-port model on known networks
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
import skrf as rf
from skrf.network import connect

from wesplit import model

CASES = Path(__file__).resolve().parent / "cases" / "model"
BAND = (2.40e9, 2.48e9)


def network(name):
    return rf.Network(str(CASES / name))


def gain_db(two_port):
    return 20 * np.log10(np.abs(two_port.s[:, 1, 0]))

# ==============================================================================
# Known two-ports
# ==============================================================================


def test_attenuator():
    attenuator = network("attenuator.s2p")
    k, delta = model.stability(attenuator, *BAND)
    assert k == pytest.approx(2.125)
    assert delta == pytest.approx(0.25)
    assert gain_db(attenuator) == pytest.approx(-6.0206, abs=1e-4)


def test_lossless_line_is_marginal():
    line = network("line.s2p")
    k, delta = model.stability(line, *BAND)
    assert k == pytest.approx(1.0)
    assert delta == pytest.approx(1.0)
    assert gain_db(line) == pytest.approx(0.0, abs=1e-9)


def test_unilateral_amplifier():
    amplifier = network("amplifier.s2p")
    k, delta = model.stability(amplifier, *BAND)
    assert math.isinf(k)
    assert delta == pytest.approx(0.2)
    assert gain_db(amplifier) == pytest.approx(12.0412, abs=1e-4)


def test_stability_reads_only_its_range():
    amplifier = network("amplifier.s2p")
    with pytest.raises(model.ModelError):
        model.stability(amplifier, 3e9, 4e9)

# ==============================================================================
# Even and odd modes
# ==============================================================================


# A symmetric four-port (in_p, in_n, out_p, out_n) driven at in_p, with in_n
# matched, carries each half's transfer at 1/sqrt(2) in its own mode.
def test_symmetric_four_port_splits_into_halves():
    four = network("symmetric.s4p")
    matched = rf.Network(frequency=four.frequency, s=np.zeros((len(four.f), 1, 1)), z0=50)
    three = connect(four, 1, matched, 0)
    mixed = model.mixed_mode(three)

    odd = model.odd_two_port(mixed)
    even = model.even_two_port(mixed)
    assert odd.s[:, 1, 0] == pytest.approx(4 / math.sqrt(2))
    assert even.s[:, 1, 0] == pytest.approx(0.5 / math.sqrt(2))
    assert odd.s[:, 1, 1] == pytest.approx(0.4)
    assert even.s[:, 1, 1] == pytest.approx(0.0, abs=1e-12)
    assert odd.s[:, 0, 0] == pytest.approx(0.25)
    assert mixed.s[:, 0, 1] == pytest.approx(0.0, abs=1e-12)
    assert mixed.s[:, 1, 0] == pytest.approx(0.0, abs=1e-12)


def test_skewed_balun():
    figures = model.output_figures(network("skewed.s3p"))
    assert figures["cmrr_db"] == pytest.approx(22.8, abs=0.05)
    assert figures["phase_imbalance_deg"] == pytest.approx(5.0)
    assert figures["amp_imbalance_db"] == pytest.approx(1.0)

# ==============================================================================
# Noise correlation
# ==============================================================================


@pytest.mark.parametrize("correlation", [3e-24 + 1e-24j, -2e-24 - 4e-24j, 0j])
def test_correlation_from_two_sums(correlation):
    psd_a, psd_b = 9e-24, 8e-24
    alpha = model.quadrature_factor(model.CENTER_HZ)
    difference = psd_a + psd_b - 2 * correlation.real
    quadrature = psd_a + abs(alpha) ** 2 * psd_b - 2 * (np.conj(alpha) * correlation).real
    found = model.correlation_from_psds(psd_a, psd_b, difference, quadrature, alpha)
    assert found == pytest.approx(correlation, abs=1e-30)


def test_quadrature_is_a_quarter_turn_at_the_centre():
    assert model.quadrature_factor(model.CENTER_HZ) == pytest.approx(1j)

# ==============================================================================
# Failures
# ==============================================================================


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read(str(tmp_path), "amp_band_g_p.txt")


def test_operating_point_must_name_every_net():
    text = "\n".join(f"op {net} 0.5" for net in model.OP_PROBES if net != "vb_fol")
    with pytest.raises(model.ModelError, match="vb_fol"):
        model.read_operating_point(text)


def test_model_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
