"""whr audit <template> --pairs --wells [--json]: sensitive-pair distances and nwell
islands of a built library, measured on the models' geometry.

Pair distance (the measure): for each device, its *drain diffusion* is the diffusion of
every S/D column of its fingers that is not tied to a supply rail (contacted signal
nodes and uncontacted series nodes alike), cut in x at the gate edges on either side
(the junction area that collects the charge of a strike).  The distance of a pair is the
smallest Euclidean distance between a drain region of one device and a drain region of
the other (0 if they share a node).  It is measured on the target model and on the
source model (the template the cell is drawn on); FAIL where the target is closer.
Pairs come from tests/cases/<kind>_pairs.yaml (written by whr sens; kind = the cell's
name without `whr__` and its drive suffix, pair_kind: whr__dice_1 -> dice_pairs.yaml): its
`pairs` and every pair of each of its `triples`.

Devices are found from the geometry: a finger is a diffusion rectangle crossed by a gate
poly; the device name is the gate label `<name>^` on its first finger, and later
fingers on the same diffusion belong to the last named finger to their left.

nwell islands: connected components (overlapping or touching) of the nwell rectangles.
A cell whose placement asks for well slits (whr__mbl4_slit: chain wells 'slit') must show
one island per tap column of its placement (and a cell without slits one island per
row pair); a cell with fewer islands than its placement plans FAILs (a bridged slit).
A compacted model (build/<t>/compact/<cell>.pkl, from `whr compact`) is audited too.
With --pairs also each cell's hardness figures (whr.hardness): the smallest distance of its
pairs file, the targets its source states (HARD) pair by pair, the closest devices of two
redundant copies (COPIES).  Exit code 1 if any pair FAILs, a target pair is closer than
its target, a cell's wells are bridged or a cell cannot be built.
"""
from __future__ import annotations

import json
import math
import pickle
import re
import sys
from pathlib import Path

from . import hardness, library, yamlfile
from .errors import WhrError
from .template import Template

ROOT = Path(__file__).resolve().parents[2]
RAILS = ("VGND", "VPWR")
CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------ geometry --
def _touch(a, b) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _components(rects) -> list:
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if _touch(rects[i], rects[j]):
                parent[find(i)] = find(j)
    groups = {}
    for i in range(len(rects)):
        groups.setdefault(find(i), []).append(rects[i])
    return list(groups.values())


def nwell_islands(cell) -> int:
    return len(_components(cell.layer_rects("nwell")))


def planned_islands(cell) -> int:
    """Nwell islands the placement plans (not the geometry): one per tap column of a
    well-slit chain cell, else one (rows of a double-height cell share their nwell)."""
    chain = getattr(cell, "chain", None) or {}
    if not (chain.get("wells") or {}).get("slit"):
        return 1
    return len(chain["taps"])


def fingers(cell) -> list:
    """Every gate finger: {'dev', 'kind', 'gx0', 'gx1', 'y0', 'y1', 'sd': [left, right]}
    with each S/D side {'x0', 'x1', 'y0', 'y1', 'net'} (net None = uncontacted)."""
    diffs = sorted(cell.layer_rects("diff"), key=lambda r: (r.y0, r.x0))
    polys = cell.layer_rects("poly")
    wells = cell.layer_rects("nwell")
    lis = [r for r in cell.layer_rects("li1") if r.net]
    labels = [lab for lab in cell.labels if lab.layer == "poly" and lab.text.endswith("^")]
    # chains of touching diffusion rectangles (one Mos / one chain each)
    chains = [sorted(g, key=lambda r: r.x0) for g in _components(diffs)]
    out = []
    for chain in chains:
        owner = None
        fl = []
        for d in chain:
            gates = [p for p in polys if p.x0 >= d.x0 and p.x1 <= d.x1 and p.y0 <= d.y0 and p.y1 >= d.y1]
            for g in gates:
                name = next((lab.text[:-1] for lab in labels
                             if g.x0 <= lab.x <= g.x1 and d.y0 <= lab.y <= d.y1), None)
                owner = name or owner
                kind = "pmos" if any(w.x0 <= d.x0 and d.x1 <= w.x1 and w.y0 <= d.y0 and d.y1 <= w.y1
                                     for w in wells) else "nmos"
                fl.append({"dev": owner, "kind": kind, "gx0": g.x0, "gx1": g.x1,
                           "y0": d.y0, "y1": d.y1, "diff": d})
        x0 = min(d.x0 for d in chain)
        x1 = max(d.x1 for d in chain)
        for k, f in enumerate(fl):
            left = fl[k - 1]["gx1"] if k > 0 else x0
            right = fl[k + 1]["gx0"] if k + 1 < len(fl) else x1
            sides = []
            for a, b in ((left, f["gx0"]), (f["gx1"], right)):
                sides.append({"x0": a, "x1": b, "y0": f["y0"], "y1": f["y1"],
                              "net": _net_at(lis, a, b, f["y0"], f["y1"])})
            f["sd"] = sides
            del f["diff"]
            out.append(f)
    return out


def _net_at(lis, x0, x1, y0, y1):
    """Net of the li1 contact strip over the S/D region (None: uncontacted)."""
    for r in lis:
        if r.x0 < x1 and r.x1 > x0 and r.y0 < y1 and r.y1 > y0:
            return r.net
    return None


def device_w(cell) -> dict:
    """Total W (nm) per device, from the geometry (finger diffusion heights)."""
    out = {}
    for f in fingers(cell):
        out[f["dev"]] = out.get(f["dev"], 0) + f["y1"] - f["y0"]
    return out


def drains(cell) -> dict:
    """device -> list of drain regions (x0, y0, x1, y1): its non-rail S/D diffusion."""
    out = {}
    for f in fingers(cell):
        for s in f["sd"]:
            if s["net"] not in RAILS:
                out.setdefault(f["dev"], []).append((s["x0"], s["y0"], s["x1"], s["y1"]))
    return out


def rect_dist(a, b) -> float:
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def pair_distance(dr: dict, a: str, b: str, shift_a: int = 0, shift_b: int = 0) -> float:
    """Closest distance (nm) between the drain regions of devices a and b (each moved
    right by shift_a / shift_b nm)."""
    for d in (a, b):
        if d not in dr:
            raise WhrError(f"device {d}: no drain diffusion found in the layout")
    mv = lambda r, s: (r[0] + s, r[1], r[2] + s, r[3])
    return min(rect_dist(mv(ra, shift_a), mv(rb, shift_b)) for ra in dr[a] for rb in dr[b])


# ------------------------------------------------------------------ pairs ----
def pair_kind(cell: str) -> str:
    """The kind a pairs file is named by: the cell's name without `whr__` and without its
    drive suffix (whr__dice_1 -> dice, whr__hdlat_1 -> hdlat)."""
    return re.sub(r"_[0-9]+$", "", Path(cell).stem.removeprefix("whr__"))


def pairs_path(cell: str, folder: Path | None = None) -> Path:
    """The cell's pairs file: <folder>/<kind>_pairs.yaml (folder: tests/cases/, where
    `whr sens` writes it and `whr audit`, `whr compact`, the retarget and area reports and
    the datasheets read it)."""
    return Path(folder or CASES) / f"{pair_kind(cell)}_pairs.yaml"


def pairs_cell(path) -> str:
    """The one library cell a pairs file <kind>_pairs.yaml is named for; a name of no
    cell's kind, or of a kind two cells share, is a WhrError naming the file."""
    path = Path(path)
    if not path.name.endswith("_pairs.yaml"):
        raise WhrError(f"{path}: a pairs file is named <kind>_pairs.yaml")
    kind = path.name[:-len("_pairs.yaml")]
    cells = [n for n in library.cell_names() if pair_kind(n) == kind]
    if len(cells) != 1:
        raise WhrError(f"{path}: '{kind}' is the kind of {' and '.join(cells) or 'no cell'} "
                       f"(a pairs file is named <kind>_pairs.yaml, kind = the cell's name "
                       f"without whr__ and its drive suffix, and names one cell)")
    return cells[0]


def pairs_files(folder: Path | None = None) -> dict:
    """{cell: path} of every pairs file in folder (default tests/cases/), each named for
    one cell (pairs_cell)."""
    return {pairs_cell(p): p for p in sorted(Path(folder or CASES).glob("*_pairs.yaml"))}


def load_pairs(path, cell: str | None = None) -> list:
    """[(a, b, origin)] from a pairs (keep) file: a mapping whose `pairs` (lists of two
    names or {devices: [a, b]}) and `triples` (three names) are lists; every pair of each
    triple too.  With `cell`, the file's `cell:` (if any) must be that cell and every
    device one of its hand CDL.  Each defect: one WhrError naming the file and the cause."""
    path = Path(path)
    data = yamlfile.load(path, "pairs file")
    if data is None:
        data = {}
    if not isinstance(data, dict):
        raise WhrError(f"{path}: a pairs file must be a YAML mapping (pairs:, triples:), "
                       f"not a {type(data).__name__}")
    known = None
    if cell is not None:
        if data.get("cell") not in (None, cell):
            raise WhrError(f"{path}: cell: {data['cell']!r} is not the cell {cell}")
        known = {d[0][1:] for d in library.hand_devices(cell)}   # the names the gates carry

    def devs(kind, i, e, n):
        ds = e.get("devices") if isinstance(e, dict) else e
        if not isinstance(ds, list) or len(ds) != n or not all(isinstance(d, str) for d in ds):
            raise WhrError(f"{path}: {kind}[{i}]: {e!r} must name {n} devices "
                           f"([a, b{', c' if n == 3 else ''}] or {{devices: [...]}})")
        if len(set(ds)) != n:
            raise WhrError(f"{path}: {kind}[{i}]: {ds} names a device twice")
        for d in ds:
            if known is not None and d not in known:
                raise WhrError(f"{path}: {kind}[{i}]: device {d} is not a device of {cell} "
                               f"(cells/{cell}.cdl)")
        return ds
    out, seen = [], set()
    for kind, n in (("pairs", 2), ("triples", 3)):
        entries = data.get(kind)
        if entries is None:
            continue
        if not isinstance(entries, list):
            raise WhrError(f"{path}: {kind}: must be a list, not a {type(entries).__name__}")
        for i, e in enumerate(entries):
            ds = devs(kind, i, e, n)
            for a in range(n):
                for b in range(a + 1, n):
                    key = tuple(sorted((ds[a], ds[b])))
                    if key not in seen:
                        seen.add(key)
                        out.append((key[0], key[1], "pair" if n == 2 else "triple"))
    return out


def audit_pairs(target_cell, source_cell, pairs) -> list:
    """[{'a', 'b', 'origin', 'target_um', 'source_um', 'status'}], FAIL if target < source."""
    dt, ds = drains(target_cell), drains(source_cell)
    rows = []
    for a, b, origin in pairs:
        t_nm, s_nm = pair_distance(dt, a, b), pair_distance(ds, a, b)
        rows.append({"a": a, "b": b, "origin": origin, "target_um": round(t_nm / 1000, 4),
                     "source_um": round(s_nm / 1000, 4),
                     "status": "FAIL" if round(t_nm) < round(s_nm) else "ok"})
    return rows


# ------------------------------------------------------------------ driver ---
def compacted_model(name: str, t: Template):
    """The model `whr compact` wrote for this cell and template, if it is up to date."""
    p = ROOT / "build" / t.name / "compact" / f"{name}.pkl"
    if not p.exists():
        return None
    try:
        key, cell = pickle.loads(p.read_bytes())
    except Exception:
        return None
    if key != library._fingerprint(name, t):
        return None
    cell.template = t
    return cell


def audit(tname: str, pairs: bool = True, wells: bool = True, names=None, models=None) -> dict:
    """models = {name: Cell} audits the given model in place of the built one (a damaged
    copy in the must-fail test)."""
    t = Template.load(tname)
    names = names or library.cell_names()
    # every pairs file is read and checked before anything is built
    keep = {n: load_pairs(pairs_path(n), cell=n) for n in names if pairs and pairs_path(n).exists()}
    out = {"template": t.name, "cells": {}}
    out["errors"] = {}
    for n in names:
        src = Template.load(library.drawn_on(n))
        try:
            models_ = [("built", (models or {}).get(n) or library.build(n, t))]
            if n in keep:
                library.build(n, src)
        except WhrError as e:          # a cell that does not build is reported, not skipped
            out["errors"][n] = str(e)
            continue
        comp = compacted_model(n, t)
        if comp is not None:
            models_.append(("compacted", comp))
        for which, cell in models_:
            key = n if which == "built" else f"{n} (compacted)"
            e = {"model": which, "width_um": cell.width / 1000, "source": src.name}
            if wells:
                e["nwell_islands"] = nwell_islands(cell)
                e["planned_islands"] = planned_islands(cell)
                e["wells"] = "ok" if e["nwell_islands"] == e["planned_islands"] else "FAIL"
            if n in keep:
                e["pairs"] = audit_pairs(cell, library.build(n, src), keep[n])
            if pairs:
                e.update(hardness.report(n, cell, keep.get(n)))
            out["cells"][key] = e
    out["fail"] = sum(1 for e in out["cells"].values() for p in e.get("pairs", []) if p["status"] == "FAIL")
    out["hard_fail"] = sum(1 for e in out["cells"].values() for p in e.get("hard", []) if p["status"] == "FAIL")
    out["well_fail"] = sum(1 for e in out["cells"].values() if e.get("wells") == "FAIL")
    return out


def table(rep: dict, every_pair: bool = False) -> str:
    """Per cell: width, wells, the pairs (each with --all, else the count and any FAIL), the
    smallest pair distance, the hardness targets pair by pair, the redundant copies."""
    lines = []
    for name, e in rep["cells"].items():
        head = f"{name}: {e['width_um']:.2f} um"
        if "nwell_islands" in e:
            head += f", nwell islands {e['nwell_islands']} (planned {e['planned_islands']}) {e['wells']}"
        lines.append(head)
        ps = e.get("pairs", [])
        for p in ps:
            if every_pair or p["status"] != "ok":
                lines.append(f"  {p['a']:>6s} {p['b']:<6s} {p['origin']:6s} {rep['template']} "
                             f"{p['target_um']:6.3f} um  {e['source']} {p['source_um']:6.3f} um  {p['status']}")
        if ps:
            nfail = sum(p["status"] != "ok" for p in ps)
            lines.append(f"  pairs: {len(ps)} ({nfail} closer than on {e['source']})")
        if e.get("smallest"):
            s = e["smallest"]
            line = f"  smallest pair distance: {s['um']:.3f} um ({s['a']}, {s['b']})"
            if s["shared"]:
                line += f"; {s['shared']} pair(s) share a drain node"
                if s["apart"]:
                    line += f", closest on separate diffusions {s['apart']['um']:.3f} um ({s['apart']['a']}, {s['apart']['b']})"
            lines.append(line)
        for h in e.get("hard", []):
            lines.append(f"  target {h['target']}: {h['a']:>4s},{h['b']:<4s} {h['um']:6.3f} um >= "
                         f"{h['min_um']:6.3f} um ({h['rule']})  {h['status']}")
        if e.get("copies"):
            c = e["copies"]
            lines.append(f"  redundant copies: closest {c['um']:.3f} um ({c['a']}, {c['b']}; "
                         f"{c['devices']} sensitive devices)")
    for name, err in rep.get("errors", {}).items():
        lines.append(f"{name}: ERROR {err}")
    bad = [f"{rep['fail']} pairs closer"] if rep["fail"] else []
    bad += [f"{rep['hard_fail']} below a hardness target"] if rep.get("hard_fail") else []
    bad += [f"{rep['well_fail']} cells with bridged wells"] if rep.get("well_fail") else []
    bad += [f"{len(rep['errors'])} cells not built"] if rep.get("errors") else []
    lines.append(f"AUDIT {rep['template']}: {'FAIL (' + ', '.join(bad) + ')' if bad else 'PASS'}")
    return "\n".join(lines)


def audit_cli(template, pairs=False, wells=False, as_json=False, every_pair=False):
    if not pairs and not wells:
        pairs = wells = True
    rep = audit(template, pairs=pairs, wells=wells)
    print(json.dumps(rep, indent=1) if as_json else table(rep, every_pair))
    if rep["fail"] or rep["errors"] or rep.get("well_fail") or rep.get("hard_fail"):
        sys.exit(1)
