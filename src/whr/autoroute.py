"""A small geometric maze router for the two-level-band cells (Cell.band == 2).

Model (all numbers from the template and the rule table):
  * every gate column gets an on-gate poly contact, on level L1 or L2 by the parity of
    its half-column index, so neighbouring gates never share a level (li.3, poly.2);
    both levels land on met1 track 3 through li1 stubs, leaving track 4 free;
  * S/D strips never enter the band: an nfet strip lands on the lowest router track,
    a pfet strip on the highest; tracks 2, 4 and 5 stay free as met1 highways;
  * met1 runs on a grid of half-columns x tracks (both directions, where it fits);
    met2 runs vertically on the S/D columns, reached by a via from met1, so an N-to-P
    connection can jump the band where met1 cannot pass the gate contacts;
  * nets are routed one at a time (shortest first) by Dijkstra from the growing tree to
    the nearest free candidate of an unconnected terminal; every new shape is checked
    against all other nets' shapes on its layer (m1.2 / m2.2) and against the contacts
    other nets may still need, every mcon against all mcons (ct.2) and every via
    against all vias (via.2), with Euclidean distances as both DRC decks measure.
A net the router cannot connect is a WhrError naming the cell and the net.

Modular cells (islands with a `group`, e.g. the three latches and the voter of a TMR
latch) are routed as a designer routes a cell built of sub-blocks: each net is cut into
one piece per module it lives in ('D@L1', ...), each piece kept to its module's columns
and to met1 where it can; once the pieces route, joins connect the pieces of each net on
met2 across the modules.  Flat cells (no groups) route exactly as before.

Rail keep-out (SPEC.md 2.1): no met2 or via comes nearer a rail's centre line than
pdn.rail_keepout, where the platform's via stacks land (a via's met2 pad turns along x
where its long side would enter the band).  So a double-height cell crosses its shared
VPWR rail on li1: a crossing is an li1 strip in a free column (no li1 of the rows within
li.3) from the top track of row 0 to the top track of row 1, an mcon at each end, and the
VPWR li1 rail is cut around it (the met1 rail above stays whole; a piece of the cut li1
rail that still joins a pfet to VPWR must keep a rail mcon, chains._cut_rail).  A net
that stands in one column in both rows crosses on its own poly or pfet S/D strip instead
(chains.rail_joins): the router joins nothing else for those two pieces of it.

Pin escape (SPEC.md 1.2): a signal pin that the routed cell leaves without a point where
a block's router can stack vias up to met3 (whr.escape) gets one reserved: one contact
of the pin is fixed on one node, and the stack's met1 and met2 pads there (whr.escape
.shapes) are held free of every other net (net '<pin>@escape', never drawn); a pin
contact that is routed nowhere else gets its li1 stub up to that node's track.
"""
from __future__ import annotations

import heapq
import math
import random

import gdstk

from .errors import WhrError
from .layout import Cell
from .rules import rules
from .units import nm

RAILS = ("VGND", "VPWR")
ESCAPE = "@escape"          # the net name suffix of a pin's reserved via stack


def rect_gap(a, b) -> float:
    """Euclidean gap between two rectangles (x0, y0, x1, y1); 0 where they touch or overlap."""
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def slabs(polys) -> list:
    """gdstk polygons (nm) as rectangles (x0, y0, x1, y1), cut in horizontal slabs."""
    out = []
    for poly in polys:
        pts = [(round(x), round(y)) for x, y in poly.points]
        xs, ys = sorted({x for x, _ in pts}), sorted({y for _, y in pts})
        for y0, y1 in zip(ys, ys[1:]):
            run = None
            for x0, x1 in zip(xs, xs[1:]):
                if poly.contain(((x0 + x1) / 2, (y0 + y1) / 2)):
                    run = (run[0], x1) if run else (x0, x1)
                elif run:
                    out.append((run[0], y0, run[1], y1))
                    run = None
            if run:
                out.append((run[0], y0, run[1], y1))
    return out


def _box(x, y, hx, hy):
    return (x - hx, y - hy, x + hx, y + hy)


class Store:
    """Rectangles by net, with a bin index so spacing queries look only nearby."""
    BIN = 920

    def __init__(self):
        self.by_net = {}
        self.bins = {}

    def _bins(self, r, grow=0):
        b = self.BIN
        for i in range((r[0] - grow) // b, (r[2] + grow) // b + 1):
            for j in range((r[1] - grow) // b, (r[3] + grow) // b + 1):
                yield (i, j)

    def add(self, net, rect):
        self.by_net.setdefault(net, []).append(rect)
        for key in self._bins(rect):
            self.bins.setdefault(key, []).append((net, rect))

    def clear(self, net):
        rects = self.by_net.pop(net, [])
        for rect in rects:
            for key in self._bins(rect):
                lst = self.bins.get(key)
                if lst:
                    self.bins[key] = [e for e in lst if e[0] != net]

    def near(self, rect, grow):
        seen = set()
        for key in self._bins(rect, grow):
            for e in self.bins.get(key, ()):
                if id(e) not in seen:
                    seen.add(id(e))
                    yield e

    def items(self):
        return self.by_net.items()

    def get(self, net, default=()):
        return self.by_net.get(net, default)

    def copy(self):
        new = Store()
        for n, rs in self.by_net.items():
            for r in rs:
                new.add(n, r)
        return new


class _Terminal:
    def __init__(self, net, cands, x, li, tree=False):
        self.net, self.cands, self.x, self.li = net, cands, x, li
        self.chosen = None
        self.tree = tree        # a join's end: a module's piece of the net (cands = its name)
        self.escape = False     # its one candidate holds the pin's reserved via stack


def _real(net):
    """The electrical net of a routing net: 'D@m1' (net D inside module m1) -> 'D'."""
    return net.split("@", 1)[0] if isinstance(net, str) else net


class Router:
    PRES_GROWTH = 1.3       # PathFinder present-price growth per round

    def __init__(self, cell: Cell):
        if cell.band != 2:
            raise WhrError(f"{cell.name}: the router needs a two-level band cell (band=2)")
        self.c, self.t, r = cell, cell.template, rules()
        self.r = r
        b2 = self.t["band2"]
        self.levels = [nm(v) for v in b2["levels"]]
        t0, t1 = b2["tracks"]
        self.k0, self.k1 = t0, t1
        self.nrows = getattr(cell, "rows", 1)
        # track ids: row r, track k -> 100 r + k; row 1 is flipped about y = height
        self.tracks = [100 * row + k for row in range(self.nrows) for k in range(t0, t1 + 1)]
        self.half = self.t.site_width // 2
        W = cell.width
        self.x1 = list(range(self.half, W - self.half + 1, self.half))
        self.x2 = list(range(self.t.site_width, W - self.t.site_width + 1, self.t.site_width))
        self.w = {0: r("li.width") // 2, 1: r("met1.width") // 2, 2: r("met2.width") // 2}
        # layer 0: the li1 crossings of a double-height cell's shared rail (li.3 apart)
        self.space = {0: r("li.space"), 1: r("met1.space"), 2: r("met2.space")}
        self.ms = r("mcon.size") // 2
        self.vs = r("via.size") // 2
        self.mpad = (self.ms + r("met1.enclose_mcon_1dir"), self.ms + r("met1.enclose_mcon"))
        self.v1pad = (self.vs + r("via.met1_enclose_1dir"), self.vs + r("via.met1_enclose"))
        self.v2pad = (self.vs + r("met2.enclose_via"), self.vs + r("met2.enclose_via_1dir"))
        # the rail keep-out (SPEC.md 2.1): no met2 or via nearer a rail's centre line than
        # pdn.rail_keepout, where the platform's via stacks land
        self.keepout = r("pdn.rail_keepout")
        self.keep_rails = [i * self.t.height for i in range(self.nrows + 1)]
        self.xcross = set()         # free columns for li1 crossings of the shared rail (autoroute)
        self.shapes = {0: Store(), 1: Store(), 2: Store()}
        H = self.t.height
        hw = nm(self.t["rails"]["met1_width"]) // 2
        for i in range(self.nrows + 1):
            self.shapes[1].add("VGND" if i % 2 == 0 else "VPWR", (0, i * H - hw, W, i * H + hw))
        self.mcons, self.vias = Store(), Store()
        for rect in cell.rects:         # rail straps already drawn (double-height cells)
            if rect.net in RAILS and rect.layer in ("met1", "met2"):
                self.shapes[1 if rect.layer == "met1" else 2].add(rect.net, rect.box)
            elif rect.layer == "via":
                self.vias.add("VGND", rect.box)
        self.terms: list[_Terminal] = []
        self._displaced = set()
        self.modules = None         # [(name, {row: (x0, x1)})]: route module by module
        self.rail_joins = []        # [(net, x)]: poly or li1 under the shared rail (chains.rail_joins)
        self.regions = {}           # net -> {row: (x0, x1)}: where its wires may go
        self._reg = None
        self._mode = None           # None (flat cell), 'local' or 'join' (modular cell)
        self.protected = set()      # pins whose routing a repair keeps (escape reserved on it)
        self.stubs = []             # [(piece, from node, node)]: met1 steps onto reserved escapes

    def _clear(self, y0, y1) -> bool:
        """Is the y extent y0..y1 outside every rail's keep-out band?"""
        return all(max(y0 - yc, yc - y1, 0) >= self.keepout for yc in self.keep_rails)

    def _v2pad(self, y):
        """The met2 pad of a via1 at y: long along y (m2.5 on the vertical ends), or turned
        (long along x) where the long one would enter a rail's keep-out band."""
        tall = self.v2pad
        if self._clear(y - tall[1], y + tall[1]):
            return tall
        return (tall[1], tall[0])

    def y(self, tid):
        y = self.t.y_of(tid % 100)
        return 2 * self.t.height - y if tid >= 100 else y

    def _ys(self, row, y0, y1):
        """A row-local y range in cell coordinates (row 1 is mirrored)."""
        if row == 0:
            return (y0, y1)
        H2 = 2 * self.t.height
        return (H2 - y1, H2 - y0)

    # ------------------------------------------------------------ terminals --
    def add_device(self, placed: dict, kind: str, row: int = 0):
        for x, y0, y1, net in placed["sd"]:
            if net is None or net in RAILS:
                continue
            k = 100 * row + (self.k0 if kind == "nmos" else self.k1)
            self.terms.append(_Terminal(net, [(1, x, k)], x, self._ys(row, y0, y1)))

    def add_gates(self, nplaced: list, pplaced: list, row: int = 0, rowcell: Cell | None = None):
        """Contact every gate column.  A column whose N and P gates carry one net gets one
        contact (level by the column's parity) landing on track 3, or 2 (L1) / 5 (L2);
        a split column (N and P gates on different nets) is handled by _split."""
        cols = {}
        for dev in nplaced:
            for g in dev["gate"]:
                cols.setdefault(g[0], {})["n"] = g
        for dev in pplaced:
            for g in dev["gate"]:
                cols.setdefault(g[0], {})["p"] = g
        self.row, self.rc = row, rowcell or self.c
        c, r = self.rc, self.r
        for gx, gs in sorted(cols.items()):
            nets = {g[3] for g in gs.values()}
            if len(nets) == 1:
                net = nets.pop()
                lvl = (gx // self.half // 2) % 2          # alternate L1/L2 along the row
                ly = self.levels[lvl]
                e1 = r("licon.poly_enclose_1dir")
                s = r("licon.size")
                ytop = gs["p"][1] if "p" in gs else ly + s + e1
                ybot = gs["n"][2] if "n" in gs else ly - e1
                c.add("poly", gx - c.template_l // 2, ybot, gx + c.template_l // 2, ytop, net)
                li = self._gate_contact(gx, ly, net)
                tracks = [3, 2] if lvl == 0 else [3, 5]
                self.terms.append(_Terminal(net, [(1, gx, 100 * row + k) for k in tracks], gx,
                                            self._ys(row, *li)))
            else:
                self._split(gx, gs, cols)
        return cols

    def _split(self, gx, gs, cols):
        """A column whose N and P gates differ (a transmission gate): one gate is contacted
        on itself at the column's parity level, the other through a poly bar on the other
        level to a contact on a neighbouring half-column that has no gate (poly.2 and li.3
        then hold as for alternating on-gate contacts)."""
        c, r = self.rc, self.r
        lh = c.template_l // 2
        s, e1 = r("licon.size"), r("licon.poly_enclose_1dir")
        lvl = (gx // self.half // 2) % 2
        on, off = ("n", "p") if lvl == 0 else ("p", "n")
        free = [x for x in (gx - 2 * self.half, gx + 2 * self.half)
                if x not in cols and (self.row, x) not in self._displaced and 0 < x < c.width]
        if not free:
            raise WhrError(f"{c.name}: split gate column x={gx/1000:.3f} um needs a gate-free "
                           f"neighbour half-column for its second contact (add a '=' spacer)")
        xd = free[0]
        self._displaced.add((self.row, xd))
        for side, x, level in ((on, gx, lvl), (off, xd, 1 - lvl)):
            g = gs[side]
            ly = self.levels[level]
            if side == "n":
                c.add("poly", gx - lh, g[2], gx + lh, ly + s + e1, g[3])
            else:
                c.add("poly", gx - lh, ly - e1, gx + lh, g[1], g[3])
            if x != gx:       # the bar from the gate to the displaced contact
                c.add("poly", min(x, gx) - lh, ly - r("licon.poly_enclose"), max(x, gx) + lh,
                      ly + s + r("licon.poly_enclose"), g[3])
            li = self._gate_contact(x, ly, g[3])
            tracks = [3, 2] if level == 0 else [3, 5]
            self.terms.append(_Terminal(g[3], [(1, x, 100 * self.row + k) for k in tracks], x,
                                        self._ys(self.row, *li)))

    def _gate_contact(self, gx, ly, net):
        """On-gate poly contact at level ly: licon, poly pad (licon.8/8a), li1 pad (li.5)."""
        c, r = self.rc, self.r
        s = r("licon.size")
        e, e1 = r("licon.poly_enclose"), r("licon.poly_enclose_1dir")
        le = r("li.enclose_licon_1dir")
        c.add("licon1", gx - s // 2, ly, gx + s // 2, ly + s)
        c.add("poly", gx - s // 2 - e, ly - e1, gx + s // 2 + e, ly + s + e1, net)
        li = c.add("li1", gx - s // 2 - le, ly, gx + s // 2 + le, ly + s, net)
        return (li.y0, li.y1)

    # ------------------------------------------------------------ checks -----
    HARD = "<hard>"

    def _conflicts(self, layer, rect, net, ph=None):
        """Nets whose shapes on `layer` come closer than the spacing rule; HARD for the
        rails and for contacts that unrouted terminals still need."""
        sp = self.space[layer]
        out = set()
        rn = _real(net)
        if layer == 2 and not self._clear(rect[1], rect[3]):
            return {self.HARD}
        for n, o in self.shapes[layer].near(rect, sp):
            if n != net and n not in out and rect_gap(rect, o) < sp:
                if _real(n) == rn:      # another piece of the same net
                    continue
                elif n in RAILS or n.endswith(ESCAPE) or _real(n) in self.protected:
                    return {self.HARD}
                out.add(n)
        if layer == 1 and ph is not None:
            for (n, hard), o in ph.near(rect, sp):
                if _real(n) != rn and rect_gap(rect, o) < sp:
                    if hard:
                        return {self.HARD}
                    out.add(("phantom", n))
        return out

    def _cut_conflicts(self, store, rect, space, net):
        out = set()
        for n, o in store.near(rect, space):
            if rect_gap(rect, o) < space:
                if n != net and _real(n) == _real(net) and o == rect:
                    continue            # landing on a contact of the same net's subtree
                if n == net or n in RAILS or _real(n) == _real(net) or _real(n) in self.protected:
                    return {self.HARD}
                out.add(n)
        return out

    def _seg(self, layer, a, b):
        (xa, ka), (xb, kb) = a, b
        ya, yb = self.y(ka), self.y(kb)
        w = self.w[layer]
        return (min(xa, xb) - w, min(ya, yb) - w, max(xa, xb) + w, max(ya, yb) + w)

    def _term_conf(self, node, net, ph):
        _, x, k = node
        y = self.y(k)
        c = self._conflicts(1, _box(x, y, *self.mpad), net, ph)
        return c | self._cut_conflicts(self.mcons, _box(x, y, self.ms, self.ms), self.r("mcon.space"), net)

    @staticmethod
    def _crossing(u, v) -> bool:
        """An li1 crossing of the shared rail: a met1-to-met1 step between the two rows."""
        return u[0] == v[0] == 1 and u[2] // 100 != v[2] // 100

    def _xrect(self, x, ka, kb):
        ya, yb = sorted((self.y(ka), self.y(kb)))
        return (x - self.w[0], ya - self.ms, x + self.w[0], yb + self.ms)

    def _cross_conf(self, u, v, net, ph):
        _, x, ka = u
        out = self._conflicts(0, self._xrect(x, ka, v[2]), net)
        for k in (ka, v[2]):
            y = self.y(k)
            out |= self._conflicts(1, _box(x, y, *self.mpad), net, ph)
            out |= self._cut_conflicts(self.mcons, _box(x, y, self.ms, self.ms), self.r("mcon.space"), net)
        return out

    def _edge_conf(self, u, v, net, ph):
        if self._crossing(u, v):
            return self._cross_conf(u, v, net, ph)
        if u[0] != v[0]:
            _, x, k = u
            y = self.y(k)
            return (self._conflicts(1, _box(x, y, *self.v1pad), net, ph)
                    | self._conflicts(2, _box(x, y, *self._v2pad(y)), net)
                    | self._cut_conflicts(self.vias, _box(x, y, self.vs, self.vs), self.r("via.space"), net))
        layer = u[0]
        return self._conflicts(layer, self._seg(layer, u[1:], v[1:]), net, ph if layer == 1 else None)

    # ------------------------------------------------------------ escapes ----
    def escape_sites(self, pin: str) -> list:
        """[(node, stack configuration, wire)] where pin's via stack may be reserved, each
        node on a track crossing (whr.escape: a pin with metal escapes only there) with the
        first configuration (whr.escape.configs: stacked, then a one-track step of the
        via2) whose met2 keeps the rail keep-out and whose met1 keeps clear of another
        net's only contact.  First the pin's gate contacts (wire None); then the met1 nodes
        its routing passes, wire = (piece, node): the piece of the pin is kept through the
        repair (Router.protected); then a met1 step of half a column, then of one and a
        half, off its routing onto a track crossing, wire = (piece, the node it steps
        from); last a met2 step off its met2 (the stack there a via2 alone).  Each kind by
        distance from the row's middle."""
        from . import escape
        xs, ys = escape.grid(self.t)
        rails = [i * self.t.height for i in range(self.nrows + 1)]
        fixed = [_box(t.cands[0][1], self.y(t.cands[0][2]), *self.mpad) for t in self.terms
                 if not t.tree and len(t.cands) == 1 and _real(t.net) != pin]
        nodes = []
        for term in self.terms:
            if _real(term.net) == pin and not term.tree and len(term.cands) > 1:
                nodes += [(0, n, None) for n in term.cands]
        for net, es in sorted(getattr(self, "edges", {}).items()):
            if _real(net) != pin or net.endswith(ESCAPE):
                continue
            for n in sorted({n for e in es for n in e}):
                if n[0] == 1:
                    nodes.append((1, n, (net, n)))
                for dx in (-self.half, self.half, -3 * self.half, 3 * self.half):
                    if n[1] + dx in self.x1:
                        kind = (2 + (abs(dx) > self.half)) if n[0] == 1 else 4
                        nodes.append((kind, (n[0], n[1] + dx, n[2]), (net, n)))
        out = {}
        for kind, node, wire in nodes:
            _, x, k = node
            y = self.y(k)
            if node in out or not escape.on_track(x, y, xs, ys):
                continue
            start = "met2" if node[0] == 2 else "li1"
            stub = [self._seg(node[0], wire[1][1:], node[1:])] if wire and wire[1] != node else []
            if start == "met2" and any(self.HARD in self._conflicts(2, b, wire[0]) for b in stub):
                continue        # the met2 step enters a rail's keep-out
            for cfg in escape.configs((0, ys[1], -ys[1]) if start != "met2" else (0,), jog1=False):
                sh = escape.shapes(x, y, cfg, start, self.r)
                cut = sh["via"]
                if cut and any(o != cut and rect_gap(cut, o) < self.r("via.space")
                               for _, o in self.vias.near(cut, 400)):
                    continue    # a via of the cell (the pin's own, kept) is too near for the via1
                if any(rect_gap(b, f) < self.space[1] for b in sh["met1"] + (stub if start != "met2" else [])
                       for f in fixed):
                    continue    # another net's only contact is there
                if escape.rail_clear(sh, rails, self.r):
                    mid = min(abs(y - (i + 0.5) * self.t.height) for i in range(self.nrows))
                    out[node] = ((kind, abs(cfg[0]) + abs(cfg[-1]) > 0, mid, x, k), cfg, wire)
                    break
        return [(node, cfg, wire) for node, (_, cfg, wire) in sorted(out.items(), key=lambda kv: kv[1][0])]

    def reserve(self, pin: str, node, cfg, wire=None):
        """Hold the via stack's pads at node free of every other net.  wire None: a contact
        of pin that may land on node is fixed there.  wire (piece, from): the node is on
        (or half a column off) the piece's routing in the earlier routing that route(warm=)
        repairs: the piece is kept (and stepped on to node)."""
        from . import escape
        if wire is None:
            term = next(t for t in self.terms if _real(t.net) == pin and not t.tree and node in t.cands)
            term.cands, term.escape = [node], True
        else:
            self.protected.add(pin)
            self.stubs.append((wire[0], wire[1], node))
        _, x, k = node
        sh = escape.shapes(x, self.y(k), cfg, "met2" if node[0] == 2 else "li1", self.r)
        for layer, key in ((1, "met1"), (2, "met2")):
            for b in sh[key]:
                self.shapes[layer].add(pin + ESCAPE, b)

    # ------------------------------------------------------------ routing ----
    def route(self, restarts: int = 3, max_routes: int = 250, warm=None):
        """Negotiated rip-up and reroute, restarted from fresh net orders (longest first,
        then seeded shuffles) until one converges.  Deterministic.  warm: the state()
        of an earlier routing of the same cell, to be repaired around the reserved
        escapes instead of routed from scratch (_repair)."""
        if self.modules and len(self.modules) > 1:
            return self._route_modules(restarts, max_routes, warm)
        by_net = {}
        for term in self.terms:
            by_net.setdefault(term.net, []).append(term)
        self.by_net = by_net
        span = lambda n: max(t.x for t in by_net[n]) - min(t.x for t in by_net[n])
        nets = sorted((n for n, ts in by_net.items() if len(ts) > 1), key=lambda n: (-span(n), n))
        base = {layer: d.copy() for layer, d in self.shapes.items()}
        self._base_vias = self.vias.copy()
        if warm is not None:
            self._repair(warm)
            self._draw()
            return by_net
        rng = random.Random(1)
        err = None
        for attempt in range(restarts):
            order = list(nets)
            if attempt:
                rng.shuffle(order)
            self.shapes = {layer: d.copy() for layer, d in base.items()}
            for term in self.terms:
                term.chosen = None
            try:
                self._pathfinder(order, by_net)
                break
            except WhrError as e:
                err = e
            # fall back to greedy rip-up and reroute from the same order
            self.shapes = {layer: d.copy() for layer, d in base.items()}
            for term in self.terms:
                term.chosen = None
            try:
                self._negotiate(list(order), by_net, max_routes)
                break
            except WhrError as e:
                err = e
        else:
            raise err
        self._draw()
        return by_net

    # ------------------------------------------------------------ modules --
    MODULE_MARGIN = 1       # sites a module's wires may stray past its outer S/D columns
    MODULE_ITERS = 150      # PathFinder rounds per phase (a round of a module cell is cheap)
    STALL = 40              # PathFinder rounds without fewer contested nodes before giving up
    MODULE_TRIES = 24       # greedy orders per module (a C-element routes in a few of them)
    REPAIR_TRIES = 4        # greedy orders of a repair around a reserved escape
    REPAIR_ROUTES = 12      # net routes per displaced net in one order of a repair

    def _module_of(self, term):
        return self._module_at(term.cands[0][2] // 100, term.x)

    def _route_modules(self, restarts, max_routes, warm=None):
        """Two phases, as a designer routes a cell built of sub-blocks.  First every net
        inside each module (a latch, the voter, ...), as one piece per module, its wires
        kept to the module's columns and on met1 where they can (COSTS 'local'); all
        modules negotiate together.  Then, starting from that solution, the joins are
        added: one per net that lives in several modules, from piece to piece, on met2
        across the modules (and on li1 under the shared VPWR rail); every round
        reroutes each module's pieces before the joins that land on them."""
        m = self.MODULE_MARGIN * self.t.site_width
        self.regions = {}
        for term in self.terms:
            term.net = f"{term.net}@{self._module_of(term)}"
        by_v = {}
        for term in self.terms:
            by_v.setdefault(term.net, []).append(term)
        regs = dict(self.modules)
        for v in by_v:      # a module on two rows may use, in each, the span of both
            reg = regs[v.split("@", 1)[1]]      # the module's name
            lo, hi = min(x0 for x0, _ in reg.values()) - m, max(x1 for _, x1 in reg.values()) + m
            self.regions[v] = {row: (lo, hi) for row in reg}
        span = lambda n: max(t.x for t in by_v[n]) - min(t.x for t in by_v[n])
        # every piece, even a lone contact, is placed in phase 1 (a join then lands on it)
        local = sorted(by_v, key=lambda n: (-span(n), n))
        # the joins: one per net that lives in more than one module, from subtree to subtree
        parts = {}
        joined = self._rail_joined()
        for v in sorted(by_v):
            real = _real(v)
            if joined.get(v, v) != v:
                continue        # joined to another piece under the rail: that one stands for both
            parts.setdefault(real, []).append(_Terminal(real, v, by_v[v][0].x, None, tree=True))
        joins = {n: ps for n, ps in parts.items() if len(ps) > 1}
        # a lone contact that no join lands on (an input pin used in one module only)
        # stays on li1, as in a flat cell: its met1 pad would be below m1.6
        local = [v for v in local if len(by_v[v]) > 1 or _real(v) in joins]
        spanj = lambda n: max(t.x for t in joins[n]) - min(t.x for t in joins[n])
        jorder = sorted(joins, key=lambda n: (-spanj(n), n))
        self.by_net = {**by_v, **joins}
        base = {layer: d.copy() for layer, d in self.shapes.items()}
        self._base_vias = self.vias.copy()
        if warm is not None:
            self._repair(warm)
            self._draw()
            return self.by_net
        rng, err = random.Random(1), None
        for attempt in range(restarts):
            order = list(local)
            if attempt:
                rng.shuffle(order)
            self._reset(base)
            try:        # the modules' pieces: PathFinder, else greedy rip-up as a flat cell
                try:
                    self._pathfinder(order, self.by_net, iters=self.MODULE_ITERS)
                except WhrError:
                    self._reset(base)
                    self._greedy_modules(order, max_routes, rng)
            except WhrError as e:
                err = WhrError(f"{e} (inside the modules)")
                continue
            snap = self._snapshot()
            try:    # from there, all together: each round a module's pieces, then the joins
                self._pathfinder(order + jorder, self.by_net, keep=True, iters=self.MODULE_ITERS)
                break
            except WhrError as e:
                err = WhrError(f"{e} (joining the modules)")
            try:    # else the joins greedily over the pieces; a ripped piece takes its join
                self._greedy(jorder, max_routes * len(self.modules), rng, snap)
                break
            except WhrError as e:
                err = WhrError(f"{e} (joining the modules)")
        else:
            raise err
        self._draw()
        return self.by_net

    def state(self):
        """The routed state (every store, path and chosen contact, terminals in order),
        without the reserved escapes: what route(warm=) repairs in a new router of the
        same cell."""
        keep = lambda st: {n: list(rs) for n, rs in st.items() if not n.endswith(ESCAPE)}
        return ({layer: keep(st) for layer, st in self.shapes.items()},
                {n: list(rs) for n, rs in self.mcons.items()}, {n: list(rs) for n, rs in self.vias.items()},
                {n: list(p) for n, p in self.paths.items()},
                {n: list(e) for n, e in getattr(self, "edges", {}).items()},
                list(self.by_net), [t.chosen for ts in self.by_net.values() for t in ts])

    def _repair(self, warm):
        """Start from an earlier routing (warm = state()), add the reserved escapes, rip
        the nets whose wires or contacts they displace (and a ripped piece's join), and
        route those again by greedy rip-up over the rest, from shuffled orders."""
        shapes, mcons, vias, paths, edges, nets, chosen = warm
        if nets != list(self.by_net):
            raise WhrError(f"{self.c.name}: the earlier routing has other nets")
        held = {layer: [(n, r) for n, rs in st.items() if n.endswith(ESCAPE) for r in rs]
                for layer, st in self.shapes.items()}
        self.shapes = {layer: Store() for layer in shapes}
        for layer, st in shapes.items():
            for n, rs in st.items():
                for r in rs:
                    self.shapes[layer].add(n, r)
        self.mcons, self.vias = Store(), Store()
        for store, src in ((self.mcons, mcons), (self.vias, vias)):
            for n, rs in src.items():
                for r in rs:
                    store.add(n, r)
        self.paths, self.edges = {n: list(p) for n, p in paths.items()}, {n: list(e) for n, e in edges.items()}
        terms = [t for ts in self.by_net.values() for t in ts]
        for t, ch in zip(terms, chosen):
            t.chosen = ch
        self.history, self.ripcount = {}, {}
        for piece, a, b in self.stubs:           # the pin's step onto its reserved escape
            if a != b:
                seg = self._seg(b[0], a[1:], b[1:])
                self.shapes[b[0]].add(piece, seg)
                held[b[0]].append((piece, seg))
                self.edges.setdefault(piece, []).append((a, b))
                self.paths.setdefault(piece, []).append(b[1:])
        rip = set()
        for layer, items in held.items():
            for n, r in items:
                for m, o in self.shapes[layer].near(r, self.space[layer]):
                    if _real(m) != _real(n) and m not in RAILS and not m.endswith(ESCAPE) \
                            and _real(m) not in self.protected and rect_gap(r, o) < self.space[layer]:
                        rip.add(m)      # (a kept pin in the way: the site fails the check)
                if n.endswith(ESCAPE):
                    self.shapes[layer].add(n, r)
        for t in terms:
            if t.escape and t.chosen not in (None, t.cands[0]):
                rip.add(t.net)
        queue = []
        for n in sorted(rip):
            for v in (n, _real(n)):
                if v in self.by_net and v not in queue and (v in self.paths or v == n):
                    queue.append(v)
        joins = {n for n in self.by_net if self.by_net[n] and self.by_net[n][0].tree}
        for n in queue:
            self._rip(n)
        order = sorted(queue, key=lambda n: (n in joins, n))
        # a repair is local: a few orders and a few routes per displaced net, else the
        # site gives way to the next (chains._with_escapes)
        budget = self.REPAIR_ROUTES * (len(order) + 1)
        self._greedy(order, budget, random.Random(1), self._snapshot(), tries=self.REPAIR_TRIES)

    def _module_at(self, row, x):
        """The module whose columns in `row` are nearest x."""
        best = None
        for name, reg in self.modules:
            if row in reg:
                d = max(0, reg[row][0] - x, x - reg[row][1])
                if best is None or d < best[0]:
                    best = (d, name)
        return best[1]

    def _rail_joined(self) -> dict:
        """{piece: the piece standing for it}: the pieces of a net that a join under the
        shared rail connects (row 0's module at its column to row 1's) count as one."""
        lead = {}
        find = lambda v: v if lead.get(v, v) == v else find(lead[v])
        for net, x in self.rail_joins:
            a, b = (find(f"{net}@{self._module_at(row, x)}") for row in (0, 1))
            if a != b:
                lead[max(a, b)] = min(a, b)
        return {v: find(v) for v in lead}

    def _greedy_modules(self, order, max_routes, rng):
        """Greedy rip-up module by module, each as a flat cell of its own (its wires stay
        in its columns and rows), restarted from shuffled orders until it routes."""
        self.mcons, self.vias = Store(), self._base_vias.copy()
        self.paths, self.edges = {}, {}
        for name, _ in self.modules:
            pieces = [v for v in order if v.split("@", 1)[1] == name]
            self._greedy(pieces, 2 * max_routes, rng, self._snapshot())

    def _greedy(self, queue, max_routes, rng, snap, tries: int | None = None):
        """Greedy rip-up of queue over the state snap, from up to `tries` (MODULE_TRIES)
        shuffled orders."""
        order = list(queue)
        for attempt in range(tries or self.MODULE_TRIES):
            self._restore(snap)
            try:
                self._negotiate(list(order), self.by_net, max_routes, keep=True)
                return
            except WhrError as e:
                err = e
            rng.shuffle(order)
        raise err

    def _reset(self, base):
        self.shapes = {layer: d.copy() for layer, d in base.items()}
        for ts in self.by_net.values():
            for term in ts:
                term.chosen = None

    def _snapshot(self):
        return ({layer: d.copy() for layer, d in self.shapes.items()}, self.mcons.copy(),
                self.vias.copy(), {n: list(p) for n, p in self.paths.items()},
                {n: list(e) for n, e in self.edges.items()},
                {id(t): t.chosen for ts in self.by_net.values() for t in ts})

    def _restore(self, snap):
        shapes, mcons, vias, paths, edges, chosen = snap
        self.shapes = {layer: d.copy() for layer, d in shapes.items()}
        self.mcons, self.vias = mcons.copy(), vias.copy()
        self.paths = {n: list(p) for n, p in paths.items()}
        self.edges = {n: list(e) for n, e in edges.items()}
        for ts in self.by_net.values():
            for t in ts:
                t.chosen = chosen[id(t)]

    def _pathfinder(self, order, by_net, iters: int = 60, keep: bool = False):
        """Negotiated congestion (PathFinder): every round reroutes every net; a net may
        cross other nets' wires at a present-sharing price that doubles each round, and
        every contested node keeps a history cost, until a round ends with no conflict."""
        if not keep:        # keep: a later phase, over an earlier phase's wires and contacts
            self.mcons, self.vias = Store(), self._base_vias.copy()
            self.paths, self.edges = {}, {}
        self.history, self.ripcount = {}, {}
        self.pf = True
        best = None
        for it in range(iters):
            self.pres = self.half * (self.PRES_GROWTH ** it)
            for net in order:
                self._unroute(net)
                self._route_net(net, by_net[net])
            bad = self._contested(order, by_net)
            if not bad:
                self.pf = False
                return
            if best is None or len(bad) < best[0]:
                best = (len(bad), it)
            elif it - best[1] >= self.STALL:       # no better for STALL rounds: give up early
                break
            for node in bad:
                self.history[node] = self.history.get(node, 0) + 1
        self.pf = False
        raise WhrError(f"{self.c.name}: router did not converge in {it + 1} rounds "
                       f"({len(bad)} contested nodes); place devices differently")

    def _unroute(self, net):
        for layer in (0, 1, 2):
            self.shapes[layer].clear(net)
        self.mcons.clear(net)
        self.vias.clear(net)
        self.paths.pop(net, None)
        self.edges.pop(net, None)
        for t in self.by_net[net]:
            t.chosen = None

    def _contested(self, order, by_net):
        """Nodes where a net's wires or contacts still break spacing to another net."""
        def others(store, rect, space, net):
            return any(_real(n) != _real(net) and rect_gap(rect, o) < space for n, o in store.near(rect, space))

        bad = set()
        for net in order:
            for u, v in self.edges.get(net, ()):
                if self._crossing(u, v):
                    hit = self._cross_conf(u, v, net, None)
                elif u[0] != v[0]:
                    _, x, k = u
                    y = self.y(k)
                    hit = (self._conflicts(1, _box(x, y, *self.v1pad), net)
                           or self._conflicts(2, _box(x, y, *self._v2pad(y)), net)
                           or others(self.vias, _box(x, y, self.vs, self.vs), self.r("via.space"), net))
                else:
                    hit = self._conflicts(u[0], self._seg(u[0], u[1:], v[1:]), net)
                if hit:
                    bad.add(v[1:])
            for t in by_net[net]:
                if t.chosen and not t.tree:
                    _, x, k = t.chosen
                    y = self.y(k)
                    if self._conflicts(1, _box(x, y, *self.mpad), net) or \
                            others(self.mcons, _box(x, y, self.ms, self.ms), self.r("mcon.space"), net):
                        bad.add(t.chosen[1:])
        return bad

    def _negotiate(self, queue, by_net, max_routes, keep: bool = False):
        """A net may route through other nets' wires at a price that grows with each
        time they were ripped; the nets it crosses are ripped up and queued again.
        keep: over an earlier phase's wires (a modular cell's pieces, for its joins)."""
        if not keep:
            self.mcons, self.vias = Store(), self._base_vias.copy()
            self.paths, self.edges = {}, {}
        self.history, self.ripcount = {}, {}
        joins = {n for n in by_net if by_net[n] and by_net[n][0].tree}
        count = 0
        while queue:
            net = queue.pop(0)
            if net in joins and any(t.cands in queue for t in by_net[net]):
                queue.append(net)       # a join waits for its pieces
            count += 1
            if count > max_routes:
                raise WhrError(f"{self.c.name}: router gave up after {max_routes} net routes "
                               f"(still open: {', '.join(sorted(set(queue) | {net}))}); place devices differently")
            if net in joins and net in queue:
                continue
            self.penalty = 60 * self.half
            ripped = self._route_net(net, by_net[net])
            for r_ in sorted(x for x in ripped if not isinstance(x, tuple)):
                self._rip(r_)
                if r_ not in queue:
                    queue.append(r_)
                j = _real(r_)       # a piece ripped from under its join takes the join along
                if j != r_ and j in joins and j not in queue and self.paths.get(j):
                    self._rip(j)
                    queue.append(j)

    def _rip(self, net):
        self.ripcount[net] = self.ripcount.get(net, 0) + 1
        for node in self.paths.pop(net, ()):       # PathFinder-style history on contested nodes
            self.history[node] = self.history.get(node, 0) + 1
        for layer in (0, 1, 2):
            self.shapes[layer].clear(net)
        self.mcons.clear(net)
        self.vias.clear(net)
        getattr(self, "edges", {}).pop(net, None)
        for t in self.by_net[net]:
            if t.chosen:
                self.history[t.chosen[1:]] = self.history.get(t.chosen[1:], 0) + 1
            t.chosen = None

    def _phantoms(self, net):
        """Contacts that unrouted terminals may still need: hard if it is their only one."""
        ph = Store()
        for t in self.terms:
            if t.chosen is None and _real(t.net) != _real(net):
                for _, x, k in t.cands:
                    ph.add((t.net, len(t.cands) == 1), _box(x, self.y(k), *self.mpad))
        return ph

    def _route_net(self, net, terms) -> set:
        self._reg = self.regions.get(net)
        self._mode = None if not self.regions else ("local" if self._reg else "join")
        ph = self._phantoms(net)
        ripped = set()
        first = terms[0]
        if first.tree:
            return self._grow(net, set(self._tree(first)), terms[1:], ph, ripped)
        best = None
        for cand in first.cands:
            conf = self._term_conf(cand, net, ph)
            if self.HARD in conf:
                continue
            price = sum(self._price(n) for n in conf) + self.history.get(cand[1:], 0) * self._hist_w()
            if best is None or price < best[2]:
                best = (cand, conf, price)
        if best is None:
            raise WhrError(f"{self.c.name}: net {net}: no room for its contact at x={first.x/1000:.3f} um")
        ripped |= best[1]
        if not getattr(self, "pf", False):
            self._strip(best[1])
        self._choose(first, best[0], net)
        return self._grow(net, {best[0]}, terms[1:], ph, ripped)

    def _grow(self, net, tree, todo, ph, ripped) -> set:
        """Connect the terminals (contacts or routed subtrees) in todo to the tree."""
        todo = list(todo)
        while todo:
            goals = {}
            for t in todo:
                if t.tree:
                    for n in self._tree(t):
                        goals[n] = (t, set())
                    continue
                for n in t.cands:
                    conf = self._term_conf(n, net, ph)
                    if self.HARD not in conf:
                        goals[n] = (t, conf)
            if not goals:
                raise WhrError(f"{self.c.name}: net {net}: a terminal has no room for its contact")
            found = self._dijkstra(tree, goals, net, ph)
            if found is None:
                raise WhrError(f"{self.c.name}: net {net}: no met1/met2 path; place its devices differently")
            path, conf = found
            term, tconf = goals[path[-1]]
            conf = conf | tconf
            ripped |= conf
            if not getattr(self, "pf", False):
                self._strip(conf)
            self._commit(path, net)
            tree.update(path)
            if term.tree:
                tree.update(self._tree(term))
                term.chosen = path[-1]
            else:
                self._choose(term, path[-1], net)
            todo.remove(term)
        return ripped

    def _hist_w(self):
        """History weight: grows with the present price, as PathFinder's (b + h) * p."""
        return (self.pres if getattr(self, "pf", False) else 4 * self.half) * 0.5

    def _price(self, n):
        """Cost of routing through net n's wires (PathFinder: the present-sharing price)."""
        if isinstance(n, tuple):
            return 4 * self.half
        if getattr(self, "pf", False):
            return self.pres
        return self.penalty * (1 + self.ripcount.get(n, 0)) ** 2

    def _strip(self, nets):
        for n in nets:
            if not isinstance(n, tuple):        # ('phantom', net) costs, but rips nothing
                self._rip(n)

    # step prices in half-columns.  Flat cell: met1 along tracks, met2 jumps over the band
    # (vertical met1 walls off the tracks), met2 along tracks (the cell's OBS on met2) only
    # where met1 has no room.  Modular cell: a module's own wires prefer met1 (met2 and
    # vias dearer) and leave met2 to the joins between modules, which run on it across them.
    COSTS = {None: dict(m1h=1, m1v=4, via=2, m2v=1, m2h=3, rail=4),
             "local": dict(m1h=1, m1v=2, via=3, m2v=2, m2h=6, rail=4),
             "join": dict(m1h=3, m1v=4, via=2, m2v=1, m2h=2, rail=2)}

    def _neighbours(self, u):
        layer, x, k = u
        c, h = self.COSTS[self._mode], self.half
        if layer == 1:
            for dx in (-h, h):
                if x + dx in self._x1set:
                    yield (1, x + dx, k), c["m1h"] * h
            for dk in (-1, 1):
                if k + dk in self._kset and (k + dk) // 100 == k // 100:
                    yield (1, x, k + dk), c["m1v"] * h
            if x in self._x2set:
                yield (2, x, k), c["via"] * h
            if k % 100 == self.k1 and x in self.xcross:     # li1 under the shared VPWR rail
                other = k + 100 if k < 100 else k - 100
                if other in self._kset:
                    yield (1, x, other), c["rail"] * h
        else:
            for dk in (-1, 1):
                if k + dk in self._kset and (k + dk) // 100 == k // 100:
                    yield (2, x, k + dk), c["m2v"] * h
            for dx in (-2 * h, 2 * h):
                if x + dx in self._x2set:
                    yield (2, x + dx, k), c["m2h"] * h
            yield (1, x, k), c["via"] * h

    def _dijkstra(self, tree, goals, net, ph):
        self._x1set, self._x2set, self._kset = set(self.x1), set(self.x2), set(self.tracks)
        dist = {n: 0 for n in tree}
        prev, pconf = {}, {}
        heap = [(0, n) for n in sorted(tree)]
        heapq.heapify(heap)
        while heap:
            d, u = heapq.heappop(heap)
            if d > dist.get(u, math.inf):
                continue
            if u in goals and u not in tree:
                path, conf = [u], set()
                while path[-1] in prev:
                    conf |= pconf[path[-1]]
                    path.append(prev[path[-1]])
                return path[::-1], conf
            for v, cost in self._neighbours(u):
                if self._reg is not None and not self._inside(v):
                    continue
                nd = d + cost + self.history.get(v[1:], 0) * self._hist_w()
                if nd >= dist.get(v, math.inf):
                    continue
                conf = self._edge_conf(u, v, net, ph)
                if self.HARD in conf:
                    continue
                nd += sum(self._price(n) for n in conf)
                if v in goals:           # the terminal's own contact has a price too
                    nd += sum(self._price(n) for n in goals[v][1])
                if nd < dist.get(v, math.inf):
                    dist[v] = nd
                    prev[v] = u
                    pconf[v] = conf
                    heapq.heappush(heap, (nd, v))
        return None

    def _tree(self, term):
        """Nodes of the routed piece a join terminal stands for (its wires and contacts)."""
        v = term.cands
        nodes = {n for e in self.edges.get(v, ()) for n in e}
        nodes |= {t.chosen for t in self.by_net[v] if t.chosen}
        return sorted(nodes)

    def _inside(self, node):
        rng = self._reg.get(node[2] // 100)
        return rng is not None and rng[0] <= node[1] <= rng[1]

    def _commit(self, path, net):
        self.paths.setdefault(net, []).extend(p[1:] for p in path)
        if hasattr(self, "edges"):
            self.edges.setdefault(net, []).extend(zip(path, path[1:]))
        for u, v in zip(path, path[1:]):
            if self._crossing(u, v):
                _, x, ka = u
                self.shapes[0].add(net, self._xrect(x, ka, v[2]))
                for k in (ka, v[2]):
                    y = self.y(k)
                    self.shapes[1].add(net, _box(x, y, *self.mpad))
                    self.mcons.add(net, _box(x, y, self.ms, self.ms))
            elif u[0] != v[0]:
                _, x, k = u
                y = self.y(k)
                self.vias.add(net, _box(x, y, self.vs, self.vs))
                self.shapes[1].add(net, _box(x, y, *self.v1pad))
                self.shapes[2].add(net, _box(x, y, *self._v2pad(y)))
            else:
                layer = u[0]
                self.shapes[layer].add(net, self._seg(layer, u[1:], v[1:]))

    def _choose(self, term, node, net):
        term.chosen = node
        _, x, k = node
        y = self.y(k)
        self.shapes[1].add(net, _box(x, y, *self.mpad))
        self.mcons.add(net, _box(x, y, self.ms, self.ms))

    # ------------------------------------------------------------ drawing ----
    def _close(self, layer, net, rects):
        """The fills of a modular cell's net (its pieces and joins meet at any angle): a
        morphological closing of the net's metal by the spacing rule (grow by half the
        space, shrink back), so no gap, corner or hole narrower than the space is left;
        the added area as rectangles, each checked against the other nets."""
        half = self.space[layer] / 2
        metal = gdstk.boolean([gdstk.rectangle(r[:2], r[2:]) for r in rects], [], "or")
        closed = gdstk.offset(gdstk.offset(metal, half, join="miter"), -half, join="miter")
        out = slabs(gdstk.boolean(closed, metal, "not"))
        for f in out:
            if self._conflicts(layer, f, net):
                raise WhrError(f"{self.c.name}: net {net}: cannot close a notch at "
                               f"({f[0]/1000:.3f}, {f[1]/1000:.3f})")
        return out + [h for h in self._holes(rects + out) if not self._conflicts(layer, h, net)]

    @staticmethod
    def _holes(rects) -> list:
        """The holes a net's metal encloses (a ring of wires leaves one as narrow as the
        spacing rule, which the closing does not fill: m1.7 flags it), as rectangles: the
        pieces of the bounding box outside the metal that touch no edge of the box.  A
        hole is filled where no other net comes within the spacing rule of it."""
        if not rects:
            return []
        bb = (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))
        metal = [gdstk.rectangle(r[:2], r[2:]) for r in rects]
        holes = [poly for poly in gdstk.boolean(gdstk.rectangle(bb[:2], bb[2:]), metal, "not")
                 if poly.bounding_box()[0][0] > bb[0] and poly.bounding_box()[0][1] > bb[1]
                 and poly.bounding_box()[1][0] < bb[2] and poly.bounding_box()[1][1] < bb[3]]
        return slabs(holes)

    def _fill_notches(self, layer, net, rects):
        """Same-net shapes closer than the spacing rule but not touching make a notch
        that both DRC decks flag: bridge the gap with the box between them."""
        sp = self.space[layer]
        out = []
        for _ in range(4):          # fills may leave a notch of their own (two fills meeting at a corner)
            have = list(rects) + out
            new = []
            for i, a in enumerate(have):
                for b in have[i + 1:]:
                    d = rect_gap(a, b)
                    if 0 < d < sp:
                        gx0, gx1 = sorted((min(a[2], b[2]), max(a[0], b[0])))
                        gy0, gy1 = sorted((min(a[3], b[3]), max(a[1], b[1])))
                        fill = (gx0, gy0, gx1, gy1)
                        if out and (fill in out or fill in new or gx0 == gx1 or gy0 == gy1
                                    or self._covered(fill, have + new)):
                            continue        # a later round adds only a box that closes a real gap
                        if self.HARD in self._conflicts(layer, fill, net) or self._conflicts(layer, fill, net):
                            raise WhrError(f"{self.c.name}: net {net}: cannot close a notch at "
                                           f"({gx0/1000:.3f}, {gy0/1000:.3f})")
                        new.append(fill)
            if not new:
                break
            out += new
        return out

    @staticmethod
    def _covered(box, rects) -> bool:
        """Is box inside the union of rects (a gap already closed by other shapes)?"""
        x0, y0, x1, y1 = box
        pieces = [gdstk.rectangle((r[0], r[1]), (r[2], r[3])) for r in rects
                  if r[0] < x1 and x0 < r[2] and r[1] < y1 and y0 < r[3]]
        rest = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), pieces, "not") if pieces else [1]
        return not rest

    def _draw(self):
        c, r = self.c, self.r
        for layer, name in ((1, "met1"), (2, "met2")):
            by_real = {}
            for net, rects in self.shapes[layer].items():
                if net not in RAILS and not net.endswith(ESCAPE):
                    by_real.setdefault(_real(net), []).extend(rects)
            for net, rects in by_real.items():
                fills = self._close(layer, net, rects) if self.modules else \
                    self._fill_notches(layer, net, rects)
                if not self.modules:
                    fills = fills + [h for h in self._holes(rects + fills) if not self._conflicts(layer, h, net)]
                for rect in rects + fills:
                    c.add(name, *rect, net)
        for n, rects in self.vias.items():
            if n in RAILS:
                continue
            for v in rects:
                c.add("via", *v)
        for n, rects in self.shapes[0].items():       # li1 crossings of the shared rail
            for x0, y0, x1, y1 in rects:
                c.add("li1", x0, y0, x1, y1, _real(n))
                for y in (y0 + self.ms, y1 - self.ms):
                    c.add("mcon", x0 + self.w[0] - self.ms, y - self.ms, x0 + self.w[0] + self.ms, y + self.ms)
        h = r("li.width") // 2
        for term in self.terms:
            if term.chosen is None and term.escape:     # an escape on the stub alone (li1)
                _, x, k = term.cands[0]
                y = self.y(k)
                lo, hi = term.li
                c.add("li1", x - h, min(lo, y - self.ms), x + h, max(hi, y + self.ms), _real(term.net))
            if term.chosen is None:
                continue
            _, x, k = term.chosen
            y = self.y(k)
            c.add("mcon", *_box(x, y, self.ms, self.ms))
            lo, hi = term.li      # li1 under the mcon: extend the strip or the contact (ct.4)
            c.add("li1", x - h, min(lo, y - self.ms), x + h, max(hi, y + self.ms), _real(term.net))

    def li_of(self, net):
        """A li1 rect of the net's first terminal (for the pin)."""
        h = self.r("li.width") // 2
        for term in self.terms:
            if _real(term.net) == net:
                lo, hi = term.li
                if term.chosen:
                    y = self.y(term.chosen[2])
                    lo, hi = min(lo, y - self.ms), max(hi, y + self.ms)
                return (term.x - h, lo, term.x + h, hi)
        raise WhrError(f"{self.c.name}: no terminal on net {net}")


def autoroute(cell: Cell, nmos: list, pmos: list, rows: list | None = None,
              modules: list | None = None, rail_joins: list = (), reserve: dict | None = None,
              warm=None) -> Router:
    """Contact every gate, register every S/D strip, route all nets; returns the router
    (use .li_of(net) for pin shapes).  rows = [(row cell, nmos, pmos), ...] for a
    multi-row cell, whose row cells hold row-local geometry (row 1 is mirrored later).
    modules = [(name, {row: (x0, x1)}), ...]: route inside each module first, then join.
    rail_joins = [(net, x)]: the joins under a double-height cell's shared rail drawn by
    chains.rail_joins (the two rows' pieces of the net there count as one).
    reserve = {pin: (node, configuration, wire)}: via stacks held for pins (Router.reserve);
    warm: an earlier routing's Router.state(), repaired around them instead of routing anew."""
    rt = Router(cell)
    rt.modules = modules
    rt.rail_joins = list(rail_joins)
    if rt.rail_joins and not (modules and len(modules) > 1):
        raise WhrError(f"{cell.name}: joins under the rail join the pieces of a modular cell; "
                       f"give the islands groups")
    for row, (rc, ns, ps) in enumerate(rows or [(cell, nmos, pmos)]):
        for d in ns:
            rt.add_device(d, "nmos", row)
        for d in ps:
            rt.add_device(d, "pmos", row)
        rt.add_gates(ns, ps, row, rc)
    if rows and len(rows) == 2:
        rt.xcross = free_columns(cell, [rc for rc, _, _ in rows], rt)
    for pin, site in sorted((reserve or {}).items()):
        if site[2] is not None and warm is None:
            raise WhrError(f"{cell.name}: pin {pin}: an escape on its routing needs the routing (warm)")
        rt.reserve(pin, *site)
    rt.route(warm=warm)
    return rt


def free_columns(cell: Cell, row_cells: list, rt: "Router") -> set:
    """Site columns where an li1 crossing of the shared VPWR rail fits: from row 0's top
    track to row 1's, li.3 clear of every li1 of the rows (the VPWR li1 rail excepted: it
    is cut there) and over no licon; three columns or more from the left edge (the VGND
    strap's cut) and two from the right, so that each piece of the cut rail keeps a mcon."""
    t, H = cell.template, cell.template.height
    lw = rules()("li.width") // 2
    sp = rules()("li.space")
    shapes = []
    for k, rc in enumerate(row_cells):
        f = (lambda y: y) if k == 0 else (lambda y: 2 * H - y)
        for r in rc.rects:
            if r.layer in ("li1", "licon1"):
                y0, y1 = sorted((f(r.y0), f(r.y1)))
                shapes.append((r.layer, r.net, (r.x0, y0, r.x1, y1)))
    shapes += [(r.layer, r.net, r.box) for r in cell.rects if r.layer in ("li1", "licon1")]
    out = set()
    for x in rt.x2:
        if not 3 * t.site_width <= x <= cell.width - 2 * t.site_width:
            continue
        xr = rt._xrect(x, rt.k1, 100 + rt.k1)
        ok = True
        for layer, net, b in shapes:
            if layer == "li1" and net == "VPWR" and b[1] <= H - lw and b[3] >= H + lw and b[2] - b[0] > 2 * sp:
                continue        # the shared VPWR li1 rail
            if rect_gap(xr, b) < (sp if layer == "li1" else 1):
                ok = False
                break
        if ok:
            out.add(x)
    return out
