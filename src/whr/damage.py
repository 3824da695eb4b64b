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


def bridge_slits(cell, which: int | None = None):
    """Bridge well slits with a strip of nwell (the rows' nwell height, from one island's
    edge to the next): every slit, or only slit `which` (0 = between islands 0 and 1)."""
    c = renamed(cell, "bridge")
    wells = sorted((r for r in c.rects if r.layer == "nwell"), key=lambda r: r.x0)
    if len(wells) < 2:
        raise ValueError(f"{cell.name}: no well slit to bridge")
    gaps = [(a, b) for a, b in zip(wells, wells[1:]) if b.x0 > a.x1]
    for k, (a, b) in enumerate(gaps):
        if which is None or k == which:
            c.add("nwell", a.x1, max(a.y0, b.y0), b.x0, min(a.y1, b.y1), "VPB")
    return c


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
