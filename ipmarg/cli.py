"""ipmarg command line: a thin layer over the modules. Every error is one line on stderr and a non-zero exit."""
from __future__ import annotations

import argparse
import importlib
import re
import sys

from .errors import IpmargError

ALL_CORNERS = "tt,ss,ff,sf,fs"


def _common(p, corners=ALL_CORNERS, temps="-40,27,125", vdds="0.9,1.2,1.32"):
    p.add_argument("--corners", default=corners, help=f"comma list of tt,ss,ff,sf,fs (default {corners})")
    p.add_argument("--temp", default=temps, help=f"comma list in C, -55..150 (default {temps})")
    p.add_argument("--vdd", default=vdds, help=f"comma list of supplies in V (default {vdds})")
    p.add_argument("--out", default="build", help="output folder (default build/)")
    p.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: all cores)")


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="ipmarg", description=__doc__)
    sub = ap.add_subparsers(dest="command", required=True)

    p = sub.add_parser("cell", help="hold/read butterflies, N-curve, write margin, Iread, DRV, leakage")
    p.add_argument("cell_yaml", help="cell sizing file, e.g. cells/bit6t.yaml")
    _common(p)
    p.add_argument("--post-layout", action="store_true", help="simulate the extracted layout instead of the schematic")
    p.add_argument("--no-plots", action="store_true")
    p.add_argument("--scheduler", default=None, metavar="ADDRESS",
                   help="Dask scheduler to run on (default: $IPMARG_SCHEDULER, else a LocalCluster of --jobs workers)")
    p.set_defaults(module="ipmarg.commands.cell")

    p = sub.add_parser("size", help="sweep cell ratio and pull-up ratio within an area budget")
    p.add_argument("cell_yaml", nargs="?", default="cells/bit6t.yaml")
    p.add_argument("--out", default="build")
    p.add_argument("--jobs", type=int, default=None)
    p.add_argument("--spec", default="spec/sg13g2_6t.yaml")
    p.set_defaults(module="ipmarg.commands.size")

    p = sub.add_parser("check", help="hold every row of the specification against the latest results")
    p.add_argument("--spec", default="spec/sg13g2_6t.yaml")
    p.add_argument("--results", default="build", help="folder holding the results (default build/)")
    p.add_argument("--post-layout", action="store_true", help="hold cell-level rows against post-layout results")
    p.add_argument("--short", action="store_true", help="the CI short form: only the corners/temperatures run")
    p.add_argument("--unmet", action="store_true",
                   help="print only the list of rows not yet met (every row pre-layout, cell rows also post-layout)")
    p.set_defaults(module="ipmarg.commands.check")

    p = sub.add_parser("peer", help="the same cell benches on the kit's SRAM bitcell sizes (read-only peer)")
    _common(p)
    p.set_defaults(module="ipmarg.commands.peer")

    p = sub.add_parser("sweep", help="assist bias sweeps: margin sensitivity and margin/delay paths")
    p.add_argument("--assist", required=True, help="negbl,vddc_droop,wl_boost,vddc_raise (comma list)")
    p.add_argument("--bias", default="0:0.3:0.05", help="start:stop:step in V (default 0:0.3:0.05)")
    p.add_argument("--cell", default="cells/bit6t.yaml")
    _common(p, vdds="0.9")
    p.add_argument("--spec", default="spec/sg13g2_6t.yaml", help="specification for the functional window")
    p.add_argument("--no-plots", action="store_true")
    p.add_argument("--post-layout", action="store_true", help="sweep the extracted layout instead of the schematic")
    p.add_argument("--method", choices=("fast", "reference"), default="fast",
                   help="fast benches (default) or the batch reference deck")
    p.add_argument("--scheduler", default=None, metavar="ADDRESS",
                   help="Dask scheduler to run on (default: $IPMARG_SCHEDULER, else a LocalCluster of --jobs workers)")
    p.set_defaults(module="ipmarg.commands.sweep")

    p = sub.add_parser("mc", help="mismatch Monte Carlo with Gaussian tail fit and yield")
    p.add_argument("--runs", type=int, default=40)
    p.add_argument("--seed", type=int, default=11)
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", type=float, default=27.0)
    p.add_argument("--vdd", type=float, default=0.9)
    p.add_argument("--assist", default=None, help="NAME=BIAS, e.g. vddc_raise=0.1, or NAME=start:stop:step")
    p.add_argument("--bits", type=float, default=10 * 2**20, help="array size for yield (default 10 Mb)")
    p.add_argument("--cell", default="cells/bit6t.yaml")
    p.add_argument("--out", default="build")
    p.add_argument("--jobs", type=int, default=None)
    p.add_argument("--hold-vdd", type=float, default=1.2, help="supply of the hold SNM (default 1.2 V, the spec's)")
    p.add_argument("--figures", default=None,
                   help="comma list of hold_snm,read_snm,wl_write_margin,iread,drv (default all; with --assist the "
                        "figures the assist acts on)")
    p.add_argument("--limit", action="append", default=None, metavar="FIGURE=VALUE",
                   help="failure limit of a figure in its unit (defaults: margins 0 mV, iread 10 uA, drv retention VDDc)")
    p.add_argument("--tail", default=None, help="figures to run the importance-sampling tail estimator for")
    p.add_argument("--is-max", type=int, default=2000, help="importance samples at most (default 2000)")
    p.add_argument("--is-rel", type=float, default=0.2, help="target relative 95%% half width of the IS Pf (default 0.2)")
    p.add_argument("--no-plots", action="store_true")
    p.add_argument("--method", choices=("fast", "reference"), default="fast",
                   help="fast benches (default) or the fine-grid reference benches, on the same draws")
    p.add_argument("--scheduler", default=None, metavar="ADDRESS",
                   help="Dask scheduler to run on (default: $IPMARG_SCHEDULER, else a LocalCluster of --jobs workers)")
    p.set_defaults(module="ipmarg.commands.mc")

    p = sub.add_parser("tile", help="build the array with the netlister and the klayout.db tiler")
    p.add_argument("--rows", default="16", help="word lines: a power of two, 4..32 (default 16)")
    p.add_argument("--cols", default="16", help="bits per word: a power of two, 4..32 (default 16)")
    p.add_argument("--assist", default="negbl,vddc_droop,sleep",
                   help="the assists whose periphery is in the block: any of negbl,vddc_droop,sleep, or none")
    p.add_argument("--out", default="build")
    p.set_defaults(module="ipmarg.commands.tile")

    p = sub.add_parser("pattern", help="transistor-level write/sleep/wake/read pattern test")
    p.add_argument("--array", default="8x8", help="RxC, 4x4 .. 16x16 (default 8x8)")
    p.add_argument("--cycles", type=int, default=24, help="access cycles shared by the write/read phases (default 24)")
    p.add_argument("--seq", default="write,sleep,wake,read",
                   help="comma list of write,read,sleep,wake,idle; none: no pattern run (--wake / --retention only)")
    p.add_argument("--data", default="checker", help="checker|inverse|march|random (march: March C-)")
    p.add_argument("--seed", type=int, default=1, help="seed of --data random (default 1)")
    _common(p, corners="tt", temps="27", vdds="1.2")
    p.add_argument("--conditions", default=None,
                   help="corner/temp[/vdd] list instead of the --corners x --temp x --vdd product, e.g. tt/27,ss/125")
    p.add_argument("--clock", type=float, default=10.0, help="clock period in ns (default 10)")
    p.add_argument("--sleep-ns", type=float, default=2000.0, help="length of a sleep step in ns (default 2000)")
    p.add_argument("--wake-ns", type=float, default=8.0, help="wake step: SLEEP fall to the next step (default 8)")
    p.add_argument("--pattern", default=None, help="run this pattern file instead of building one")
    p.add_argument("--post-layout", action="store_true", help="simulate the extracted block")
    p.add_argument("--netlist", default=None, help="block netlist file (.subckt sram<R>x<C>) instead of the tile's")
    p.add_argument("--fault", default=None, help="stuck_cell|open_pulldown|swap_decoder|boost_open|no_clamp|sleep_sense (planted fault)")
    p.add_argument("--wake", action="store_true", help="also search the wake-to-correct-first-read time")
    p.add_argument("--retention", action="store_true",
                   help="also measure the block's retention leakage (16x16, 1.2 V; the spec row retention_leakage)")
    p.add_argument("--verilog", action="store_true", help="also run the behavioural Verilog on the same pattern")
    p.add_argument("--keep", default=None, help="keep each ngspice run folder under this folder")
    p.add_argument("--no-plots", action="store_true")
    p.set_defaults(module="ipmarg.commands.pattern")

    p = sub.add_parser("views", help="the block's LEF, Liberty per corner and behavioural Verilog, and their checks")
    p.add_argument("--array", default="16x16", help="RxC of the block (default 16x16)")
    p.add_argument("--corners", default="all", help="Liberty corners: all, or a list of tt,ss,ff,sf,fs / c/temp/vdd")
    p.add_argument("--pre-layout", action="store_true", help="characterize the schematic instead of the extraction")
    p.add_argument("--netlist", default=None, help="block netlist file instead of the tile's")
    p.add_argument("--gds", default=None, help="block layout (GDS) instead of the tile's")
    p.add_argument("--no-liberty", action="store_true", help="LEF and Verilog only")
    p.add_argument("--check", action="store_true", help="load each view into OpenROAD / OpenSTA / iverilog / yosys")
    p.add_argument("--flow", action="store_true", help="run the wrapper design through the OpenROAD flow")
    p.add_argument("--install", default=None, help="copy LEF, Liberty and Verilog into DIR/<block>/")
    p.add_argument("--out", default="build")
    p.add_argument("--jobs", type=int, default=None)
    p.set_defaults(module="ipmarg.commands.views")

    p = sub.add_parser("periph", help="periphery leaf-cell benches (WL driver, precharge, write driver, ...)")
    p.add_argument("--cell", default="all", help="cell name(s), comma list, or all (ipmarg/periph_benches.py)")
    _common(p, vdds=None)
    p.add_argument("--post-layout", action="store_true", help="bench the extracted layouts (make pex CELL=...)")
    p.add_argument("--keep", default=None, help="keep each ngspice run folder under this folder")
    p.add_argument("--short", action="store_true", help="CI short form: tt/27, ss/-40,125, ff/-40,27,125, sf/-40")
    p.set_defaults(module="ipmarg.commands.periph")

    p = sub.add_parser("datasheet", help="write the datasheet from the spec and the results")
    p.add_argument("--spec", default="spec/sg13g2_6t.yaml")
    p.add_argument("--results", default="build")
    p.add_argument("--out", default="docs/datasheet.md")
    p.set_defaults(module="ipmarg.commands.datasheet")
    return ap


def _join_negative_values(argv: list[str]) -> list[str]:
    """`--temp -40,27,125` as the brief types it: argparse would take '-40,27,125' for an option."""
    out, i = [], 0
    while i < len(argv):
        a = argv[i]
        if a.startswith("--") and "=" not in a and i + 1 < len(argv) and re.match(r"^-[\d.]", argv[i + 1]):
            out.append(f"{a}={argv[i + 1]}")
            i += 2
        else:
            out.append(a)
            i += 1
    return out


def main(argv=None) -> int:
    argv = _join_negative_values(list(sys.argv[1:] if argv is None else argv))
    args = parser().parse_args(argv)
    try:
        try:
            mod = importlib.import_module(args.module)
        except ModuleNotFoundError as exc:
            if exc.name == args.module:
                raise IpmargError(f"'ipmarg {args.command}' is not built yet") from None
            raise
        return int(mod.run(args) or 0)
    except IpmargError as exc:
        print(f"ipmarg {args.command}: error: {exc}", file=sys.stderr)
        return exc.exit_code
    except KeyboardInterrupt:
        print(f"ipmarg {args.command}: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
