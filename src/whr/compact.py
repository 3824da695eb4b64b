"""whr compact <template>/<cell> [--keep pairs.yaml]: x-compaction of a chain cell with a
constraint graph.

Variables: the first column P[r, i] of island i of row r (the islands' own columns are
fixed: re-folding and routing stay as the retargeter made them).  Edges (longest path,
all lengths in placement columns = sites):

  cell edge -> first island   P >= the column build_chains starts at (licon.5c/difftap.3:
                              the diffusion ends licon/2 + 0.06 left of its first S/D
                              column and keeps half of difftap.3 to the cell edge)
  island i -> island i+1      P[i+1] - P[i] >= span(i) + G, G = ceil((2 x (licon/2 +
                              licon.5c) + difftap.3) / site): difftap.3 between the two
                              diffusions; poly.2 between their outer gates
                              (ceil((poly.2 + L) / site)) is checked as well and never binds
  pair (a, b)                 the drain-diffusion distance of a and b (whr.audit's measure)
                              stays >= its value in the source (hd272) model: for the
                              islands A, B holding them, P[B] - P[A] >= c (or <= for a
                              pair in the other order), c the smallest column offset at
                              which the target geometry keeps the distance; pairs in
                              one island cannot move and are only reported
  last island -> cell edge    width = P[last] + span + the right-edge margin, rounded to
                              whole sites (always: every column is a site)

Gaps left for routing are then removed; if the router cannot route the compacted cell,
every island gap gets one more column (k = 1, 2, ...) until it can, or the source
placement is kept.  The result (model, report) goes to build/<t>/compact/<cell>.{pkl,json}.
"""
from __future__ import annotations

import json
import math
import pickle
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import library
from .audit import drains, load_pairs, pair_distance
from .errors import WhrError
from .rules import rules
from .template import Template
from .units import nm

ROOT = Path(__file__).resolve().parents[2]


@dataclass
class Compacted:
    name: str
    template: Template
    cell: object
    base_sites: int
    sites: int
    critical: list = field(default_factory=list)
    slack: int = 0                      # extra columns per island gap needed by the router
    pairs: list = field(default_factory=list)
    note: str = ""

    @property
    def saved_sites(self) -> int:
        return self.base_sites - self.sites

    def report(self) -> dict:
        sw = self.template.site_width / 1000
        return {"cell": self.name, "template": self.template.name,
                "width_before_um": round(self.base_sites * sw, 3), "sites_before": self.base_sites,
                "width_after_um": round(self.sites * sw, 3), "sites_after": self.sites,
                "saved_um": round(self.saved_sites * sw, 3), "saved_sites": self.saved_sites,
                "router_slack_columns": self.slack, "pairs_kept": len(self.pairs),
                "critical_path": self.critical, "note": self.note}


def _spans(t, islands) -> list:
    """Columns from an island's first column to its last S/D column (as _layout_row)."""
    out = []
    for isl in islands:
        nn = len(isl.n.split()[0::2]) + isl.n_shift if isl.n.split() else 0
        pp = len(isl.p.split()[0::2]) + isl.p_shift if isl.p.split() else 0
        out.append(max(nn, pp) - 1)
    return out


def _island_of(rows) -> dict:
    """device -> (row, island index)."""
    out = {}
    for r, islands in enumerate(rows):
        for i, isl in enumerate(islands):
            for spec in (isl.n, isl.p):
                for tok in spec.split()[1::2]:
                    if ":" in tok:
                        out[tok.split(":", 1)[0]] = (r, i)
    return out


def _pair_edge(dr, a, b, d_src, site, limit=80):
    """Smallest relative column offset delta (B moved by delta columns relative to A,
    from the built placement) keeping distance >= d_src on the side of the current order.
    Returns (sign, delta): sign +1 means P[B] - P[A] >= base + delta; -1 means
    P[A] - P[B] >= base_rev + delta (B stays left of A)."""
    ok = lambda d: pair_distance(dr, a, b, 0, d * site) >= d_src
    cxa = sum((r[0] + r[2]) / 2 for r in dr[a]) / len(dr[a])
    cxb = sum((r[0] + r[2]) / 2 for r in dr[b]) / len(dr[b])
    if cxb >= cxa:                      # B right of A: moving B left (delta < 0) brings it closer
        d = 0
        if ok(0):
            while d - 1 > -limit and ok(d - 1):
                d -= 1
        else:
            while d < limit and not ok(d):
                d += 1
        return +1, d
    d = 0
    if ok(0):
        while d + 1 < limit and ok(d + 1):
            d += 1
    else:
        while d > -limit and not ok(d):
            d -= 1
    return -1, -d


def solve(t, rows, base_cols, dr, pairs, d_src, slack=0, keep=None):
    """Longest path over the constraint graph.  Returns (cols per row, critical path)."""
    r = rules()
    site = t.site_width
    ext = r("licon.size") // 2 + r("licon.diff_enclose_1dir")
    G = math.ceil((2 * ext + r("diff.space")) / site)
    Gp = math.ceil((r("poly.space") + nm(t["devices"]["l"])) / site)
    edges = []          # (u, v, w, why)
    nodes = [(k, i) for k, islands in enumerate(rows) for i in range(len(islands))]
    for k, islands in enumerate(rows):
        spans = _spans(t, islands)
        edges.append(("edge", (k, 0), base_cols[k][0], "cell edge (licon.5c + difftap.3/2)"))
        for i in range(len(islands) - 1):
            w = spans[i] + max(G, Gp) + slack
            edges.append(((k, i), (k, i + 1), w,
                          f"difftap.3 island {i}->{i + 1}" + (f" +{slack} routing" if slack else "")))
    island = _island_of(rows)
    binding = []
    for a, b, _ in pairs:
        if a not in island or b not in island:
            raise WhrError(f"{keep or 'pairs'}: pair ({a}, {b}): device "
                           f"{a if a not in island else b} is not in the cell's chains")
        A, B = island[a], island[b]
        if A == B:
            continue
        sign, delta = _pair_edge(dr, a, b, d_src[(a, b)], site)
        pa, pb = base_cols[A[0]][A[1]], base_cols[B[0]][B[1]]
        if sign > 0:
            edges.append((A, B, pb - pa + delta, f"pair ({a}, {b}) >= {d_src[(a, b)] / 1000:.3f} um"))
        else:
            edges.append((B, A, pa - pb + delta, f"pair ({a}, {b}) >= {d_src[(a, b)] / 1000:.3f} um"))
        binding.append((a, b))
    P = {n: -10 ** 9 for n in nodes}
    pred = {}
    for _ in range(len(nodes) + 1):
        changed = False
        for u, v, w, why in edges:
            pu = 0 if u == "edge" else P[u]
            if pu + w > P[v]:
                P[v] = pu + w
                pred[v] = (u, w, why)
                changed = True
        if not changed:
            break
    else:
        raise WhrError("the pair constraints contradict each other (a positive cycle)")
    cols = [[P[(k, i)] for i in range(len(islands))] for k, islands in enumerate(rows)]
    # critical path: from the cell edge to the island that sets the width
    right = max(nodes, key=lambda n: P[n] + _spans(t, rows[n[0]])[n[1]])
    path, n = [], right
    while n != "edge":
        u, w, why = pred[n]
        path.append({"from": "cell edge" if u == "edge" else f"row {u[0]} island {u[1]}",
                     "to": f"row {n[0]} island {n[1]}", "columns": w, "why": why})
        n = u
    path.reverse()
    path.append({"from": f"row {right[0]} island {right[1]}", "to": "cell edge",
                 "columns": _spans(t, rows[right[0]])[right[1]],
                 "why": "island span (then the right-edge margin, difftap.3/2)"})
    return cols, path


def _realise(rows, cols, base_cols, t):
    """Islands with gap_after / leading shift so that build_chains puts island i of row k
    at column cols[k][i]."""
    r = rules()
    site = t.site_width
    ext = r("licon.size") // 2 + r("licon.diff_enclose_1dir")
    G = math.ceil((2 * ext + r("diff.space")) / site)
    out = []
    for k, islands in enumerate(rows):
        spans = _spans(t, islands)
        new = []
        lead = cols[k][0] - base_cols[k][0]
        for i, isl in enumerate(islands):
            if i == 0 and lead:
                isl = replace(isl, n_shift=isl.n_shift + lead if isl.n else 0,
                              p_shift=isl.p_shift + lead if isl.p else 0)
            gap = 0
            if i + 1 < len(islands):
                gap = cols[k][i + 1] - cols[k][i] - spans[i] - G
                if gap < 0:
                    raise WhrError("internal: compacted gap below difftap.3")
            new.append(replace(isl, gap_after=gap))
        out.append(new)
    return out


def compact(name: str, t: Template, keep=None, max_slack: int = 3) -> Compacted:
    """Compact cell `name` on template t; keep = a pairs YAML path (None: no pair edges),
    read and checked (whr.audit.load_pairs) before anything is built."""
    name = Path(name).stem
    pairs = load_pairs(keep, cell=name) if keep else []
    base = library.build(name, t)
    ch = getattr(base, "chain", None)
    if ch is None:
        return Compacted(name, t, base, base.sites, base.sites,
                         note="hand-routed cell: its columns are fixed in code, nothing to compact")
    src_t = Template.load(library.drawn_on(name))
    d_src = {}
    if pairs:
        ds = drains(library.build(name, src_t))
        d_src = {(a, b): pair_distance(ds, a, b) for a, b, _ in pairs}
    dr = drains(base)
    rows = ch["rows"]
    base_cols = ch["cols"]
    last_err = None
    for slack in range(0, max_slack + 1):
        cols, path = solve(t, rows, base_cols, dr, pairs, d_src, slack, keep=keep)
        new_rows = _realise(rows, cols, base_cols, t)
        try:     # the source evaluated with the moved islands (already re-folded) in place of its own
            cell = library.build_native(name, t.with_mode(islands=(new_rows, ch["widths"])))
        except WhrError as e:
            last_err = e
            continue
        cell.template = t
        cell.folds = getattr(base, "folds", {})
        if cell.sites >= base.sites:
            break
        return Compacted(name, t, cell, base.sites, cell.sites, path, slack, pairs)
    note = "compaction saves nothing" if last_err is None else f"router: {last_err}"
    return Compacted(name, t, base, base.sites, base.sites, [], 0, pairs, note=note)


def save(res: Compacted) -> Path:
    """build/<t>/compact/<cell>.pkl (model, keyed like the library cache) and .json."""
    out = ROOT / "build" / res.template.name / "compact"
    out.mkdir(parents=True, exist_ok=True)
    cell = res.cell
    tt, cell.template = cell.template, None
    (out / f"{res.name}.pkl").write_bytes(pickle.dumps((library._fingerprint(res.name, res.template), cell)))
    cell.template = tt
    (out / f"{res.name}.json").write_text(json.dumps(res.report(), indent=1))
    return out


def compact_cli(cell: str, keep=None):
    if "/" not in cell:
        raise WhrError(f"{cell}: give <template>/<cell>, e.g. hs333/whr__dice_1")
    tname, name = cell.split("/", 1)
    if not name.startswith("whr__"):
        name = f"whr__{name}"
    library.source_path(name)
    t = Template.load(tname)
    res = compact(name, t, keep)
    out = save(res)
    rep = res.report()
    print(f"{name} on {t.name}: {rep['width_before_um']:.2f} um ({rep['sites_before']} sites) -> "
          f"{rep['width_after_um']:.2f} um ({rep['sites_after']} sites), saved {rep['saved_um']:.2f} um "
          f"({rep['saved_sites']} sites)" + (f"; {res.note}" if res.note else ""))
    print(f"  pairs kept apart: {len(res.pairs)}" + (f" ({keep})" if keep else " (none: --keep not given)"))
    if res.slack:
        print(f"  router needed {res.slack} extra column(s) per island gap")
    if res.critical:
        print("  critical path:")
        for e in res.critical:
            print(f"    {e['from']} -> {e['to']}: {e['columns']} columns ({e['why']})")
    print(f"  wrote {out / (name + '.json')}")
