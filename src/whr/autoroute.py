"""A small geometric maze router for the two-level-band cells (Cell.band == 2).

Model (all numbers from the template and the rule table):
  * every gate column gets an on-gate poly contact, on level L1 or L2 by the parity of
    its half-column index, so neighbouring gates never share a level (li.3, poly.2);
    an L1 contact lands on met1 track 3, an L2 contact on track 4 (through li1 stubs);
  * S/D strips never enter the band: an nfet strip lands on the lowest router track,
    a pfet strip on the highest; tracks 2 and 5 stay free as met1 highways;
  * met1 runs on a grid of half-columns x tracks (both directions, where it fits);
    met2 runs vertically on the S/D columns, reached by a via from met1, so an N-to-P
    connection can jump the band where met1 cannot pass the gate contacts;
  * nets are routed one at a time (shortest first) by Dijkstra from the growing tree to
    the nearest free candidate of an unconnected terminal; every new shape is checked
    against all other nets' shapes on its layer (m1.2 / m2.2) and against the contacts
    other nets may still need, every mcon against all mcons (ct.2) and every via
    against all vias (via.2), with Euclidean distances as both DRC decks measure.
A net the router cannot connect is a WhrError naming the cell and the net.
"""
from __future__ import annotations

import heapq
import math

from .errors import WhrError
from .layout import Cell
from .rules import rules
from .units import nm

RAILS = ("VGND", "VPWR")


def _dist(a, b) -> float:
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def _box(x, y, hx, hy):
    return (x - hx, y - hy, x + hx, y + hy)


class _Terminal:
    def __init__(self, net, cands, x, li):
        self.net, self.cands, self.x, self.li = net, cands, x, li
        self.chosen = None


class Router:
    def __init__(self, cell: Cell):
        if cell.band != 2:
            raise WhrError(f"{cell.name}: the router needs a two-level band cell (band=2)")
        self.c, self.t, r = cell, cell.template, rules()
        self.r = r
        b2 = self.t["band2"]
        self.levels = [nm(v) for v in b2["levels"]]
        t0, t1 = b2["tracks"]
        self.tracks = list(range(t0, t1 + 1))
        self.half = self.t.site_width // 2
        W = cell.width
        self.x1 = list(range(self.half, W - self.half + 1, self.half))
        self.x2 = list(range(self.t.site_width, W - self.t.site_width + 1, self.t.site_width))
        self.w = {1: r("met1.width") // 2, 2: r("met2.width") // 2}
        self.space = {1: r("met1.space"), 2: r("met2.space")}
        self.ms = r("mcon.size") // 2
        self.vs = r("via.size") // 2
        self.mpad = (self.ms + r("met1.enclose_mcon_1dir"), self.ms + r("met1.enclose_mcon"))
        self.v1pad = (self.vs + r("via.met1_enclose_1dir"), self.vs + r("via.met1_enclose"))
        self.v2pad = (self.vs + r("met2.enclose_via"), self.vs + r("met2.enclose_via_1dir"))
        self.shapes = {1: {n: [] for n in RAILS}, 2: {}}
        H = self.t.height
        hw = nm(self.t["rails"]["met1_width"]) // 2
        self.shapes[1]["VGND"].append((0, -hw, W, hw))
        self.shapes[1]["VPWR"].append((0, H - hw, W, H + hw))
        self.mcons, self.vias = [], []
        self.terms: list[_Terminal] = []
        self.edges = []          # (net, layer, rect) drawn at the end

    def y(self, k):
        return self.t.y_of(k)

    # ------------------------------------------------------------ terminals --
    def add_device(self, placed: dict, kind: str):
        for x, y0, y1, net in placed["sd"]:
            if net is None or net in RAILS:
                continue
            k = self.tracks[0] if kind == "nmos" else self.tracks[-1]
            self.terms.append(_Terminal(net, [(1, x, k)], x, (y0, y1)))

    def add_gates(self, nplaced: list, pplaced: list):
        """Contact every gate column once: N and P gates in one column must share a net."""
        cols = {}
        for dev in nplaced:
            for g in dev["gate"]:
                cols.setdefault(g[0], {})["n"] = g
        for dev in pplaced:
            for g in dev["gate"]:
                cols.setdefault(g[0], {})["p"] = g
        c, r = self.c, self.r
        lh = c.template_l // 2
        s = r("licon.size")
        e, e1 = r("licon.poly_enclose"), r("licon.poly_enclose_1dir")
        le = r("li.enclose_licon_1dir")
        for gx, gs in sorted(cols.items()):
            nets = {g[3] for g in gs.values()}
            if len(nets) != 1:
                raise WhrError(f"{c.name}: gate column x={gx/1000:.3f} um has N and P gates on "
                               f"different nets {sorted(nets)}: offset them by a column")
            net = nets.pop()
            lvl = (gx // self.half // 2) % 2          # alternate L1/L2 along the row
            ly = self.levels[lvl]
            ytop = gs["p"][1] if "p" in gs else ly + s + e1
            ybot = gs["n"][2] if "n" in gs else ly - e1
            c.add("poly", gx - lh, ybot, gx + lh, ytop, net)
            c.add("licon1", gx - s // 2, ly, gx + s // 2, ly + s)
            c.add("poly", gx - s // 2 - e, ly - e1, gx + s // 2 + e, ly + s + e1, net)
            li = c.add("li1", gx - s // 2 - le, ly, gx + s // 2 + le, ly + s, net)
            k = 3 if lvl == 0 else 4
            self.terms.append(_Terminal(net, [(1, gx, k)], gx, (li.y0, li.y1)))

    # ------------------------------------------------------------ checks -----
    def _free(self, layer, rect, net, phantom=()):
        sp = self.space[layer]
        for n, rs in self.shapes[layer].items():
            if n != net and any(_dist(rect, o) < sp for o in rs):
                return False
        if layer == 1:
            for n, o in phantom:
                if n != net and _dist(rect, o) < sp:
                    return False
        return True

    def _seg(self, layer, a, b):
        (xa, ka), (xb, kb) = a, b
        ya, yb = self.y(ka), self.y(kb)
        w = self.w[layer]
        return (min(xa, xb) - w, min(ya, yb) - w, max(xa, xb) + w, max(ya, yb) + w)

    def _term_ok(self, node, net, ph):
        _, x, k = node
        y = self.y(k)
        m = _box(x, y, self.ms, self.ms)
        return self._free(1, _box(x, y, *self.mpad), net, ph) and \
            all(_dist(m, o) >= self.r("mcon.space") for o in self.mcons)

    def _via_ok(self, x, k, net, ph):
        y = self.y(k)
        v = _box(x, y, self.vs, self.vs)
        return self._free(1, _box(x, y, *self.v1pad), net, ph) and \
            self._free(2, _box(x, y, *self.v2pad), net) and \
            all(_dist(v, o) >= self.r("via.space") for o in self.vias)

    # ------------------------------------------------------------ routing ----
    def route(self):
        by_net = {}
        for term in self.terms:
            by_net.setdefault(term.net, []).append(term)
        span = lambda n: max(t.x for t in by_net[n]) - min(t.x for t in by_net[n])
        # longest nets first: they need the horizontal corridors; short ones jump on met2
        for net in sorted((n for n, ts in by_net.items() if len(ts) > 1), key=lambda n: (-span(n), n)):
            self._route_net(net, by_net[net])
        self._draw()
        return by_net

    def _phantoms(self, net):
        return [(t.net, _box(x, self.y(k), *self.mpad))
                for t in self.terms if t.chosen is None and t.net != net for _, x, k in t.cands]

    def _route_net(self, net, terms):
        ph = self._phantoms(net)
        first = terms[0]
        start = [n for n in first.cands if self._term_ok(n, net, ph)]
        if not start:
            raise WhrError(f"{self.c.name}: net {net}: no room for its contact at x={first.x/1000:.3f} um")
        self._choose(first, start[0], net)
        tree = {start[0]}
        todo = list(terms[1:])
        while todo:
            goals = {n: t for t in todo for n in t.cands if self._term_ok(n, net, ph)}
            if not goals:
                raise WhrError(f"{self.c.name}: net {net}: a terminal has no room for its contact")
            path = self._dijkstra(tree, goals, net, ph)
            if path is None:
                raise WhrError(f"{self.c.name}: net {net}: no met1/met2 path; place its devices differently")
            term = goals[path[-1]]
            self._choose(term, path[-1], net)
            self._commit(path, net)
            tree.update(path)
            todo.remove(term)

    def _neighbours(self, u):
        layer, x, k = u
        if layer == 1:
            for dx in (-self.half, self.half):
                if x + dx in self._x1set:
                    yield (1, x + dx, k), self.half
            # vertical met1 walls off the horizontal tracks: dearer than a met2 jump
            for dk in (-1, 1):
                if k + dk in self._kset:
                    yield (1, x, k + dk), 4 * self.half
            if x in self._x2set:
                yield (2, x, k), 4 * self.half
        else:
            for dk in (-1, 1):
                if k + dk in self._kset:
                    yield (2, x, k + dk), self.half
            yield (1, x, k), 4 * self.half

    def _edge_ok(self, u, v, net, ph):
        if u[0] != v[0]:
            return self._via_ok(u[1], u[2], net, ph)
        layer = u[0]
        return self._free(layer, self._seg(layer, u[1:], v[1:]), net, ph if layer == 1 else ())

    def _dijkstra(self, tree, goals, net, ph):
        self._x1set, self._x2set, self._kset = set(self.x1), set(self.x2), set(self.tracks)
        dist = {n: 0 for n in tree}
        prev = {}
        heap = [(0, n) for n in tree]
        heapq.heapify(heap)
        while heap:
            d, u = heapq.heappop(heap)
            if d > dist.get(u, math.inf):
                continue
            if u in goals and u not in tree:
                path = [u]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for v, cost in self._neighbours(u):
                nd = d + cost
                if nd < dist.get(v, math.inf) and self._edge_ok(u, v, net, ph):
                    dist[v] = nd
                    prev[v] = u
                    heapq.heappush(heap, (nd, v))
        return None

    def _commit(self, path, net):
        for u, v in zip(path, path[1:]):
            if u[0] != v[0]:
                _, x, k = u
                y = self.y(k)
                self.vias.append(_box(x, y, self.vs, self.vs))
                self.shapes[1].setdefault(net, []).append(_box(x, y, *self.v1pad))
                self.shapes[2].setdefault(net, []).append(_box(x, y, *self.v2pad))
            else:
                layer = u[0]
                self.shapes[layer].setdefault(net, []).append(self._seg(layer, u[1:], v[1:]))

    def _choose(self, term, node, net):
        term.chosen = node
        _, x, k = node
        y = self.y(k)
        self.shapes[1].setdefault(net, []).append(_box(x, y, *self.mpad))
        self.mcons.append(_box(x, y, self.ms, self.ms))

    # ------------------------------------------------------------ drawing ----
    def _draw(self):
        c, r = self.c, self.r
        for layer, name in ((1, "met1"), (2, "met2")):
            for net, rects in self.shapes[layer].items():
                if net in RAILS:
                    continue
                for rect in rects:
                    c.add(name, *rect, net)
        for v in self.vias:
            c.add("via", *v)
        h = r("li.width") // 2
        for term in self.terms:
            if term.chosen is None:
                continue
            _, x, k = term.chosen
            y = self.y(k)
            c.add("mcon", *_box(x, y, self.ms, self.ms))
            lo, hi = term.li      # li1 under the mcon: extend the strip or the contact (ct.4)
            c.add("li1", x - h, min(lo, y - self.ms), x + h, max(hi, y + self.ms), term.net)

    def li_of(self, net):
        """A li1 rect of the net's first terminal (for the pin)."""
        h = self.r("li.width") // 2
        for term in self.terms:
            if term.net == net:
                lo, hi = term.li
                if term.chosen:
                    y = self.y(term.chosen[2])
                    lo, hi = min(lo, y - self.ms), max(hi, y + self.ms)
                return (term.x - h, lo, term.x + h, hi)
        raise WhrError(f"{self.c.name}: no terminal on net {net}")


def autoroute(cell: Cell, nmos: list, pmos: list) -> Router:
    """Contact every gate, register every S/D strip, route all nets; returns the router
    (use .li_of(net) for pin shapes)."""
    rt = Router(cell)
    for d in nmos:
        rt.add_device(d, "nmos")
    for d in pmos:
        rt.add_device(d, "pmos")
    rt.add_gates(nmos, pmos)
    rt.route()
    return rt
