"""DRC of every signed-off cell in ONE run of the kit's deck (main + extra + antenna rules, no density): each cell
and its mirrored tile as drawn must be clean, and each cell's planted DRC fault must fail with exactly its rule.

The parts sit side by side in one flat layout; every marker is attributed to its part by x (ipmarg.signoff.faults
.drc_batch). A cell added to ipmarg.cells.REGISTRY with a layout is picked up here without code: the generic
spacing cut (ipmarg.signoff.plant) finds its place, or the cell module's signoff_fault() hook gives one.
"""
from __future__ import annotations

import klayout.db as kdb
import pytest

from ipmarg import cells, layout_util as lu
from ipmarg.signoff import drc, faults, plant

CELLS = faults.signed_off_cells()
_PROBE = plant.antenna_probe()
ANTENNA = ("antenna probe", _PROBE[1], _PROBE[0])


@pytest.fixture(scope="module")
def batch(tmp_path_factory):
    return faults.drc_batch(CELLS, tmp_path_factory.mktemp("drc_batch"), with_clean=True, extra=[ANTENNA], edge=True)


def test_every_registered_layout_is_in_the_batch():
    """Every REGISTRY cell that can be drawn is signed off here; the list is not hand-kept."""
    drawn = [n for n in cells.REGISTRY if hasattr(cells.get(n), "layout")]
    assert CELLS == drawn and len(CELLS) >= 7


def test_deck_includes_antenna_and_extra_rules(batch):
    rules = set(drc.rules_checked(batch.result.lyrdb))
    assert {"Ant.a", "Ant.b_Metal1", "Ant.c", "Ant.d_Via1"} <= rules, "antenna deck did not run"
    assert {"Gat.c", "NW.c", "Gat.b", "M1.b"} <= rules, "main or extra deck missing"


@pytest.mark.parametrize("cell", CELLS)
def test_cell_and_tile_drc_clean(batch, cell):
    assert cell not in batch.errors, batch.errors.get(cell)
    parts = {k: v for k, v in batch.clean.items() if k == cell or k.startswith(cell + " ")}
    assert cell in parts
    if getattr(cells.get(cell), "DRC_TILE", None):
        assert f"{cell} {cells.get(cell).DRC_TILE[0]}x{cells.get(cell).DRC_TILE[1]} tile" in parts, parts
    dirty = {k: v for k, v in parts.items() if v}
    assert not dirty, f"{cell}: DRC markers {dirty} (report {batch.result.lyrdb})"


@pytest.mark.parametrize("cell", CELLS)
def test_planted_drc_fault_fails_with_its_rule(batch, cell):
    o = next(o for o in batch.outcomes if o.cell == cell)
    assert cell not in batch.errors and o.caught, o.line()
    # the signature: the expected space rule and no other marker in the cell's band
    assert set(o.counts) == {o.expect} and o.counts[o.expect] >= 1, o.line()
    assert o.expect in {r for _, _, r in plant.SPACE_RULES}


@pytest.mark.parametrize("cell", CELLS)
def test_cell_checked_where_it_is_placed(batch, cell):
    """Issue 21: a cell the block places is checked among its real neighbours (mirrored or not, at its pitch, the
    next copy of itself where it repeats); a cell the block does not place is checked in its own mirrored tile."""
    from ipmarg.signoff import context
    if context.in_block(cell):
        assert f"{cell} in block" in batch.clean, sorted(batch.clean)
        ctx = context.check_layout(context.placement(), cell)
        assert ctx.units > ctx.kept and ctx.focus, ctx.scope()
        if len(context.placement().instances(cell)) > 1 and ctx.nested_in is None:
            assert ctx.kept >= 2 or any(n == cell for n in ctx.neighbours), ctx.scope()
    else:
        assert getattr(cells.get(cell), "DRC_TILE", None), f"{cell}: not in the block and no DRC_TILE"


@pytest.mark.parametrize("cell", CELLS)
def test_edge_fault_caught_only_where_placed(batch, cell):
    """Issue 21: a shape grown toward a placed neighbour (the lone cell stays clean) fails the placement check
    with the layer's space rule: a fault at a cell edge fails `make drc` and CI."""
    from ipmarg.signoff import context
    if not context.in_block(cell):
        assert not any(o.cell == cell and o.kind == "edge" for o in batch.outcomes)
        return
    o = next((o for o in batch.outcomes if o.cell == cell and o.kind == "edge"), None)
    assert o is not None, batch.errors.get(cell)
    assert o.caught, o.line()


def test_antenna_rule_can_fail(batch):
    """A 15 um2 Metal1 plate on a 0.039 um2 gate with no diode: Ant.b_Metal1 (ratio 385 > 200; the deck repeats
    the cumulative ratio on every metal above), and no other rule."""
    got = batch.clean["antenna probe"]
    assert got.get("Ant.b_Metal1", 0) >= 1, got
    assert all(r.startswith("Ant.b_") for r in got), got


def test_bitcell_named_fault_is_the_poly_space_cut(batch):
    o = next(o for o in batch.outcomes if o.cell == "bit6t")
    assert o.source == "override" and o.counts == {"Gat.b": 1}, o.line()


# ---------------------------------------------------------------- the generic generators on synthetic layouts
def _layout(rects):
    ly = lu.new_layout()
    top = ly.create_cell("t")
    for name, box in rects:
        top.shapes(lu.layer(ly, name)).insert(lu.box(*box))
    return ly, top


def test_spacing_cut_leaves_the_rule_minus_0p02():
    ly, top = _layout([("Metal1", (0, 0, 1, 0.3)), ("Metal1", (0, 0.6, 1, 0.9))])
    p = plant.spacing_cut(ly, top)
    assert p.expect == "M1.b"
    reg = kdb.Region(top.begin_shapes_rec(lu.layer(ly, "Metal1"))).merged()
    assert reg.count() == 2
    gaps = [ep.distance() * ly.dbu for ep in reg.isolated_check(int(0.2 / ly.dbu)).each()]
    assert gaps and abs(min(gaps) - 0.16) < 1e-6


def test_short_prefers_two_ports_and_lengthen_gate_changes_only_l():
    ly, top = _layout([("Metal1", (0, 0, 1, 0.3)), ("Metal1", (0, 0.6, 1, 0.9)), ("Metal1", (0, 1.2, 1, 1.5))])
    for name, y in (("A", 0.15), ("B", 1.35)):
        top.shapes(lu.layer(ly, "Metal1.text")).insert(kdb.Text(name, kdb.Trans(500, int(y * 1000))))
    p = plant.short_nets(ly, top, ("A", "B"))
    # the only neighbours are A-internal and internal-B: no two ports side by side, so a net mismatch
    assert p.expect == "net mismatch" and "internal" in p.what
    ly, top = _layout([("Activ", (0, 0, 0.5, 1.0)), ("GatPoly", (-0.18, 0.435, 0.68, 0.565))])
    p = plant.lengthen_gate(ly, top)
    gate = (kdb.Region(top.begin_shapes_rec(lu.layer(ly, "GatPoly")))
            & kdb.Region(top.begin_shapes_rec(lu.layer(ly, "Activ")))).merged()
    b = gate.bbox()
    assert (b.width(), b.height()) == (500, 160) and p.expect == "property errors"
