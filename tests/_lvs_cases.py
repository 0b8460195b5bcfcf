"""The planted LVS-reference changes of tests/cases/lvs_faults/ (issue 28), shared by tests/test_02_lvs_tolerance.py
(cells) and tests/test_05_tile_signoff.py (the 16x16 block): each patch is applied to a COPY of an LVS reference
in a temp folder (ipmarg.signoff.refpatch; a patch that no longer applies raises) and netgen compares the copy with
an extraction made once; the verdict is the project's own (LvsResult), checked against what netgen reports.

The tolerance the sizes are planted against is read from the kit's netgen setup, found here from $PDK_ROOT, not
through ipmarg's own lookup: a flow handed a copied setup with a loosened tolerance would then pass a size planted
just past the kit's, and the test would fail."""
from __future__ import annotations

import os
import re
from pathlib import Path

from ipmarg.signoff import lvs, refpatch

CASES = Path(__file__).resolve().parent / "cases" / "lvs_faults"
PROP_LINE = re.compile(r"^(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([\d.]+)%, cutoff=([\d.]+)%\)$")


def kit_setup() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"


def tolerances() -> dict:
    return lvs.setup_tolerances(kit_setup())


def run_case(patch: str, reference: Path, extracted: Path, top: str, run_dir: Path, interface=None):
    """(LvsResult, planted sizes) of netgen on `extracted` against the patched copy of `reference`."""
    run_dir = Path(run_dir)
    dest, planted = refpatch.apply_to_copy(CASES / patch, reference, run_dir / Path(reference).name, tolerances())
    assert dest.read_text() != Path(reference).read_text()
    return lvs.compare(extracted, dest, top, run_dir, interface=interface), planted


def deltas(a: float, b: float) -> list[float]:
    """|a - b| relative to a, to b and to the mean: a size is past (inside) a tolerance only if every one is."""
    d = abs(a - b)
    return [d / a, d / b, 2 * d / (a + b)]


def check(res, planted, expect: str) -> str:
    """Assert the verdict for `expect` (past, inside, port order, pin matching); returns what netgen reported."""
    if expect in ("past", "inside"):
        assert len(planted) == 1 and planted[0].side == expect, planted
        pl = planted[0]
        # the planted size is on the right side of the tolerance, however netgen normalises the difference
        ds = deltas(pl.nominal_um, pl.value_um)
        if expect == "past":
            assert min(ds) > pl.tol and ds[0] <= 2 * pl.tol + 1e-12, (pl.line(), ds)
        else:
            assert pl.value_um != pl.nominal_um and max(ds) < pl.tol, (pl.line(), ds)
        assert abs(pl.value_um / pl.grid_um - round(pl.value_um / pl.grid_um)) < 1e-6, pl.line()
    if expect == "inside":
        assert res.clean, res.why()
        assert not res.property_errors and "delta=" not in res.report.read_text()
        return f"clean: {res.final} ({planted[0].line()})"
    assert not res.clean, f"planted change passed LVS: {res.why() or 'clean'}"
    if expect == "past":
        pl = planted[0]
        assert res.unique and res.final == "Circuits match uniquely.", res.why()   # topology alone would pass ...
        assert res.pins_ok and res.property_errors, res.why()                         # ... the property error fails it
        for line in res.property_errors:
            m = PROP_LINE.match(line)
            assert m, line
            prop, c1, c2, delta, cutoff = m.groups()
            assert prop == pl.prop, line
            assert abs(float(cutoff) - 100 * pl.tol) < 1e-6, line                  # netgen's cutoff is the setup's
            assert float(delta) > float(cutoff), line
            assert abs(float(c1) - pl.nominal_um * 1e-6) < 1e-12 and abs(float(c2) - pl.value_um * 1e-6) < 1e-12, line
        return f"{res.final} + {len(res.property_errors)} property error(s): {res.property_errors[0]}"
    if expect == "port order":      # a cell's top .subckt line: netgen matches pins by name, the verdict by order
        assert res.unique and not res.order_ok and not res.pins_ok, res.why()
        assert "port order" in res.why(), res.why()
        return f"netgen: {res.final}; verdict: {res.why()}"
    if expect == "pin matching":    # a subcircuit line of a hierarchical reference: instances now bind other nets
        assert not res.unique and "failed pin matching" in res.final, res.why()
        assert res.pin_report and not res.pins_ok, res.why()
        return f"{res.final}; {len(res.pin_report)} pin-summary lines, e.g. {res.pin_report[0]}"
    raise ValueError(expect)
