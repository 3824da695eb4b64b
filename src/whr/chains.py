"""Cells written as diffusion chains: the placement model of the auto-routed cells.

A chain is one diffusion row, written as alternating S/D nets and gates:

    "X  MN6:out  VGND  MN1:A  .  MN2:B  out"

S/D tokens are net names ('.' = a shared node with no contact); gate tokens are
`device:net` (a device name may repeat for more fingers; only its first finger carries
the name label) or '=' (no gate: the diffusion continues to a second contact column of
the same net, which spaces the neighbouring gates apart).  An island is an nfet chain and a pfet chain that start on the same
column (gates in one column must carry the same net).  Islands go left to right,
separated by the fewest columns that keep difftap.3 between their diffusions; every
gate is contacted and every net routed by whr.autoroute.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .autoroute import autoroute, rect_gap
from .devices import Mos, row_furniture, slit_wells, tap_columns
from .errors import WhrError
from .layout import Cell
from .route import tie_rails
from .rules import rules


@dataclass
class Island:
    n: str = ""
    p: str = ""
    n_shift: int = 0      # columns the nfet chain starts after the island's first column
    p_shift: int = 0      # (a transmission gate puts its pfet one column after its nfet)
    gap_after: int = 0    # extra empty columns after the island (routing room)
    group: str = ""       # module (a latch, the voter): routed inside first, then joined


def latch_module(k: int, gap_after: int = 1) -> list:
    """The islands of one D latch of a redundant latch, as module f"L{k}": its own clock
    inverter (GN{k} = !GATE), the transmission gates D -> m{k} (GATE) and fb{k} -> m{k}
    (GN{k}), and the inverters m{k} -> mb{k} -> fb{k}; the loop island ends on mb{k}, the
    latch's output, at the module's right edge.  Device names carry k (MC{k}N, MT{k}P ...),
    as in the hand CDLs of whr__dmr_1 and whr__tmr_1."""
    g = f"L{k}"
    return [Island(n=f"GN{k} MC{k}N:GATE VGND", p=f"GN{k} MC{k}P:GATE VPWR", group=g),
            Island(n=f"D MT{k}N:GATE m{k} MF{k}N:GN{k} fb{k}", p=f"D MT{k}P:GN{k} m{k} MF{k}P:GATE fb{k}", group=g),
            Island(n=f"fb{k} MN{k}b:mb{k} VGND MN{k}a:m{k} mb{k}", p=f"fb{k} MP{k}b:mb{k} VPWR MP{k}a:m{k} mb{k}",
                   gap_after=gap_after, group=g)]


def parse(spec: str, where: str):
    """-> (sd nets, gate nets, finger names)."""
    toks = spec.split()
    if not toks:
        return [], [], []
    if len(toks) % 2 == 0:
        raise WhrError(f"{where}: chain '{spec}' must start and end on a S/D net")
    sd, gates, names = [], [], []
    for i, tok in enumerate(toks):
        if i % 2 == 0:
            if ":" in tok:
                raise WhrError(f"{where}: expected a S/D net at '{tok}' in '{spec}'")
            sd.append(None if tok == "." else tok)
        else:
            if tok == "=":
                gates.append(None)
                names.append(None)
                continue
            if ":" not in tok:
                raise WhrError(f"{where}: expected device:gate at '{tok}' in '{spec}'")
            dev, net = tok.split(":", 1)
            gates.append(net)
            names.append(dev)
    for i, g in enumerate(gates):
        if g is None and sd[i] != sd[i + 1]:
            raise WhrError(f"{where}: '=' must join two S/D columns of one net in '{spec}'")
    seen = set()
    labels = []
    for n in names:           # label each device's first finger only
        labels.append(None if n in seen else n)
        if n:
            seen.add(n)
    return sd, gates, labels


def island_gap(t) -> int:
    """Columns between the last S/D column of one island and the first of the next:
    both diffusions end licon/2 + licon.5c past their columns; difftap.3 between them."""
    r = rules()
    ext = r("licon.size") // 2 + r("licon.diff_enclose_1dir")
    return math.ceil((2 * ext + r("diff.space")) / t.site_width)


def _columns(pn, pp, isl) -> int:
    """S/D columns an island spans (its longer chain, with its shift)."""
    return max(len(pn[0]) + isl.n_shift if pn[0] else 0, len(pp[0]) + isl.p_shift if pp[0] else 0)


def slit_columns(t) -> int:
    """Columns from a module's last S/D column to the next module's tap column in a
    well-slit cell: the diffusion end (licon.5c), nwell enclosure of pdiff / ntap
    (difftap.8 / difftap.10) on both sides of the slit, the slit itself (nwell.2a) and
    half the tap."""
    from .devices import TAP_HALF_WIDTH
    r = rules()
    ext = r("licon.size") // 2 + r("licon.diff_enclose_1dir")
    enc = max(r("diff.nwell_enclose_pdiff"), r("tap.nwell_enclose_ntap"))
    need = ext + 2 * enc + r("nwell.space") + round(TAP_HALF_WIDTH * 1000)
    return math.ceil(need / t.site_width)


def _layout_row(t, islands, where, gaps=None, wells=None):
    """Parse a row's islands and give each its first column; -> (parsed, cols, last col,
    taps).  wells = {'align': True | {group: parity}, 'slit': bool, 'join': groups}:
    'align' starts every module (group) on an odd column (or on a column of the parity
    given for its group), so a module's gates get the poly-contact levels they have in a
    cell of their own (the router's two levels alternate by column);
    'slit' puts a tap column before every module and a well slit between modules, but
    for the modules in 'join', which share the well of the module before them; 'taps' puts
    a tap column (no slit) before the modules named (taps = the tap columns)."""
    wells = wells or {}
    parsed = [(parse(i.n, where), parse(i.p, where)) for i in islands]
    gap = island_gap(t)
    cols, taps, col = [], [], 1
    for k, (pn, pp) in enumerate(parsed):
        isl = islands[k]
        if k == 0 or isl.group != islands[k - 1].group:
            slit = wells.get("slit") and (k == 0 or isl.group not in wells.get("join", ()))
            tap = slit or isl.group in wells.get("taps", ())
            if tap:
                if k and slit:
                    col += slit_columns(t) - gap - (gaps[k - 1] if gaps and k - 1 < len(gaps)
                                                    else islands[k - 1].gap_after)
                col += gap
            al = wells.get("align")
            par = al.get(isl.group) if isinstance(al, dict) else (1 if al else None)
            if par is not None and col % 2 != par:
                col += 1
            if tap:
                taps.append(col - gap)
        cols.append(col)
        length = _columns(pn, pp, isl)
        extra = gaps[k] if gaps and k < len(gaps) else isl.gap_after
        col += length - 1 + gap + extra
    return parsed, cols, col - gap, taps


def _place_row(t, rc, islands, parsed, cols, widths, default_w):
    nplaced, pplaced = [], []
    for (pn, pp), col, isl in zip(parsed, cols, islands):
        for (sd, gates, labels), kind, out, shift in ((pn, "nmos", nplaced, isl.n_shift),
                                                     (pp, "pmos", pplaced, isl.p_shift)):
            if not gates:
                continue
            ws = [widths.get(lab or _owner(labels, i), default_w[kind]) for i, lab in enumerate(labels)]
            first = next(lab for lab in labels if lab)
            out.append(Mos(first, kind, ws, col=col + shift, gates=gates, sd=sd, names=labels).place(rc))
    tie_rails(rc, *nplaced, *pplaced)
    return nplaced, pplaced


def build_chains(t, name: str, islands: list, widths: dict, pins: dict, default_w: dict,
                 gaps: list | None = None, cls: str = "CORE", rows: list | None = None,
                 wells: dict | None = None, poly_crossing: tuple = (), strip_crossing: tuple = ()) -> Cell:
    """Place the islands, tie rails, route; pins = {net: 'input'|'output'}.  rows = [row 0
    islands, row 1 islands] makes a double-height cell (row 1 mirrored above row 0, the
    two sharing the VPWR rail; the two VGND rails are joined by an li1 strap in the first
    site column, and signals cross the shared rail on li1: SPEC.md 2.1 keeps met2 off it).
    wells = {'align': True} starts each module on an odd column; {'slit': True} gives
    each module its own nwell island and tap (one-row cells; see devices.slit_wells).
    poly_crossing / strip_crossing: nets of a double-height cell that cross the shared
    VPWR rail where they stand in one column in both rows, on poly from gate to gate or on
    li1 from pfet S/D strip to strip (rail_joins); the router joins nothing else for
    those two modules' pieces of the net.  The template's build mode (Template.mode, set
    by the caller on a copy of the template) places the islands re-folded for t (whr.retarget),
    places the caller's islands instead (whr.compact) or stops before routing
    (whr.library.placement); by default the islands are placed and routed as written."""
    args = (t, name, islands, widths, pins, default_w, gaps, cls, rows, wells, poly_crossing, strip_crossing)
    c, rt = _chains(*args, reserve={})
    if rt is None:
        return c
    return _with_escapes(c, rt, args, pins)


ESCAPE_BUILDS = 24      # repairs tried for the reserved escapes of a cell's pins (each a few seconds)


def _with_escapes(c: Cell, rt, args, pins: dict) -> Cell:
    """The cell, each signal pin with an escape (whr.escape, SPEC.md 1.2): a pin the
    routing left without one gets a via stack reserved at its first site (Router
    .escape_sites), and the routing is repaired around it (the nets it displaces are
    routed again over the rest, Router.route(warm=)); a site that does not route or
    still leaves the pin without an escape gives way to the pin's next, up to
    ESCAPE_BUILDS repairs in all."""
    from .escape import cell_escapes
    missing = sorted(p for p, pts in cell_escapes(c, pins).items() if not pts)
    if not missing:
        return c
    sites = {p: rt.escape_sites(p) for p in missing}
    pick = {p: 0 for p in missing}
    warm = rt.state()
    why = ""
    for _ in range(ESCAPE_BUILDS):
        if any(pick[p] >= len(sites[p]) for p in pick):
            break
        reserve = {p: sites[p][pick[p]] for p in pick}
        try:
            c2, _ = _chains(*args, reserve=reserve, warm=warm)
        except WhrError as e:
            why = str(e)
            p = max(pick, key=lambda q: (len(sites[q]) - pick[q], q))   # the pin with most sites left moves on
            pick[p] += 1
            continue
        left = sorted(p for p, pts in cell_escapes(c2, pins).items() if not pts)
        if not left:
            return c2
        why = f"no escape for {', '.join(left)} at the reserved site"
        for p in left:
            pick.setdefault(p, 0)
            if p not in sites:
                sites[p] = rt.escape_sites(p)
            else:
                pick[p] += 1
    raise WhrError(f"{c.name}: pins {', '.join(missing)} have no escape (whr.escape) after "
                   f"{ESCAPE_BUILDS} repairs with a reserved via stack ({why})")


def _chains(t, name, islands, widths, pins, default_w, gaps, cls, rows, wells, poly_crossing,
            strip_crossing, reserve, warm=None) -> tuple:
    """(cell, router) of build_chains, with the via stacks `reserve` held for pins (the
    routing repaired from `warm`, an earlier one's Router.state(), when given)."""
    rows = rows or [islands]
    rows, widths, gaps, folds = _as_built(t, name, rows, widths, default_w, gaps)
    if wells and wells.get("slit") and len(rows) != 1:
        raise WhrError(f"{name}: a well-slit cell has one row")
    laid = [_layout_row(t, isl, f"{name} row {r}", gaps if r == 0 else None, wells)
            for r, isl in enumerate(rows)]
    r = rules()
    ext = r("licon.size") // 2 + r("licon.diff_enclose_1dir")
    edge = r("diff.space") // 2 + 1                   # half difftap.3 to the cell edge, rounded up
    sites = max(math.ceil((t.x_of(last) + ext + edge) / t.site_width) for _, _, last, _ in laid)
    shift = DOUBLE_SHIFT if len(rows) == 2 else 0
    sites += shift                                    # room for the VGND strap at the left edge
    W = sites * t.site_width
    c = Cell(name, t, width=W, band=2, cls=cls, rows=len(rows))
    # the placement as built (for retarget/compact/audit): islands, widths, first columns
    c.chain = {"rows": rows, "widths": widths, "default_w": default_w, "gaps": gaps,
               "cols": [cols for _, cols, _, _ in laid], "shift": shift,
               "wells": wells, "taps": [tp for _, _, _, taps in laid for tp in taps]}
    if folds is not None:
        c.folds = folds
    row_cells, placed = [], []
    for k, ((parsed, cols, _, taps), isl) in enumerate(zip(laid, rows)):
        rc = Cell(f"{name}_row{k}", t, width=W, band=2)
        row_furniture(rc)
        if taps and wells.get("slit"):
            slit_wells(rc, [t.x_of(x + shift) for x in taps], _spans(t, isl, parsed, cols, shift, wells.get("join", ())))
        elif taps:
            tap_columns(rc, [t.x_of(x + shift) for x in taps])
        ns, ps = _place_row(t, rc, isl, parsed, [col + shift for col in cols], widths, default_w)
        row_cells.append(rc)
        placed.append((rc, ns, ps))
    if len(rows) == 2:
        _vgnd_strap(c)
    joins = rail_joins(c, placed, poly_crossing, strip_crossing) \
        if poly_crossing or strip_crossing else []
    rt = autoroute(c, None, None, rows=placed, modules=_modules(t, rows, laid, shift),
                   rail_joins=[(net, x) for _, net, x in joins], reserve=reserve, warm=warm) \
        if t.mode.route else None
    if joins and rt is not None:
        _check_joins(c, placed, joins)
    for k, rc in enumerate(row_cells):
        c.merge(rc, None if k == 0 else t.height)
    if len(rows) == 2:
        routed = [(r[0] + r[2]) // 2 for _, rs in rt.shapes[0].items() for r in rs] if rt else []
        crossings = sorted(routed + [x for layer, _, x in joins if layer == "li1"])
        _cut_rail(c, [t.site_width] + crossings)
    if rt is None:
        return c, None
    for net, direction in pins.items():
        c.pin(net, "li1", rt.li_of(net), direction=direction)
    return c, rt


def _as_built(t, name, rows, widths, default_w, gaps) -> tuple:
    """The islands a build places, by the template's build mode (Template.mode):
    the source's as written; re-folded for t (whr.refold: a retargeted cell; folds =
    the devices whose finger count changed); or the islands the caller gives (whr.compact).
    -> (rows, widths, gaps, folds or None)."""
    mode = t.mode
    if mode.islands is not None:
        rows, widths = mode.islands
        return rows, widths, None, None
    if not mode.refold:
        return rows, widths, gaps, None
    from .refold import refold
    rows, widths, folds = refold(t, name, rows, widths, default_w)
    if folds and gaps:         # an island split shifts the row-0 gap list: keep it aligned
        gaps = None
    return rows, widths, gaps, folds


def _rail_gates(rc, ns, ps) -> dict:
    """{x: (net, y_from)} of a row's gates on its rail side, in row coordinates: a pfet
    gate (y_from its top), or an nfet gate with no pfet gate in its column (y_from the
    nfet gate's top: its poly would run up through the empty pfet side)."""
    out = {}
    ptop = {g[0]: g for d in ps for g in d["gate"]}
    for x, g in ptop.items():
        out[x] = (g[3], g[2])
    for d in ns:
        for g in d["gate"]:
            if g[0] not in ptop:
                out[g[0]] = (g[3], g[2])
    return out


def _rail_strips(rc, ns, ps) -> dict:
    """{x: (net, y_from)} of a row's pfet S/D contact strips (y_from the li1 top)."""
    return {x: (net, y1) for d in ps for x, _, y1, net in d["sd"] if net is not None}


def rail_joins(c: Cell, placed: list, poly: tuple = (), li1: tuple = ()) -> list:
    """Draw the joins of a double-height cell's two rows under their shared VPWR rail,
    where a net stands in the same column on the rail side of both rows: on poly, a gate
    of the net in each row (_rail_gates): the gate poly is carried on to the row edge;
    on li1, a pfet S/D strip of the net in each row (_rail_strips): the strip is carried
    on to the row edge (the VPWR li1 rail is cut around it, _cut_rail).  Each is drawn
    in both row cells and meets itself under the rail once row 1 is mirrored.
    -> [(layer, net, x)]; a net with no such column is a WhrError."""
    if len(placed) != 2:
        raise WhrError(f"{c.name}: joins under the shared rail need a double-height cell")
    H = c.template.height
    half = {"poly": c.template_l // 2, "li1": rules()("li.width") // 2}
    out = []
    for layer, nets, find in (("poly", poly, _rail_gates), ("li1", li1, _rail_strips)):
        g0, g1 = (find(*p) for p in placed)
        for net in nets:
            xs = sorted(x for x, (n, _) in g0.items() if n == net and g1.get(x, (None,))[0] == net)
            if not xs:
                at = lambda g: ", ".join(f"{x / 1000:.3f}" for x, (n, _) in sorted(g.items()) if n == net) or "none"
                what = "gate" if layer == "poly" else "pfet S/D strip"
                raise WhrError(f"{c.name}: net {net} has no {what} in line across the shared VPWR rail "
                               f"(row 0 at x = {at(g0)} um, row 1 at x = {at(g1)} um)")
            for x in xs:
                for (rc, _, _), g in zip(placed, (g0, g1)):
                    rc.add(layer, x - half[layer], g[x][1], x + half[layer], H, net)
                out.append((layer, net, x))
    return out


def _check_joins(c: Cell, placed: list, joins: list):
    """A join under the rail keeps its layer's spacing to every other net of its row
    (poly: poly.2 and poly.4 to diffusion; li1: li.3), checked once the router has drawn
    the gate contacts."""
    r, H = rules(), c.template.height
    space = {"poly": r("poly.space"), "li1": r("li.space")}
    for layer, net, x in joins:
        for k, (rc, _, _) in enumerate(placed):
            mine = [q for q in rc.rects if q.layer == layer and q.net == net and q.x0 < x < q.x1 and q.y1 == H]
            for ext in (q.box for q in mine):
                for q in rc.rects:
                    if layer == "poly" and q.layer == "diff" and rect_gap(ext, q.box) < r("poly.space_diff"):
                        raise WhrError(f"{c.name}: the poly join of {net} at x={x / 1000:.3f} um passes "
                                       f"{rect_gap(ext, q.box) / 1000:.3f} um from a diffusion of row {k} (poly.4)")
                    if q.layer == layer and q.net not in (None, net, "VPWR") and rect_gap(ext, q.box) < space[layer]:
                        raise WhrError(f"{c.name}: the {layer} join of {net} at x={x / 1000:.3f} um passes "
                                       f"{rect_gap(ext, q.box) / 1000:.3f} um from {layer} of {q.net} in row {k}")


def _spans(t, islands, parsed, cols, shift, join=()):
    """[(x0, x1)] of each well island's S/D columns, in order (one row)."""
    out = []
    for k, ((pn, pp), col, i) in enumerate(zip(parsed, cols, islands)):
        x0, x1 = t.x_of(col + shift), t.x_of(col + shift + _columns(pn, pp, i) - 1)
        if k and (i.group == islands[k - 1].group or i.group in join):
            out[-1] = (min(out[-1][0], x0), max(out[-1][1], x1))
        else:
            out.append((x0, x1))
    return out


def _modules(t, rows, laid, shift):
    """[(group, {row: (x0, x1)})] from the islands' groups and columns; None if one group."""
    regs = {}
    for r, ((parsed, cols, _, _), isl) in enumerate(zip(laid, rows)):
        for (pn, pp), col, i in zip(parsed, cols, isl):
            x0, x1 = t.x_of(col + shift), t.x_of(col + shift + _columns(pn, pp, i) - 1)
            lo, hi = regs.setdefault(i.group, {}).get(r, (x0, x1))
            regs[i.group][r] = (min(lo, x0), max(hi, x1))
    return sorted(regs.items()) if len(regs) > 1 else None


DOUBLE_SHIFT = 2     # a double-height cell's islands start on its third column (strap, li.3)


def _vgnd_strap(c: Cell):
    """Join the two VGND rails of a double-height cell on li1 in its first site column, under
    the shared VPWR met1 rail (its li1 rail is cut there, _cut_rail): no met2 on a rail."""
    r, t = rules(), c.template
    lw = r("li.width") // 2
    c.add("li1", t.site_width - lw, 0, t.site_width + lw, 2 * t.height, "VGND")


def _cut_rail(c: Cell, xs: list):
    """Cut the shared VPWR li1 rail of a double-height cell li.3 around each li1 strip that
    crosses it at x in xs (the first, the VGND strap, from the cell's left edge), and drop
    the rail mcons in the cuts.  Every piece of the rail left must keep a rail mcon."""
    r, t = rules(), c.template
    H, lw, sp = t.height, r("li.width") // 2, r("li.space")
    cuts = [(0 if k == 0 else x - lw - sp, x + lw + sp) for k, x in enumerate(xs)]
    rail = lambda q: q.layer == "li1" and q.net == "VPWR" and q.y0 <= H - lw and q.y1 >= H + lw \
        and q.x1 - q.x0 > 2 * (lw + sp)
    in_band = lambda q: q.y0 >= H - lw and q.y1 <= H + lw
    keep = []
    for q in c.rects:
        if rail(q):
            x0 = q.x0
            for a, b in sorted(cuts):
                if a > x0:
                    keep.append(type(q)(q.layer, x0, q.y0, min(a, q.x1), q.y1, q.net))
                x0 = max(x0, b)
            if x0 < q.x1:
                keep.append(type(q)(q.layer, x0, q.y0, q.x1, q.y1, q.net))
        elif q.layer == "mcon" and in_band(q) and any(q.x0 < b and a < q.x1 for a, b in cuts):
            continue
        else:
            keep.append(q)
    c.rects = keep
    piece = lambda q: q.layer == "li1" and q.net == "VPWR" and q.y0 == H - lw and q.y1 == H + lw
    mcons = [q for q in c.rects if q.layer == "mcon" and in_band(q)]
    li = [q for q in c.rects if q.layer == "li1" and not piece(q)]
    orphans = []
    for q in [q for q in c.rects if piece(q)]:
        if any(q.x0 <= m.x0 and m.x1 <= q.x1 for m in mcons):
            continue
        if any(o.x0 <= q.x1 and q.x0 <= o.x1 and o.y0 <= q.y1 and q.y0 <= o.y1 for o in li):
            raise WhrError(f"{c.name}: a piece of the VPWR li1 rail, x {q.x0 / 1000:.3f}..{q.x1 / 1000:.3f} um, "
                           f"joins li1 to VPWR but keeps no rail mcon between li1 crossings")
        orphans.append(q)       # a piece between two crossings that joins nothing: dropped
    c.rects = [q for q in c.rects if not any(q is o for o in orphans)]


def _owner(labels, i):
    """The device name of finger i (the last label at or before it)."""
    for j in range(i, -1, -1):
        if labels[j]:
            return labels[j]
    return None
