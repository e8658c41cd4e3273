"""Tests that each contact on poly in the drawn blocks sits inside its poly and its npc by the kit's margins."""

import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402

NPC_ENCLOSURE_NM = 100    # npc around a contact on poly (licon.15)
POLY_ENCLOSURE_NM = 50    # poly around a contact (licon.8)


def poly_contact_faults(block):
    """Contacts on poly that npc or poly encloses by less than the margin, as (rule, count)"""
    def region(name):
        return db.Region(block.cell.begin_shapes_rec(block.index[name])).merged()

    poly, npc, licon = region("poly"), region("npc"), region("licon")
    on_poly = licon & poly
    faults = []
    for rule, cover, margin in (("licon.15", npc, NPC_ENCLOSURE_NM), ("licon.8", poly, POLY_ENCLOSURE_NM)):
        count = cover.enclosing_check(on_poly, margin, False, db.Metrics.Euclidian).count()
        count += (on_poly - cover).count()
        if count:
            faults.append((rule, count))
    return faults


def head(npc_margin, poly_margin):
    """One contact 0.19 x 2.0 on poly, with the given margins in um at its top end"""
    block = core.Block("head")
    block.box("poly", 0, 0, 0.69, 2.08 + poly_margin)
    block.box("licon", 0.25, 0.08, 0.44, 2.08)
    block.box("npc", -0.095, -0.095, 0.785, 2.08 + npc_margin)
    return block


def test_margins_met_pass():
    assert poly_contact_faults(head(0.1, 0.05)) == []


def test_npc_short_by_5nm_is_found():
    assert poly_contact_faults(head(0.095, 0.08)) == [("licon.15", 1)]


def test_contact_at_poly_end_is_found_on_both_rules():
    assert dict(poly_contact_faults(head(0.095, 0.0))) == {"licon.15": 1, "licon.8": 1}


def test_missing_npc_is_found():
    block = head(0.1, 0.05)
    block.cell.shapes(block.index["npc"]).clear()
    assert ("licon.15", 1) in poly_contact_faults(block)


@pytest.mark.parametrize("draw", core.DRAWN, ids=lambda draw: draw.__name__)
def test_drawn_block(draw):
    assert poly_contact_faults(draw()) == []
