"""The sign-off harness over all cells of a template (or any list of model cells).

One GDS holds every cell, every tap|cell|tap wrap and the abutment array.  Then:
  * one Magic run: GDS -> .mag (ports, LEF properties), drc(full) on every wrap and on
    the array, extraction (LVS netlist) of every cell and wrap, the net-resolved LEF of
    every cell (each pin all of its net, the rest OBS: whr.abstract makes the abstract);
  * one netgen run: LVS of every cell and wrap against the hand CDL; pass/fail is read
    from each .out file (stdout says "match" even with property errors); netgen pairs
    pins by name, so the cell's LVS also compares the .SUBCKT line's port order with the
    cell's own (whr.lef.port_order: its signal pins as declared, then VGND VNB VPB VPWR,
    the order of its LEF): a schematic that lists them otherwise fails ("port-order");
  * one KLayout run of the kit deck sky130A_mr.drc with feol, beol and offgrid on, over
    the whole GDS; each violation is assigned to the context whose box holds it.
drc() runs the same DRC alone (the wraps only, no extraction, LVS or array): the DRC edge
plants of tests/test_drc_edges.py (whr.damage.plant).
Usage: python -m whr.signoff hd272   (writes build/hd272/signoff.json and prints a table)
"""
from __future__ import annotations

import json
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from . import library
from .atomic import staged_dir
from .contexts import TAP, build_contexts, wrap_name
from .errors import WhrError
from .gds import write_library
from .lef import port_order
from .template import Template
from .tools import magic, ncpu, need, pdk_root, run

ROOT = Path(__file__).resolve().parents[2]


# ---------------------------------------------------------------- Magic ------
def magic_cells_script(cells, t, gds: Path) -> str:
    """Read the GDS, set ports (use/class) and LEF properties, write every .mag to mag/."""
    um = lambda v: f"{v / 1000:.3f}um"
    L = [f"gds read {gds}", "drc off"]
    for c in cells:
        L += [f"load {c.name}", "select top cell"]
        for p in c.pins:
            cls = {"input": "input", "output": "output", "inout": "bidirectional"}[p.direction]
            L += [f"port {p.name} use {p.use}", f"port {p.name} class {cls}"]
        site = t.site if c.rows == 1 else t["row"]["site_double"]
        L += [f"property LEFclass {{{c.cls}}}", f"property LEFsite {site}",
              f"property LEFsymmetry {{{t['row']['symmetry']}}}",
              f'property FIXED_BBOX "0um 0um {um(c.width)} {um(c.height)}"']
    L += ["file mkdir mag", "cd mag", "writeall force", "cd .."]
    return "\n".join(L) + "\n"


def magic_script(cells, t, gds: Path, contexts: list, extract: bool = True) -> str:
    """drc(full) of every context; with extract, also the extraction of every cell and
    context and every cell's LEF (the sign-off); without, the DRC alone (whr.signoff.drc)."""
    L = [magic_cells_script(cells, t, gds), "drc on", "drc style drc(full)", "drc euclidean on"]
    for ctx in contexts:
        L += [f"load {ctx}", "select top cell", "expand", "drc check", "drc catchup",
              "set n 0",
              "foreach {why boxes} [drc listall why] { incr n [llength $boxes]; "
              f'puts \"DRCWHY {ctx} [llength $boxes] $why\" }}',
              f'puts "DRC_COUNT {ctx} $n"']
    if not extract:
        return "\n".join(L + ['puts "MAGIC_DONE"', "quit -noprompt"]) + "\n"
    L += ["file mkdir ext spice lef", "extract path ext"]
    for name in [c.name for c in cells] + contexts:
        L += [f"load {name}", "select top cell", "extract all", "ext2spice lvs",
              f"ext2spice -p ext -o spice/{name}.spice"]
    for c in cells:
        L += [f"load {c.name}", "select top cell", f"lef write lef/{c.name}.lef"]
    L += ['puts "MAGIC_DONE"', "quit -noprompt"]
    return "\n".join(L) + "\n"


def parse_magic(log: str) -> tuple[dict, dict]:
    counts = {m[1]: int(m[2]) for m in re.finditer(r"^DRC_COUNT (\S+) (\d+)", log, re.M)}
    why = {}
    for m in re.finditer(r"^DRCWHY (\S+) (\d+) (.*)$", log, re.M):
        why.setdefault(m[1], []).append(f"{m[2]} x {m[3]}")
    if "MAGIC_DONE" not in log:
        raise WhrError("magic: sign-off script did not finish (see magic.log)")
    return counts, why


# ---------------------------------------------------------------- netgen -----
def wrap_cdl(cell, cdl_text: str, tap_pins: list) -> str:
    """Schematic of tap|cell|tap: the hand CDL of the cell, VPB=VPWR and VNB=VGND."""
    pins = subckt_pins(cdl_text, cell.name)
    sig = [p for p in pins if p not in ("VPWR", "VGND", "VPB", "VNB")]
    body = {"VPB": "VPWR", "VNB": "VGND"}
    tp = " ".join(body.get(p, p) for p in tap_pins)
    taps = "".join(f"XT{k} {tp} {TAP}\n" for k in range(2 * cell.rows))
    return (f".SUBCKT {wrap_name(cell.name)} {' '.join(sig)} VGND VPWR\n"
            f"{taps}"
            f"XC {' '.join(body.get(p, p) for p in pins)} {cell.name}\n.ENDS\n")


def subckt_pins(cdl_text: str, name: str) -> list:
    """The ports of .SUBCKT name, in the order its line lists them ('+' continuation
    lines joined, parameters key=value left out)."""
    m = re.search(rf"^\.SUBCKT[ \t]+{re.escape(name)}(?=\s)(.*(?:\n\+.*)*)", cdl_text, re.M | re.I)
    if not m:
        raise WhrError(f"{name}: no .SUBCKT {name} in its CDL")
    return [tok for tok in m[1].replace("\n+", " ").split() if "=" not in tok]


def cell_ports(cell) -> list:
    """The order the schematic of a built cell must list its ports in: whr.lef.port_order
    of the model's pins (the cell source's signal pins as declared, then its supplies
    VGND VNB VPB VPWR), the order of its LEF PINs.  Never read from the schematic checked."""
    return port_order(p.name for p in cell.pins)


def port_order_error(sch_text: str, name: str, ports: list) -> dict | None:
    """None if .SUBCKT name lists exactly `ports` in that order, else {'cell', 'schematic',
    'reference'} (the two orders)."""
    got = subckt_pins(sch_text, name)
    if got == list(ports):
        return None
    return {"cell": name, "schematic": got, "reference": list(ports)}


def port_order_text(e: dict) -> str:
    return (f"{e['cell']}: .SUBCKT lists {' '.join(e['schematic'])}; the cell's port order "
            f"(LEF, layout) is {' '.join(e['reference'])}")


def array_cdl(placed: list, cdl_texts: dict, tag: str) -> str:
    """Schematic of the abutment array, written from its placement list.  Rows 0 and 1
    share VPWR; rows 0 and 2 share VGND; every VGND is also the substrate, so one net."""
    vpwr = {0: "VPWR_A", 1: "VPWR_A", 2: "VPWR_B", 3: "VPWR_C", 4: "VPWR_D"}
    ports = ["VGND"] + sorted({vpwr[row] for _, row in placed})
    lines = [f".SUBCKT {tag}__array {' '.join(ports)}"]
    for k, (name, row) in enumerate(placed):
        conn = {"VPWR": vpwr[row], "VPB": vpwr[row], "VGND": "VGND", "VNB": "VGND"}
        pins = subckt_pins(cdl_texts[name], name)
        lines.append(f"X{k} " + " ".join(conn.get(p, f"i{k}_{p}") for p in pins) + f" {name}")
    return "\n".join(lines) + "\n.ENDS\n"


def lvs_result(out: Path) -> str:
    """'match' only if the .out file ends in a unique match without property errors;
    'empty' when both netlists have no devices (netgen then checks nothing)."""
    if not out.exists():
        return "no-output"
    text = out.read_text()
    if "has no elements and/or nodes" in text:
        return "empty"
    # a wrap's or the array's .out names the subcells with property errors at its end
    # ("The following cells had property errors:") without "Property errors were found"
    if "Property errors were found" in text or "had property errors" in text:
        return "property-errors"
    if re.search(r"do not match|Netlists do not match|mismatch", text, re.I) and \
            "Circuits match uniquely" not in text.split("Final result")[-1]:
        return "mismatch"
    final = text.split("Final result:")[-1] if "Final result:" in text else ""
    return "match" if "Circuits match uniquely" in final else "mismatch"


def property_errors(out: Path) -> list:
    """The property errors netgen lists in an .out file, as dicts {'layout', 'schematic'
    (device class:name, circuit 1 / circuit 2), 'prop' (w, l, ...), 'layout_value',
    'schematic_value' (floats, or strings where not a number)}."""
    path = Path(out)
    if not path.exists():
        return []
    errs, pair = [], None
    for line in path.read_text().splitlines():
        m = re.match(r"^(\S+) vs\. (\S+):$", line)
        if m:
            pair = (m[1], m[2])
            continue
        m = re.match(r"^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)", line)
        if m and pair:
            num = lambda v: float(v) if re.fullmatch(r"[-+0-9.eE]+", v) else v
            errs.append({"layout": pair[0], "schematic": pair[1], "prop": m[1],
                         "layout_value": num(m[2]), "schematic_value": num(m[3])})
            continue
        if not line.strip():
            pair = None
    return errs


def netgen_lvs(jobs: list, work: Path) -> list:
    """The sign-off's LVS.  jobs: (name, layout_spice, schematic_file, out_file, ports),
    ports the reference port order of `name` (cell_ports) or None (a wrap, the array: their
    schematics are written here from the cell's).  One netgen process (the kit's setup:
    MOS w and l within its tolerance) for all jobs; per job, in order, {'verdict',
    'netgen' (lvs_result of the .out file), 'port_order' (port_order_error or None)}.
    The verdict is netgen's unless netgen matched (or had nothing to compare) and the
    schematic's .SUBCKT line lists the ports otherwise: then 'port-order'."""
    setup = pdk_root() / "libs.tech" / "netgen" / f"{pdk_root().name}_setup.tcl"
    lines = []
    for name, lay, sch, out, _ in jobs:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).unlink(missing_ok=True)
        lines.append(f'lvs "{lay} {name}" "{sch} {name}" {setup} {out}')
    script = work / "lvs.tcl"
    script.write_text("\n".join(lines) + "\nquit\n")
    run(["netgen", "-batch", "source", str(script)], work, work / "netgen.log")
    res = []
    for name, _, sch, out, ports in jobs:
        ng = lvs_result(Path(out))
        po = None if ports is None else port_order_error(Path(sch).read_text(), name, ports)
        verdict = "port-order" if po and ng in ("match", "empty") else ng
        res.append({"verdict": verdict, "netgen": ng, "port_order": po})
    return res


# ---------------------------------------------------------------- KLayout ----
def klayout_drc(gds: Path, top: str, report: Path, work: Path) -> list:
    deck = pdk_root() / "libs.tech" / "klayout" / "drc" / f"{pdk_root().name}_mr.drc"
    report.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
         "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true",
         "-rd", "offgrid=true", "-rd", f"thr={ncpu()}"], work, work / "klayout.log")
    if not report.exists():
        raise WhrError(f"klayout: no report {report} (see {work / 'klayout.log'})")
    root = ET.parse(report).getroot()
    ncat = len(list(root.iter("category")))
    if ncat < 100:   # feol/beol/offgrid off would check nothing
        raise WhrError(f"{report}: only {ncat} rule categories ran; the deck checked nothing")
    items = []
    for it in root.find("items").iter("item"):
        cat = (it.findtext("category") or "").strip("'")
        items.append((cat, (it.findtext("cell") or "").strip("'")))
    return items


def assign(items: list, contexts: list, cells: list) -> dict:
    """The deck reports each violation in the cell where it occurs (hierarchically):
    in a context cell (wrap, array) it belongs there; in a leaf cell it belongs to that
    cell's wrap (and shows in every context holding it)."""
    out = {k: [] for k in contexts}
    out["(outside)"] = []
    for cat, where in items:
        if where in out:
            out[where].append(cat)
        elif where in cells:
            out[f"{where}__wrap"].append(cat)
        else:
            out["(outside)"].append(cat)
    return out


# ---------------------------------------------------------------- driver -----
def drc_entry(ctx: str, mcount: dict, mwhy: dict, kl: dict, with_magic: bool = True) -> dict:
    """One context's DRC in the report: Magic's count and its rules (`N x why`), the kit
    deck's count and rule names ('(outside)', what lies in no context: the deck's only)."""
    e = {"magic_drc": mcount.get(ctx), "magic_why": mwhy.get(ctx, [])} if with_magic else {}
    return {**e, "klayout_drc": len(kl.get(ctx, [])), "klayout_rules": sorted(set(kl.get(ctx, [])))}


def drc(cells: list, t: Template, work: Path, tag: str) -> dict:
    """The sign-off's DRC alone on model cells (no LVS, no array): every cell in its
    tap|cell|tap wrap in one GDS, one Magic run (drc(full) of each wrap), one KLayout run of
    the kit deck (feol, beol, offgrid) over the GDS, each violation assigned to its wrap
    as in signoff().  For copies that differ from a signed-off cell in one planted shape
    each (whr.damage.plant).  Returns {wrap: drc_entry, '(outside)': ...}."""
    for tool in ("magic", "klayout"):
        need(tool)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    gcells, top, _ = build_contexts(cells, tag, with_array=False)
    gds = write_library([], work / f"{tag}.gds", extra=gcells)
    contexts = [wrap_name(c.name) for c in cells]
    (work / "drc.tcl").write_text(magic_script(cells, t, gds, contexts, extract=False))
    mcount, mwhy = parse_magic(magic(work / "drc.tcl", work, work / "magic.log"))
    kl = assign(klayout_drc(gds, top, work / f"{tag}_klayout.lyrdb", work), contexts, [c.name for c in cells])
    report = {ctx: drc_entry(ctx, mcount, mwhy, kl) for ctx in contexts}
    report["(outside)"] = drc_entry("(outside)", {}, {}, kl, with_magic=False)
    (work / "drc.json").write_text(json.dumps(report, indent=1, sort_keys=True))
    return report


def signoff(cells: list, t: Template, work: Path, tag: str, cdl: dict | None = None) -> dict:
    """Run the harness on model cells; cdl maps cell name -> schematic file (default: the
    hand CDL in cells/).  Returns {context: {'magic_drc', 'klayout_drc', 'lvs'}}."""
    for tool in ("magic", "netgen", "klayout"):
        need(tool)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    gcells, top, placed = build_contexts(cells, tag)
    gds = write_library([], work / f"{tag}.gds", extra=gcells)
    contexts = [wrap_name(c.name) for c in cells] + [f"{tag}__array"]
    (work / "signoff.tcl").write_text(magic_script(cells, t, gds, contexts))  # noqa
    log = magic(work / "signoff.tcl", work, work / "magic.log")
    mcount, mwhy = parse_magic(log)

    cdl = dict(cdl or {})
    tap_cdl = cdl.get(TAP) or library.cdl_path(TAP, t)
    tap_pins = subckt_pins(Path(tap_cdl).read_text(), TAP)
    pairs = []
    (work / "sch").mkdir(exist_ok=True)
    for c in cells:
        sch = Path(cdl.get(c.name) or library.cdl_path(c.name, t))
        if not sch.exists():
            raise WhrError(f"{sch}: hand schematic missing for {c.name}")
        pairs.append((c.name, work / "spice" / f"{c.name}.spice", sch, work / "lvs" / f"{c.name}.out",
                      cell_ports(c)))
        wsch = work / "sch" / f"{wrap_name(c.name)}.cdl"
        text = sch.read_text()
        tap_text = "" if c.name == TAP else Path(tap_cdl).read_text()
        wsch.write_text(text + "\n" + tap_text + "\n" + wrap_cdl(c, text, tap_pins))
        pairs.append((wrap_name(c.name), work / "spice" / f"{wrap_name(c.name)}.spice", wsch,
                      work / "lvs" / f"{wrap_name(c.name)}.out", None))
    texts = {c.name: Path(cdl.get(c.name) or library.cdl_path(c.name, t)).read_text() for c in cells}
    asch = work / "sch" / f"{tag}__array.cdl"
    asch.write_text("\n".join(texts.values()) + "\n" + array_cdl(placed, texts, tag))
    pairs.append((f"{tag}__array", work / "spice" / f"{tag}__array.spice", asch,
                  work / "lvs" / f"{tag}__array.out", None))
    (work / "lvs").mkdir(exist_ok=True)
    lvs = {job[0]: r for job, r in zip(pairs, netgen_lvs(pairs, work))}

    items = klayout_drc(gds, top, work / f"{tag}_klayout.lyrdb", work)
    kl = assign(items, contexts, [c.name for c in cells])

    report = {}
    for ctx in contexts:
        cellname = ctx[:-len("__wrap")] if ctx.endswith("__wrap") else None
        report[ctx] = drc_entry(ctx, mcount, mwhy, kl)
        if cellname:
            report[ctx]["lvs_cell"] = lvs[cellname]["verdict"]
            report[ctx]["lvs_wrap"] = lvs[ctx]["verdict"]
            report[ctx]["devices"] = len(next(c for c in cells if c.name == cellname).devices)
            if lvs[cellname]["port_order"]:
                report[ctx]["lvs_port_order"] = lvs[cellname]["port_order"]
        else:
            report[ctx]["lvs_wrap"] = lvs[ctx]["verdict"]
    report["(outside)"] = drc_entry("(outside)", {}, {}, kl, with_magic=False)
    (work / "signoff.json").write_text(json.dumps(report, indent=1, sort_keys=True))
    return report


SOURCES = ("cells", "src", "templates", "rules")     # what a sign-off is built from


def fresh(t: str) -> bool:
    """build/<t>/signoff/signoff.json exists and is newer than every source file (what
    `make test`'s signoff-<t> stage leaves; reused by the CI fixtures and the block flow)."""
    rep = ROOT / "build" / t / "signoff" / "signoff.json"
    if not rep.exists():
        return False
    newest = max(f.stat().st_mtime for d in SOURCES for f in (ROOT / d).rglob("*") if f.is_file())
    return rep.stat().st_mtime > newest


def passed(report: dict) -> bool:
    for ctx, r in report.items():
        if r.get("klayout_drc"):
            return False
        if ctx == "(outside)":
            continue
        if r.get("magic_drc") != 0 or r.get("lvs_port_order"):
            return False
        # a cell without devices (tap, fill) gives netgen nothing to compare: its
        # connectivity is proved by the array LVS, which must match
        ok = {"match"} if r.get("devices", 1) else {"match", "empty"}
        if r.get("lvs_cell", "match") not in ok or r.get("lvs_wrap") not in ok:
            return False
    return True


def table(report: dict) -> str:
    rows = [f"{'context':32s} {'magic':>6s} {'klayout':>8s} {'lvs cell':>10s} {'lvs wrap':>10s}"]
    for ctx, r in sorted(report.items()):
        rows.append(f"{ctx:32s} {str(r.get('magic_drc', '-')):>6s} {r['klayout_drc']:>8d} "
                    f"{r.get('lvs_cell', '-'):>10s} {r.get('lvs_wrap', '-'):>10s}")
        for w in r.get("magic_why", []):
            rows.append(f"    magic: {w}")
        if r.get("lvs_port_order"):
            rows.append(f"    lvs: {port_order_text(r['lvs_port_order'])}")
        for k in r.get("klayout_rules", []):
            rows.append(f"    klayout: {k}")
    return "\n".join(rows)


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    try:
        tname = argv[0] if argv else "hd272"
        t = Template.load(tname)
        names = argv[1:] or library.cell_names()
        cells = library.build_all(names, t)
        # the whole folder is staged: a tool that is missing or fails half way leaves the
        # previous sign-off (and its signoff.json) as it was
        with staged_dir(ROOT / "build" / tname / "signoff") as work:
            rep = signoff(cells, t, work, tname)
    except WhrError as e:
        print(f"whr signoff: {e}", file=sys.stderr)
        return 2
    print(table(rep))
    ok = passed(rep)
    print(f"SIGNOFF {tname}: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
