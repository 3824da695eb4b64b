"""Area of a retargeted library: lib/<t>/area.md.

Per cell: the width and area on the template it is drawn on (hd272), on the target
template as retargeted (library.build), against the same cell of the kit library whose
rows the target abuts (sky130_fd_sc_hs for hs333; numbers read from the kit's Liberty and
LEF by whr.kitlib, kit cell = the source's KIT name or our name without whr__, see
whr.datasheet.kit_name), and the width `whr compact` takes off (keeping the
sensitive pairs of tests/cases/<kind>_pairs.yaml where that file exists, as the retarget
report does).  Area = width x cell height (rows x row height).  Nothing is hand-entered.

Usage: python -m whr.area hs333   (writes lib/hs333/area.md; prints its path)
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import kitlib, library
from .errors import WhrError
from .kitlib import KIT_LIB
from .template import Template

ROOT = Path(__file__).resolve().parents[2]


def _t(t) -> Template:
    return t if isinstance(t, Template) else Template.load(t)


def rows(tname) -> list:
    """One dict per cell (um, um2): cell, src (template name), src_w, src_a, w, a, kit,
    kit_w, kit_a (None where the kit has no such cell), comp_w, saved (None for a
    hand-routed cell), pairs (a pairs file was kept), note."""
    from .audit import pairs_path
    from .compact import compact
    from .datasheet import kit_name
    t = _t(tname)
    if t.site not in KIT_LIB:
        raise WhrError(f"{t.name}: no kit library for site '{t.site}'")
    kit = kitlib.cells(KIT_LIB[t.site], [kit_name(n) for n in library.cell_names()])
    out = []
    for n in library.cell_names():
        src_t = _t(library.drawn_on(n))
        try:
            a, b = library.build(n, src_t), library.build(n, t)
        except WhrError as e:
            out.append({"cell": n, "note": f"not built: {e}"})
            continue
        kn = kit_name(n)
        k = kit.get(kn)
        r = {"cell": n, "src": src_t.name, "src_w": a.width / 1000, "src_a": a.width * a.height / 1e6,
             "w": b.width / 1000, "a": b.width * b.height / 1e6, "kit": kn,
             "kit_w": k["width_um"] if k else None, "kit_a": k["area_um2"] if k else None,
             "comp_w": None, "saved": None, "pairs": False, "note": ""}
        if getattr(b, "chain", None) is not None:
            keep = pairs_path(n) if pairs_path(n).exists() else None
            c = compact(n, t, keep)
            r.update(comp_w=c.cell.width / 1000, saved=c.saved_sites * t.site_width / 1000,
                     pairs=keep is not None)
        out.append(r)
    return out


def report(tname) -> str:
    t = _t(tname)
    kl = f"sky130_fd_sc_{KIT_LIB.get(t.site, '?')}"
    f2 = lambda v: "-" if v is None else f"{v:.2f}"
    f4 = lambda v: "-" if v is None else f"{v:.4f}"
    ratio = lambda x, y: "-" if x is None or not y else f"{x / y:.3f}"
    L = [f"# whr_{t.name}: area against the source and the kit",
         "",
         f"Written by `python -m whr.area {t.name}` from the built cells (`library.build`, "
         f"retargeted by `whr.retarget`), the kit's {kl} cells (area from its "
         f"`{kl}__{kitlib.CORNER}.lib`, width from its LEF; kit cell = the source's `KIT` name, "
         "else our name without `whr__`) and `whr compact` (keeping the sensitive pairs of "
         "`tests/cases/<kind>_pairs.yaml` where it exists).  Area = width x cell height "
         f"({t.name} row {t.height / 1000:.2f} um; a double-height cell two rows).  "
         "Compaction gain = width `whr compact` takes off the retargeted cell (hand-routed "
         "cells: columns fixed in code, `-`).",
         "",
         f"| cell | source W (um) | source area (um2) | {t.name} W (um) | {t.name} area (um2) | "
         f"{t.name} / source | kit cell | kit W (um) | kit area (um2) | {t.name} / kit | "
         f"compacted W (um) | compaction gain (um) | compacted / kit |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    tot = [0.0, 0.0, 0.0, 0.0]
    for r in rows(t):
        if "w" not in r:
            L.append(f"| {r['cell']} | | | | | | | | | | | | {r['note']} |")
            continue
        comp_a = None if r["comp_w"] is None else r["comp_w"] * r["a"] / r["w"]
        gain = "-" if r["saved"] is None else f"{r['saved']:.2f}" + ("" if r["pairs"] else " (no pairs file)")
        L.append(f"| {r['cell']} | {f2(r['src_w'])} ({r['src']}) | {f4(r['src_a'])} | {f2(r['w'])} | "
                 f"{f4(r['a'])} | {ratio(r['a'], r['src_a'])} | "
                 f"{r['kit'] if r['kit_a'] else r['kit'] + ' (not in the kit)'} | {f2(r['kit_w'])} | "
                 f"{f4(r['kit_a'])} | {ratio(r['a'], r['kit_a'])} | {f2(r['comp_w'])} | {gain} | "
                 f"{ratio(comp_a, r['kit_a'])} |")
        if r["kit_a"]:
            tot[0] += r["src_a"]
            tot[1] += r["a"]
            tot[2] += r["kit_a"]
            tot[3] += comp_a if comp_a is not None else r["a"]
    if tot[2]:
        L += ["", f"Cells with a kit cell, summed: source {tot[0]:.4f} um2, {t.name} {tot[1]:.4f} um2 "
                  f"({tot[1] / tot[2]:.3f} x kit), compacted {tot[3]:.4f} um2 ({tot[3] / tot[2]:.3f} x "
                  f"kit), kit {tot[2]:.4f} um2 (a kit cell listed twice counts twice)."]
    return "\n".join(L) + "\n"


def path(tname) -> Path:
    return ROOT / "lib" / _t(tname).name / "area.md"


def main(argv=None):
    from .atomic import atomic_write
    argv = argv if argv is not None else sys.argv[1:]
    try:
        t = _t(argv[0] if argv else "hs333")
        p = path(t)
        atomic_write(p, report(t))
    except WhrError as e:
        print(f"whr area: {e}", file=sys.stderr)
        return 2
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
