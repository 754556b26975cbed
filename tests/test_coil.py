# ------------------------------------------------------------------------------
# test_coil.py
# Terminal Q and inductance of the lumped coil
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy.optimize import brentq

REPO = Path(__file__).resolve().parents[1]
COIL = REPO / "spice" / "wesplit_coil.spice"
TOP = REPO / "spice" / "wesplit.spice"

# ==============================================================================
# Kit figures
# ==============================================================================
# sky130_fd_pr__ind_05_220 (9.92 nH) and ind_05_125 (5.79 nH)

FREQUENCY      = 2.44e9
OMEGA          = 2 * math.pi * FREQUENCY
KIT_L          = 9.92e-9
KIT_R          = 4.118
WINDING_C      = 205e-15
WINDING_R      = 9.064
BRANCH_EDGE    = 7.855e-9
SMALL_BRANCH   = (357e-15, 3.67e3)
LARGE_BRANCH   = (223.7e-15, 5.358e3)
LARGEST_COIL   = 9.9e-9

SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# ==============================================================================
# Rule
# ==============================================================================


def substrate(inductance):
    return SMALL_BRANCH if inductance < BRANCH_EDGE else LARGE_BRANCH


def terminal_impedance(inductance, series, winding_scale=1.0):
    capacitance, resistance = substrate(inductance)
    winding = WINDING_R + 1 / (1j * OMEGA * WINDING_C * winding_scale * inductance / KIT_L)
    branch = resistance + 1 / (1j * OMEGA * capacitance)
    coil = series + 1j * OMEGA * inductance
    return 1 / (1 / coil + 1 / winding + 1 / branch)


def quality(impedance):
    return impedance.imag / impedance.real


def series_resistance(inductance, q):
    floor = KIT_R * inductance / KIT_L
    if quality(terminal_impedance(inductance, floor)) <= q:
        return floor
    return brentq(lambda series: quality(terminal_impedance(inductance, series)) - q,
                  floor, OMEGA * inductance, xtol=1e-12)


def expected(inductance, q, winding_scale=1.0):
    impedance = terminal_impedance(inductance, series_resistance(inductance, q), winding_scale)
    return quality(impedance), impedance.imag / OMEGA

# ==============================================================================
# Simulation
# ==============================================================================


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


def simulate(tmp_path, inductance, q, winding_scale=1.0):
    # The start-up file is written here so the run depends on no HOME, with
    # the kit's behaviour setting that signoff gives every run.
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n")
    deck = tmp_path / "coil.sp"
    deck.write_text(f"""coil alone at 2.44 GHz
.include {COIL}
XCOIL a 0 0 wesplit_coil l={inductance!r} q={q!r} cw={winding_scale!r}
VDRIVE a 0 dc 0 ac 1
.control
ac lin 1 {FREQUENCY!r} {FREQUENCY!r}
let z = -1/i(VDRIVE)
let resistance = real(z)
let reactance = imag(z)
echo "resistance = $&resistance"
echo "reactance = $&reactance"
.endc
.end
""")
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path),
                   "SPICE_USERINIT_DIR": str(tmp_path)}
    result = subprocess.run([ngspice(), "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(resistance|reactance) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(values) == {"resistance", "reactance"}, result.stdout + result.stderr
    impedance = complex(float(values["resistance"]), float(values["reactance"]))
    assert all(math.isfinite(part) for part in (impedance.real, impedance.imag))
    return quality(impedance), impedance.imag / OMEGA

# ==============================================================================
# Values of the top level
# ==============================================================================


def top_parameter(name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+(?:e[+-]?\d+)?)([a-z]*)\s*$",
                      TOP.read_text(), re.MULTILINE | re.IGNORECASE)
    assert match, f"no plain .param {name} in {TOP.name}"
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


COIL_NAMES = ["l_in", "l_tail", "l_drn"]


def design_coils():
    return {name: top_parameter(name) for name in COIL_NAMES}

# ==============================================================================
# Tests
# ==============================================================================


def test_rule_gives_the_kit_cell():
    impedance = terminal_impedance(KIT_L, KIT_R)
    assert quality(impedance) == pytest.approx(7.54, abs=0.01)
    assert impedance.imag / OMEGA == pytest.approx(18.7e-9, abs=0.05e-9)


def test_kit_cell_in_simulation(tmp_path):
    q, inductance = simulate(tmp_path, KIT_L, 10)
    assert q == pytest.approx(7.54, abs=0.01)
    assert inductance == pytest.approx(18.7e-9, abs=0.05e-9)


def test_no_coil_above_the_largest_spiral():
    for name, inductance in design_coils().items():
        assert 0 < inductance <= LARGEST_COIL * (1 + 1e-9), f"{name} is {inductance * 1e9:g} nH"


@pytest.mark.parametrize("name", COIL_NAMES)
def test_design_coil(tmp_path, name):
    inductance = design_coils()[name]
    q_coil = top_parameter("q_coil")
    want_q, want_inductance = expected(inductance, q_coil)
    q, effective = simulate(tmp_path, inductance, q_coil)
    assert q == pytest.approx(want_q, rel=1e-4)
    assert effective == pytest.approx(want_inductance, rel=1e-4)
    assert q <= q_coil * (1 + 1e-4)


@pytest.mark.parametrize("inductance, q, want_q, want_inductance", [
    (9.9e-9, 10, 7.59, 18.6e-9),
    (8.0e-9, 10, 10.0, 11.5e-9),
])
def test_figures_of_the_rule(tmp_path, inductance, q, want_q, want_inductance):
    assert expected(inductance, q)[0] == pytest.approx(want_q, abs=0.01)
    assert expected(inductance, q)[1] == pytest.approx(want_inductance, abs=0.05e-9)
    simulated = simulate(tmp_path, inductance, q)
    assert simulated[0] == pytest.approx(want_q, abs=0.01)
    assert simulated[1] == pytest.approx(want_inductance, abs=0.05e-9)


@pytest.mark.parametrize("inductance", [5.0e-9, 7.0e-9, 7.9e-9, 9.0e-9])
def test_rule_across_both_branches(tmp_path, inductance):
    want_q, want_inductance = expected(inductance, 10)
    q, effective = simulate(tmp_path, inductance, 10)
    assert q == pytest.approx(want_q, rel=1e-4)
    assert effective == pytest.approx(want_inductance, rel=1e-4)


def test_winding_scale_leaves_the_series_resistance(tmp_path):
    inductance = 8.0e-9
    want_q, want_inductance = expected(inductance, 10, winding_scale=1.2)
    q, effective = simulate(tmp_path, inductance, 10, winding_scale=1.2)
    assert q == pytest.approx(want_q, rel=1e-4)
    assert effective == pytest.approx(want_inductance, rel=1e-4)
    assert effective > expected(inductance, 10)[1] * 1.02


@pytest.mark.parametrize("inductance", [7.0e-9, 9.9e-9])
def test_rule_tells_a_wrong_coil(inductance):
    q_coil = 10
    right = expected(inductance, q_coil)
    series = series_resistance(inductance, q_coil)
    doubled_winding = terminal_impedance(inductance, series, winding_scale=2.0)
    doubled_series = terminal_impedance(inductance, 2 * series)
    other_branch = SMALL_BRANCH if substrate(inductance) == LARGE_BRANCH else LARGE_BRANCH
    capacitance, resistance = other_branch
    swapped = 1 / (1 / (series + 1j * OMEGA * inductance)
                   + 1 / (WINDING_R + 1 / (1j * OMEGA * WINDING_C * inductance / KIT_L))
                   + 1 / (resistance + 1 / (1j * OMEGA * capacitance)))
    for wrong in (doubled_winding, doubled_series, swapped):
        q, effective = quality(wrong), wrong.imag / OMEGA
        assert abs(q / right[0] - 1) > 1e-3 or abs(effective / right[1] - 1) > 1e-3


# The crossings' kit Q of 7.5 lies below the floor's Q of every coil, so it
# reaches all three, not L_in alone
@pytest.mark.parametrize("name", COIL_NAMES)
def test_kit_q_crossing_reaches_every_coil(tmp_path, name):
    q, _ = simulate(tmp_path, design_coils()[name], 7.5)
    assert q == pytest.approx(7.5, rel=1e-4)
