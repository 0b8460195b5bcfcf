"""Every signed-off cell's planted LVS faults fail with their signature (Magic extraction + netgen, kit setup):

  mis_size  one device drawn at another size: netgen still says "Circuits match uniquely." and then reports property
            errors (the verdict must read them, never the final line alone)
  short     two ports joined in the layout: "Top level cell failed pin matching.", and Magic's extracted port list
            lacks one of the two (it keeps one name for the merged net)

The faults come from ipmarg.signoff.faults (per-cell hook, the bitcell's named faults, or the generic generators
that find a device and two ports in the drawn layout); a new cell in ipmarg.cells.REGISTRY is covered without code.
"""
from __future__ import annotations

import pytest

from ipmarg.signoff import faults

CELLS = faults.signed_off_cells()


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    outs = faults.lvs_batch(CELLS, tmp_path_factory.mktemp("lvs_faults"))
    return {(o.cell, o.kind): o for o in outs}


@pytest.mark.parametrize("cell", CELLS)
def test_mis_sized_device_gives_property_errors(outcomes, cell):
    o = outcomes[(cell, "mis_size")]
    res = o.result
    assert res is not None, o.seen
    assert o.expect == "property errors"
    assert res.final == "Circuits match uniquely.", o.line()     # the topology alone would pass ...
    assert res.property_errors and any("delta=" in e for e in res.property_errors), o.line()
    assert res.pins_ok and not res.clean, o.line()                # ... the property error fails it


@pytest.mark.parametrize("cell", CELLS)
def test_shorted_ports_fail_pin_matching(outcomes, cell):
    o = outcomes[(cell, "short")]
    res = o.result
    assert res is not None, o.seen
    assert o.expect == "pin matching", f"{cell}: the short joins no two ports ({o.what})"
    assert "pin matching" in res.final, o.line()
    assert not res.pins_ok and not res.clean
    # Magic keeps one name for the merged net: exactly one port is gone from the extraction
    lost = set(res.ports_reference) - set(res.ports_extracted)
    assert len(lost) == 1, (res.ports_extracted, res.ports_reference)
    assert len(o.nets) == 2 and lost < set(o.nets), (lost, o.nets)
