# ------------------------------------------------------------------------------
# test_first_command.py
# make typical in a fresh clone with an empty home
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]

FIGURES = ["gain_db", "phase_imbalance_deg", "amp_imbalance_db", "cmrr_db", "s11_db", "nf_db", "idd_ma"]

# The first run builds its own environment from PyPI, which takes a minute or two
FIRST_RUN_SECONDS = 1200
RUN_SECONDS       = 300

pytestmark = pytest.mark.slow

# ==============================================================================
# Clones
# ==============================================================================


def clone(destination):
    head = subprocess.run(["git", "-C", str(REPO), "rev-parse", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    subprocess.run(["git", "clone", "--quiet", "--no-checkout", str(REPO), str(destination)],
                   capture_output=True, text=True, check=True)
    subprocess.run(["git", "-C", str(destination), "checkout", "--quiet", head],
                   capture_output=True, text=True, check=True)
    return destination


# The clone gets the caller's tools and kit, and nothing from its home, its
# environment or an enclosing make.
def environment(root, home):
    home.mkdir(exist_ok=True)
    inherited = {name: value for name, value in os.environ.items()
                 if name not in {"VIRTUAL_ENV", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PYTHONPATH"}}
    own_venv = str(REPO / ".venv")
    inherited["PATH"] = os.pathsep.join(entry for entry in inherited.get("PATH", "").split(os.pathsep)
                                        if not entry.startswith(own_venv))
    return {**inherited, "HOME": str(home), "PIP_NO_CACHE_DIR": "1",
            "MPLCONFIGDIR": str(root / "build" / "matplotlib")}


def make_typical(root, home, timeout):
    return subprocess.run(["make", "typical", "JOBS=2"], cwd=root, env=environment(root, home),
                          capture_output=True, text=True, timeout=timeout)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    base = tmp_path_factory.mktemp("fresh")
    root = clone(base / "wesplit")
    return root, make_typical(root, base / "home", FIRST_RUN_SECONDS)

# ==============================================================================
# Tests
# ==============================================================================


def test_fresh_clone_prints_every_figure(fresh):
    root, result = fresh
    assert result.returncode == 0, result.stdout + result.stderr
    assert (root / ".venv" / "bin" / "python").exists()
    assert (root / "build" / "gds" / "wesplit_core.gds").exists()
    lines = result.stdout.splitlines()
    for name in FIGURES:
        printed = [line for line in lines if line.split()[:1] == [name]]
        assert len(printed) == 1, f"{name} printed {len(printed)} times:\n{result.stdout}"
        float(printed[0].split()[1])


def test_missing_configuration_fails(fresh, tmp_path):
    built, _ = fresh
    root = clone(tmp_path / "wesplit")
    (root / "signoff" / "wesplit.toml").unlink()

    # The environment of the first clone is lent, so this clone's run reaches
    # the benches in seconds.
    (root / ".venv").symlink_to(built / ".venv")
    result = make_typical(root, tmp_path / "home", RUN_SECONDS)
    assert result.returncode != 0, result.stdout + result.stderr
    assert "signoff/wesplit.toml" in result.stderr
    assert not any(line.split()[:1] == ["gain_db"] for line in result.stdout.splitlines())
