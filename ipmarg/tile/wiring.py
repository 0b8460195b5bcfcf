"""The block's wiring between its parts (floorplan: ipmarg/tile/tiler.py), each wire checked as it is drawn.

  power          VDD / VSS Metal5 stripes (over the data registers, or along the foot without them): the pins;
                 the left lane's Metal4 spines VDD, VSS (stripes up to the top strap) and VDDC (the top strap's
                 VDDC rail down to the rows); the decoder's and ctrl's own power bars onto the stripes
  header_links   the VDDc header (under the replica column): VDD / VSS onto the stripes, VDDC onto the replica's
                 VDDC trunk, SLEEP onto the block's SLEEP line
  vddc_rails     the rows' VDDC bars (precharge keepers, bitline sleep clamps, droop row) onto the VDDC spine
  control_links  ctrl's right-edge outputs along their left-lane tracks to the rows' bars; SE back from the sense
                 amplifiers; RWLB over the top to the replica; SLEEP / NBLEN / BOOST; the block's signal pins
  power_rails    every row's supply rails onto the spines
  replica_links  SE / SEI down the right lane to the sense amplifiers' bars; PCB; the replica's supplies
  column_links   each column's data register to its write driver (DW, DWB) and sense amplifier (OUT); D, Q pins
Layers: Metal3 horizontal, Metal4 vertical, Metal5 horizontal (stripes, hops across Metal4).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from .route import drop, hline, m4_riser, pt, rail_to_spine, to_hbar, vline
from .space import Space

RAILS = {  # row part -> (pin, layer) of its supply rails, joined to the left lane's spines
    "precharge": [("VDD", "Metal1")],
    "write_driver": [("VDD", "Metal1"), ("VSS", "Metal3")],
    "sense_amp": [("VDD", "Metal3"), ("VSS", "Metal3")],
}
STRIPE_W = 1.2       # Metal5 power stripes (the VDD / VSS pins; nothing above them, for the digital flow)
SPINE_W = 0.6
PIN_BAND = 1.2       # um below the lowest part: the signal pins' Metal4 stubs end at the block's bottom edge
PIN_LEN = 0.5


def _cx(b):
    return round((b[0] + b[2]) / 2, 4)


def _cy(b):
    return round((b[1] + b[3]) / 2, 4)


def _layer_of(part, name: str) -> str:
    return next(p.layer for p in part.leaf.pins if p.name == name)


def _rows(blk) -> list:
    return [p for k, p in blk.parts.items() if k in ("bl_sleep", "precharge", "write_driver", "sense_amp", "data_io")]


def bottom(blk) -> float:
    """The block's bottom edge: PIN_BAND below its lowest part."""
    return round(min(p.box()[1] for k, p in blk.parts.items() if k != "boost_timing") - PIN_BAND, 3)


def drop_m5(sp: Space, x: float, y: float, what: str) -> None:
    """Via4 at a Metal4 / Metal5 crossing (both already drawn), where both metals enclose it."""
    cap = lu.R.via_endcap
    x, y = lu.snap(x), lu.snap(y)
    placed = 0
    for dy in (-0.3, 0.0, 0.3):
        v = kdb.Region(lu.cbox(x, y + dy, lu.R.via))
        a, b = lu.R.via + 2 * lu.R.via_enc_above, lu.R.via + 2 * cap   # enclosure on two sides, end cap on two
        need = [kdb.Region(lu.cbox(x, y + dy, a, b)), kdb.Region(lu.cbox(x, y + dy, b, a))]
        covered = all(any((n - sp.regs[m]).is_empty() for n in need) for m in ("Metal4", "Metal5"))
        if covered and not sp.check("Via4", v):
            sp.add("Via4", v)
            placed += 1
    if not placed:
        raise IpmargError(f"tile {what}: no room for a Via4 at ({x:.3f}, {y:.3f})")


def hop(sp: Space, x0: float, x1: float, y: float, what: str, w: float = 0.3) -> None:
    """A Metal5 jog at height y between two Metal4 verticals at x0 and x1 (across the Metal4 between them)."""
    for xx in (x0, x1):
        drop(sp, "Metal4", "Metal5", xx, y, along_x=False, upper_along_x=True, touch=[pt("Metal4", xx, y)],
             what=what)
    hline(sp, "Metal5", y, x0, x1, w=w, touch=[pt("Metal5", x0, y), pt("Metal5", x1, y)], what=what)


# ---------------------------------------------------------------------------------------------------------- power

def power(blk, sp: Space) -> None:
    P = blk.parts
    x_left = min(p.box()[0] for k, p in P.items())
    x_right = max(p.box()[2] for k, p in P.items())
    stripes = {}
    if "data_io" in P:
        dio = P["data_io"]
        for net in ("VSS", "VDD"):
            b = dio.pins(net, "Metal5", 0)[0][2]
            stripes[net] = _cy(b)
            end = dio.pins(net, "Metal5", dio.n - 1)[0][2]
            # each stripe overlaps the end bars by 0.5 um (over the bars' tabs at the row's ends: no sliver)
            xa, xb = dio.inst_box(0)[0] + 0.5, dio.inst_box(dio.n - 1)[2] - 0.5
            hline(sp, "Metal5", stripes[net], x_left, xa, w=STRIPE_W,
                  touch=[pt("Metal5", xa - 0.05, stripes[net])], what=f"{net} stripe")
            hline(sp, "Metal5", stripes[net], xb, x_right, w=STRIPE_W,
                  touch=[pt("Metal5", xb + 0.05, stripes[net])], what=f"{net} stripe")
    else:
        y_low = min(p.box()[1] for p in _rows(blk) + [P["vddc_header"], P["replica"]])
        stripes["VSS"] = round(y_low - 0.8 - STRIPE_W / 2, 3)
        stripes["VDD"] = round(stripes["VSS"] - STRIPE_W - 0.6, 3)
        for net, y in stripes.items():
            hline(sp, "Metal5", y, x_left, x_right, w=STRIPE_W, what=f"{net} stripe")
    for net, y in stripes.items():
        sp.cv.pin("Metal5", net, x_left, y - STRIPE_W / 2, x_right, y + STRIPE_W / 2, draw=False)
    blk.stripes = stripes
    st = blk.strap
    y_top_rows = max(p.box()[3] for p in _rows(blk))
    sx = blk.spines
    # VSS: stripes -> top strap; VDD: stripes -> the rows' top (and to boost_timing's rail above the strap)
    y_vdd_top = y_top_rows
    if "boost_timing" in P:
        y_vdd_top = P["boost_timing"].box()[3]
    for net, y1 in (("VSS", st["y_vss"] + st["w"] / 2), ("VDD", y_vdd_top)):
        x = sx[net]
        vline(sp, "Metal4", x, stripes[net] - 0.5, y1, w=SPINE_W, what=f"{net} spine")
        drop_m5(sp, x, stripes[net], f"{net} spine")
    # the strap's VSS rail out to the VSS spine on Metal5
    x = sx["VSS"]
    hline(sp, "Metal5", st["y_vss"], x - SPINE_W / 2, st["vss"][0] + 0.01, w=st["w"],
          touch=[pt("Metal5", st["vss"][0] + 0.05, st["y_vss"])], what="strap VSS")
    drop_m5(sp, x, st["y_vss"], "strap VSS")
    # VDDC: from the strap's VDDC rail down the lane to the lowest VDDC bar
    x = sx["VDDC"]
    y_lo = min([_cy(P[k].pins("VDDC", "Metal3", 0)[0][2]) for k in ("bl_sleep", "precharge") if k in P
                and P[k].leaf.has_pin("VDDC", "Metal3")] + [st["y_vddc"]]) - 0.5
    vline(sp, "Metal4", x, y_lo, st["y_vddc"] + st["w"] / 2, w=SPINE_W, what="VDDC spine")
    hline(sp, "Metal5", st["y_vddc"], x - SPINE_W / 2, st["vddc"][0] + 0.01, w=st["w"],
          touch=[pt("Metal5", st["vddc"][0] + 0.05, st["y_vddc"])], what="strap VDDC")
    drop_m5(sp, x, st["y_vddc"], "strap VDDC")
    # the decoder's and ctrl's own power bars (Metal4, full height) onto the stripes; the decoder's through the
    # gap to ctrl's (same x: ctrl is drawn under the decoder's straps)
    chain = [P[blk.row_key]] + ([P["ctrl"]] if "ctrl" in P else [])
    for net in ("VSS", "VDD"):
        bars = [p.pins(net, "Metal4", 0)[0][2] for p in chain]
        low = bars[-1]
        for hi, lo in zip(bars, bars[1:]):
            if abs(_cx(hi) - _cx(lo)) > 1e-3:
                raise IpmargError(f"ctrl's {net} strap (x {_cx(lo):.3f}) is not under the decoder's ({_cx(hi):.3f})")
            vline(sp, "Metal4", _cx(hi), lo[3] - 0.01, hi[1] + 0.01, w=hi[2] - hi[0],
                  touch=[pt("Metal4", _cx(hi), hi[1] + 0.05), pt("Metal4", _cx(lo), lo[3] - 0.05)],
                  what=f"decoder-ctrl {net}")
        x = _cx(low)
        if stripes[net] < low[1]:
            vline(sp, "Metal4", x, stripes[net] - 0.5, low[1] + 0.01, w=low[2] - low[0],
                  touch=[pt("Metal4", x, low[1] + 0.05)], what=f"{net} bar to stripe")
        drop_m5(sp, x, stripes[net], f"{net} bar")


def power_rails(blk, sp: Space) -> None:
    """Every row's supply rails onto the left lane's spines (after the VDDC bars and the control lines, which cross
    the spines: the rails' stacks then keep clear of them); without negbl, the BOOST bar onto VSS."""
    P = blk.parts
    sx = blk.spines
    if not blk.cfg.has("negbl") and "write_driver" in P:
        rail_to_spine(sp, "Metal3", P["write_driver"].pins("BOOST", "Metal3", 0)[0][2], sx["VSS"], SPINE_W,
                      "BOOST to VSS")
    for key, rails in RAILS.items():
        if key not in P:
            continue
        p = P[key]
        for net, layer in rails:
            rail_to_spine(sp, layer, p.pins(net, layer, 0)[0][2], sx[net], SPINE_W, f"{key} {net} rail")
    if "boost_timing" in P:
        bp = P["boost_timing"]
        for net in ("VDD", "VSS"):
            b = bp.pins(net, "Metal1", 0)[0][2]
            if net == "VSS":
                # its VSS rail (bottom) down to the strap's VSS rail on a Metal4 drop beside it
                st = sp.stack("Metal1", b, "Metal4", dirs="s")
                y_s = blk.strap["y_vss"]
                vline(sp, "Metal4", st.x, st.y, y_s, touch=[pt("Metal4", st.x, st.y), pt("Metal4", st.x, y_s)],
                      what="boost_timing VSS")      # onto the strap's Metal4 VSS rail
            else:
                rail_to_spine(sp, "Metal1", b, sx["VDD"], SPINE_W, "boost_timing VDD")


def vddc_rails(blk, sp: Space) -> None:
    """The rows' VDDC bars (precharge keepers, bitline sleep clamps, the droop row) onto the VDDC spine."""
    x = blk.spines["VDDC"]
    for key in ("vddc_droop", "bl_sleep", "precharge"):
        p = blk.parts.get(key)
        if p is None or not p.leaf.has_pin("VDDC", "Metal3"):
            continue
        rail_to_spine(sp, "Metal3", p.pins("VDDC", "Metal3", 0)[0][2], x, SPINE_W, f"{key} VDDC")


# ---------------------------------------------------------------------------------------------------- the header

def header_links(blk, sp: Space) -> None:
    P = blk.parts
    hp, rep = P["vddc_header"], P["replica"]
    # VDDC first (the replica's VDDC trunk extended down beside the header), then VDD / VSS onto the stripes
    b = hp.pins("VDDC", "Metal4", 0)[0][2]
    x, y = _cx(b), _cy(b)
    if not rep.leaf.has_pin("VDDC", "Metal4"):
        raise IpmargError("replica_column has no VDDC trunk (Metal4) for the header to join")
    t = rep.pins("VDDC", "Metal4", 0)[0][2]
    xt = _cx(t)
    # the Metal5 hop at the landing's height, or the nearest free height (the power stripes may pass there)
    y_h = y
    for k in range(0, 41):
        yy = round(y + (k // 2 + k % 2) * 0.2 * (1 if k % 2 else -1), 3)
        reg = kdb.Region(lu.box(min(x, xt) - 0.3, yy - 0.2, max(x, xt) + 0.3, yy + 0.2))
        if not sp.check("Metal5", reg, touch=[pt("Metal4", x, y), pt("Metal4", xt, t[1] + 0.05)]):
            y_h = yy
            break
    vline(sp, "Metal4", xt, min(y, y_h) - 0.5, t[1] + 0.01, w=t[2] - t[0], touch=[pt("Metal4", xt, t[1] + 0.05)],
          what="replica VDDC trunk to the header")
    if abs(y_h - y) > 1e-6:
        vline(sp, "Metal4", x, y, y_h, touch=[pt("Metal4", x, y)], what="header VDDC")
    hop(sp, x, xt, y_h, "header VDDC", w=0.4)
    for net in ("VDD", "VSS"):
        layer = _layer_of(hp, net)
        st = sp.stack(layer, hp.pins(net, layer, 0)[0][2], "Metal4")
        x = m4_riser(sp, st.x, st.y, blk.stripes[net] + (0.5 if blk.stripes[net] > st.y else -0.5), f"header {net}")
        drop_m5(sp, x, blk.stripes[net], f"header {net}")


# ------------------------------------------------------------------------------------------------------- control

def _stub_from(blk, sp: Space, b: tuple, layer: str, port: str) -> None:
    """Record a block pin to be brought down to the bottom edge on Metal4 (bottom_pins draws it): a cell's
    bottom-edge pin, lifted to Metal4 here if it is on a lower metal."""
    if layer != "Metal4":
        st = sp.stack(layer, b, "Metal4", dirs="ns", top_along="y")
        x, y = st.x, st.y
    else:
        x, y = _cx(b), _cy(b)
    blk.bottom_points = getattr(blk, "bottom_points", []) + [(port, x, y)]


def bottom_pins(blk, sp: Space) -> None:
    """The block's signal pins: every recorded landing down to the block's bottom edge on Metal4 (the stub's last
    PIN_LEN um is the pin); the SLEEP line (Metal5, just above the edge) from the SLEEP pin to the header and up
    the lane to the bitline sleep clamps; NBLEN's pin under its lane track."""
    P = blk.parts
    pts = getattr(blk, "bottom_points", [])
    lows = [y for _, _, y in pts] + [p.box()[1] for k, p in P.items() if k != "boost_timing"]
    y_b = round(min(lows) - PIN_BAND, 3)
    blk.y_bottom = y_b
    for port, x, y in pts:
        vline(sp, "Metal4", x, y_b, y, touch=[pt("Metal4", x, y)], what=f"{port} pin")
        blk.pin_stubs = getattr(blk, "pin_stubs", []) + [(port, "Metal4", (x - 0.1, y_b, x + 0.1, y_b + PIN_LEN))]
    if "bl_sleep" in P or blk.has_ctrl:
        _sleep_line(blk, sp, y_b)
    if "boost_timing" in P:
        x = blk.tracks["NBLEN"]
        vline(sp, "Metal4", x, y_b, blk.nblen_y, touch=[pt("Metal4", x, blk.nblen_y)], what="NBLEN pin")
        blk.pin_stubs = getattr(blk, "pin_stubs", []) + [("NBLEN", "Metal4", (x - 0.1, y_b, x + 0.1, y_b + PIN_LEN))]


def _track_to_bar(blk, sp: Space, name: str, y_from: float, bar: tuple, what: str, from_ctrl: bool = False) -> None:
    """Along the signal's left-lane track from y_from to the bar's height, then on Metal3 to the bar's left end."""
    x = blk.tracks[name]
    y = _cy(bar)
    w = bar[3] - bar[1]
    if from_ctrl and abs(y - y_from) < w + 0.45:
        # the bar is level with ctrl's pin (its Metal3 stub ends on the track at y_from): one Metal3 piece joins
        # the two stubs (two stubs of one net closer than the space would leave a notch)
        sp.wire("Metal3", (x - 0.36, min(y, y_from) - w / 2, x + 0.36, max(y, y_from) + w / 2),
                [pt("Metal3", x, y_from)], what)
        hline(sp, "Metal3", y, x - 0.36, bar[0] + 0.01, w=w,
              touch=[pt("Metal3", bar[0] + 0.05, y), pt("Metal3", x, y)], what=what)
        return
    vline(sp, "Metal4", x, y_from, y, touch=[pt("Metal4", x, y_from)], what=what)
    hline(sp, "Metal3", y, x - 0.36, bar[0] + 0.01, w=w, touch=[pt("Metal3", bar[0] + 0.05, y)],
          what=what)
    drop(sp, "Metal3", "Metal4", x, y, along_x=True, upper_along_x=False, touch=[pt("Metal4", x, y)], what=what)


def _ctrl_out(blk, sp: Space, name: str, what: str) -> float:
    """ctrl's right-edge pin `name` (Metal3) out to its track; returns the pin's height."""
    cp = blk.parts["ctrl"]
    b = cp.pins(name, "Metal3", 0)[0][2]
    x = blk.tracks[name]
    y = _cy(b)
    hline(sp, "Metal3", y, b[2] - 0.01, x + 0.36, w=b[3] - b[1], touch=[pt("Metal3", b[2] - 0.05, y)], what=what)
    drop(sp, "Metal3", "Metal4", x, y, along_x=True, upper_along_x=False, touch=[pt("Metal4", x, y)], what=what)
    return y


def _assign_tracks(blk) -> None:
    """Give each lane signal a track so that no two of their Metal3 stubs run side by side closer than the space:
    signal s has a stub at its ctrl pin's height from ctrl to its track, and one at its bar's height from its track
    to column 0. A small depth-first search over the lane's tracks (positions fixed by the floorplan)."""
    P = blk.parts
    xs = sorted(blk.tracks.values(), reverse=True)          # nearest column 0 first
    x_c = P["ctrl"].box()[2] if blk.has_ctrl else min(xs) - 0.5
    ends = {}
    bars = {"PCB": ("precharge", "PCB"), "WEN": ("write_driver", "WE"), "SE": ("sense_amp", "SE"),
            "LT": ("data_io", "LT"), "LE": ("data_io", "LE"), "DROOP": ("vddc_droop", "DROOP"),
            "DROOPB": ("vddc_droop", "DROOPB"), "SLEEP": ("bl_sleep", "SLEEP"), "BOOST": ("write_driver", "BOOST")}
    for name in blk.tracks:
        pp = P["ctrl"].pins(name, "Metal3", 0)[0][2] if blk.has_ctrl and P["ctrl"].leaf.has_pin(name, "Metal3") \
            else None
        pb = P[bars[name][0]].pins(bars[name][1], "Metal3", 0)[0][2] if name in bars and bars[name][0] in P else None
        ends[name] = (pp, pb)

    def segs(name, x):
        pp, pb = ends[name]
        out = []
        if pp is not None:
            out.append((_cy(pp), max(pp[3] - pp[1], 0.2), x_c, x + 0.4))
        if pb is not None:
            out.append((_cy(pb), max(pb[3] - pb[1], 0.2), x - 0.4, 0.0))
        return out

    def clash(a, b):
        return any(abs(ya - yb) < (wa + wb) / 2 + 0.21 - 1e-6 and min(a1, b1) > max(a0, b0)
                   for ya, wa, a0, a1 in a for yb, wb, b0, b1 in b)

    names = sorted(blk.tracks, key=lambda n: -(_cy(ends[n][1]) if ends[n][1] is not None else -1e9))
    best: dict = {}

    def dfs(i, used, got):
        if i == len(names):
            best.update(got)
            return True
        n = names[i]
        for x in xs:
            if x in used:
                continue
            mine = segs(n, x)
            if any(clash(mine, segs(m, xm)) for m, xm in got.items()):
                continue
            got[n] = x
            if dfs(i + 1, used | {x}, got):
                return True
            del got[n]
        return False

    if not dfs(0, set(), {}):
        raise IpmargError("left lane: no track order keeps the control lines' Metal3 stubs apart")
    blk.tracks = best


def control_links(blk, sp: Space) -> None:
    P = blk.parts
    _assign_tracks(blk)
    if blk.has_ctrl:
        cp = P["ctrl"]
        targets = [("PCB", "precharge", "PCB"), ("WEN", "write_driver", "WE"), ("SE", "sense_amp", "SE")]
        if "data_io" in P:
            targets += [("LT", "data_io", "LT"), ("LE", "data_io", "LE")]
        if "vddc_droop" in P:
            targets += [("DROOP", "vddc_droop", "DROOP"), ("DROOPB", "vddc_droop", "DROOPB")]
        if "BOOST" in blk.tracks and "boost_timing" not in P:
            targets.append(("BOOST", "write_driver", "BOOST"))     # ctrl's own boost_timing
        for name, part, bar in targets:
            y = _ctrl_out(blk, sp, name, name)
            _track_to_bar(blk, sp, name, y, P[part].pins(bar, "Metal3", 0)[0][2], name, from_ctrl=True)
        # RWLB: up its track over the array's top, across on Metal5 to the replica's drivers
        y = _ctrl_out(blk, sp, "RWLB", "RWLB")
        rep = P["replica"]
        lp = _layer_of(rep, "RWLB")
        st = sp.stack(lp, rep.pins("RWLB", lp, 0)[0][2], "Metal4")
        x = blk.tracks["RWLB"]
        y_top = max(st.y, blk.strap["top"] + 0.6)
        if "boost_timing" in P:
            y_top = max(y_top, P["boost_timing"].box()[3] + 0.6)
        vline(sp, "Metal4", x, y, y_top, touch=[pt("Metal4", x, y)], what="RWLB")
        xs = m4_riser(sp, st.x, st.y, y_top, "RWLB")
        hop(sp, x, xs, y_top, "RWLB")
        # the block's inputs at ctrl's bottom edge
        ins = ["CLK", "CS", "WE", "SLEEP"] + [f"A{i}" for i in range(blk.cfg.addr_bits)]
        if cp.leaf.has_pin("NBLEN", "Metal2"):
            ins.append("NBLEN")
        for name in ins:
            _stub_from(blk, sp, cp.pins(name, "Metal2", 0)[0][2], "Metal2", name)
    if "bl_sleep" in P:
        # SLEEP's track from low in the lane up to the clamps' bar (bottom_pins joins its foot to the pin)
        blk.sleep_y = min(p.box()[1] for k, p in P.items() if k != "boost_timing")
        bar = P["bl_sleep"].pins("SLEEP", "Metal3", 0)[0][2]
        _track_to_bar(blk, sp, "SLEEP", blk.sleep_y, bar, "SLEEP")
    if "boost_timing" in P:
        _boost_links(blk, sp)


def _sleep_line(blk, sp: Space, y_b: float) -> None:
    """SLEEP: the block pin (ctrl's SLEEP input, or a pin of its own) along a Metal5 line at the block's foot to the
    header's SLEEP and (with the bitline sleep clamps) up the lane to the clamps' bar."""
    P = blk.parts
    y_line = y_b + PIN_LEN + 0.5
    lane = "bl_sleep" in P
    x_t = blk.tracks["SLEEP"] if lane else None
    hp = P["vddc_header"]
    lp = _layer_of(hp, "SLEEP")
    st = sp.stack(lp, hp.pins("SLEEP", lp, 0)[0][2], "Metal4")
    xh = m4_riser(sp, st.x, st.y, y_line - 0.3, "SLEEP header")
    stubs = {n: b for n, _, b in getattr(blk, "pin_stubs", [])}
    if "SLEEP" in stubs:
        x_p = _cx(stubs["SLEEP"])
    else:   # no ctrl: the SLEEP pin under the lane track
        x_p = x_t
        blk.pin_stubs = getattr(blk, "pin_stubs", []) + [("SLEEP", "Metal4", (x_t - 0.1, y_b, x_t + 0.1,
                                                                                y_b + PIN_LEN))]
    xs = {x_p, xh}
    if lane:
        # the lane track's upper part (to the bar) is drawn by control_links, down to blk.sleep_y
        vline(sp, "Metal4", x_t, y_b if x_p == x_t else y_line - 0.3, blk.sleep_y,
              touch=[pt("Metal4", x_t, blk.sleep_y)], what="SLEEP")
        xs.add(x_t)
    hline(sp, "Metal5", y_line, min(xs), max(xs), w=0.3, what="SLEEP line")
    for xx in sorted(xs):
        drop(sp, "Metal4", "Metal5", xx, y_line, along_x=False, upper_along_x=True,
             touch=[pt("Metal4", xx, y_line), pt("Metal5", xx, y_line)], what="SLEEP")


def _boost_links(blk, sp: Space) -> None:
    """boost_timing (above the top strap): WE from the write-enable line, NBLEN from its pin at the foot, BOOST
    down its track to the write drivers' BOOST bar."""
    P = blk.parts
    bp = P["boost_timing"]
    # BOOST: the pin (right edge) up to Metal4, over to the BOOST track on Metal5, down to the bar
    st = sp.stack(_layer_of(bp, "BOOST"), bp.pins("BOOST", _layer_of(bp, "BOOST"), 0)[0][2], "Metal4")
    y_hop = bp.box()[3] + 0.6
    vline(sp, "Metal4", st.x, st.y, y_hop, touch=[pt("Metal4", st.x, st.y)], what="BOOST")
    x = blk.tracks["BOOST"]
    bar = P["write_driver"].pins("BOOST", "Metal3", 0)[0][2]
    vline(sp, "Metal4", x, _cy(bar), y_hop, what="BOOST")
    hop(sp, x, st.x, y_hop, "BOOST")
    _track_to_bar(blk, sp, "BOOST", _cy(bar), bar, "BOOST")
    # NBLEN: down its track to a block pin at the foot (bottom_pins draws the pin's end)
    x = blk.tracks["NBLEN"]
    ln = _layer_of(bp, "NBLEN")
    st = sp.stack(ln, bp.pins("NBLEN", ln, 0)[0][2], "Metal4", dirs="w")
    y_lo = min(p.box()[1] for k, p in P.items() if k != "boost_timing")
    vline(sp, "Metal4", x, y_lo, st.y + 0.3, what="NBLEN")
    hop(sp, x, st.x, st.y, "NBLEN", w=0.2)
    blk.nblen_y = y_lo
    # WE: from the write-enable track (ctrl's WEN) or, without ctrl, its own pin under the WE bar's track
    lw = _layer_of(bp, "WE")
    st = sp.stack(lw, bp.pins("WE", lw, 0)[0][2], "Metal4", dirs="w")
    if "WEN" in blk.tracks:
        xw = blk.tracks["WEN"]
        bar = P["write_driver"].pins("WE", "Metal3", 0)[0][2]
        vline(sp, "Metal4", xw, _cy(bar), st.y + 0.3, touch=[pt("Metal4", xw, _cy(bar))], what="WEN up")
        hop(sp, xw, st.x, st.y, "WE", w=0.2)


# ------------------------------------------------------------------------------------------------------- replica

def replica_links(blk, sp: Space) -> None:
    """SE and SEI from the replica column's drivers down the right lane to the sense amplifiers' bars; PCB from
    the precharge bar to the replica's; the replica's VDD / VSS trunks onto the stripes, VDDC onto the strap."""
    P = blk.parts
    rep, sa, pre = P["replica"], P["sense_amp"], P["precharge"]
    x_end = sa.box()[2]
    se = sa.pins("SE", "Metal3", sa.n - 1)[0][2]
    sei = sa.pins("SEI", "Metal5", sa.n - 1)[0][2]
    lane = (x_end + 0.35, rep.box()[0] - 0.35)
    # the pin lower down takes the lane's track nearer the column, so its jog crosses no other riser
    jobs = [("SE", "Metal3", se), ("SEI", "Metal5", sei)]
    jobs.sort(key=lambda j: _cy(rep.pins(j[0], _layer_of(rep, j[0]), 0)[0][2]))
    for name, bar_layer, bar in jobs:
        to_hbar(sp, _layer_of(rep, name), rep.pins(name, _layer_of(rep, name), 0)[0][2], bar_layer, _cy(bar), x_end,
                bar[3] - bar[1], name, lane=lane)
    pcb = pre.pins("PCB", "Metal3", pre.n - 1)[0][2]
    lp = _layer_of(rep, "PCB")
    rp = rep.pins("PCB", lp, 0)[0][2]
    y_a = _cy(pcb)
    if lp == "Metal3":
        y_b = _cy(rp)
        if abs(y_a - y_b) < 1.0:      # near in height: one Metal3 Z
            hw = max(pcb[3] - pcb[1], rp[3] - rp[1]) / 2
            x_v = lu.snap((pcb[2] + rp[0]) / 2)
            hline(sp, "Metal3", y_a, pcb[2] - 0.01, x_v + hw, w=pcb[3] - pcb[1],
                  touch=[pt("Metal3", pcb[2] - 0.05, y_a)], what="PCB")
            vline(sp, "Metal3", x_v, y_a, y_b, w=2 * hw, touch=[pt("Metal3", x_v, y_a)], what="PCB")
            hline(sp, "Metal3", y_b, x_v - hw, rp[0] + 0.01, w=rp[3] - rp[1],
                  touch=[pt("Metal3", rp[0] + 0.05, y_b), pt("Metal3", x_v, y_b)], what="PCB")
        else:
            x_v = sp.free_x("Metal4", min(y_a, y_b) - 0.4, max(y_a, y_b) + 0.4, pcb[2] + 0.62, rp[0] - 0.62)
            hline(sp, "Metal3", y_a, pcb[2] - 0.01, x_v + 0.36, w=pcb[3] - pcb[1],
                  touch=[pt("Metal3", pcb[2] - 0.05, y_a)], what="PCB")
            hline(sp, "Metal3", y_b, x_v - 0.36, rp[0] + 0.01, w=rp[3] - rp[1],
                  touch=[pt("Metal3", rp[0] + 0.05, y_b)], what="PCB")
            for y in (y_a, y_b):
                drop(sp, "Metal3", "Metal4", x_v, y, along_x=True, upper_along_x=False, touch=[pt("Metal3", x_v, y)],
                     what="PCB")
            vline(sp, "Metal4", x_v, y_a, y_b, touch=[pt("Metal4", x_v, y_a), pt("Metal4", x_v, y_b)], what="PCB")
    else:
        to_hbar(sp, lp, rp, "Metal3", y_a, pcb[2], pcb[3] - pcb[1], "PCB", lane=lane)
    if rep.leaf.has_pin("VDD", "Metal4"):
        for net in ("VSS", "VDD"):
            b = rep.pins(net, "Metal4", 0)[0][2]
            x, w = _cx(b), b[2] - b[0]
            y = blk.stripes[net]
            if y < b[1]:
                vline(sp, "Metal4", x, y - 0.5, b[1] + 0.01, w=w, touch=[pt("Metal4", x, b[1] + 0.05)],
                      what=f"replica {net}")
            drop_m5(sp, x, y, f"replica {net}")
        if rep.leaf.has_pin("VDDC", "Metal4"):
            b = rep.pins("VDDC", "Metal4", 0)[0][2]
            x, st = _cx(b), blk.strap
            yv = st["y_vddc"]
            hline(sp, "Metal5", yv, st["vddc"][1] - 0.01, x + (b[2] - b[0]) / 2, w=st["w"],
                  touch=[pt("Metal5", st["vddc"][1] - 0.05, yv)], what="replica VDDC")
            drop_m5(sp, x, yv, "replica VDDC")
    else:
        raise IpmargError("replica_column without Metal4 supply trunks is not supported by the tile any more")


# -------------------------------------------------------------------------------------------------------- columns

def column_links(blk, sp: Space) -> None:
    """Each column's data register: DW / DWB up to its write driver's D / DB, SAO up to its sense amplifier's OUT
    (Metal4, with a jog where the tracks differ), D and Q down to the block's bottom edge (the block's pins)."""
    P = blk.parts
    if "data_io" not in P:
        return
    dio, wd, sa = P["data_io"], P["write_driver"], P["sense_amp"]
    C = blk.cfg.cols
    for c in range(C):
        links = [("DW", wd, "D", "DW"), ("DWB", wd, "DB", "DWB"), ("SAO", sa, "OUT", "SAO")]
        if dio.leaf.has_pin("SAOB"):
            links.append(("SAOB", sa, "OUTB", "SAOB"))
        for src, part, dst, what in links:
            a = dio.pins(src, "Metal4", c)[0][2]
            b = part.pins(dst, "Metal4", c)[0][2]
            m4_join(sp, (_cx(a), _cy(a)), (_cx(b), _cy(b)), f"{what}{c}", y_jog_hint=sa.box()[1] - 0.3,
                    x_span=(c * blk.lib.leaves["bit6t"].w, (c + 1) * blk.lib.leaves["bit6t"].w),
                    y_high=(sa.box()[3] + wd.box()[1]) / 2 if part is wd else None)
        for name in ("D", "Q"):
            _stub_from(blk, sp, dio.pins(name, "Metal4", c)[0][2], "Metal4", f"{name}{c}")


def _free(sp: Space, boxes: list, touch: list) -> bool:
    return all(not sp.check("Metal4", kdb.Region(lu.box(*b)), touch) for b in boxes)


def m4_join(sp: Space, a: tuple, b: tuple, what: str, y_jog_hint: float | None = None, x_span: tuple | None = None,
            y_high: float | None = None) -> None:
    """Metal4 from landing a (x, y) up to landing b: straight where they share x, else a vertical at a's x, a jog
    at a free height and a vertical at b's x; where no such path is free, a detour: a jog at y_jog_hint over to a
    free track within x_span, up it, and a jog at y_high back to b's x."""
    try:
        return _m4_join1(sp, a, b, what, y_jog_hint)
    except IpmargError:
        pass
    try:
        return _m5_join(sp, a, b, what)
    except IpmargError:
        if x_span is None or y_jog_hint is None or y_high is None:
            raise
    (xa, ya), (xb, yb) = a, b
    touch = [pt("Metal4", xa, ya), pt("Metal4", xb, yb)]
    y1, y2 = y_jog_hint, y_high
    for k in range(int((x_span[1] - x_span[0] - 0.6) / 0.05) + 1):
        xm = lu.snap(x_span[0] + 0.3 + k * 0.05)
        boxes = [(xa - 0.1, min(ya, y1) - 0.1, xa + 0.1, max(ya, y1) + 0.1),
                 (min(xa, xm) - 0.1, y1 - 0.1, max(xa, xm) + 0.1, y1 + 0.1),
                 (xm - 0.1, y1 - 0.1, xm + 0.1, y2 + 0.1),
                 (min(xm, xb) - 0.1, y2 - 0.1, max(xm, xb) + 0.1, y2 + 0.1),
                 (xb - 0.1, min(y2, yb) - 0.1, xb + 0.1, max(y2, yb) + 0.1)]
        if _free(sp, boxes, touch):
            corners = [pt("Metal4", x, y) for x, y in ((xa, y1), (xm, y1), (xm, y2), (xb, y2))]
            for bx in boxes:
                sp.wire("Metal4", bx, touch, what)
                touch = touch + corners
            return
    raise IpmargError(f"tile route {what}: no Metal4 detour between x {xa:.3f} and {xb:.3f}")


def _m4_join1(sp: Space, a: tuple, b: tuple, what: str, y_jog_hint: float | None = None) -> None:
    (xa, ya), (xb, yb) = a, b
    if abs(xa - xb) < 0.2:       # (nearly) the same track: one line wide enough to cover both landings
        vline(sp, "Metal4", (xa + xb) / 2, ya, yb, w=0.2 + abs(xa - xb),
              touch=[pt("Metal4", xa, ya), pt("Metal4", xb, yb)], what=what)
        return
    lo, hi = min(ya, yb), max(ya, yb)
    cands = []
    if y_jog_hint is not None and lo < y_jog_hint < hi:
        cands.append(y_jog_hint)
    cands += [lo + 0.5 + k * 0.1 for k in range(int((hi - lo - 1.0) / 0.1))]
    for yj in cands:
        ok = True
        for reg in (kdb.Region(lu.box(xa - 0.1, min(ya, yj), xa + 0.1, max(ya, yj))),
                    kdb.Region(lu.box(xb - 0.1, min(yb, yj), xb + 0.1, max(yb, yj))),
                    kdb.Region(lu.box(min(xa, xb) - 0.1, yj - 0.1, max(xa, xb) + 0.1, yj + 0.1))):
            if sp.check("Metal4", reg, [pt("Metal4", xa, ya), pt("Metal4", xb, yb)]):
                ok = False
                break
        if ok:
            vline(sp, "Metal4", xa, ya, yj, touch=[pt("Metal4", xa, ya)], what=what)
            hline(sp, "Metal4", yj, xa - 0.1, xb + 0.1 if xb > xa else xb - 0.1, touch=[pt("Metal4", xa, yj)],
                  what=what)
            vline(sp, "Metal4", xb, yj, yb, touch=[pt("Metal4", xb, yj), pt("Metal4", xb, yb)], what=what)
            return
    raise IpmargError(f"tile route {what}: no free height for a Metal4 jog between x {xa:.3f} and {xb:.3f}")


def _m5_join(sp: Space, a: tuple, b: tuple, what: str) -> None:
    """A vertical at a's x, a Metal5 jog across the Metal4 between them at a free height, a vertical at b's x."""
    (xa, ya), (xb, yb) = a, b
    lo, hi = min(ya, yb), max(ya, yb)
    touch = [pt("Metal4", xa, ya), pt("Metal4", xb, yb)]
    for k in range(int((hi - lo - 1.0) / 0.1)):
        yj = lu.snap(lo + 0.5 + k * 0.1)
        m4 = [(xa - 0.1, min(ya, yj) - 0.145, xa + 0.1, max(ya, yj) + 0.145),
              (xb - 0.1, min(yb, yj) - 0.145, xb + 0.1, max(yb, yj) + 0.145)]
        m5 = kdb.Region(lu.box(min(xa, xb) - 0.145, yj - 0.1, max(xa, xb) + 0.145, yj + 0.1))
        vias = [kdb.Region(lu.cbox(x, yj, lu.R.via)) for x in (xa, xb)]
        if not _free(sp, m4, touch) or sp.check("Metal5", m5) or any(sp.check("Via4", v) for v in vias):
            continue
        vline(sp, "Metal4", xa, ya, yj, touch=[pt("Metal4", xa, ya)], what=what)
        vline(sp, "Metal4", xb, yj, yb, touch=[pt("Metal4", xb, yb)], what=what)
        hop(sp, xa, xb, yj, what, w=0.2)
        return
    raise IpmargError(f"tile route {what}: no free height for a Metal5 jog between x {xa:.3f} and {xb:.3f}")
