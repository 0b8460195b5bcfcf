"""python -m ipmarg.logic.png: docs/logic_row_decoder.png, docs/logic_data_io.png (a mirrored pair of columns) and
docs/logic_ctrl.png, drawn from the cells' default parameters."""
from __future__ import annotations

import sys
from pathlib import Path

from .. import layout_util as lu
from ..cells import ctrl, data_io, periph_layout, row_decoder

DOCS = Path(__file__).resolve().parents[2] / "docs"


def main() -> int:
    done = []
    for name, mod in (("row_decoder", row_decoder), ("data_io", data_io), ("ctrl", ctrl)):
        ly, top = mod.layout(mod.default_params())
        w, h = lu.pitch_um(top, ly)
        cell = top
        title = f"{name}: {w:g} x {h:g} um ({w * h:.1f} um2)"
        if name == "data_io":
            cell = lu.tile(ly, top, 1, 2, name="data_io_pair")
            title += ", two columns (the second mirrored)"
        done.append(periph_layout.render_png(ly, cell, DOCS / f"logic_{name}.png", title))
    for p in done:
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
