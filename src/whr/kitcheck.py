"""Kit checks of a template's cells: abutment with kit cells, and XOR.

1. Abutment: build/<t>/kit/<t>__kitmix.gds holds an array of three rows that share rails
   (row 0 as drawn, row 1 flipped above sharing VPWR, row 2 flipped below sharing VGND).
   Every one of our cells is placed between kit cells: inv_1 | cell | tapvpwrvgnd_1 |
   cell (mirrored in X) | ..., each row in a different order so cells also meet other
   kit cells across the shared rails.  The kit cells are read from the kit GDS with
   gdstk at run time (nothing of the kit is written into the repository).  Then one
   Magic run (gds read, drc(full) on the array) and the kit KLayout deck
   sky130A_mr.drc (feol, beol, offgrid) over the same GDS; violations are counted per rule.
2. XOR: for every one of our cells, a KLayout XOR of exactly diffusion (65/20), poly
   (66/20) and met1 (68/20), each merged, against every kit cell of the same width (LEF
   SIZE): both cells origin-aligned at the lower left of the bounding box of these three
   layers, ours in R0, MX, MY and R180.  A pair is equal when all three XORs are empty.
   A cell with no diffusion and no poly on these layers is "rails only": it cannot
   differ from a kit fill or tap cell there and still abut, so its equalities are
   reported (cell and kit cell) but do not fail the check; any other cell equal to a
   kit cell fails it.  The smallest XOR area per cell is reported.
Usage: python -m whr.kitcheck hd272   (after python -m whr.signoff hd272)
Writes build/<t>/kit/kitcheck.json; exit 0 when both DRCs are clean and no cell with
diffusion or poly equals a kit cell, 1 otherwise, 2 on bad input or a missing tool/kit.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import gdstk

from . import kitlib, library
from .atomic import atomic_write
from .contexts import _ref
from .errors import WhrError
from .gds import atomic_write_gds
from .lef import parse_lef
from .signoff import klayout_drc
from .template import Template
from .tools import magic, need, run

ROOT = Path(__file__).resolve().parents[2]
XOR_LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}   # the stated layers, no more
ORIENTS = ("R0", "MX", "MY", "R180")
MAX_RUN_UM = 12.0      # taps every 12 um (below the 14 um ORFS tapcell distance), as contexts.py


# ---------------------------------------------------------------- the kit ----
def kit_for(t: Template) -> dict:
    """The kit library whose rows the template abuts: hd for unithd, hs for unit."""
    if t.site not in kitlib.KIT_LIB:
        raise WhrError(f"{t.name}: no kit library for site '{t.site}'")
    f = kitlib.files(kitlib.KIT_LIB[t.site])       # $PDK_ROOT/$PDK or $FLOW_HOME, checked
    kit = {"lib": f["name"], "gds": f["gds"], "lef": f["lef"]}
    kit["inv"] = f"{kit['lib']}__inv_1"
    kit["tap"] = f"{kit['lib']}__tapvpwrvgnd_1"
    return kit


def read_cells(gds: Path, names: list) -> dict:
    """{name: gdstk cell} for names and everything they reference, from one GDS."""
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    by = {c.name: c for c in lib.cells}
    out = {}
    for n in names:
        if n not in by:
            raise WhrError(f"{gds}: no cell {n}")
        out[n] = by[n]
        for d in by[n].dependencies(True):
            out[d.name] = d
    return out


def cell_width_um(c: gdstk.Cell, lef_size: dict) -> float:
    if c.name in lef_size:
        return lef_size[c.name]
    raise WhrError(f"{c.name}: no LEF SIZE")


# ---------------------------------------------------------------- the array --
def row_sequence(ours: list, kit: dict, order: int) -> list:
    """[(cell name, mirrored)] of one row: kit inv | cell | kit tap | cell mirrored, for
    every cell of ours (in forward, reversed or rotated order by row)."""
    seq_cells = list(ours)
    if order == 1:
        seq_cells = seq_cells[::-1]
    elif order == 2:
        seq_cells = seq_cells[len(seq_cells) // 2:] + seq_cells[:len(seq_cells) // 2]
    seq = [(kit["tap"], False)]
    for c in seq_cells:
        seq += [(kit["inv"], False), (c, False), (kit["tap"], False), (c, True)]
    seq += [(kit["inv"], True), (kit["tap"], False)]
    return seq


def with_taps(seq: list, widths: dict, tap: str, max_run_um: float) -> list:
    """Insert kit taps so no run of non-tap cells is longer than max_run_um."""
    out, run_um = [], 0.0
    for name, mir in seq:
        if name == tap:
            run_um = 0.0
        elif run_um + widths[name] > max_run_um + 1e-9:
            out.append((tap, False))
            run_um = 0.0
        if name != tap:
            run_um += widths[name]
        out.append((name, mir))
    return out


def our_cells(names: list, our_gds: Path) -> tuple:
    """({name: gdstk cell (and dependencies)}, {name: width um}) of our signed-off cells:
    geometry from the sign-off GDS, width from the LEF Magic wrote (SIZE)."""
    cells = read_cells(our_gds, names)
    widths = {}
    for n in names:
        p = our_gds.parent / "lef" / f"{n}.lef"
        if not p.exists():
            raise WhrError(f"{p}: LEF missing (run the sign-off first)")
        widths[n] = parse_lef(p.read_text())[n].size[0] / 1000
    return cells, widths


def kit_array(mine: dict, widths: dict, kit: dict, height_um: float, tag: str):
    """gdstk cells of the mixed array (ours + kit cells + the array) and the placement
    list [(name, row, x_um, mirrored)].  mine: {name: gdstk cell}, widths: {name: um}
    for our cells (every key of widths is placed)."""
    ours = sorted(widths)
    kcells = read_cells(kit["gds"], [kit["inv"], kit["tap"]])
    sizes = {n: m.size[0] / 1000 for n, m in parse_lef(Path(kit["lef"]).read_text()).items()
             if n in (kit["inv"], kit["tap"])}
    sizes.update(widths)
    cells = {**mine, **kcells}
    H = height_um
    # double-height cells (bounding box over 1.5 rows) get two more row pairs above, where
    # every kit cell is stacked twice (one per row of the pair, the upper one mirrored)
    def tall(n):
        bb = cells[n].bounding_box()
        return bb is not None and (bb[1][1] - bb[0][1]) > 1.5 * H
    singles = [n for n in ours if not tall(n)]
    doubles = [n for n in ours if tall(n)]
    arr = gdstk.Cell(f"{tag}__kitmix")
    placed = []
    rows = [(0, False, singles, 1), (2 * H, True, singles, 1), (0, True, singles, 1)]
    if doubles:
        rows += [(2 * H, False, doubles, 2), (6 * H, True, doubles, 2)]
    for row, (y, flip, members, n) in enumerate(rows):
        x = 0.0
        for name, mir in with_taps(row_sequence(members, kit, row), sizes, kit["tap"], MAX_RUN_UM):
            w = sizes[name]
            arr.add(_ref(cells[name], x * 1000, y * 1000, flip_row=flip, mirror_x=mir, width=w * 1000))
            if n == 2 and name not in doubles:       # the kit cell's twin in the pair's other row
                y2, f2 = (y - 2 * H, False) if flip else (y + 2 * H, True)
                arr.add(_ref(cells[name], x * 1000, y2 * 1000, flip_row=f2, mirror_x=mir, width=w * 1000))
                placed.append((name, row, round(x, 3), mir))
            placed.append((name, row, round(x, 3), mir))
            x = round(x + w, 3)
    return list(cells.values()) + [arr], arr.name, placed


# ---------------------------------------------------------------- Magic ------
def magic_drc_script(gds: Path, top: str) -> str:
    return "\n".join([
        "drc off", f"gds read {gds}", f"load {top}", "select top cell", "expand",
        "drc on", "drc style drc(full)", "drc euclidean on", "drc check", "drc catchup",
        "set n 0",
        "foreach {why boxes} [drc listall why] { incr n [llength $boxes]; "
        'puts "DRCWHY [llength $boxes] $why" }',
        'puts "DRC_COUNT $n"', 'puts "MAGIC_DONE"', "quit -noprompt", ""])


def parse_magic_drc(log: str) -> tuple:
    if "MAGIC_DONE" not in log:
        raise WhrError("magic: kit-array DRC script did not finish")
    m = re.search(r"^DRC_COUNT (\d+)", log, re.M)
    why = {}
    for w in re.finditer(r"^DRCWHY (\d+) (.*)$", log, re.M):
        why[w[2]] = why.get(w[2], 0) + int(w[1])
    return int(m[1]), why


# ---------------------------------------------------------------- XOR --------
XOR_SCRIPT = r'''
import json
import klayout.db as db
spec = json.load(open(spec_path))
lay_ours = db.Layout(); lay_ours.read(spec["ours_gds"])
lay_kit = db.Layout(); lay_kit.read(spec["kit_gds"])
LAYERS = spec["layers"]
TRANS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
def regions(ly, name):
    c = ly.cell(name)
    if c is None:
        raise RuntimeError("no cell " + name)
    out = {}
    for k, (ln, dt) in LAYERS.items():
        li = ly.find_layer(ln, dt)
        out[k] = (db.Region() if li is None else db.Region(c.begin_shapes_rec(li))).merged()
    return out
def aligned(regs, orient):
    """regs in orient, moved so the lower left of their joint bounding box is the origin."""
    t = regs if orient == "R0" else {k: r.transformed(TRANS[orient]) for k, r in regs.items()}
    box = db.Box()
    for r in t.values():
        box = box + r.bbox()
    return t if box.empty() else {k: r.moved(-box.left, -box.bottom) for k, r in t.items()}
out = {}
if abs(lay_ours.dbu - lay_kit.dbu) > 1e-12:
    out["error"] = "database units differ: ours %g um, kit %g um" % (lay_ours.dbu, lay_kit.dbu)
else:
    kit_cache = {}
    for job in spec["jobs"]:
        mine = regions(lay_ours, job["cell"])
        views = {o: aligned(mine, o) for o in spec["orients"]}
        rows = []
        for kc in job["kit"]:
            if kc not in kit_cache:
                kit_cache[kc] = aligned(regions(lay_kit, kc), "R0")
            theirs = kit_cache[kc]
            for o, m in views.items():
                x = {k: m[k] ^ theirs[k] for k in LAYERS}
                rows.append({"kit": kc, "orient": o,
                             "per_layer": {k: r.area() * lay_ours.dbu ** 2 for k, r in x.items()},
                             "equal": all(r.is_empty() for r in x.values())})
        out[job["cell"]] = {"rails_only": mine["diff"].is_empty() and mine["poly"].is_empty(),
                            "rows": rows}
json.dump(out, open(out_path, "w"), indent=1, sort_keys=True)
'''


def kit_widths(kit: dict) -> dict:
    """{kit cell: width nm} from the kit LEF (SIZE)."""
    return {n: m.size[0] for n, m in parse_lef(Path(kit["lef"]).read_text()).items()}


def xor_against_kit(our_gds: Path, ours: dict, kit: dict, work: Path) -> dict:
    """ours: {cell name: width nm}.  Returns {cell: {'candidates': n kit cells of its
    width, 'rails_only': no diffusion and no poly, 'min_area': um2 (the three layers),
    'nearest': kit cell, 'orient': .., 'per_layer': {..}, 'equal': [kit cells with all
    three XORs empty], 'equal_orients': {kit cell: [orients]}}} (KLayout, one run)."""
    need("klayout")
    widths = kit_widths(kit)
    jobs = []
    for n, w in sorted(ours.items()):
        cand = sorted(k for k, kw in widths.items() if kw == w)
        jobs.append({"cell": n, "width_dbu": w, "kit": cand})
    work.mkdir(parents=True, exist_ok=True)
    spec = work / "xor_spec.json"
    spec.write_text(json.dumps({"ours_gds": str(our_gds), "kit_gds": str(kit["gds"]),
                                "layers": {k: list(v) for k, v in XOR_LAYERS.items()},
                                "orients": list(ORIENTS), "jobs": jobs}, indent=1))
    script = work / "xor.py"
    script.write_text(XOR_SCRIPT)
    out = work / "xor_result.json"
    out.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", str(script), "-rd", f"spec_path={spec}", "-rd", f"out_path={out}"],
        work, work / "xor.log")
    if not out.exists():
        raise WhrError(f"klayout: XOR wrote no result (see {work / 'xor.log'})")
    raw = json.loads(out.read_text())
    if "error" in raw:
        raise WhrError(f"{our_gds}: XOR against {kit['gds']}: {raw['error']}")
    res = {}
    for job in jobs:
        r = raw[job["cell"]]
        rows = [dict(x, area=sum(x["per_layer"].values())) for x in r["rows"]]
        eq = {}
        for x in rows:
            if x["equal"]:
                eq.setdefault(x["kit"], []).append(x["orient"])
        best = nearest_xor(rows)
        res[job["cell"]] = {
            "candidates": len(job["kit"]), "rails_only": r["rails_only"],
            "min_area": None if best is None else round(best["area"], 6),
            "nearest": None if best is None else best["kit"],
            "orient": None if best is None else best["orient"],
            "per_layer": None if best is None else {k: round(v, 6) for k, v in best["per_layer"].items()},
            "equal": sorted(eq), "equal_orients": {k: eq[k] for k in sorted(eq)},
        }
    return res


def nearest_xor(rows: list) -> dict | None:
    """The row of the smallest XOR area (three layers summed; then by kit cell and
    orientation): the kit cell reported as nearest.  None for no rows."""
    return min(rows, key=lambda x: (x["area"], x["kit"], ORIENTS.index(x["orient"]))) if rows else None


def xor_failures(xor: dict) -> list:
    """Cells with diffusion or poly that equal a kit cell (the XOR's failures)."""
    return sorted(n for n, x in xor.items() if x["equal"] and not x["rails_only"])


def xor_line(xor: dict) -> str:
    """One line for the CI summary: what was compared and every equality, by name."""
    compared = [n for n, x in xor.items() if x["candidates"]]
    lay = ", ".join(XOR_LAYERS)
    head = (f"{len(compared)} of {len(xor)} cells XORed ({lay}; {', '.join(ORIENTS)}) against the "
            f"kit cells of their width")
    eq = {n: x for n, x in sorted(xor.items()) if x["equal"]}
    if not eq:
        return f"{head}: none equal"
    def names(ns):
        return "; ".join(f"{n} = {', '.join(eq[n]['equal'])}" for n in ns)
    rails = [n for n in eq if eq[n]["rails_only"]]
    bad = xor_failures(xor)
    parts = [f"{len(compared) - len(eq)} differ from every one"]
    if rails:
        parts.append(f"{len(rails)} rails only (no diffusion, no poly) EQUAL kit cells on {lay}: "
                     f"{names(rails)}")
    if bad:
        parts.append(f"{len(bad)} with diffusion or poly EQUAL kit cells: {names(bad)}")
    return f"{head}: " + "; ".join(parts)


# ---------------------------------------------------------------- driver -----
def abutment(mine: dict, widths: dict, t: Template, work: Path, tag: str) -> dict:
    """Both DRCs over the mixed array of our cells (widths' keys) and kit cells."""
    for tool in ("magic", "klayout"):
        need(tool)
    kit = kit_for(t)
    names = sorted(widths)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    gcells, top, placed = kit_array(mine, widths, kit, t.height / 1000, tag)
    lib = gdstk.Library(f"{tag}_kitmix", unit=1e-6, precision=1e-9)
    for c in gcells:
        lib.add(c)
    gds = atomic_write_gds(lib, work / f"{tag}__kitmix.gds")
    (work / "kitmix.tcl").write_text(magic_drc_script(gds, top))
    log = magic(work / "kitmix.tcl", work, work / "magic.log")
    mcount, mwhy = parse_magic_drc(log)
    items = klayout_drc(gds, top, work / f"{tag}__kitmix.lyrdb", work)
    kl = {}
    for cat, _cell in items:
        kl[cat] = kl.get(cat, 0) + 1
    mine = sum(1 for p in placed if p[0] in names)
    return {"gds": str(gds.relative_to(ROOT)) if gds.is_relative_to(ROOT) else str(gds),
            "kit": kit["lib"], "placements": len(placed), "our_placements": mine,
            "kit_placements": len(placed) - mine,
            "cells_placed": sorted({p[0] for p in placed}),
            "magic_drc": mcount, "magic_why": mwhy,
            "klayout_drc": sum(kl.values()), "klayout_rules": dict(sorted(kl.items()))}


def kitcheck(tname: str, names: list | None = None, our_gds: Path | None = None,
             work: Path | None = None) -> dict:
    t = Template.load(tname)
    names = names or library.cell_names()
    our_gds = Path(our_gds or ROOT / "build" / tname / "signoff" / f"{tname}.gds")
    if not our_gds.exists():
        raise WhrError(f"{our_gds}: not found (run python -m whr.signoff {tname} first)")
    work = Path(work or ROOT / "build" / tname / "kit")
    mine, widths = our_cells(names, our_gds)
    rep = {"template": tname, "abutment": abutment(mine, widths, t, work, tname)}
    rep["xor"] = xor_against_kit(our_gds, {n: round(w * 1000) for n, w in widths.items()},
                                 kit_for(t), work)
    atomic_write(work / "kitcheck.json", json.dumps(rep, indent=1, sort_keys=True) + "\n")
    return rep


def passed(rep: dict) -> bool:
    a = rep["abutment"]
    return a["magic_drc"] == 0 and a["klayout_drc"] == 0 and not xor_failures(rep["xor"])


def table(rep: dict) -> str:
    a = rep["abutment"]
    L = [f"abutment with {a['kit']}: {a['placements']} placements ({a['our_placements']} ours, "
         f"{a['kit_placements']} kit) in 3 rows (+2 row pairs for double-height cells)",
         f"  magic drc(full): {a['magic_drc']}"]
    L += [f"    {n} x {w}" for w, n in a["magic_why"].items()]
    L.append(f"  klayout sky130A_mr.drc: {a['klayout_drc']}")
    L += [f"    {r}: {n}" for r, n in a["klayout_rules"].items()]
    L.append(f"{'cell':20s} {'kit cells same width':>20s} {'min XOR um2':>12s}  nearest")
    for n, x in rep["xor"].items():
        area = "-" if x["min_area"] is None else f"{x['min_area']:.4f}"
        near = f"{x['nearest']} ({x.get('orient')})" if x["nearest"] else "-"
        eq = "" if not x["equal"] else ("  equal (rails only): " if x["rails_only"] else "  EQUAL: ") + \
            ", ".join(f"{k} ({'/'.join(o)})" for k, o in x["equal_orients"].items())
        L.append(f"{n:20s} {x['candidates']:>20d} {area:>12s}  {near}{eq}")
    L.append(f"kit XOR: {xor_line(rep['xor'])}")
    return "\n".join(L)


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    try:
        if not argv:
            raise WhrError("usage: python -m whr.kitcheck <template> [cells...]")
        rep = kitcheck(argv[0], argv[1:] or None)
    except WhrError as e:
        print(f"whr kitcheck: {e}", file=sys.stderr)
        return 2
    print(table(rep))
    ok = passed(rep)
    print(f"KITCHECK {argv[0]}: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
