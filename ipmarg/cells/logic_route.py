"""A small grid router for the logic cells: Metal2 vertical, Metal3 horizontal (optionally Metal4 vertical), Via2/Via3
between them; pins are reached by a Via1 that the cell template's Metal1 lands.

The grid is the cells' slot pitch in x and the template's access levels in y (not uniform). Legality comes from
the drawn geometry, not from the grid: a node's box (the wire end with its Mn.c1 end cap) conflicts with another
net's node on the same layer when the boxes are closer than Mn.b (0.21 um, euclidean); fixed shapes (other cells'
metal, straps, the pins' Via1 landings) block the nodes and wire pieces they come too close to. Every run is at
least one grid step long (no Via2 on a pin's node, no two vias on one node), which with the widths below and level
spacings of 0.44 um or more meets the area rule (Mn.d 0.144 um2).

Nets are routed by negotiated congestion (PathFinder, McMurchie & Ebeling 1995): every net is ripped up and
rerouted by A* in the first iteration, then only the nets in a conflict; nodes shared with other nets cost more
each time (present and history terms), until no node conflicts remain.
"""
from __future__ import annotations

import heapq
import math
from collections import defaultdict
from dataclasses import dataclass, field

from ..errors import IpmargError

SPACE = 0.21        # Mn.b
VIA = 0.19          # Vn.a
END = VIA / 2 + 0.05   # a wire ends 0.05 beyond the via edge (Mn.c1 end cap)
LAYERS = (("Metal2", "v", 0.20), ("Metal3", "h", 0.22), ("Metal4", "v", 0.20))
VIA_NAMES = ("Via2", "Via3")
VIA_COST = 0.6
BUCKET = 1.0


def box_dist(a, b) -> float:
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


class ShapeIndex:
    """Boxes with their net, bucketed for neighbourhood queries."""

    def __init__(self):
        self.b = defaultdict(list)

    def add(self, box, net):
        for k in self._keys(box, 0.0):
            self.b[k].append((box, net))

    def _keys(self, box, m):
        for i in range(int(math.floor((box[0] - m) / BUCKET)), int(math.floor((box[2] + m) / BUCKET)) + 1):
            for j in range(int(math.floor((box[1] - m) / BUCKET)), int(math.floor((box[3] + m) / BUCKET)) + 1):
                yield (i, j)

    def near(self, box, m):
        seen = set()
        for k in self._keys(box, m):
            for item in self.b.get(k, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item

    def clear_of(self, box, space, net=None) -> bool:
        return all(n == net or box_dist(box, b) >= space - 1e-6 for b, n in self.near(box, space))


@dataclass
class Pin:
    """One pin of a net: its access nodes (grid indices; any one is used: the first)."""
    nodes: list
    layer: int = 0
    name: str = ""


@dataclass
class Net:
    name: str
    pins: list


@dataclass
class Routed:
    runs: list = field(default_factory=list)     # (layer index, x0, y0, x1, y1) centre lines
    vias: list = field(default_factory=list)     # (via index, x, y): via index 0 = Via2, 1 = Via3
    used: list = field(default_factory=list)     # (pin, node) chosen


class Router:
    def __init__(self, xs, ys, n_layers: int = 2):
        self.xs, self.ys = list(xs), list(ys)
        self.nl = n_layers
        self.obs = [ShapeIndex() for _ in range(n_layers)]
        self.iterations = 0

    # ---- geometry
    def node_box(self, l, i, j):
        x, y = self.xs[i], self.ys[j]
        _, d, w = LAYERS[l]
        return (x - w / 2, y - END, x + w / 2, y + END) if d == "v" else (x - END, y - w / 2, x + END, y + w / 2)

    def seg_box(self, l, a, b):
        b0, b1 = self.node_box(l, *a), self.node_box(l, *b)
        return (min(b0[0], b1[0]), min(b0[1], b1[1]), max(b0[2], b1[2]), max(b0[3], b1[3]))

    def add_obstacle(self, layer: int, box, net="#obs"):
        self.obs[layer].add(box, net)

    # ---- set-up of the graph
    def _prepare(self, nets):
        nx, ny = len(self.xs), len(self.ys)
        self.pin_owner = {}            # (l, i, j) -> net: the pins' landings (fixed)
        pin_xy = set()
        for net in nets:
            for p in net.pins:
                for node in (p.nodes if p.name == "bar" else p.nodes[:1]):
                    n = (p.layer, *node)
                    if n in self.pin_owner and self.pin_owner[n] != net.name:
                        raise IpmargError(f"logic router: pins of {net.name} and {self.pin_owner[n]} share a node")
                    self.pin_owner[n] = net.name
                if p.name != "bar":        # a bar (a fixed Metal3 line) takes vias anywhere along it
                    pin_xy.add(p.nodes[0])
        self.no_via = pin_xy
        # conflict neighbours of every node (same layer, boxes closer than the spacing)
        self.conf = {}
        for l in range(self.nl):
            for i in range(nx):
                for j in range(ny):
                    b = self.node_box(l, i, j)
                    out = []
                    for a in range(max(0, i - 2), min(nx, i + 3)):
                        for c in range(max(0, j - 3), min(ny, j + 4)):
                            if (a, c) != (i, j) and box_dist(b, self.node_box(l, a, c)) < SPACE - 1e-6:
                                out.append((l, a, c))
                    self.conf[(l, i, j)] = out
        # nodes next to another net's pin landing, and nodes or wire pieces too close to fixed shapes
        self.owner_near = defaultdict(set)
        for n, net in self.pin_owner.items():
            self.owner_near[n].add(net)
            for m in self.conf[n]:
                self.owner_near[m].add(net)
        # fixed shapes: net "#obs" blocks every net; a shape with a net name (a drawn stub of that net) only the others
        self.blocked = set()
        for l in range(self.nl):
            for i in range(nx):
                for j in range(ny):
                    box = self.node_box(l, i, j)
                    for b, n in self.obs[l].near(box, SPACE):
                        if box_dist(box, b) < SPACE - 1e-6:
                            if n == "#obs":
                                self.blocked.add((l, i, j))
                            else:
                                self.owner_near[(l, i, j)].add(n)
        self.edge_ok = {}

    def _edge_free(self, l, a, b, net):
        k = (l, a, b, net) if a < b else (l, b, a, net)
        v = self.edge_ok.get(k)
        if v is None:
            v = self.obs[l].clear_of(self.seg_box(l, a, b), SPACE, net)
            self.edge_ok[k] = v
        return v

    def _node_ok(self, n, net):
        if n in self.blocked:
            return False
        owners = self.owner_near.get(n)
        return not owners or owners == {net}

    # ---- negotiated routing
    def route_all(self, nets: list, iterations: int = 80) -> dict:
        nets = [n for n in nets if len([p for p in n.pins if p.nodes]) > 1]
        self._prepare(nets)
        for net in nets:
            for p in net.pins:
                if p.name != "bar" and not self._node_ok((p.layer, *p.nodes[0]), net.name):
                    raise IpmargError(f"logic router: pin of {net.name} at ({self.xs[p.nodes[0][0]]:.2f}, "
                                      f"{self.ys[p.nodes[0][1]]:.2f}) is blocked")
        order = sorted(nets, key=lambda n: _span(self, n))
        self.hist = defaultdict(float)
        self.occ = defaultdict(set)
        paths = {}
        pres = 0.5
        best, since = None, 0
        todo = order
        for it in range(iterations):
            self.iterations = it + 1
            for net in todo:
                if net.name in paths:
                    for n in paths[net.name][0]:
                        self.occ[n].discard(net.name)
                r = self._route_net(net, pres)
                if r is None:
                    raise IpmargError(f"logic router: no path at all for {net.name} (pins enclosed)")
                paths[net.name] = r
                for n in r[0]:
                    self.occ[n].add(net.name)
            bad = self._conflicts()
            if not bad:
                out = {name: self._routed(name, p) for name, p in paths.items()}
                self._fix_area(out)
                return out
            for n in bad:
                self.hist[n] += 1.0
            pres *= 1.3
            # next time only the nets in a conflict are ripped up and rerouted (they negotiate among themselves)
            involved = set()
            for n in bad:
                involved |= self.occ[n]
                for m in self.conf[n]:
                    involved |= self.occ.get(m, set())
            todo = [net for net in order if net.name in involved]
            # give up early when the conflicts stop shrinking (the caller then tries another set-up)
            if best is None or len(bad) < best:
                best, since = len(bad), 0
            else:
                since += 1
                if since >= 25:
                    break
        raise IpmargError(f"logic router: {len(bad)} node conflicts left after {self.iterations} iterations "
                          f"(nets {', '.join(sorted({x for n in bad for x in self.occ[n]})[:8])})")

    def _share(self, n, net):
        k = len(self.occ[n] - {net}) if n in self.occ else 0
        for m in self.conf[n]:
            if m in self.occ:
                k += len(self.occ[m] - {net})
        return k

    def _conflicts(self):
        bad = set()
        for n, users in self.occ.items():
            if not users:
                continue
            if len(users) > 1:
                bad.add(n)
                continue
            (u,) = tuple(users)
            for m in self.conf[n]:
                if self.occ.get(m) and self.occ[m] - {u}:
                    bad.add(n)
                    break
        return bad

    def _route_net(self, net: Net, pres: float):
        pins = [p for p in net.pins if p.nodes]
        first = pins[0]
        tree = {(first.layer, *n) for n in (first.nodes if first.name == "bar" else first.nodes[:1])}
        nodes, edges, used = set(tree), [], [(first, first.nodes[0])]
        rest = sorted(pins[1:], key=lambda p: abs(self.xs[p.nodes[0][0]] - self.xs[first.nodes[0][0]]) +
                      abs(self.ys[p.nodes[0][1]] - self.ys[first.nodes[0][1]]))
        for p in rest:
            path = self._astar(net.name, p, tree, pres)
            if path is None:
                return None
            used.append((p, p.nodes[0]))
            edges.append(path)
            tree.update(path)
            nodes.update(path)
        return nodes, edges, used

    def _astar(self, net, pin, tree, pres):
        tx = [self.xs[i] for _, i, _ in tree]
        ty = [self.ys[j] for _, _, j in tree]
        bx0, bx1, by0, by1 = min(tx), max(tx), min(ty), max(ty)
        xs, ys = self.xs, self.ys

        def h(i, j):
            x, y = xs[i], ys[j]
            return max(bx0 - x, 0, x - bx1) + max(by0 - y, 0, y - by1)

        # search state: (layer, i, j, arrived by a via); a via may not follow a via (no landing-only layer)
        s0 = (pin.layer, *pin.nodes[0], 0)
        dist, prev = {s0: 0.0}, {}
        heap = [(h(s0[1], s0[2]), 0.0, s0)]
        nx, ny = len(xs), len(ys)
        while heap:
            f, g, s = heapq.heappop(heap)
            if g > dist.get(s, math.inf) + 1e-12:
                continue
            l, i, j, byvia = s
            # the tree is reached along a layer, or by a via onto a tree node that has a run on that layer (else the
            # node would be a via landing only: below Mn.d)
            if (l, i, j) in tree and (not byvia or self._has_run(tree, l, i, j)):
                path = [s]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return [q[:3] for q in path[::-1]]
            cand = []
            if LAYERS[l][1] == "v":
                for b in (j - 1, j + 1):
                    if 0 <= b < ny:
                        cand.append(((l, i, b, 0), abs(ys[b] - ys[j]), True))
            else:
                for a in (i - 1, i + 1):
                    if 0 <= a < nx:
                        cand.append(((l, a, j, 0), abs(xs[a] - xs[i]), True))
            if not byvia and (i, j) not in self.no_via:
                for l2 in (l - 1, l + 1):
                    if 0 <= l2 < self.nl:
                        cand.append(((l2, i, j, 1), VIA_COST, False))
            for t, base, along in cand:
                n = t[:3]
                intree = n in tree
                if not intree and not self._node_ok(n, net):
                    continue
                if along and not self._edge_free(l, (i, j), n[1:], net):
                    continue
                if not along and n in self.blocked:
                    continue
                cost = base if intree else (base + self.hist.get(n, 0.0)) * (1.0 + pres * self._share(n, net))
                ng = g + cost
                if ng < dist.get(t, math.inf) - 1e-12:
                    dist[t] = ng
                    prev[t] = s
                    heapq.heappush(heap, (ng + h(t[1], t[2]), ng, t))
        return None

    @staticmethod
    def _has_run(tree, l, i, j) -> bool:
        if LAYERS[l][1] == "v":
            return (l, i, j - 1) in tree or (l, i, j + 1) in tree
        return (l, i - 1, j) in tree or (l, i + 1, j) in tree

    def _routed(self, name, r) -> Routed:
        nodes, paths, used = r
        res = Routed(used=used)
        for path in paths:
            k = 0
            while k < len(path) - 1:
                l = path[k][0]
                m = k
                while m + 1 < len(path) and path[m + 1][0] == l:
                    m += 1
                if m > k:
                    (_, i0, j0), (_, i1, j1) = path[k], path[m]
                    x0, y0, x1, y1 = self.xs[i0], self.ys[j0], self.xs[i1], self.ys[j1]
                    res.runs.append((l, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
                if m + 1 < len(path):
                    (la, i, j), lb = path[m], path[m + 1][0]
                    res.vias.append((min(la, lb), self.xs[i], self.ys[j]))
                k = m + 1
        res.runs += self._bridges(res)
        return res

    def _pieces(self, res: Routed):
        """Merged extents of a net's metal per (layer, track): {(layer, track): [[lo, hi], ...]} (centre lines)."""
        pieces = defaultdict(list)
        for l, x0, y0, x1, y1 in res.runs:
            v = LAYERS[l][1] == "v"
            pieces[(l, round(x0 if v else y0, 4))].append([y0, y1] if v else [x0, x1])
        for v_idx, x, y in res.vias:
            for l in (v_idx, v_idx + 1):
                v = LAYERS[l][1] == "v"
                pieces[(l, round(x if v else y, 4))].append([y, y] if v else [x, x])
        for k, iv in pieces.items():
            iv.sort()
            m = [iv[0]]
            for a0, a1 in iv[1:]:
                if a0 <= m[-1][1] + 1e-9:
                    m[-1][1] = max(m[-1][1], a1)
                else:
                    m.append([a0, a1])
            pieces[k] = m
        return pieces

    def _fix_area(self, routed: dict, min_area: float = 0.144) -> None:
        """Lengthen any piece below Mn.d along its track by grid steps where no other net's metal is near."""
        idx = [ShapeIndex() for _ in range(self.nl)]
        for (l, i, j), net in self.pin_owner.items():
            idx[l].add(self.node_box(l, i, j), net)
        all_pieces = {}
        for name, res in routed.items():
            all_pieces[name] = self._pieces(res)
            for (l, t), iv in all_pieces[name].items():
                for a0, a1 in iv:
                    idx[l].add(self._piece_box(l, t, a0, a1), name)
        for name, pieces in all_pieces.items():
            for (l, t), iv in pieces.items():
                w = LAYERS[l][2]
                grid = self.ys if LAYERS[l][1] == "v" else self.xs
                for a0, a1 in iv:
                    if w * (a1 - a0 + 2 * END) >= min_area - 1e-9:
                        continue
                    done = False
                    for lo, hi in ((a0, _step(grid, a1, +1)), (_step(grid, a0, -1), a1)):
                        if lo is None or hi is None:
                            continue
                        box = self._piece_box(l, t, lo, hi)
                        if (idx[l].clear_of(box, SPACE, name) and self.obs[l].clear_of(box, SPACE, name)
                                and w * (hi - lo + 2 * END) >= min_area - 1e-9):
                            routed[name].runs.append((l, t, lo, t, hi) if LAYERS[l][1] == "v" else (l, lo, t, hi, t))
                            idx[l].add(box, name)
                            done = True
                            break
                    if not done:
                        raise IpmargError(f"logic router: {name} has a {LAYERS[l][0]} piece below the area rule at "
                                          f"{t:.2f} that cannot be lengthened")

    def _piece_box(self, l, t, a0, a1):
        _, d, w = LAYERS[l]
        return (t - w / 2, a0 - END, t + w / 2, a1 + END) if d == "v" else (a0 - END, t - w / 2, a1 + END, t + w / 2)

    def _bridges(self, res: Routed) -> list:
        """Runs filling the gap between two pieces of one net on one track that are closer than Mn.b (they would be
        a notch); nothing of another net can lie in such a gap (it would be closer than Mn.b to both)."""
        pieces = defaultdict(list)           # (layer, track) -> [(lo, hi)] extents along the track (centre lines)
        for l, x0, y0, x1, y1 in res.runs:
            v = LAYERS[l][1] == "v"
            pieces[(l, round(x0 if v else y0, 4))].append((y0, y1) if v else (x0, x1))
        for v_idx, x, y in res.vias:
            for l in (v_idx, v_idx + 1):
                v = LAYERS[l][1] == "v"
                pieces[(l, round(x if v else y, 4))].append((y, y) if v else (x, x))
        out = []
        for (l, t), iv in pieces.items():
            iv.sort()
            v = LAYERS[l][1] == "v"
            for (a0, a1), (b0, b1) in zip(iv, iv[1:]):
                if a1 < b0 and b0 - a1 - 2 * END < SPACE - 1e-6:
                    out.append((l, t, a1, t, b0) if v else (l, a1, t, b0, t))
        return out


def _step(grid, v, d):
    """The grid value next to v in direction d (None at the edge)."""
    k = min(range(len(grid)), key=lambda k: abs(grid[k] - v)) + d
    return grid[k] if 0 <= k < len(grid) else None


def _span(r: Router, net: Net) -> float:
    xs = [r.xs[p.nodes[0][0]] for p in net.pins if p.nodes]
    ys = [r.ys[p.nodes[0][1]] for p in net.pins if p.nodes]
    return (max(xs) - min(xs) + max(ys) - min(ys)) if xs else 0.0
