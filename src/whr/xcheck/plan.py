"""Which simulations a Liberty cell's entries need, written from the cell's claims alone.

Table points: every point of every table of a cell whose committed groups CI does not
regenerate (whr.library.tables_kept: the multi-bit latches and the latches of more than
CHECK_DEVICES transistors; nothing else compares their tables with a simulation).  Of
every other cell, whose tables CI regenerates and holds to the committed file point by
point, of a 6 x 6 table (index_1 input slew, index_2 load) the points (1, 4), (3, 3) and
(4, 1): small slew / large load, the middle (where the Liberty's pin capacitance is
measured), large slew / small load; a table written transposed, shifted or with rise and
fall exchanged differs there; of a 3 x 3 constraint table (index_1 related = enable slew,
index_2 constrained = data slew) the points (0, 2) and (2, 0): fast enable / slow data
and the reverse.
"""
from __future__ import annotations

from .model import Cell, Timing, evaluate, literals, statetable_next, vectors
from .sims import FAST, HOLD, Sim, ramp, tmax_of
from ..errors import WhrError

POINTS_6 = ((1, 4), (3, 3), (4, 1))
POINTS_3 = ((0, 2), (2, 0))


def points(n1: int, n2: int, every: bool = False) -> list:
    """The points of a table: every one (`every`), else those named above."""
    if every:
        return [(i, j) for i in range(n1) for j in range(n2)]
    if (n1, n2) == (6, 6):
        return list(POINTS_6)
    if (n1, n2) == (3, 3):
        return list(POINTS_3)
    mid = (n1 // 2, n2 // 2)
    return sorted({(0, n2 - 1), mid, (n1 - 1, 0)})


def window(r: float, load: float, vdd: float, stretch: float) -> float:
    """ns given to an edge to settle: a 1x latch's output stage drives the largest load in
    ~2.5 ns at tt and twice that at ss ((1.8 / VDD)^6 = 2 at 1.6 V); at the smallest loads
    a multi-bit latch's shared enable stage and a redundant latch's other copies still draw
    energy for ~1.5 ns after the output has settled (0.7 ns windows gave whr__mbl4_shared's
    enable arcs 20 % less energy than 2 ns), so 2 ns at tt at least, (1.8 / VDD)^3 times
    that at other voltages; stretched (x3, x9) for an edge that had not settled."""
    return stretch * (2.0 * (1.8 / vdd) ** 3 + 1.5 * r + 100.0 * load * (1.8 / vdd) ** 6)


def _pwl_edges(v0: float, pts: list) -> list:
    """[(t, v)] from a start level and [(t_start, ramp, v_new)]."""
    out, cur = [(0.0, v0)], v0
    for t, r, v in pts:
        out += [(t, cur), (t + r, v)]
        cur = v
    return out


def sensitizing(cell: Cell, t: Timing) -> dict:
    """Side-input values of a combinational arc: its `when`, completed by the first vector
    of the other inputs for which the output follows the pin."""
    fixed = {k: v for k, v in literals(t.when).items() if k in cell.inputs}
    others = [p for p in cell.inputs if p != t.related and p not in fixed]
    for env in vectors(others):
        e = {**fixed, **env}
        if cell.out_value(t.pin, {**e, t.related: 0}) != cell.out_value(t.pin, {**e, t.related: 1}):
            return e
    raise WhrError(f"{cell.name}: no input vector makes {t.pin} follow {t.related} (when {t.when})")


def _loads(cell: Cell, out: str, load: float, base: float) -> dict:
    return {o: (load if o == out else base) for o in cell.outputs}


def edge_sim(cell: Cell, t: Timing, slew: float, load: float, base: float, vdd: float,
             stretch: float, tag: str) -> Sim:
    """Both edges of one arc at one (slew, load)."""
    r = ramp(slew)
    W = window(r, load, vdd, stretch)
    kind = cell.kind
    pwl = {}
    if kind == "comb" or (kind == "latch" and t.ttype == "combinational"):
        if kind == "comb":
            side = sensitizing(cell, t)
        else:
            la, _ = cell.latch_of(t.pin)
            if la.data != t.related:
                raise WhrError(f"{cell.name}: combinational arc {t.related}->{t.pin} is not its latch's data")
            side = {p: 0 for p in cell.inputs if p != t.related}
            for other in cell.latches:
                side[other.enable] = other.open_level
        t0 = 0.2
        t1 = t0 + r + W
        for p, v in side.items():
            pwl[p] = [(0.0, v * vdd)]
        pwl[t.related] = _pwl_edges(0.0, [(t0, r, vdd), (t1, r, 0.0)])
        edges = [{"t": t0, "r": r, "in": "rise", "end": t1}, {"t": t1, "r": r, "in": "fall", "end": t1 + r + W}]
        tstop = t1 + r + W
    elif kind == "latch" and t.ttype in ("rising_edge", "falling_edge"):
        la, pol = cell.latch_of(t.pin)
        if la.enable != t.related:
            raise WhrError(f"{cell.name}: edge arc {t.related}->{t.pin} is not its latch's enable")
        opening = "rise" if la.open_level else "fall"
        if (t.ttype == "rising_edge") != (opening == "rise"):
            raise WhrError(f"{cell.name}: {t.ttype} arc but the latch opens on the enable's {opening}")
        vo, vc = la.open_level * vdd, (1 - la.open_level) * vdd
        a = 0 if pol else 1                       # data that gives a low output
        tc1 = 0.5
        td1 = tc1 + r + 0.3
        t0 = td1 + 0.3
        tc2 = t0 + r + W
        td2 = tc2 + r + 0.3
        t1 = td2 + 0.3
        tstop = t1 + r + W
        pwl[la.enable] = _pwl_edges(vo, [(tc1, r, vc), (t0, r, vo), (tc2, r, vc), (t1, r, vo)])
        pwl[la.data] = _pwl_edges(a * vdd, [(td1, FAST, (1 - a) * vdd), (td2, FAST, a * vdd)])
        for p in cell.inputs:
            pwl.setdefault(p, [(0.0, 0.0)])
        edges = [{"t": t0, "r": r, "in": opening, "end": tc2},
                 {"t": t1, "r": r, "in": opening, "end": tstop},
                 # the closing ramp: only its input charge is used (the pin's other edge)
                 {"t": tc2, "r": r, "in": "fall" if opening == "rise" else "rise", "end": tc2 + r,
                  "charge_only": True}]
    elif kind == "celem":
        ins, states, _ = cell.statetable
        v_all = {x: statetable_next(cell.statetable, {p: x for p in ins}, {s: 1 - x for s in states})
                 for x in (0, 1)}
        if any(None in v.values() for v in v_all.values()) or v_all[0] == v_all[1]:
            raise WhrError(f"{cell.name}: the statetable does not set the state when every input agrees")
        others = [p for p in cell.inputs if p != t.related]
        # the others' preset edges couple into the held output: it gets half a window to
        # recover before the pin under test switches
        t_pre = 0.5
        t0 = t_pre + 0.5 + W / 2
        t_o = t0 + r + W
        t1 = t_o + 0.5 + W / 2
        tstop = t1 + r + W
        for p in others:
            pwl[p] = _pwl_edges(0.0, [(t_pre, FAST, vdd), (t_o, FAST, 0.0)])
        pwl[t.related] = _pwl_edges(0.0, [(t0, r, vdd), (t1, r, 0.0)])
        edges = [{"t": t0, "r": r, "in": "rise", "end": t_o}, {"t": t1, "r": r, "in": "fall", "end": tstop}]
    else:
        raise WhrError(f"{cell.name}: a {t.ttype} arc of a {kind} cell is not understood by the cross-check")
    return Sim(tag, "edges", pwl, _loads(cell, t.pin, load, base), tstop, tmax_of(min(r, W)),
               {"pin": t.related, "out": t.pin, "edges": edges})


def nominal_sim(cell: Cell, la, out: str, pol: int, edge: str, slew: float, load: float,
                vdd: float, tag: str, stretch: float = 1.0) -> Sim:
    """The data pin of an open latch switches once (edge of the data)."""
    r = ramp(slew)
    old = 0 if edge == "rise" else 1
    pwl = {p: [(0.0, 0.0)] for p in cell.inputs}
    for other in cell.latches:
        pwl[other.enable] = [(0.0, other.open_level * vdd)]
    t0 = 0.5
    pwl[la.data] = _pwl_edges(old * vdd, [(t0, r, (1 - old) * vdd)])
    new_q = (1 - old) if pol else old
    return Sim(tag, "nominal", pwl, _loads(cell, out, load, load), t0 + r + window(r, load, vdd, 2.0 * stretch),
               tmax_of(r), {"pin": la.data, "out": out, "edge": edge, "new_q": new_q})


def constraint_sim(cell: Cell, la, out: str, pol: int, kind: str, edge: str, skew: float,
                   rel_slew: float, con_slew: float, load: float, nominal: float, vdd: float,
                   tag: str) -> Sim:
    """setup: data 50 % `skew` ns before the closing enable's 50 %; hold: data 50 % `skew`
    ns after it.  The latch is open from the start with the data at its old value."""
    rg, rd = ramp(rel_slew), ramp(con_slew)
    old = 0 if edge == "rise" else 1
    vo, vc = la.open_level * vdd, (1 - la.open_level) * vdd
    base = 0.6 + max(rg, rd) + abs(skew)
    if kind == "setup":
        t_d, t_g = base, base + skew
    else:
        t_g, t_d = base, base + skew
    pwl = {p: [(0.0, 0.0)] for p in cell.inputs}
    for other in cell.latches:
        pwl[other.enable] = [(0.0, other.open_level * vdd)]
    pwl[la.enable] = _pwl_edges(vo, [(t_g - rg / 2, rg, vc)])
    pwl[la.data] = _pwl_edges(old * vdd, [(t_d - rd / 2, rd, (1 - old) * vdd)])
    tstop = max(t_d, t_g) + max(rg, rd) + 3 * nominal + 1.0
    old_q = old if pol else 1 - old
    return Sim(tag, kind, pwl, _loads(cell, out, load, load), tstop, tmax_of(max(rg, rd)),
               {"pin": la.data, "out": out, "edge": edge, "nominal": nominal,
                "new_q": 1 - old_q, "old_q": old_q, "close_start": t_g - rg / 2})


def leak_sims(cell: Cell, when: str | None, vdd: float, tag: str, base: float) -> list:
    """The held state(s) of a leakage `when`: every way of filling what it leaves open
    (the other bits of a multi-bit latch: all 0 or all 1)."""
    lit = literals(when)
    env = {p: v for p, v in lit.items() if p in cell.inputs}
    outs = {p: v for p, v in lit.items() if p in cell.outputs}
    extra = set(lit) - set(env) - set(outs)
    if extra:
        raise WhrError(f"{cell.name}: leakage when '{when}' names {sorted(extra)}, not pins")
    kind = cell.kind
    sims = []
    fills = (0, 1) if kind == "latch" and len(cell.latches) > 1 else (0,)
    if kind in ("comb", "tie", "physical"):
        fills = (0,)
    for f in fills:
        pwl, expect = {}, {}
        e = {p: env.get(p, f) for p in cell.inputs}
        if kind in ("comb", "tie", "physical"):
            for p in cell.inputs:
                pwl[p] = [(0.0, e[p] * vdd)]
            expect = {o: cell.out_value(o, e) for o in cell.outputs}
        elif kind == "latch":
            for la in cell.latches:
                o = next((o for o in cell.outputs if cell.latch_of(o)[0] is la), None)
                pol = cell.latch_of(o)[1]
                q = outs.get(o)
                iq = (q if pol else 1 - q) if q is not None else e[la.data]
                if e[la.enable] == la.open_level and iq != e[la.data]:
                    raise WhrError(f"{cell.name}: leakage when '{when}': an open latch cannot hold {o}")
                pwl[la.data] = _pwl_edges(iq * vdd, [(2.0, FAST, e[la.data] * vdd)])
                pwl[la.enable] = _pwl_edges(la.open_level * vdd, [(1.0, FAST, e[la.enable] * vdd)])
                expect[o] = iq if pol else 1 - iq
            for p in cell.inputs:
                pwl.setdefault(p, [(0.0, e[p] * vdd)])
        elif kind == "celem":
            ins, states, _ = cell.statetable
            want = {o: outs[o] for o in outs}
            if len(want) != 1:
                raise WhrError(f"{cell.name}: leakage when '{when}' does not name the held output")
            (o, q), = want.items()
            x = next(x for x in (0, 1) if evaluate(cell.function[o], statetable_next(
                cell.statetable, {p: x for p in ins}, {s: 0 for s in states})) == q)
            for p in cell.inputs:
                pwl[p] = _pwl_edges(x * vdd, [(1.0, FAST, e[p] * vdd)])
            expect = {o: q}
        sims.append(Sim(f"{tag}:{f}", "leak", pwl, {o: base for o in cell.outputs}, HOLD, HOLD / 50,
                        {"outputs": list(cell.outputs), "expect": expect}))
    return sims
