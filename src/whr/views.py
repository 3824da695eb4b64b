"""Views and checks of every cell of a template, after the sign-off:

  lib/<t>/whr_<t>.lef, .cdl      collected from the sign-off (whr.lib)
  lib/<t>/whr_<t>.v              functional models with the Liberty's arcs (whr.verilog: specify
                                 delays and limits from lib/<t>/whr_<t>__tt_025C_1v80.lib)
  lib/<t>/whr_<t>__blackbox.v    blackbox modules with power pins
  lib/<t>/datasheets/<cell>.md, .png and lib/<t>/README.md  (whr.datasheet)
Checks: iverilog runs the models exhaustively against FUNCTION (with and without
USE_POWER_PINS); the hand CDL of every comb cell, evaluated at switch level, gives
FUNCTION; yosys reads the blackbox file; every LEF PIN RECT lies on its net's GDS
shapes (whr.pincheck); every pin's DIRECTION and USE are the same in the LEF, each Liberty
corner, the Verilog model and blackbox and the cell source (whr.pinviews).  Summary in
build/<t>/views/views.json.
Usage: python -m whr.views hd272   (exit 0 all checks pass, 1 a check fails, 2 bad input)
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from . import library, pincheck, pinviews, verilog
from .datasheet import write_datasheets
from .errors import WhrError
from .atomic import atomic_write
from .abstract import library_lef
from .lef import parse_lef
from .lib import collected_cdl
from .template import Template
from .tools import need, run

ROOT = Path(__file__).resolve().parents[2]


def instance_top(infos: list, name: str = "whr_views_top") -> str:
    """A netlist instancing every cell once, every port (signals and power) by name."""
    L = [f"module {name} (VPWR, VGND);", "    inout VPWR, VGND;"]
    for k, c in enumerate(infos):
        conns = [f".{p}(n{k}_{p})" for p in c.signals]
        conns += [f".{p}({'VPWR' if p in ('VPWR', 'VPB') else 'VGND'})" for p in c.power]
        L += [f"    wire {', '.join(f'n{k}_{p}' for p in c.signals)};"] if c.signals else []
        L.append(f"    {c.name} u{k} ({', '.join(conns)});")
    return "\n".join(L + ["endmodule", ""])


def yosys_reads(bb: Path, infos: list, work: Path) -> list:
    """Cell types yosys links in a netlist that instances every cell with every port
    (hierarchy -check fails on an unknown module or port)."""
    work.mkdir(parents=True, exist_ok=True)
    top = work / "whr_views_top.v"
    top.write_text(instance_top(infos))
    try:
        log = run(["yosys", "-p", f"read_verilog {bb}; read_verilog {top}; "
                   "hierarchy -check -top whr_views_top; stat"], work, work / "yosys.log")
    except WhrError:
        return []       # yosys rejected the file: every cell counts as missing
    stat = log[log.rindex("Printing statistics"):] if "Printing statistics" in log else ""
    return sorted(set(re.findall(r"\b(whr__\w+)\b", stat)))


def _shape_key(g) -> list:
    return sorted((p.layer, p.datatype, tuple(round(v, 3) for v in p.bounding_box()[0] + p.bounding_box()[1]))
                  for p in g.get_polygons(depth=None))


def stale_cells(cells: dict, gds: Path) -> list:
    """Cells whose built model differs from the sign-off GDS (the sign-off is stale)."""
    import gdstk
    from .gds import to_gdstk
    glib = {c.name: c for c in gdstk.read_gds(str(gds), unit=1e-6).cells}
    return [n for n, c in cells.items() if n not in glib or _shape_key(glib[n]) != _shape_key(to_gdstk(c))]


def views(tname: str, names: list | None = None, png: bool = True, out: Path | None = None) -> dict:
    """All views and checks, written to `out` (default lib/<t>/; with `names`, a subset of
    the cells for work in progress, build/<t>/views/lib/)."""
    t = Template.load(tname)
    for tool in ("iverilog", "vvp", "yosys"):
        need(tool)
    sign = ROOT / "build" / tname / "signoff"
    gds = sign / f"{tname}.gds"
    if not gds.exists():
        raise WhrError(f"{gds}: not found (run python -m whr.signoff {tname} first)")
    subset = bool(names)
    names = list(names) if subset else library.cell_names()
    cells = {n: library.build(n, t) for n in names}
    stale = stale_cells(cells, gds)
    if stale:
        raise WhrError(f"{gds}: sign-off is stale for {', '.join(stale)} "
                       f"(run python -m whr.signoff {tname})")
    work = ROOT / "build" / tname / "views"
    work.mkdir(parents=True, exist_ok=True)
    out = Path(out) if out else (work / "lib" if subset else ROOT / "lib" / tname)
    infos = [verilog.cell_info(n, t, cells[n]) for n in names]
    # the models first: a Liberty that lacks a cell or an arc stops the step before any view
    model, bb = verilog.write_verilog(tname, infos, out)
    # the LEF and CDL exactly as python -m whr.lib writes them
    atomic_write(out / f"whr_{tname}.lef", library_lef(tname, names, sign))
    atomic_write(out / f"whr_{tname}.cdl", collected_cdl(names, tname))
    rep = {"template": tname, "cells": names}
    rep["model_vectors"] = len(verilog.expected_lines(infos))
    rep["model_mismatch"] = verilog.model_mismatches(model, infos, work / "sim")
    rep["model_mismatch_pp"] = verilog.model_mismatches(model, infos, work / "sim_pp", ["USE_POWER_PINS"])
    rep["cdl_mismatch"] = {c.name: verilog.cdl_mismatches(c, library.cdl_path(c.name).read_text())
                           for c in infos if c.kind == "comb"}
    got = yosys_reads(bb, infos, work)
    rep["yosys_blackbox_missing"] = sorted(set(names) - set(got))

    lef = out / f"whr_{tname}.lef"
    macros = set(parse_lef(lef.read_text()))
    rep["lef_missing"] = sorted(set(names) - macros)
    rep["pin_rects"] = pincheck.pin_rect_count(lef)
    rep["pincheck"] = {k: v for k, v in pincheck.check(lef, gds, sorted(macros & set(names)), t["lef"]["body_pins"]).items()}
    # the LEF and Verilog model just written, the committed Liberty (whr.char writes it)
    pv = pinviews.gather(tname, cells, lef=lef, model=model, blackbox=bb)
    rep["pinviews"] = pinviews.check_views(pv, names, only=subset)
    rep["pinviews_pins"] = pinviews.pin_count(pv)

    from .kitcheck import kit_for
    kit = kit_for(t)
    written = write_datasheets(tname, infos, cells, gds, out / "datasheets",
                               kit["lib"].rsplit("_", 1)[-1], png=png)
    rep["written"] = [str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)
                      for p in [model, bb, lef] + written]
    rep["subset"] = subset
    atomic_write(work / "views.json", json.dumps(rep, indent=1, sort_keys=True) + "\n")
    return rep


def passed(rep: dict) -> bool:
    return not (rep["model_mismatch"] or rep["model_mismatch_pp"] or any(rep["cdl_mismatch"].values())
                or rep["yosys_blackbox_missing"] or rep["lef_missing"]
                or any(rep["pincheck"].values()) or any(rep.get("pinviews", {"-": ["not run"]}).values()))


def table(rep: dict) -> str:
    L = [f"verilog: {rep['model_vectors']} vectors, model mismatches {len(rep['model_mismatch'])} "
         f"(USE_POWER_PINS: {len(rep['model_mismatch_pp'])})"]
    L += [f"    {m}" for m in rep["model_mismatch"] + rep["model_mismatch_pp"]]
    for c, bad in rep["cdl_mismatch"].items():
        L.append(f"cdl switch-level {c}: {'ok' if not bad else f'{len(bad)} mismatches'}")
        L += [f"    {m}" for m in bad]
    L.append(f"yosys blackbox: missing {rep['yosys_blackbox_missing'] or 'none'}")
    L.append(f"pincheck: {rep['pin_rects']} PIN RECTs; LEF missing {rep['lef_missing'] or 'none'}")
    for c, probs in rep["pincheck"].items():
        L.append(f"    {c}: {'ok' if not probs else ''}")
        L += [f"        {p}" for p in probs]
    L.append(f"pin views: {rep['pinviews_pins']} LEF pins, DIRECTION and USE against Liberty, "
             "Verilog model and cell source")
    L += [f"    {p}" for probs in rep["pinviews"].values() for p in probs]
    L.append(f"wrote {len(rep['written'])} files ({rep['written'][0].rsplit('/', 1)[0]}/)")
    return "\n".join(L)


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    try:
        if not argv:
            raise WhrError("usage: python -m whr.views <template> [cells...]")
        rep = views(argv[0], argv[1:] or None)
    except WhrError as e:
        print(f"whr views: {e}", file=sys.stderr)
        return 2
    print(table(rep))
    ok = passed(rep)
    print(f"VIEWS {argv[0]}: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
