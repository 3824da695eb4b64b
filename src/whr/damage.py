"""Damaged copies of built cells, for the must-fail tests: each returns a new model cell
(or schematic text) with one real defect, never a toy layout."""
from __future__ import annotations

import copy
import re

from .rules import rules


def met1_gap(cell, gap_nm: int | None = None):
    """Cut the VPWR met1 rail in the middle with a gap below m1.2 (default m1.2 - 40 nm).
    Every VPWR met1 shape across the cut goes (a double-height cell's shared rail is
    drawn by both rows: cutting one copy would leave the other bridging the gap)."""
    gap = gap_nm if gap_nm is not None else rules()("met1.space") - 40
    c = copy.deepcopy(cell)
    rail = next(r for r in c.rects if r.layer == "met1" and r.net == "VPWR")
    # cut between two rail mcons so both halves keep their li1 connection
    xm = (c.width // 2 // c.template.site_width) * c.template.site_width
    g0, g1 = xm - gap // 2, xm + (gap - gap // 2)
    across = [r for r in c.rects if r.layer == "met1" and r.net == "VPWR" and r.x0 < g1 and r.x1 > g0
              and r.y0 < rail.y1 and r.y1 > rail.y0]
    for r in across:
        c.rects.remove(r)
        left = copy.copy(r); left.x1 = g0
        right = copy.copy(r); right.x0 = g1
        c.rects += [x for x in (left, right) if x.x1 > x.x0]
    # the pin shape (met1.pin) is metal too: it is cut the same way
    for pin in (p for p in c.pins if p.name == "VPWR"):
        x0, y0, x1, y1 = pin.rect
        if x0 < g1 and x1 > g0 and y0 < rail.y1 and y1 > rail.y0:
            pin.rect = (x0, y0, g0, y1)
    return c


def change_w(cdl_text: str, device: str, new_w: float) -> str:
    """The hand CDL with one device's W changed."""
    return change_param(cdl_text, device, "w", new_w)


def change_param(cdl_text: str, device: str, prop: str, value: float) -> str:
    """A CDL with one device's parameter `prop` (w, l) set to `value` (um)."""
    pat = re.compile(rf"^(X?{re.escape(device)}\s.*?\b{re.escape(prop)}=)([\d.eE+-]+)", re.M | re.I)
    out, n = pat.subn(lambda m: f"{m[1]}{value:.6g}", cdl_text)
    if n != 1:
        raise ValueError(f"device {device} with {prop}= not found once in the CDL")
    return out


def device_param(cdl_text: str, device: str, prop: str) -> float:
    """A device's parameter `prop` (w, l) in a CDL, um."""
    m = re.search(rf"^X?{re.escape(device)}\s.*?\b{re.escape(prop)}=([\d.eE+-]+)", cdl_text, re.M | re.I)
    if not m:
        raise ValueError(f"device {device} has no {prop}= in the CDL")
    return float(m[1])


def scale_param(cdl_text: str, device: str, prop: str, factor: float) -> tuple:
    """A CDL with one device's `prop` multiplied by `factor`: (text, old value, new value)."""
    old = device_param(cdl_text, device, prop)
    new = float(f"{old * factor:.6g}")
    return change_param(cdl_text, device, prop, new), old, new


def first_device(cdl_text: str, name: str, model: str | None = None) -> str:
    """The name (without the X) of the first device of .SUBCKT name, or of the first whose
    model is `model`."""
    inside = False
    for line in cdl_text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            inside = len(tok) > 1 and tok[1] == name
        elif tok[0].upper() == ".ENDS":
            inside = False
        elif inside and tok[0][0] in "Xx":
            pos = [t for t in tok if "=" not in t]
            if model is None or pos[-1] == model:
                return tok[0][1:]
    raise ValueError(f"no device{' of model ' + model if model else ''} in .SUBCKT {name}")


def swap_ports(cdl_text: str, name: str, a: str, b: str) -> str:
    """A CDL with ports a and b exchanged in the .SUBCKT line of `name` (the body, which
    names nets, unchanged: only the order of the ports differs)."""
    pat = re.compile(rf"^(\.SUBCKT[ \t]+{re.escape(name)}[ \t]+)(.*)$", re.M | re.I)
    m = pat.search(cdl_text)
    ports = m[2].split() if m else []
    if a not in ports or b not in ports:
        raise ValueError(f".SUBCKT {name} does not list both {a} and {b}")
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return cdl_text[:m.start(2)] + " ".join(ports) + cdl_text[m.end(2):]


def renamed(cell, suffix: str):
    """A deep copy under a new name (so several damaged copies share one sign-off run)."""
    c = copy.deepcopy(cell)
    c.name = f"{cell.name}__{suffix}"
    return c


def drop_contacts(cell, net: str, suffix="contact"):
    """Remove every licon1 under the first li1 strip of `net` that sits on diffusion:
    that S/D terminal loses its only contact (LVS must see it)."""
    c = renamed(cell, suffix)
    diff = [r for r in c.rects if r.layer == "diff"]
    licons = [r for r in c.rects if r.layer == "licon1" and any(_inside(r, d) for d in diff)]
    cuts = []
    for strip in (r for r in c.rects if r.layer == "li1" and r.net == net):
        cuts = [r for r in licons if _inside(r, strip)]
        if cuts:
            break
    if not cuts:
        raise ValueError(f"{cell.name}: no diffusion contact of {net}")
    for r in cuts:
        c.rects.remove(r)
    return c


def cut_net(cell, net: str, layers=("met1", "met2"), suffix="cut"):
    """Remove the routed metal of one net (its met1/met2 wires): an inner node is split."""
    c = renamed(cell, suffix)
    gone = [r for r in c.rects if r.layer in layers and r.net == net]
    if not gone:
        raise ValueError(f"{cell.name}: net {net} has no {'/'.join(layers)} wires")
    for r in gone:
        c.rects.remove(r)
    return c


def swap_pins(cell, a: str, b: str, suffix="swap"):
    """Exchange two pins' names (an asymmetric cell then fails LVS)."""
    c = renamed(cell, suffix)
    for p in c.pins:
        if p.name == a:
            p.name = b
        elif p.name == b:
            p.name = a
    return c


def _overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def _inside(a, b):
    return a.x0 >= b.x0 and a.x1 <= b.x1 and a.y0 >= b.y0 and a.y1 <= b.y1


def slits(cell) -> list:
    """The well slits of a one-row cell, left to right: [(island a, island b)], the nwell
    rectangles either side of each gap."""
    wells = sorted((r for r in cell.rects if r.layer == "nwell"), key=lambda r: r.x0)
    return [(a, b) for a, b in zip(wells, wells[1:]) if b.x0 > a.x1]


def bridge_slits(cell, which: int | None = None):
    """Bridge well slits with a strip of nwell (the rows' nwell height, from one island's
    edge to the next): every slit, or only slit `which` (0 = between islands 0 and 1)."""
    c = renamed(cell, "bridge")
    gaps = slits(c)
    if not gaps:
        raise ValueError(f"{cell.name}: no well slit to bridge")
    for k, (a, b) in enumerate(gaps):
        if which is None or k == which:
            c.add("nwell", a.x1, max(a.y0, b.y0), b.x0, min(a.y1, b.y1), "VPB")
    return c


# ------------------------------------------------- rule-edge plants (DRC) --
# A plant is a few rectangles drawn into a renamed copy of a built cell: one shape one
# grid step past a rule (must fail that rule alone) or exactly at it (must pass).  The
# helpers below return the shapes, [(layer, x0, y0, x1, y1)] in nm, placed by the cell's
# own geometry and the rule table, and refuse (ValueError) a place where the plant would
# come near other shapes of its layer (it would then test something else).
def plant(cell, shapes: list, suffix: str):
    """A copy of `cell` named <cell>__<suffix> with `shapes` added (net-less).  Every
    coordinate must be on the manufacturing grid (x.1): an off-grid plant would be an
    offgrid error of its own.  No shapes: the copy is the cell as drawn (a case the cell
    already holds at the rule)."""
    grid = rules().grid
    c = renamed(cell, suffix)
    for layer, *box in shapes:
        if any(v % grid for v in box):
            raise ValueError(f"{cell.name}: plant {layer} {box} off the {grid} nm grid")
        c.add(layer, *box)
    return c


def _snap(v: float) -> int:
    grid = rules().grid
    return int(v // grid) * grid


def _clear(cell, shape, dist: int, but=()):
    """ValueError unless `shape` keeps `dist` (on x or y) from every other shape of its
    layer in `cell` but those in `but`."""
    layer, x0, y0, x1, y1 = shape
    for r in cell.rects:
        if r.layer != layer or any(r is b for b in but):
            continue
        if max(r.x0 - x1, x0 - r.x1, r.y0 - y1, y0 - r.y1) < dist:
            raise ValueError(f"{cell.name}: a {layer} plant at {shape[1:]} comes within "
                             f"{dist} nm of {r.layer} {r.box} ({r.net})")


def rail(cell, net: str):
    """The widest met1 rectangle of a supply net (its rail)."""
    rs = [r for r in cell.rects if r.layer == "met1" and r.net == net]
    if not rs:
        raise ValueError(f"{cell.name}: no met1 rail {net}")
    return max(rs, key=lambda r: (r.x1 - r.x0, -r.y0))


def beside_rail(cell, gap: int, size: int, net: str = "VPWR") -> list:
    """A size x size met1 square centred on the cell's x centre, `gap` nm from the inner
    edge of the net's met1 rail of row 0 (below VPWR, above VGND).  Nothing else of met1
    within m1.2 of it."""
    r = rail(cell, net)
    x0 = _snap((cell.width - size) / 2)
    if net == "VGND":
        y0 = r.y1 + gap
    else:
        y0 = r.y0 - gap - size
    sq = ("met1", x0, y0, x0 + size, y0 + size)
    _clear(cell, sq, rules()("met1.space"), but=[r])
    return [sq]


def strip(cell, layer: str, width: int, length: int | None = None) -> list:
    """A vertical `layer` strip `width` nm wide, centred on the cell's x centre and row 0's
    middle, `length` long (default: the least on the grid that keeps the layer's minimum
    area at this width, so a narrow strip fails its width alone).  Nothing else of the
    layer within its spacing rule."""
    r, grid = rules(), rules().grid
    if length is None:
        a = r.area(f"{layer}.min_area")
        length = -(-a // (width * grid)) * grid
    x0 = _snap((cell.width - width) / 2)
    y0 = _snap((cell.template.height - length) / 2)
    st = (layer, x0, y0, x0 + width, y0 + length)
    _clear(cell, st, r(f"{layer}.space"))
    return [st]


def enclosed_mcon(cell, enclose: int) -> list:
    """An mcon on the tallest li1 rectangle of a signal pin (at its centre), under a met1
    pad that encloses it by `enclose` nm on its left and right and, above and below, by
    m1.5 (met1.enclose_mcon_1dir) or more, as met1.min_area asks at the pad's width: so
    only the all-round enclosure (m1.4) is in question.  The mcon keeps ct.2 from other
    mcons, the pad m1.2 from other met1."""
    r, grid = rules(), rules().grid
    pins = {p.name for p in cell.pins if p.use == "signal"}
    lis = [x for x in cell.rects if x.layer == "li1" and x.net in pins]
    if not lis:
        raise ValueError(f"{cell.name}: no li1 of a signal pin")
    li = max(lis, key=lambda x: (x.y1 - x.y0, -x.x0))
    m = r("mcon.size")
    if li.x1 - li.x0 < m:
        raise ValueError(f"{cell.name}: li1 {li.box} narrower than an mcon")
    cx0 = _snap((li.x0 + li.x1 - m) / 2)
    cy0 = _snap((li.y0 + li.y1 - m) / 2)
    w = m + 2 * enclose
    length = -(-r.area("met1.min_area") // w)                 # the pad's least height, nm
    ey = max(r("met1.enclose_mcon_1dir"), -(-(length - m) // (2 * grid)) * grid)
    if cy0 < li.y0 or cy0 + m > li.y1:
        raise ValueError(f"{cell.name}: li1 {li.box} too short for an mcon")
    cut = ("mcon", cx0, cy0, cx0 + m, cy0 + m)
    pad = ("met1", cx0 - enclose, cy0 - ey, cx0 + m + enclose, cy0 + m + ey)
    _clear(cell, cut, r("mcon.space"))
    _clear(cell, pad, r("met1.space"))
    return [cut, pad]


def well_finger(cell, width: int, length: int | None = None) -> list:
    """A finger of nwell `width` nm wide, centred on the cell's x centre, standing out of
    the top edge of row 0's nwell by `length` (default nwell.1, so only its width is in
    question).  It is part of the cell's own (tapped) well; other nwell keeps nwell.2a."""
    r = rules()
    length = length if length is not None else r("nwell.width")
    wells = [x for x in cell.rects if x.layer == "nwell" and x.y0 < cell.template.height]
    if not wells:
        raise ValueError(f"{cell.name}: no nwell in row 0")
    x0 = _snap((cell.width - width) / 2)
    base = next((w for w in wells if w.x0 <= x0 and w.x1 >= x0 + width), None)
    if base is None:
        raise ValueError(f"{cell.name}: no nwell spans the cell's x centre")
    f = ("nwell", x0, base.y1, x0 + width, base.y1 + length)
    _clear(cell, f, r("nwell.space"), but=[w for w in cell.rects if w.layer == "nwell" and w.y1 == base.y1
                                           and w.x0 <= f[3] and w.x1 >= f[1]])
    return [f]


def slit_gap(cell, gap: int, which: int = 0) -> list:
    """Well slit `which` (0 = between islands 0 and 1) narrowed to `gap` nm: island
    `which` extended toward the next at its own height.  Nothing to plant when the slit is
    already `gap`; ValueError when it is narrower, or the cell has no such slit."""
    gaps = slits(cell)
    if which >= len(gaps):
        raise ValueError(f"{cell.name}: no well slit {which}")
    a, b = gaps[which]
    if b.x0 - a.x1 < gap:
        raise ValueError(f"{cell.name}: slit {which} is {b.x0 - a.x1} nm, narrower than {gap}")
    if b.x0 - a.x1 == gap:
        return []
    return [("nwell", a.x1, a.y0, b.x0 - gap, a.y1)]


# --------------------------------------------------- choosing the cells to damage --
# The must-fail tests pick their victims from the built library by these rules, never by
# name, so a new cell of a kind is damaged too when it is the cheapest of its kind.
RAILS = ("VPWR", "VGND", "VPB", "VNB")


def style(cell) -> str:
    """How a cell is drawn: 'hand' (one poly-contact level, li1 routing), 'chain' (auto-
    routed, one row) or 'double' (auto-routed, two rows)."""
    return "hand" if cell.band == 1 else ("double" if cell.rows == 2 else "chain")


def by_size(cells) -> list:
    """Cells from the fewest devices up (then by name): the cheapest victims first."""
    return sorted(cells, key=lambda c: (len(c.devices), c.name))


def cheapest_per_style(cells, target) -> list:
    """For each drawing style, the cell with the fewest devices (then by name) for which
    target(cell) is not None: [(cell, target(cell))], ordered hand, chain, double."""
    best = {}
    for c in by_size(cells):
        s = style(c)
        if s not in best and c.devices:
            t = target(c)
            if t is not None:
                best[s] = (c, t)
    return [best[s] for s in ("hand", "chain", "double") if s in best]


def output_net(cell):
    """The first output pin (drop_contacts cuts the contacts of its first drain strip)."""
    return next((p.name for p in cell.pins if p.direction == "output"), None)


def inner_net(cell):
    """The first internal net (a device terminal that is neither a pin nor a rail) with
    routed wires, and the layers its wires are on: met1/met2 where it has any, else li1."""
    pins = {p.name for p in cell.pins}
    nets = sorted({n for d in cell.devices for n in (d.nets["g"], *d.nets["sd"])}
                  - pins - set(RAILS) - {None})
    for net in nets:
        layers = wire_layers(cell, net)
        if layers:
            return net, layers
    return None


def wire_layers(cell, net) -> tuple:
    on = {r.layer for r in cell.rects if r.net == net}
    return tuple(sorted(on & {"met1", "met2"})) or (("li1",) if "li1" in on else ())


def asymmetric_inputs(name: str):
    """Two input pins whose exchange changes the cell's function, from the source's KIND
    and FUNCTION: a latch's data and enable; for logic, the first pair for which some input
    vector gives another output when the two are swapped.  None when every pair commutes
    (an inverter, xor2, maj3, the C-element)."""
    from . import library
    from .char.expr import Expr, vectors
    mod = library.load_source(name)
    kind = getattr(mod, "KIND", None)
    if kind in ("latch", "mlatch"):
        d = mod.LATCH["data_in"]
        return (d[0] if isinstance(d, list) else d), mod.LATCH["enable"]
    if kind != "comb":
        return None
    exprs = [Expr(f) for f in mod.FUNCTION.values()]
    names = sorted({n for e in exprs for n in e.names})
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            for env in vectors(names):
                sw = {**env, a: env[b], b: env[a]}
                if any(e.eval(env) != e.eval(sw) for e in exprs):
                    return a, b
    return None


def refolded(cells) -> list:
    """[(cell, folds)] of the built cells the re-folder changed on their template (whr.refold
    through whr.retarget: folds = {device: {'nf_from', 'nf_to', 'w_total', 'w'}}), in the
    order given: the cells a fault of the re-folder reaches."""
    return [(c, c.folds) for c in cells if getattr(c, "folds", None)]


def dice_nodes(cell) -> list:
    """The storage nodes of a DICE in the cell's devices: nets that gate a pfet pulling
    another such node up and an nfet pulling a third one down (Calin's cross-coupling: ni
    gates P(i+1) and N(i-1)), found as a fixpoint so inverters and stacks drop out."""
    up, down = {}, {}
    for d in cell.devices:
        sd = set(d.nets["sd"]) - {None}
        rail = "VPWR" if d.kind == "pmos" else "VGND"
        if rail in sd and len(sd) == 2:
            (up if d.kind == "pmos" else down).setdefault(d.nets["g"], set()).update(sd - {rail})
    nodes = set(up) & set(down)
    while True:
        keep = {n for n in nodes
                if any(x != y for x in up[n] & nodes for y in down[n] & nodes)}
        if keep == nodes:
            return sorted(nodes)
        nodes = keep


def move_islands(cell, devices, columns: int, suffix: str = "moved"):
    """A copy with the diffusion chains that hold `devices` (their diff, the gates and S/D
    li1 strips over them, their labels) moved right by `columns` gate pitches (left if
    negative): sensitive devices placed closer to (or farther from) their partners.  A
    placement copy for whr.audit's distances, never signed off; a move that lands a chain
    on another device's diffusion is refused (ValueError)."""
    from .audit import _components
    c = renamed(cell, suffix)
    dx = columns * c.template.site_width
    chains = _components([r for r in c.rects if r.layer == "diff"])
    box = lambda g: (min(d.x0 for d in g), min(d.y0 for d in g), max(d.x1 for d in g), max(d.y1 for d in g))
    picked = []
    for dev in devices:
        lab = next((lb for lb in c.labels if lb.layer == "poly" and lb.text == f"{dev}^"), None)
        if lab is None:
            raise ValueError(f"{cell.name}: no device {dev}")
        g = next(g for g in chains if any(d.x0 <= lab.x <= d.x1 and d.y0 <= lab.y <= d.y1 for d in g))
        if all(g is not p for p in picked):
            picked.append(g)
    boxes = [box(g) for g in picked]
    for g in chains:
        if any(g is p for p in picked):
            continue
        gx0, gy0, gx1, gy1 = box(g)
        if any(gx0 < x1 + dx and gx1 > x0 + dx and gy0 < y1 and gy1 > y0 for x0, y0, x1, y1 in boxes):
            raise ValueError(f"{cell.name}: moving {', '.join(devices)} by {columns} column(s) lands on another device")
    over = lambda r, b: r.x0 >= b[0] and r.x1 <= b[2] and r.y0 < b[3] and r.y1 > b[1]
    moved = {id(d) for g in picked for d in g}
    moved |= {id(r) for r in c.rects if r.layer in ("poly", "li1", "licon1") and any(over(r, b) for b in boxes)}
    for r in c.rects:
        if id(r) in moved:
            r.x0 += dx
            r.x1 += dx
    for lb in c.labels:
        if lb.layer == "poly" and any(b[0] <= lb.x <= b[2] and b[1] <= lb.y <= b[3] for b in boxes):
            lb.x += dx
    return c
