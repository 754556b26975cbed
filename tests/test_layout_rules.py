# ------------------------------------------------------------------------------
# test_layout_rules.py
# Kit rules that the sign-off's DRC cannot see
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "layout" / "wesplit_core.py"

NPC         = (95, 20)
POLY        = (66, 20)
LICON       = (66, 44)
NPC_REACH   = 0.10      # licon.15, npc around a poly contact


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    """The core drawn afresh in a folder of its own."""
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, check=True)
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "wesplit_core.gds"))
    return layout


def region(layout, number):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*number)))


def first(shapes):
    return [str(item) for item in list(shapes.each())[:4]]


# ==============================================================================
# npc around poly contacts
# ==============================================================================
# Magic reads no npc from a GDS and draws its own on output, and the kit's
# KLayout deck checks npc around poly contacts only inside standard cells, so
# a poly contact with too little npc passes the sign-off's DRC.

@pytest.fixture(scope="module")
def poly_contacts(core):
    return region(core, LICON) & region(core, POLY)


def test_poly_contacts_have_npc(core, poly_contacts):
    assert not poly_contacts.is_empty()
    bare = poly_contacts - region(core, NPC)
    assert bare.is_empty(), f"poly contacts outside npc: {first(bare)}"


def test_npc_encloses_poly_contacts_by_its_rule(core, poly_contacts):
    reach = int(round(NPC_REACH / core.dbu))
    short = region(core, NPC).enclosing_check(poly_contacts, reach)
    assert short.is_empty(), (
        f"{short.count()} npc edges nearer than {NPC_REACH} um to a poly contact: "
        f"{first(short)}")
