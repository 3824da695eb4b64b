"""Pin access: can OpenROAD's detailed router reach every signal pin of every cell?

Every CORE cell of a LEF is placed in rows of the template's ORFS platform (its tech LEF
and its make_tracks.tcl, read where they lie in $FLOW_HOME) in every orientation that its
SITE and SYMMETRY allow in a row (N and FN in an N row, FS and S in an FS row; a
double-height cell starts on an N row and takes all four), each at an even and at an odd
site (both parities of the placement grid against the tracks), apart from its
neighbours.  Each signal pin gets a net of its own.  Then OpenROAD's pin access analysis
(`pin_access`, the detailed router's first step, on met1..met5 as the platform routes)
runs once, and every signal pin of every placement must have at least one access point;
a pin without one is named (DRT-0073 names it too).

Usage: python -m whr.pinaccess hd272 [--lef FILE]   (default lib/<t>/whr_<t>.lef)
Writes build/<t>/pinaccess/pinaccess.json; exit 1 if a pin has no access point.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from .atomic import atomic_write
from .errors import WhrError
from .lef import parse_lef
from .template import Template
from .tools import check_main, flow_home, ncpu, need, run

ROOT = Path(__file__).resolve().parents[2]
GAP_SITES = 4                 # free sites between two placements
SIGNAL = ("SIGNAL", "CLOCK")
ROW_ORIENTS = {0: ("N", "FN"), 1: ("FS", "S")}      # row parity -> orientations a cell may take


def platform_files(t: Template) -> tuple:
    """(tech LEF, make_tracks.tcl) of the template's ORFS platform."""
    pd = flow_home() / "platforms" / t["lef"]["platform"]
    files = (pd / "lef" / t["lef"]["tech_lef"], pd / "make_tracks.tcl")
    for f in files:
        if not f.exists():
            raise WhrError(f"{f}: not found (template {t.name}: lef.platform / lef.tech_lef)")
    return files


def placements(lef_text: str, t: Template) -> tuple:
    """(DEF text, [(instance, cell, orientation, parity, [signal pins])])."""
    sw, h = t["row"]["site_width"], t["row"]["height"]
    D = 1000
    sw, h = round(sw * D), round(h * D)
    insts, row, width = [], 0, 0
    for name, m in parse_lef(lef_text).items():
        if not m.cls.startswith("CORE"):
            continue
        pins = [p.name for p in m.pins.values() if p.use in SIGNAL]
        rows = round(m.size[1] / h)
        ws = -(-m.size[0] // sw)
        if rows == 1:
            slots = [(row + r, o) for r in (0, 1) for o in ROW_ORIENTS[r]]
        else:
            slots = [(row, o) for o in ("N", "FN", "FS", "S")]
        x = 2
        for r, o in slots:
            for parity in (0, 1):
                x += (x % 2 != parity)
                insts.append((f"{name}__{o}_{parity}", name, x * sw, r * h, o, parity, pins))
                x += ws + GAP_SITES
        width = max(width, x + 2)
        row += 2
    L = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN whr_pin_access ;",
         f"UNITS DISTANCE MICRONS {D} ;", f"DIEAREA ( 0 0 ) ( {width * sw} {row * h} ) ;"]
    L += [f"ROW row{r} {t.site} 0 {r * h} {'N' if r % 2 == 0 else 'FS'} DO {width} BY 1 STEP {sw} 0 ;"
          for r in range(row)]
    L.append(f"COMPONENTS {len(insts)} ;")
    L += [f"- {i} {c} + PLACED ( {x} {y} ) {o} ;" for i, c, x, y, o, _, _ in insts]
    L.append("END COMPONENTS")
    nets = [(i, p) for i, *_, pins in insts for p in pins]
    L.append(f"NETS {len(nets)} ;")
    L += [f"- {i}__{p} ( {i} {p} ) + USE SIGNAL ;" for i, p in nets]
    L += ["END NETS", "END DESIGN", ""]
    return "\n".join(L), [(i, c, o, par, pins) for i, c, _, _, o, par, pins in insts]


SCRIPT = """\
set_thread_count {threads}
read_lef {tlef}
read_lef {lef}
read_def {deff}
source {tracks}
set_routing_layers -signal met1-met5
if {{[catch {{pin_access}} err]}} {{ puts "WHR_PA_ERROR $err" }}
foreach inst [[ord::get_db_block] getInsts] {{
  foreach it [$inst getITerms] {{
    set mt [$it getMTerm]
    if {{[lsearch -exact {{SIGNAL CLOCK}} [$mt getSigType]] < 0}} continue
    set aps [$it getPrefAccessPoints]
    set at {{}}
    foreach ap $aps {{ lappend at {{*}}[$ap getPoint] [[$ap getLayer] getName] }}
    puts "WHR_PA [$inst getName] [$mt getName] [llength $aps] $at"
  }}
}}
puts WHR_PA_DONE
exit
"""


def check(tname: str, lef: Path | None = None, work: Path | None = None) -> dict:
    """Run the pin access analysis; the report (also written to work/pinaccess.json):
    placements, signal pins placed, the cells placed, failed [[cell, orientation, parity, pin]], and per
    cell and pin [placements where the router found an access point, placements], and per
    placement ("cell orientation parity") and pin the preferred access point [x, y, layer]
    in nm, relative to the placed cell's origin."""
    t = Template.load(tname)
    need("openroad")
    lef = Path(lef) if lef else ROOT / "lib" / t.name / f"whr_{t.name}.lef"
    if not lef.exists():
        raise WhrError(f"{lef}: not found")
    work = Path(work) if work else ROOT / "build" / t.name / "pinaccess"
    work.mkdir(parents=True, exist_ok=True)
    tlef, tracks = platform_files(t)
    deff, insts = placements(lef.read_text(), t)
    (work / "placement.def").write_text(deff)
    (work / "pin_access.tcl").write_text(SCRIPT.format(tlef=tlef, lef=lef.resolve(), deff=work / "placement.def",
                                                      tracks=tracks, threads=ncpu()))
    log = run(["openroad", "-no_init", "-no_splash", "-exit", str(work / "pin_access.tcl")], cwd=work,
              log=work / "openroad.log")
    if "WHR_PA_DONE" not in log:
        raise WhrError(f"{work / 'openroad.log'}: openroad did not finish")
    by_inst = {i: (c, o, par) for i, c, o, par, _ in insts}
    found = [m.groups() for m in re.finditer(r"^WHR_PA (\S+) (\S+) (\d+) ?(.*)$", log, re.M)]
    counts = {(i, p): int(n) for i, p, n, _ in found}
    points = {}           # the preferred access point of each pin (in the placed cell's frame)
    for i, p, n, at in found:
        if at.split():
            x, y, lay = at.split()[:3]
            points.setdefault(" ".join(map(str, by_inst[i])), {})[p] = [int(x), int(y), lay]
    named = {(m[1], m[2]) for m in re.finditer(r"DRT-0073\] No access point for (\S+)/(\S+) \(", log)}
    stopped = "WHR_PA_ERROR" in log
    if stopped and not named:
        err = re.search(r"^WHR_PA_ERROR (.*)$", log, re.M)[1]
        raise WhrError(f"{work / 'openroad.log'}: pin_access failed: {err}")
    # a run stopped by DRT-0073 names each pin without access once per unique placement
    # (placements that see the same tracks are analysed once) and keeps no access points
    bad = named if stopped else {k for k, n in counts.items() if n == 0} | named
    expected = {(i, p) for i, *_, pins in insts for p in pins}
    if set(counts) != expected:
        raise WhrError(f"{work / 'openroad.log'}: {len(expected - set(counts))} placed pins not reported")
    reached = {}          # cell -> pin -> [placements with an access point, placements]
    for (i, p), n in ([] if stopped else sorted(counts.items())):
        r = reached.setdefault(by_inst[i][0], {}).setdefault(p, [0, 0])
        r[0] += n > 0 and (i, p) not in bad
        r[1] += 1
    rep = {"template": t.name, "lef": str(lef), "placements": len(insts), "pins": len(expected),
           "stopped": stopped,
           "cells": sorted({c for _, c, _, _, _ in insts}),
           "failed": sorted([*by_inst[i], p] for i, p in bad), "reached": reached,
           "access_points": points}
    atomic_write(work / "pinaccess.json", json.dumps(rep, indent=1, sort_keys=True) + "\n")
    return rep


def table(rep: dict) -> str:
    L = [f"pin access {rep['template']}: {rep['placements']} placements, {rep['pins']} signal pins, "
         f"{len(rep['failed'])} without an access point"
         + (" (the analysis stopped at DRT-0073: each such pin named once per unique placement)"
            if rep["stopped"] else "")]
    for c, pins in sorted(rep["reached"].items()):
        L.append(f"  {c:20s} " + "  ".join(f"{p} {a}/{n}" for p, (a, n) in pins.items()))
    L += [f"  NO ACCESS {c} {o} parity {par} pin {p}" for c, o, par, p in rep["failed"]]
    return "\n".join(L)


def main(argv=None) -> int:
    return check_main("whr.pinaccess", __doc__, check, table, argv)


if __name__ == "__main__":
    sys.exit(main())
