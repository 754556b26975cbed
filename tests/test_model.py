# ------------------------------------------------------------------------------
# test_model.py
# Equations and network algebra of the model on known networks
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf as rf
from skrf.network import connect

from wesplit import equations, model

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
    skewed = network("skewed.s3p")
    transfer = skewed.s[:, :, 0]
    figures = model.output_figures(skewed.f, np.ones(len(skewed.f)), transfer[:, 1], transfer[:, 2])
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

# ==============================================================================
# Equations on known networks
# ==============================================================================

NETWORKS = tomllib.loads((CASES / "networks.toml").read_text())


def test_pair_gives_textbook_gains():
    case = NETWORKS["pair"]
    device = equations.Device("M", gm=case["gm_s"], gds=case["gds_s"])
    omega = 2 * math.pi * case["frequency"]
    load, tail = case["load_ohm"], case["tail_ohm"]
    ro = 1 / case["gds_s"]
    gm = case["gm_s"]

    # differential: -gm (RL || ro); common mode: degenerated by 2 R_tail
    differential = equations.odd_gain(device, omega, 1 / load)
    common = equations.even_gain(device, omega, 1 / load, 1 / tail)
    assert differential == pytest.approx(-gm * load * ro / (load + ro))
    assert common == pytest.approx(-gm * ro * load / (load + ro + (1 + gm * ro) * 2 * tail))


def test_tail_at_needed_zcp_nulls_the_common_mode():
    case = NETWORKS["nulled"]
    device = equations.Device("M", gm=case["gm_s"], gds=case["gds_s"], cgs=case["cgs_f"],
                              cgd=case["cgd_f"], cm=case["cm_f"])
    omega = 2 * math.pi * case["frequency"]
    needed = equations.needed_zcp_source(device, omega)

    # capacitive, near 1/(jw 2Cgd), with a small negative real part
    assert needed.imag < 0 and needed.real < 0
    assert abs(needed.imag) == pytest.approx(1 / (omega * 2 * case["cgd_f"]), rel=0.3)

    odd = equations.odd_gain(device, omega, 1 / case["load_ohm"])
    even = equations.even_gain(device, omega, 1 / case["load_ohm"], 1 / needed)
    assert abs(even / odd) < 1e-12
    off = equations.even_gain(device, omega, 1 / case["load_ohm"], 1.05 / needed)
    assert abs(off / odd) > 1e-3


def test_matched_termination_alone_gives_noise_factor_two():
    case = NETWORKS["termination"]
    points = 1
    circuit = equations.Circuit()
    circuit.add(equations.Stamp("source", ("in",), np.full((points, 1, 1), 1 / case["source_ohm"], dtype=complex)))
    termination = equations.Stamp("R_term", ("in",), np.full((points, 1, 1), 1 / case["termination_ohm"], dtype=complex))
    circuit.add(termination)

    transfer = equations.impedance(circuit, points, ["in"])[0, 0, 0]
    source = abs(transfer) ** 2 * 4 * equations.BOLTZMANN * equations.T0 / case["source_ohm"]
    added = equations.output_noise([transfer], equations.thermal_noise(termination.admittance[0], equations.T0))
    assert equations.noise_factor(source, {"R_term": added}) == pytest.approx(2.0)


def test_l_section_steps_up_to_its_load():
    case = NETWORKS["l_section"]
    omega = 2 * math.pi * case["frequency"]
    source, load = case["source_ohm"], case["load_ohm"]
    q = math.sqrt(load / source - 1)
    inductance = q * source / omega
    capacitance = q / (omega * load)

    z_in, step_up = equations.l_section(1j * omega * inductance, 1 / load + 1j * omega * capacitance, source)
    assert z_in == pytest.approx(source)
    assert abs(equations.reflection(z_in, source)) < 1e-12
    # half the EMF at the matched input, stepped up by sqrt(R/Rs)
    assert abs(step_up) == pytest.approx(0.5 * math.sqrt(load / source))


def test_named_parameters_round_trip_through_matrices():
    omega = 2 * math.pi * 2.44e9
    named = equations.Device("M", gm=0.037, gmb=0.004, gds=0.002, cgs=147e-15, cgd=46e-15,
                             cgb=38e-15, cdb=50e-15, csb=69e-15, cds=3e-15, cm=42e-15)
    # the hybrid-pi's own terminal matrices, gate, drain, source
    conductance = np.array([[0, 0, 0],
                            [named.gm, named.gds, -(named.gm + named.gmb + named.gds)],
                            [-named.gm, -named.gds, named.gm + named.gmb + named.gds]])
    capacitance = np.array([
        [named.cgs + named.cgd + named.cgb, -named.cgd, -named.cgs],
        [-named.cgd - named.cm, named.cgd + named.cdb + named.cds, -named.cds + named.cm],
        [-named.cgs + named.cm, -named.cds, named.cgs + named.csb + named.cds - named.cm],
    ])
    found = equations.device_from_matrices("M", conductance, capacitance)
    for name in ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdb", "csb", "cds", "cm"):
        assert getattr(found, name) == pytest.approx(getattr(named, name))

    # and the grounded-source two-port agrees with the matrices
    admittance = equations.common_source_admittance(found, omega)
    whole = conductance + 1j * omega * capacitance
    assert admittance == pytest.approx(whole[:2, :2])

# ==============================================================================
# Network algebra
# ==============================================================================


def test_join_of_attenuator_and_line():
    attenuator, line = network("attenuator.s2p"), network("line.s2p")
    joined = model.join({"attenuator": attenuator, "line": line},
                        blocks=[("attenuator", ["a", "m"]), ("line", ["m", "b"])],
                        outer=("a", "b"))
    assert joined.s[:, 0, 0] == pytest.approx(0, abs=1e-12)
    assert joined.s[:, 1, 1] == pytest.approx(0, abs=1e-12)
    assert joined.s[:, 1, 0] == pytest.approx(0.5 * line.s[:, 1, 0])
    assert joined.s[:, 0, 1] == pytest.approx(0.5 * line.s[:, 0, 1])


def test_nodal_solution_of_a_divider():
    points = 2
    circuit = equations.Circuit()
    circuit.add(equations.Stamp("upper", ("a", "b"), np.tile(np.array([[1, -1], [-1, 1]], dtype=complex) / 100, (points, 1, 1))))
    circuit.add(equations.Stamp("lower", ("b",), np.full((points, 1, 1), 1 / 300, dtype=complex)))
    voltages, drawn = equations.solve(circuit, points, held={"a": np.ones(points)})
    assert voltages["b"] == pytest.approx(0.75)
    assert drawn["a"] == pytest.approx(1 / 400)

# ==============================================================================
# Gain pad and bypass
# ==============================================================================


def resistor(name, first, second, ohms, points=1):
    admittance = np.array([[1, -1], [-1, 1]], dtype=complex) / ohms
    nets = tuple(net for net in (first, second) if net != equations.GROUND)
    kept = [i for i, net in enumerate((first, second)) if net != equations.GROUND]
    return equations.Stamp(name, nets, np.tile(admittance[kept][:, kept], (points, 1, 1)))


# A matched symmetric T's voltage ratio is (Z0 + R_arm) / (Z0 - R_arm).
def textbook_ratio(case):
    z0, arm = case["source_ohm"], case["arm_ohm"]
    return (z0 + arm) / (z0 - arm)


@pytest.mark.parametrize("case", NETWORKS["t_pad"])
def test_matched_t_pad_gives_textbook_loss_and_match(case):
    z0, arm, shunt = case["source_ohm"], case["arm_ohm"], case["shunt_ohm"]
    pad = equations.t_pad(arm, arm, shunt)

    y_in = equations.terminated_input(pad, 1 / z0)
    assert abs(equations.reflection(1 / y_in, z0)) < 1e-5
    loss_db = -20 * math.log10(abs(equations.transducer_gain(pad, z0, z0)))
    assert loss_db == pytest.approx(20 * math.log10(textbook_ratio(case)), abs=1e-4)


# The model reduces the input network's stamps between rf_in and sw_b, so a
# T drawn as stamps behind a DC block of negligible impedance must give the
# same two-port.
@pytest.mark.parametrize("case", NETWORKS["t_pad"])
def test_pad_from_stamps_is_the_t(case):
    arm, shunt = case["arm_ohm"], case["shunt_ohm"]
    circuit = equations.Circuit([resistor("C_a", "rf_in", "sw_a", 1e-6),
                                 resistor("R_pad1", "sw_a", "pad_m", arm),
                                 resistor("R_pad2", "pad_m", "sw_b", arm),
                                 resistor("R_pad3", "pad_m", equations.GROUND, shunt),
                                 resistor("R_term", "sw_b", equations.GROUND, 600.0)])
    found = model.pad_admittance(circuit, 1)[0]
    assert found == pytest.approx(equations.t_pad(arm, arm, shunt), rel=1e-6)


# The noise factor of a matched attenuator at 290 K is its loss. The load's
# own noise belongs to the next stage and is left out.
@pytest.mark.parametrize("case", NETWORKS["t_pad"])
def test_matched_attenuator_noise_factor_is_its_loss(case):
    z0, arm, shunt = case["source_ohm"], case["arm_ohm"], case["shunt_ohm"]
    points = 1
    arms = [resistor("R_pad1", "in", "mid", arm), resistor("R_pad2", "mid", "out", arm),
            resistor("R_pad3", "mid", equations.GROUND, shunt)]
    circuit = equations.Circuit([resistor("source", "in", equations.GROUND, z0),
                                 resistor("load", "out", equations.GROUND, z0), *arms])

    def transfer(net):
        voltages, _ = equations.solve(circuit, points, injected={net: np.ones(points)})
        return voltages["out"][0]

    source = abs(transfer("in")) ** 2 * 4 * equations.BOLTZMANN * equations.T0 / z0
    added = {}
    for stamp in arms:
        gains = [transfer(net) for net in stamp.nets]
        added[stamp.name] = equations.output_noise(
            gains, equations.thermal_noise(stamp.admittance[0], equations.T0))
    loss = textbook_ratio(case) ** 2
    assert equations.noise_factor(source, added) == pytest.approx(loss, rel=1e-4)


def test_bypass_in_series_gives_its_loss():
    case = NETWORKS["bypass"]
    z0 = case["source_ohm"]
    for ohms in case["switch_ohm"]:
        bypass = equations.bridged(np.zeros((2, 2)), 1 / ohms)
        gain = equations.transducer_gain(bypass, z0, z0)
        assert -20 * math.log10(abs(gain)) == pytest.approx(20 * math.log10(1 + ohms / (2 * z0)))


# With its shunt leg switched open, the pad's two arms sit across the
# bypass and the loss is that of the parallel resistance.
def test_bypass_across_the_off_pad():
    case = NETWORKS["t_pad"][1]
    z0, arm = case["source_ohm"], case["arm_ohm"]
    bypass = 2.0
    both = equations.bridged(equations.t_pad(arm, arm, 1e12), 1 / bypass)
    loss_db = -20 * math.log10(abs(equations.transducer_gain(both, z0, z0)))
    parallel = 1 / (1 / bypass + 1 / (2 * arm))
    assert loss_db == pytest.approx(20 * math.log10(1 + parallel / (2 * z0)), rel=1e-6)
