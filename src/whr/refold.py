"""Re-folding the fingers of chain cells for another row template.

A device of a chain cell is drawn as one or more consecutive fingers on one diffusion
("a MP1:g b MP1:g a": parallel fingers alternate their S/D nets).  On a target template
the finest finger W is bounded by the diffusion band (template band2: nfet from n_bottom
to n_top_max, pfet from p_bottom_min to p_top), so each group of consecutive fingers of
one device is re-folded to

    m = the smallest m >= ceil(W_total / W_max) with W_total / m on the 5 nm grid

fingers of W_total / m each: the total W of every device stays exactly the same (fewer,
wider fingers on a taller row; more, narrower ones on a lower row).

Keeping the island legal:
  * the nfet and pfet chains of an island share gate columns, so a group is re-folded
    together with the group of the other chain on the same gate columns (both get the
    larger m); a changed group with a different neighbour in the other chain is an error;
  * a group with an odd change in finger count ends on the other S/D net: at the start of
    a chain it is started from the other net instead; inside a chain the island is split
    after it (both chains at the same column, the cut S/D node becomes a routed net);
  * a re-folded group whose finger W now differs from its neighbour's on the same
    diffusion is cut off from it (a diffusion step at a shared S/D column would leave the
    wider finger less than poly.7 0.25 of diffusion past its gate);
  * an uncontacted node ('.') that has to be contacted by the new folding gets a net name.
"""
from __future__ import annotations

import math
from dataclasses import replace

from .chains import Island
from .errors import WhrError
from .rules import rules
from .units import nm

RAILS = ("VGND", "VPWR")


def finger_limits(t) -> dict:
    """(W_min, W_max) in nm of one finger in the target's two-level band, per kind."""
    d, b2 = t["diffusion"], t["band2"]
    r = rules()
    return {"nmos": (nm(d["nmos_w_min"]), nm(b2["n_top_max"]) - nm(d["n_bottom"])),
            "pmos": (r("diff.width"), nm(d["p_top"]) - nm(b2["p_bottom_min"]))}


def fold_count(w_total: int, wmin: int, wmax: int, what: str) -> int:
    """Fewest fingers (of equal W on the 5 nm grid) that fit wmax; see module doc."""
    m0 = max(1, math.ceil(w_total / wmax))
    for m in range(m0, 2 * m0 + 3):
        if w_total % (5 * m) == 0 and wmin <= w_total // m <= wmax:
            return m
    raise WhrError(f"{what}: total W {w_total/1000:.3f} um cannot be split into equal "
                   f"fingers of {wmin/1000:.3f}..{wmax/1000:.3f} um on the 5 nm grid")


class _Chain:
    """A chain as token lists: sd[j] (net or '.'), gate[i] = (device, net) or None ('=')."""

    def __init__(self, spec: str, shift: int):
        toks = spec.split()
        self.sd = toks[0::2]
        self.gate = [None if g == "=" else tuple(g.split(":", 1)) for g in toks[1::2]]
        self.shift = shift

    def spec(self) -> str:
        out = [self.sd[0]] if self.sd else []
        for g, s in zip(self.gate, self.sd[1:]):
            out += ["=" if g is None else f"{g[0]}:{g[1]}", s]
        return " ".join(out)

    def groups(self):
        """Maximal runs [i0, i1) of fingers of one device with alternating S/D nets."""
        i, out = 0, []
        while i < len(self.gate):
            g = self.gate[i]
            if g is None:
                i += 1
                continue
            j = i + 1
            while j < len(self.gate) and self.gate[j] == g and self.sd[j + 1] == self.sd[j - 1] \
                    and self.sd[j] != self.sd[j + 1]:
                j += 1
            out.append((i, j))
            i = j
        return out


def refold(t, name: str, rows: list, widths: dict, default_w: dict):
    """Re-fold every island of every row for template t.  Returns (rows, widths, folds):
    folds = {device: {'kind', 'w_total' (um), 'nf_from', 'nf_to', 'w' (um per finger)}}
    for every device whose finger count changed."""
    lim = finger_limits(t)
    widths = dict(widths)
    folds = {}
    fresh = iter(f"rf{k}" for k in range(1, 1000))
    before = total_w(rows, widths, default_w)
    new_rows = []
    for r, islands in enumerate(rows):
        out = []
        for k, isl in enumerate(islands):
            out += _refold_island(isl, f"{name} row {r} island {k}", lim, dict(widths), default_w,
                                  folds, fresh)
        new_rows.append(out)
    for dev, f in folds.items():
        widths[dev] = f["w"]
    after = total_w(new_rows, widths, default_w)
    if after != before:      # a device folded in two places differently: refuse
        bad = sorted(d for d in before if before[d] != after.get(d))
        raise WhrError(f"{name}: re-folding would change the total W of {', '.join(bad)}")
    return new_rows, widths, folds


def total_w(rows, widths, default_w) -> dict:
    """Total W (nm) of every device of chain rows: per-finger W x fingers."""
    out = {}
    for islands in rows:
        for isl in islands:
            for kind, spec in (("nmos", isl.n), ("pmos", isl.p)):
                for g in _Chain(spec, 0).gate:
                    if g is not None:
                        out[g[0]] = out.get(g[0], 0) + nm(widths.get(g[0], default_w[kind]))
    return out


def _refold_island(isl, where, lim, widths, default_w, folds, fresh):
    chains = {"nmos": _Chain(isl.n, isl.n_shift), "pmos": _Chain(isl.p, isl.p_shift)}
    # desired finger count of every group, by gate columns [c0, c1)
    want = {}
    for kind, ch in chains.items():
        for i0, i1 in ch.groups():
            dev = ch.gate[i0][0]
            w = nm(widths.get(dev, default_w[kind]))
            m = fold_count(w * (i1 - i0), *lim[kind], f"{where}: {dev}")
            want[(kind, i0 + ch.shift, i1 + ch.shift)] = (dev, w * (i1 - i0), m)
    # pair the changed groups with the other chain's groups on the same columns
    plan = {}
    for (kind, c0, c1), (dev, wt, m) in want.items():
        if m == c1 - c0:
            continue
        other = "pmos" if kind == "nmos" else "nmos"
        och = chains[other]
        ocols = [i + och.shift for i, g in enumerate(och.gate) if g is not None]
        if not ocols or max(ocols) < c0:
            plan[(kind, c0, c1)] = m
            continue
        mate = want.get((other, c0, c1))
        if mate is None:
            raise WhrError(f"{where}: cannot re-fold {dev} ({c1 - c0} -> {m} fingers): the "
                           f"{other} chain has no finger group on the same gate columns")
        mm = max(m, mate[2])
        wmin, wmax = lim[kind]
        omin, omax = lim[other]
        if wt % (5 * mm) or mate[1] % (5 * mm) or not (wmin <= wt // mm <= wmax) \
                or not (omin <= mate[1] // mm <= omax):
            raise WhrError(f"{where}: {dev} and {mate[0]} share gate columns but cannot both "
                           f"be folded to {mm} equal fingers")
        plan[(kind, c0, c1)] = plan[(other, c0, c1)] = mm
    if not plan:
        return [isl]
    for (c0, c1), m in sorted({(c0, c1): m for (_, c0, c1), m in plan.items()}.items(),
                              key=lambda e: -e[0][0]):
        k = c1 - c0
        mine = {kind: ch for kind, ch in chains.items() if (kind, c0, c1) in plan}
        cut = False
        if (m - k) % 2:
            for ch in mine.values():
                i0, i1 = c0 - ch.shift, c1 - ch.shift
                if i0 > 0 and i1 < len(ch.gate):
                    cut = True
        for kind, ch in chains.items():
            i0, i1 = c0 - ch.shift, c1 - ch.shift
            if kind in mine:
                dev, net = ch.gate[i0]
                a0, b0 = ch.sd[i0], ch.sd[i0 + 1]
                a = a0 if a0 != "." else next(fresh)     # a node the new folding contacts
                b = b0 if b0 != "." else next(fresh)
                end = {a0: a, b0: b}[ch.sd[i1]]
                if (m - k) % 2 and i0 == 0 and not cut and i1 < len(ch.gate):
                    a, b = b, a                  # start from the other net: end stays on `end`
                seq = [a if j % 2 == 0 else b for j in range(m + 1)]
                rest_sd = ch.sd[i1 + 1:]
                rest_gate = ch.gate[i1:]
                if cut and i1 < len(ch.gate):
                    ch.sd = ch.sd[:i0] + seq + [end] + rest_sd
                    ch.gate = ch.gate[:i0] + [(dev, net)] * m + ["CUT"] + rest_gate
                else:
                    ch.sd = ch.sd[:i0] + seq + rest_sd
                    ch.gate = ch.gate[:i0] + [(dev, net)] * m + rest_gate
                w_total = nm(widths.get(dev, default_w[kind])) * k
                if dev in folds and folds[dev]["w"] != w_total // m / 1000:
                    raise WhrError(f"{where}: {dev} is folded in two places to different W")
                folds[dev] = {"kind": kind, "w_total": w_total / 1000, "nf_from": k,
                              "nf_to": m, "w": w_total // m / 1000}
    # a diffusion step between fingers of different W at a shared S/D column breaks
    # poly.7 (the wider finger's diffusion must extend 0.25 past its gate): cut there too
    neww = {d: nm(f["w"]) for d, f in folds.items()}
    steps = set()
    for kind, ch in chains.items():
        col, prev, owner = ch.shift, None, None
        for g in ch.gate:
            if g == "CUT":
                prev = None
                continue
            owner = g[0] if g is not None else owner
            w = neww.get(owner, nm(widths.get(owner, default_w[kind]))) if owner else None
            if prev is not None and w != prev:
                steps.add(col)
            prev = w
            col += 1
    for ch in chains.values():
        _cut_at(ch, steps, fresh)
    return _split(isl, chains)


def _cut_at(ch, cols, fresh):
    """Insert CUT markers at the S/D columns `cols` where the chain has fingers on both
    sides (an uncontacted node there gets a net name)."""
    if not ch.gate:
        return
    sd, gate = [ch.sd[0]], []
    col = ch.shift
    for i, g in enumerate(ch.gate):
        if i > 0 and col in cols and g != "CUT" and gate and gate[-1] != "CUT":
            node = sd[-1]
            if node == ".":
                node = next(fresh)
                sd[-1] = node
            gate.append("CUT")
            sd.append(node)
        gate.append(g)
        sd.append(ch.sd[i + 1])
        if g != "CUT":
            col += 1
    ch.sd, ch.gate = sd, gate


def _split(isl, chains):
    """Cut the rewritten chains at their 'CUT' markers into separate islands (a cut
    marker sits at the same column in both chains)."""
    segs = {}
    for kind, ch in chains.items():
        out, sd, gate, start, col = [], ch.sd[:1], [], ch.shift, ch.shift
        for g, s in zip(ch.gate, ch.sd[1:]):
            if g == "CUT":
                out.append((start, sd, gate))
                sd, gate, start = [s], [], col
                continue
            gate.append(g)
            sd.append(s)
            col += 1
        out.append((start, sd, gate))
        segs[kind] = out
    cols = sorted({start for v in segs.values() for start, _, g in v[1:]})
    groups = {}
    for kind, v in segs.items():
        for start, sd, gate in v:
            if not gate:
                continue
            k = sum(1 for c in cols if c <= start)
            ch = _Chain("", 0)
            ch.sd, ch.gate = sd, gate
            groups.setdefault(k, {})[kind] = (start, ch.spec())
    out = []
    last = max(groups)
    for k in sorted(groups):
        g = groups[k]
        base = min(st for st, _ in g.values())
        n, p = g.get("nmos", (base, "")), g.get("pmos", (base, ""))
        out.append(Island(n=n[1], p=p[1], n_shift=n[0] - base, p_shift=p[0] - base,
                          gap_after=isl.gap_after if k == last else 0, group=isl.group))
    return out
