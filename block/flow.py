"""Place, route and sign off a block of our cells through the platform's own ORFS flow.

    python block/flow.py <template> [--design whr_parity_store|whr_config_bank]
                                    [--steps prep,orfs,signoff] [--word dlat|mbl4_slit|mbl4_shared]

Designs (block/<design>/: config_<t>.mk, config.mk, constraint.sdc, the netlist or RTL):
  whr_parity_store  the parity-checked storage block, a structural netlist of our cells
                    written by block/netlist.py (synthesis skipped);
  whr_config_bank   a 64-bit configuration register, RTL synthesised by Yosys in ORFS, every
                    latch mapped onto whr__hdlat_1 (block/whr_config_bank/cells_latch_whr.v).
Platforms (SPEC.md 2): hd272 runs on a run-time copy of ORFS's sky130hd platform as shipped
(its config.mk, pdn.tcl, tapcell.tcl, make_tracks.tcl; the kit's taps and fill), our
cells added by the design config (ADDITIONAL_LEFS / _LIBS / _GDS, DONT_USE_CELLS); hs333
runs on a platform generated from our views (no kit of that row height has a CDL here for
LVS) whose pdn.tcl, tapcell.tcl and make_tracks.tcl are run-time copies of ORFS's sky130hs
ones as shipped.  No placement of our own, no PDN of our own.
Steps (everything generated lands in build/block/<t>/):
  prep     the library sign-off (python -m whr.signoff <t>), Liberty (python -m whr.char <t>
           when lib/<t>/ has none), our views for the flow in build/block/<t>/whr (LEF, GDS,
           Liberty, CDL, Verilog models), the platform folder build/block/<t>/platform, and
           for the parity store its netlist (block/netlist.py, checked against the committed one);
  orfs     make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/<design>/config_<t>.mk NUM_CORES=$(nproc);
  signoff  on 6_final.gds (our cells' GDS merged in by ORFS): Magic drc(full) of the
           flattened block, the kit KLayout deck (feol, beol, offgrid), netgen LVS of the
           Magic extraction against the routed netlist (openroad write_cdl) expanded with
           our CDL (and the kit's for its cells), one OpenRCX extraction of 6_final.odb per
           RC corner of block/timing.yaml (the kit's rules), OpenSTA at each corner of it
           (its Liberty + 6_final.v + 6_final.sdc + its derates + its RC corner's SPEF),
           block/timing.py (the STA's constraints, Liberty and RC against block/timing.yaml),
           an Icarus gate-level simulation of 6_final.v (the models' specify delays
           applied: -gspecify; no SDF, no timing checks: block/README.md), a PNG;
           block/<design>/report_<t>.json and the numbers in block/README.md.
Exit 0 when every check passes, 1 when a check fails, 2 when a step could not run.
"""
from __future__ import annotations

import argparse
import filecmp
import json
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "block"))

import netlist as blocknet  # noqa: E402
import timing  # noqa: E402
from whr.procs import die_with_parent  # noqa: E402
from whr.tools import ncpu  # noqa: E402

DESIGNS = ("whr_parity_store", "whr_config_bank")
DESIGN = blocknet.TOP         # --design
# platform: the ORFS platform the flow runs on; kit: the kit platform whose pdn.tcl,
# tapcell.tcl and make_tracks.tcl it uses as shipped (hd272: the same, whole)
KIT = {
    "hs333": dict(platform="whr_hs333", kit="sky130hs", tlef="sky130_fd_sc_hs.tlef", site="unit"),
    "hd272": dict(platform="sky130hd", kit="sky130hd", tlef="sky130_fd_sc_hd.tlef", site="unithd",
                  lib="sky130_fd_sc_hd"),
}
AS_SHIPPED = ("pdn.tcl", "tapcell.tcl", "make_tracks.tcl")   # never edited (SPEC.md 2)
CORNER = "tt_025C_1v80"
NPROC = ncpu()      # the cores we may run on (taskset), not the machine's


class Fail(Exception):
    pass


def _kit(lookup: str) -> Path:
    """whr.tools.<lookup>() (flow_home, pdk_root, magicrc); its one-line error is a Fail."""
    from whr import WhrError, tools
    try:
        return getattr(tools, lookup)()
    except WhrError as e:
        raise Fail(str(e)) from None


def flow_home() -> Path:
    p = _kit("flow_home")
    if not (p / "Makefile").exists():
        raise Fail(f"$FLOW_HOME={p}: no ORFS Makefile there")
    return p


def pdk() -> Path:
    return _kit("pdk_root")


def sh(cmd: list, log: Path, cwd=None, env=None, check=True) -> str:
    """Run a tool (no wall-clock limit: a slow machine must not fail a step; the tool
    ends with this process), its output into log."""
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    p = subprocess.run(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, preexec_fn=die_with_parent)
    log.write_text(p.stdout)
    if check and p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise Fail(f"{cmd[0]} exited {p.returncode} after {time.time() - t0:.0f} s (log {log})\n{tail}")
    return p.stdout


def work(t: str) -> Path:
    """The design's run folder (ORFS, sign-off, logs)."""
    return ROOT / "build" / "block" / t / DESIGN


def platform_dir(t: str) -> Path:
    return ROOT / "build" / "block" / t / "platform"


def views_dir(t: str) -> Path:
    """Our views as the flow reads them (LEF, GDS, Liberty, CDL, Verilog models)."""
    return ROOT / "build" / "block" / t / "whr"


def orfs_dirs(t: str) -> dict:
    w = work(t) / "orfs"
    return {k: w / k / KIT[t]["platform"] / DESIGN / "base" for k in ("results", "logs", "reports", "objects")}


def kit_files(t: str, kind: str, corner: str = CORNER) -> list:
    """The kit library's files the hd272 flow's kit cells need ('cdl': the kit's spice
    netlist, 'lib', 'verilog'); none on hs333 (its platform holds only our cells)."""
    lib = KIT[t].get("lib")
    if not lib:
        return []
    ref = pdk() / "libs.ref" / lib
    if kind == "cdl":       # the kit's LVS netlist (its devices named as Magic extracts them)
        return [ref / "spice" / f"{lib}.spice"]
    if kind == "lib":
        return [ref / "lib" / f"{lib}__{corner}.lib"]
    return [ref / "verilog" / "primitives.v", ref / "verilog" / f"{lib}.v"]


# ------------------------------------------------------------------ prep -----
def lib_files(t: str) -> dict:
    return {c: ROOT / "lib" / t / f"whr_{t}__{c}.lib" for c in ("tt_025C_1v80", "ss_100C_1v60")}


def fresh_signoff(t: str) -> bool:
    """build/<t>/signoff holds a passing sign-off of every library cell, newer than every
    source: what `make test`'s signoff-<t> stage leaves."""
    from whr import library
    from whr.signoff import fresh, passed as signoff_passed
    if not fresh(t):
        return False
    r = json.loads((ROOT / "build" / t / "signoff" / "signoff.json").read_text())
    return signoff_passed(r) and all(f"{n}__wrap" in r for n in library.cell_names())


def prep(t: str, word: str, log: list, reuse: bool = False):
    py = sys.executable
    w = work(t)
    w.mkdir(parents=True, exist_ok=True)
    if reuse and fresh_signoff(t):
        log.append(f"library sign-off {t}: PASS (reused build/{t}/signoff, newer than the sources)")
    else:
        sh([py, "-m", "whr.signoff", t], w / "logs" / "signoff.log", cwd=ROOT)
        log.append(f"library sign-off {t}: PASS")
    if not all(p.exists() for p in lib_files(t).values()):
        sh([py, "-m", "whr.char", t], w / "logs" / "char.log", cwd=ROOT)
        log.append(f"Liberty {t}: characterised (python -m whr.char {t})")
    if DESIGN == blocknet.TOP:
        # the netlist: regenerated from the cell list; the committed one must match it
        net = w / f"{DESIGN}.v"
        r = subprocess.run([py, str(ROOT / "block" / "netlist.py"), "--word", word, "-o", str(net)],
                           capture_output=True, text=True)
        if r.returncode:
            raise Fail(r.stderr.strip() or r.stdout.strip())
        committed = ROOT / "block" / DESIGN / f"{DESIGN}.v"
        if word == "auto" and (not committed.exists() or committed.read_text() != net.read_text()):
            log.append(f"NOTE block/{DESIGN}/{DESIGN}.v differs from the cell list: run python "
                       "block/netlist.py and commit it (the flow uses the regenerated copy)")
    platform(t, log)


def platform(t: str, log: list):
    """Our views and the platform folder, each written into a temporary folder that
    replaces the previous one only once it is whole (whr.atomic.staged_dir)."""
    from whr.atomic import staged_dir
    with staged_dir(views_dir(t)) as vd:
        write_views(t, log, vd)
    with staged_dir(platform_dir(t)) as pd:
        write_platform(t, log, pd, platform_dir(t))


def library_gds(src: Path, names: list, out: Path):
    """Our cells (and their sub-cells) out of the sign-off GDS, without the test contexts
    (ORFS refuses orphan cells in the merged GDS)."""
    import gdstk
    from whr.errors import WhrError
    from whr.kitcheck import read_cells
    try:
        cells = read_cells(src, names)
    except WhrError as e:
        raise Fail(str(e))
    new = gdstk.Library(name="whr_lib", unit=1e-6, precision=1e-9)
    for c in cells.values():
        new.add(c)
    new.write_gds(str(out))


def write_views(t: str, log: list, vd: Path):
    """Our views as the flow reads them, into vd: the library GDS, the LEF abstract as
    lib/<t>/ has it (whr.abstract: each pin the shapes of its own net, other nets' metal
    and every cut as OBS), Liberty (tt for the flow, ss for the sign-off STA), the collected
    CDL and the Verilog models."""
    from whr import library, verilog
    from whr.abstract import library_lef
    from whr.errors import WhrError
    from whr.lib import collected_cdl
    from whr.template import Template
    tpl = Template.load(t)
    names = library.cell_names()
    so = ROOT / "build" / t / "signoff"
    library_gds(so / f"{t}.gds", names, vd / f"whr_{t}.gds")
    try:
        lef = library_lef(t, names, so)
    except WhrError as e:
        raise Fail(str(e))
    (vd / f"whr_{t}.lef").write_text(lef)
    (vd / f"whr_{t}.cdl").write_text(collected_cdl(names, t))
    for c, p in lib_files(t).items():
        shutil.copy(p, vd / p.name)
    verilog.write_verilog(t, [verilog.cell_info(n, tpl) for n in names], vd)
    log.append(f"views {views_dir(t).relative_to(ROOT)}: {len(names)} cells")


def as_shipped(t: str, pd: Path) -> dict:
    """{file: True when byte-equal to the kit platform's} for the files never edited."""
    kdir = flow_home() / "platforms" / KIT[t]["kit"]
    files = AS_SHIPPED + (("config.mk",) if KIT[t]["platform"] == KIT[t]["kit"] else ())
    return {f: filecmp.cmp(pd / f, kdir / f, shallow=False) for f in files}


def write_platform(t: str, log: list, pd: Path, final: Path):
    """hd272: a run-time copy of ORFS's sky130hd platform, whole and unedited.  hs333: a
    platform of our cells, its pdn.tcl, tapcell.tcl and make_tracks.tcl copied unedited
    from ORFS's sky130hs; `final` is where the folder will be (the paths files name)."""
    from whr import library
    kit = KIT[t]
    fh = flow_home()
    kdir = fh / "platforms" / kit["kit"]
    if kit["platform"] == kit["kit"]:
        shutil.copytree(kdir, pd, dirs_exist_ok=True)
        log.append(f"platform {final.relative_to(ROOT)}: a copy of {kdir}")
        return
    names = library.cell_names()
    vd = views_dir(t)
    shutil.copy(kdir / "lef" / kit["tlef"], pd / kit["tlef"])
    for f in AS_SHIPPED + ("setRC.tcl", "fastroute.tcl", "rcx_patterns.rules", "fill.json",
                           f"{kit['kit']}.lyp"):
        shutil.copy(kdir / f, pd / f)
    # KLayout tech from the hd .lyt (the hs .lyt writes routing on wrong layers)
    lyt = (fh / "platforms" / "sky130hd" / "sky130hd.lyt").read_text()
    lyt = lyt.replace("./platforms/sky130hd/", f"{final}/").replace("sky130hd.lyp", f"{kit['kit']}.lyp")
    (pd / f"{kit['platform']}.lyt").write_text(lyt)
    fills = " ".join(n for n in names if n.startswith("whr__fill_"))
    (pd / "config.mk").write_text(f"""\
# {kit['platform']}: ORFS platform of our cells (block/flow.py); pdn.tcl, tapcell.tcl and
# make_tracks.tcl are ORFS's {kit['kit']} ones as shipped
export PROCESS = 130
export TECH_LEF = $(PLATFORM_DIR)/{kit['tlef']}
export SC_LEF = {vd}/whr_{t}.lef
export LIB_FILES = {vd}/whr_{t}__{CORNER}.lib $(ADDITIONAL_LIBS)
export GDS_FILES = {vd}/whr_{t}.gds $(ADDITIONAL_GDS)
export DONT_USE_CELLS += whr__tap_1 {fills}
export FILL_CELLS ?= {fills}
export TIEHI_CELL_AND_PORT = whr__conb_1 HI
export TIELO_CELL_AND_PORT = whr__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = whr__buf_2 A X
export ABC_DRIVER_CELL = whr__buf_2
export ABC_LOAD_IN_FF = 5
export MATCH_CELL_FOOTPRINT = 1
export PLACE_SITE = {kit['site']}
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = whr__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/{kit['platform']}.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export CDL_FILE = {vd}/whr_{t}.cdl
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = whr__tap_1
""")
    log.append(f"platform {final.relative_to(ROOT)}: our {len(names)} cells, {', '.join(AS_SHIPPED)} of {kit['kit']}")


# ------------------------------------------------------------------ ORFS -----
# the configuration register's latches, in this order of preference: the first one the
# platform's flow can take (block/netlist.py unplaceable(): SPEC.md 2)
BANK_LATCHES = ("whr__hdlat_1", "whr__tmr_1", "whr__dmr_1", "whr__dice_1")


def bank_latch() -> str:
    bad = blocknet.unplaceable()
    ok = [c for c in BANK_LATCHES if c not in bad]
    if not ok:
        raise Fail(f"no hardened latch the platform's flow can take: {bad}")
    return ok[0]


def make_args(t: str) -> list:
    """Settings the design needs over the platform's own: the platform's config.mk sets
    LATCH_MAP_FILE (the kit's latch), so the configuration register's map
    (block/whr_config_bank/cells_latch_whr.v, onto whr__hdlat_1; onto the next latch of
    BANK_LATCHES while UNMET.md lists hdlat as one the flow cannot take) is given on the
    make line, which make ranks above every makefile."""
    if DESIGN == "whr_config_bank":
        src = ROOT / "block" / DESIGN / "cells_latch_whr.v"
        cell = bank_latch()
        if cell == BANK_LATCHES[0]:
            return [f"LATCH_MAP_FILE={src}"]
        out = work(t) / "cells_latch.v"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(src.read_text().replace(BANK_LATCHES[0], cell))
        return [f"LATCH_MAP_FILE={out}"]
    return []


def orfs(t: str, log: list):
    fh = flow_home()
    d = orfs_dirs(t)
    shutil.rmtree(work(t) / "orfs", ignore_errors=True)
    cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={ROOT / 'block' / DESIGN / f'config_{t}.mk'}",
           f"WORK_HOME={work(t) / 'orfs'}", f"NUM_CORES={NPROC}", f"FLOW_HOME={fh}"] + make_args(t)
    t0 = time.time()
    sh(cmd, work(t) / "logs" / "orfs.log", cwd=fh)
    gds = d["results"] / "6_final.gds"
    if not gds.exists():
        raise Fail(f"ORFS finished without {gds}")
    log.append(f"ORFS {t} {DESIGN}: {time.time() - t0:.0f} s")


# --------------------------------------------------------------- sign-off ----
def magic_rc() -> str:
    return str(_kit("magicrc"))


def magic_drc(gds: Path, out: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    (out / "drc.tcl").write_text(f"""\
drc off
gds readonly true
gds read {gds}
load {DESIGN}
select top cell
flatten {DESIGN}_flat
load {DESIGN}_flat
select top cell
drc euclidean on
drc style drc(full)
drc on
drc check
drc catchup
set n 0
foreach {{why boxes}} [drc listall why] {{ incr n [llength $boxes]; puts "DRCWHY [llength $boxes] $why" }}
puts "DRC_TOTAL $n"
quit -noprompt
""")
    txt = sh(["magic", "-dnull", "-noconsole", "-rcfile", magic_rc(), str(out / "drc.tcl")],
             out / "magic_drc.log", cwd=out)
    m = re.search(r"^DRC_TOTAL (\d+)", txt, re.M)
    if not m:
        raise Fail(f"magic DRC did not finish (log {out / 'magic_drc.log'})")
    why = [l[7:] for l in txt.splitlines() if l.startswith("DRCWHY ")]
    return {"count": int(m[1]), "why": why}


def klayout_drc(gds: Path, out: Path) -> dict:
    deck = pdk() / "libs.tech" / "klayout" / "drc" / f"{pdk().name}_mr.drc"
    rep = (out / "klayout_drc.lyrdb").resolve()
    rep.unlink(missing_ok=True)
    sh(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={DESIGN}",
        "-rd", f"report={rep}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
        "-rd", f"thr={NPROC}"], out / "klayout_drc.log", cwd=out)
    root = ET.parse(rep).getroot()
    ncat = len(list(root.iter("category")))
    items = [(it.findtext("category") or "").strip("'") for it in root.find("items").iter("item")]
    if ncat < 100:
        raise Fail(f"{rep}: only {ncat} rule categories: the deck checked nothing")
    cats = {}
    for c in items:
        cats[c] = cats.get(c, 0) + 1
    return {"count": len(items), "categories_run": ncat, "by_rule": cats}


def lvs(t: str, gds: Path, out: Path) -> dict:
    d = orfs_dirs(t)
    out.mkdir(parents=True, exist_ok=True)
    masters = [views_dir(t) / f"whr_{t}.cdl"] + kit_files(t, "cdl")
    # schematic: the routed design (supplies, taps, fillers) from openroad + the cells' CDL
    (out / "cdl.tcl").write_text(f"""\
read_db {d['results'] / '6_final.odb'}
write_cdl -masters {{{' '.join(str(m) for m in masters)}}} -include_fillers {out / 'top.cdl'}
""")
    sh(["openroad", "-no_init", "-exit", str(out / "cdl.tcl")], out / "cdl.log", cwd=out)
    (out / "extract.tcl").write_text(f"""\
gds readonly true
gds read {gds}
load {DESIGN}
select top cell
extract path {out}
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice -p {out} -o {out / 'layout.spice'}
quit -noprompt
""")
    sh(["magic", "-dnull", "-noconsole", "-rcfile", magic_rc(), str(out / "extract.tcl")],
       out / "extract.log", cwd=out)
    # one schematic file: the cells' CDL then the top
    sch = out / "schematic.cdl"
    sch.write_text("\n".join(m.read_text() for m in masters) + "\n" + (out / "top.cdl").read_text())
    setup = pdk() / "libs.tech" / "netgen" / f"{pdk().name}_setup.tcl"
    rpt = out / "lvs.out"
    rpt.unlink(missing_ok=True)
    sh(["netgen", "-batch", "lvs", f"{out / 'layout.spice'} {DESIGN}", f"{sch} {DESIGN}", str(setup),
        str(rpt), "-json"], out / "netgen.log", cwd=out, check=False)
    from whr.signoff import lvs_result
    res = lvs_result(rpt)
    text = rpt.read_text() if rpt.exists() else ""
    m = re.findall(r"Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)", text)
    # must-fail control: the same schematic with the first inputs of two instances of one
    # of our cells swapped (two XOR gates in the parity store, two latches' D elsewhere)
    lines = re.sub(r"\n\+", " ", sch.read_text()).splitlines()     # continuation lines joined
    master = "whr__xor2_1" if DESIGN == blocknet.TOP else bank_latch()
    xs = [i for i, l in enumerate(lines) if l.startswith("X") and l.split()[-1] == master]
    bad = out / "schematic_swapped.cdl"
    i, j = xs[0], next(k for k in xs[1:] if lines[k].split()[1] != lines[xs[0]].split()[1])
    a, b = lines[i].split(), lines[j].split()
    a[1], b[1] = b[1], a[1]
    lines[i], lines[j] = " ".join(a), " ".join(b)
    bad.write_text("\n".join(lines) + "\n")
    brpt = out / "lvs_swapped.out"
    brpt.unlink(missing_ok=True)
    sh(["netgen", "-batch", "lvs", f"{out / 'layout.spice'} {DESIGN}", f"{bad} {DESIGN}", str(setup),
        str(brpt)], out / "netgen_swapped.log", cwd=out, check=False)
    return {"result": res, "devices": m[-1] if m else None, "must_fail_control": lvs_result(brpt)}


def rcx(t: str, out: Path, spec: dict) -> dict:
    """One OpenRCX extraction of the routed block (6_final.odb) per RC corner the timing
    specification pairs with a Liberty corner, with that corner's rules file of the kit:
    out/rcx_<rc>/rcx.tcl writes out/rcx_<rc>/<design>.spef (block/timing.py follows each
    STA script's SPEF back to the script beside it)."""
    d = orfs_dirs(t)
    res = {}
    for rc in dict.fromkeys(c["rc"] for c in spec["corners"].values()):
        rules = timing.rules_file(spec, rc)
        if not rules.exists():
            raise Fail(f"RC corner {rc}: no rules file {rules}")
        w = out / f"rcx_{rc}"
        w.mkdir(parents=True, exist_ok=True)
        spef = w / f"{DESIGN}.spef"
        spef.unlink(missing_ok=True)
        (w / timing.RCX_SCRIPT).write_text(f"""\
read_db {d['results'] / '6_final.odb'}
define_process_corner -ext_model_index 0 {rc}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
""")
        t0 = time.time()
        sh(["openroad", "-no_init", "-exit", str(w / timing.RCX_SCRIPT)], w / "rcx.log", cwd=w)
        if not spef.exists():
            raise Fail(f"RC corner {rc}: no SPEF written (log {w / 'rcx.log'})")
        res[rc] = {"rules": str(rules.relative_to(pdk().parent)), "spef": str(spef.relative_to(ROOT)),
                   **timing.spef_totals(spef), "seconds": round(time.time() - t0, 1)}
    return res


def sta(t: str, out: Path, corner: str, spec: dict) -> dict:
    """OpenSTA at one corner of the timing specification (block/timing.yaml): its Liberty
    (ours, and the kit's on hd272), 6_final.v, 6_final.sdc, its derates, the SPEF of its RC
    corner (rcx); worst setup / hold slack, max-transition and max-capacitance checks,
    unconstrained endpoints."""
    c = spec["corners"][corner]
    d = orfs_dirs(t)
    out.mkdir(parents=True, exist_ok=True)
    libs = [views_dir(t) / f"whr_{t}__{c['liberty']}.lib"] + kit_files(t, "lib", c["liberty"])
    spef = out.parent / f"rcx_{c['rc']}" / f"{DESIGN}.spef"
    script = out / "sta.tcl"
    reads = "\n".join(f"read_liberty {p}" for p in libs)
    script.write_text(f"""\
# corner {corner} of {timing.SPEC.relative_to(ROOT)}: Liberty {c['liberty']}, RC {c['rc']}
{reads}
read_verilog {d['results'] / '6_final.v'}
link_design {DESIGN}
read_sdc {d['results'] / '6_final.sdc'}
set_timing_derate -early {c['derate']['early']}
set_timing_derate -late {c['derate']['late']}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "STA_BEGIN"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap input_pins}} -digits 3
report_checks -path_delay min -digits 3
puts "WNS_MAX [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "WNS_MIN [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
report_tns
puts "LIMITS_BEGIN"
report_check_types -max_slew -max_capacitance -digits 4
puts "LIMITS_END"
puts "MAX_SLEW_VIOLATIONS [sta::max_slew_violation_count]"
puts "MAX_CAP_VIOLATIONS [sta::max_capacitance_violation_count]"
report_check_types -max_slew -max_capacitance -violators
puts "UNCONSTRAINED_BEGIN"
report_checks -unconstrained -path_delay max -group_path_count 1000 -format end
puts "UNCONSTRAINED_END"
check_setup -verbose -unconstrained_endpoints
puts "CHECK_SETUP_END"
""")
    txt = sh(["sta", "-no_init", "-exit", str(script)], out / "sta.log", cwd=out, check=False)
    res = {"log": str((out / 'sta.log').relative_to(ROOT)), "liberty": c["liberty"], "rc": c["rc"],
           "derate": dict(c["derate"])}
    for k in ("WNS_MAX", "WNS_MIN"):
        m = re.search(rf"^{k} (\S+)", txt, re.M)
        res[k.lower()] = float(m[1]) if m else None
    for k, key in (("MAX_SLEW_VIOLATIONS", "max_slew_violations"), ("MAX_CAP_VIOLATIONS", "max_cap_violations")):
        m = re.search(rf"^{k} (\d+)", txt, re.M)
        res[key] = int(m[1]) if m else None
    res.update(limit_checks(txt.split("LIMITS_BEGIN")[-1].split("LIMITS_END")[0]))
    cs = txt.split("UNCONSTRAINED_END")[-1].split("CHECK_SETUP_END")[0]
    m = re.search(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?", cs)
    res["unconstrained_endpoints"] = int(m[1]) if m else 0
    res["unconstrained_list"] = [l.strip() for l in cs.splitlines()[1:] if l.strip() and "Warning" not in l]
    res["errors"] = [l for l in txt.splitlines() if l.startswith("Error")]
    worst = worst_max_path(txt)
    if worst:
        res["worst_path"] = worst
    res["black_boxes"] = re.findall(r"module (\S+) not found\. Creating black box for (\S+)\.", txt)
    return res


def worst_max_path(txt: str) -> str | None:
    """'<startpoint> -> <endpoint>, slack <ns> ns' of the max path of least slack in the STA
    output between STA_BEGIN and WNS_MAX (report_checks prints the worst path of each path
    group); None without a max path."""
    body = txt.split("STA_BEGIN")[-1].split("WNS_MAX")[0]
    paths = []
    for blk in body.split("Startpoint: ")[1:]:
        ep = re.search(r"Endpoint: (.*)", blk)
        sl = re.search(r"(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", blk)
        typ = re.search(r"Path Type: (\w+)", blk)
        if ep and sl and typ and typ[1] == "max":
            paths.append((float(sl[1]), blk.splitlines()[0].strip(), ep[1].strip()))
    if not paths:
        return None
    sl, sp, ep = min(paths)
    return f"{sp} -> {ep}, slack {sl:.3f} ns"


def timing_spec(t: str, out: Path, spec: dict) -> dict:
    """block/timing.py on the STA scripts just written and block/<design>/constraint.sdc."""
    try:
        return timing.check(DESIGN, {c: out / timing.step(c) / "sta.tcl" for c in spec["corners"]},
                            ROOT / "block" / DESIGN / "constraint.sdc", out / "spec", spec)
    except timing.SpecError as e:
        raise Fail(str(e)) from None


def limit_checks(txt: str) -> dict:
    """The worst pin of each design-rule check report_check_types prints (max slew, max
    capacitance): {'max_slew': {pin, limit, value, slack}, ...}; a check with no pin to
    report (nothing constrained) is missing, which fails the block."""
    res = {}
    for name, key in (("max slew", "max_slew"), ("max capacitance", "max_cap")):
        m = re.search(rf"^{name}\s*$.*?^-+\s*$\s*^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\((MET|VIOLATED)\)",
                      txt, re.M | re.S)
        if m:
            res[key] = {"pin": m[1], "limit": float(m[2]), "value": float(m[3]), "slack": float(m[4])}
    return res


# The test bench's $random seed: every $random draws from one integer set to this, so every
# run (and every simulator) applies the same words.  0 is where Icarus starts its unseeded
# $random: the words are those of the runs before the seed was explicit.
SIM_SEED = 0

SIM_TB = r"""
`timescale 1ns / 1ps
module tb;
    reg  [7:0] d;
    reg        we, chk;
    wire [7:0] q;
    wire       par, err;
    integer    i, fails, bit;
    integer    seed;              // every $random draws from it: the same vectors on every run
    reg [7:0]  w;
    reg        fv;
    {top} dut (.d(d), .we(we), .chk(chk), .q(q), .par(par), .err(err));
    // the delays the cells' models apply (their specify paths, iverilog -gspecify): from the
    // enable's rising edge at the port to the last change of q (a write) and of err (a check)
    real       t0, t_q, t_err, dq_min, dq_max, de_min, de_max;
    integer    n_q, n_e;
    always @(q) t_q = $realtime;
    always @(err) t_err = $realtime;

    task write(input [7:0] v);
        begin
            d = v; #2 we = 1; t0 = $realtime; #5 we = 0;
            if (t_q >= t0) begin
                if (n_q == 0 || t_q - t0 < dq_min) dq_min = t_q - t0;
                if (n_q == 0 || t_q - t0 > dq_max) dq_max = t_q - t0;
                n_q = n_q + 1;
            end
            #2 d = $random(seed);
        end
    endtask
    task check(input expect);
        begin
            #2 chk = 1; t0 = $realtime; #5 chk = 0;
            if (t_err >= t0) begin
                if (n_e == 0 || t_err - t0 < de_min) de_min = t_err - t0;
                if (n_e == 0 || t_err - t0 > de_max) de_max = t_err - t0;
                n_e = n_e + 1;
            end
            #2;
            if (err !== expect) begin
                fails = fails + 1;
                $display("FAIL word %h q %h par %b: err %b, expected %b", w, q, par, err, expect);
            end
{shadows}
        end
    endtask

    initial begin
        seed = {seed}; fails = 0; we = 0; chk = 0; d = 0; n_q = 0; n_e = 0; t_q = -1; t_err = -1;
        for (i = 0; i < 64; i = i + 1) begin
            w = $random(seed);
            write(w);
            if (q !== w || par !== ^w) begin
                fails = fails + 1; $display("FAIL write %h: q %h par %b", w, q, par);
            end
            check(1'b0);
            bit = {{$random(seed)}} % 9;
            fv = ~(bit < 8 ? w[bit] : ^w);
            // upset one stored bit (the latch's state) and see the flag
            case (bit)
{cases}
            endcase
            #1;
            if ((bit < 8 ? q[bit] : par) !== fv) begin
                fails = fails + 1; $display("FAIL upset of bit %0d did not reach its output", bit);
            end
            check(1'b1);
            case (bit)
{releases}
            endcase
            write(w ^ 8'h5a);            // a new word clears the error at the next check
            check(1'b0);
        end
        $display("SIM_DELAY we->q %0d %0.4f %0.4f chk->err %0d %0.4f %0.4f", n_q, dq_min, dq_max,
                 n_e, de_min, de_max);
        $display("SIM_DONE words=%0d fails=%0d seed={seed}", i, fails);
        $finish;
    end
endmodule
"""

INST_RE = re.compile(r"^\s*(whr__\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)


def instances(netv: str) -> dict:
    """{instance: (cell, {pin: net})} of a flat structural netlist."""
    return {n: (c, {p: x.strip() for p, x in re.findall(r"\.(\w+)\(([^()]*)\)", body)})
            for c, n, body in INST_RE.findall(netv)}


def state_regs(models: str) -> dict:
    """{cell: {output pin: state reg}} from our Verilog models (`assign Q = IQ;`)."""
    res = {}
    for cell, body in re.findall(r"^module (\w+)\s*\((.*?)^endmodule", models, re.M | re.S):
        regs = set(re.findall(r"^\s*reg (\w+);", body, re.M))
        pins = {p: r for p, r in re.findall(r"^\s*assign (\w+) = (\w+);", body, re.M) if r in regs}
        if pins:
            res[cell] = pins
    return res


def storage_bits(netv: str, models: str) -> tuple:
    """The state reg holding each stored bit (q[0..7], then par: the latch output that
    drives the port) and the shadow copies (a latch output that copies q[j] at chk)."""
    insts, regs = instances(netv), state_regs(models)
    drives, shadows = {}, []
    for name, (cell, pins) in insts.items():
        for pin, reg in regs.get(cell, {}).items():
            net = pins.get(pin)
            drives[net] = f"{name}.{reg}"
            dpin = "D" + pin[1:]                       # Q -> D, Q2 -> D2
            src = pins.get(dpin)
            if pins.get("GATE") == "chk_g" and src and re.fullmatch(r"q\[\d\]", src):
                shadows.append((net, src))
    want = [f"q[{i}]" for i in range(8)] + ["par"]
    miss = [n for n in want if n not in drives]
    if miss:
        raise Fail(f"simulation: no latch of ours drives {', '.join(miss)} in 6_final.v")
    return [drives[n] for n in want], shadows


def bench_text(order: list, shadows: list, seed: int = SIM_SEED) -> str:
    """The gate-level test bench: `order` the state regs of q[0..7] and par (instance.reg
    under dut), `shadows` the (net, source) shadow copies checked after every check."""
    cases = "\n".join(f"                {k}: force dut.{s} = fv;" for k, s in enumerate(order))
    rel = "\n".join(f"                {k}: release dut.{s};" for k, s in enumerate(order))
    # each shadow copy of a stored bit (captured at chk) must equal it after every check
    sig = lambda n: n if n.startswith("q[") else f"dut.{n}"  # noqa: E731
    shadow_chk = "\n".join(
        f"            if ({sig(net)} !== {sig(src)}) begin fails = fails + 1; "
        f"$display(\"FAIL shadow {net} %b != {src} %b\", {sig(net)}, {sig(src)}); end"
        for net, src in shadows)
    return (SIM_TB.replace("{top}", DESIGN).replace("{cases}", cases).replace("{releases}", rel)
            .replace("{shadows}", shadow_chk).replace("{seed}", str(int(seed)))
            .replace("{{", "{").replace("}}", "}"))


def simulate(t: str, out: Path) -> dict:
    """Icarus on the routed 6_final.v with our cells' Verilog models (and the kit's for its
    cells): the parity store's generated bench (bench_text), the configuration register's
    block/whr_config_bank/tb.v."""
    d = orfs_dirs(t)
    out.mkdir(parents=True, exist_ok=True)
    final = d["results"] / "6_final.v"
    netv = final.read_text()
    models = views_dir(t) / f"whr_{t}.v"
    kit = kit_files(t, "verilog") if re.search(r"^\s*sky130_fd_sc_\w+\s", netv, re.M) else []
    res = {}
    if DESIGN == blocknet.TOP:
        order, shadows = storage_bits(netv, models.read_text())
        tb = out / "tb.v"
        tb.write_text(bench_text(order, shadows))
        res = {"upset_states": order, "shadows_checked": [f"{a} = {b}" for a, b in shadows]}
    else:
        tb = ROOT / "block" / DESIGN / "tb.v"
    exe = out / "tb.vvp"
    defs = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] if kit else []
    # -gspecify: our models' specify paths apply their delays (the Liberty's at the
    # datasheets' point); Icarus does not run $setuphold and no SDF is annotated (README)
    log = sh(["iverilog", "-g2005", "-gspecify", *defs, "-o", str(exe), *map(str, kit), str(models),
              str(final), str(tb)], out / "iverilog.log", cwd=out)
    txt = sh(["vvp", "-n", str(exe)], out / "vvp.log", cwd=out)
    m = re.search(r"SIM_DONE words=(\d+) fails=(\d+)", txt)
    if not m:
        raise Fail(f"simulation did not finish (log {out / 'vvp.log'})")
    d = re.search(r"^SIM_DELAY (.*)$", txt, re.M)
    delays = {a: {"n": int(n), "min": float(lo), "max": float(hi)}
              for a, n, lo, hi in re.findall(r"(\S+->\S+) (\d+) (\S+) (\S+)", d[1] if d else "")}
    return {"words": int(m[1]), "fails": int(m[2]), "specify": True, "delay_ns": delays,
            "timing_checks_not_run": len(re.findall(r"Timing checks are not supported", log)), **res}


def png(gds: Path, dest: Path, out: Path):
    script = out / "png.py"
    script.write_text(f"""
import pya
lv = pya.LayoutView()
lv.load_layout({str(gds)!r}, 0)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
lv.load_layer_props({str(work_t_lyp(gds))!r}) if {work_t_lyp(gds).exists()!r} else None
lv.zoom_fit()
lv.save_image({str(dest)!r}, 900, 900)
""")
    sh(["klayout", "-b", "-r", str(script)], out / "png.log", cwd=out)


def work_t_lyp(gds: Path) -> Path:
    return pdk() / "libs.tech" / "klayout" / "tech" / f"{pdk().name}.lyp"


def design_numbers(t: str) -> dict:
    d = orfs_dirs(t)
    res = {}
    rpt = d["logs"] / "6_report.log"
    txt = rpt.read_text() if rpt.exists() else ""
    m = re.search(r"Design area (\S+) um\^2 (\S+)% utilization", txt)
    if m:
        res["cell_area_um2"], res["utilisation_pct"] = float(m[1]), float(m[2])
    odb_info = work(t) / "signoff" / "die.txt"
    (work(t) / "signoff").mkdir(parents=True, exist_ok=True)
    script = work(t) / "signoff" / "die.tcl"
    script.write_text(f"""\
read_db {d['results'] / '6_final.odb'}
set b [ord::get_db_block]
set die [$b getDieArea]
set core [$b getCoreArea]
puts "DIE [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
puts "CORE [ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]]"
set n 0; set m {{}}
foreach i [$b getInsts] {{ incr n; dict incr m [[$i getMaster] getName] }}
puts "INSTS $n"
dict for {{k v}} $m {{ puts "MASTER $k $v" }}
""")
    txt = sh(["openroad", "-no_init", "-exit", str(script)], odb_info, cwd=script.parent)
    m = re.search(r"^DIE (\S+) (\S+)", txt, re.M)
    if m:
        res["die_um"] = [float(m[1]), float(m[2])]
    m = re.search(r"^CORE (\S+) (\S+)", txt, re.M)
    if m:
        res["core_um"] = [float(m[1]), float(m[2])]
    res["masters"] = {k: int(v) for k, v in re.findall(r"^MASTER (\S+) (\d+)", txt, re.M)}
    return res


def router_drc(t: str) -> dict:
    """Violations the detailed router left (ORFS goes on after its last iteration): a short
    between two nets there is caught by LVS, not by either DRC deck."""
    rpt = orfs_dirs(t)["reports"] / "5_route_drc.rpt"
    if not rpt.exists():
        raise Fail(f"{rpt} missing")
    kinds = re.findall(r"^violation type: (.*)$", rpt.read_text(), re.M)
    return {"count": len(kinds), "types": sorted(set(kinds))}


def signoff(t: str, log: list) -> dict:
    d = orfs_dirs(t)
    gds = d["results"] / "6_final.gds"
    out = work(t) / "signoff"
    out.mkdir(parents=True, exist_ok=True)
    try:
        spec = timing.load()
    except timing.SpecError as e:
        raise Fail(str(e)) from None
    rep = {"template": t, "design": DESIGN,
           "platform": {"name": KIT[t]["platform"], "as_shipped": as_shipped(t, platform_dir(t))}}
    if DESIGN == "whr_config_bank":
        rep["latch"] = bank_latch()
    steps = [("magic_drc", lambda: magic_drc(gds, out / "magic")),
             ("klayout_drc", lambda: klayout_drc(gds, out / "klayout")),
             ("lvs", lambda: lvs(t, gds, out / "lvs")),
             ("rcx", lambda: rcx(t, out, spec))]
    steps += [(timing.step(c), lambda c=c: sta(t, out / timing.step(c), c, spec)) for c in spec["corners"]]
    steps += [("timing_spec", lambda: timing_spec(t, out, spec)),
             ("sim", lambda: simulate(t, out / "sim")),
             ("design", lambda: design_numbers(t)),
             ("router", lambda: router_drc(t))]
    for name, fn in steps:
        t0 = time.time()
        try:
            rep[name] = fn()
        except Fail as e:
            rep[name] = {"error": str(e)}
        rep[name]["seconds"] = round(time.time() - t0, 1) if isinstance(rep[name], dict) else None
        log.append(f"  {name}: {summary(name, rep[name])}")
    try:
        png(gds, out_dir() / f"{DESIGN}_{t}.png", out)
    except Fail as e:
        log.append(f"  png: {e}")
    return rep


def summary(name: str, r: dict) -> str:
    if "error" in r:
        return "ERROR " + r["error"].splitlines()[0]
    if name in ("magic_drc", "klayout_drc"):
        return f"{r['count']} errors" + (f" {r.get('by_rule') or r.get('why')}" if r["count"] else "")
    if name == "lvs":
        return (f"{r['result']} (top-level instances {r['devices']}; must-fail control with the first "
                f"inputs of two cells swapped: {r['must_fail_control']})")
    if name == "rcx":
        return "; ".join(f"RC {rc}: {x['rules']}, {x['nets']} nets, {x['total_cap_pf']} pF, {x['total_res_ohm']} ohm"
                         for rc, x in r.items() if isinstance(x, dict))
    if name == "timing_spec":
        return ("as specified" if not r["mismatches"] else f"{len(r['mismatches'])} differences from "
                f"{r['spec']}: " + "; ".join(r["mismatches"][:6])) + " (" + ", ".join(
                    f"{c}: {x['rc']}" for c, x in r["corners"].items()) + ")"
    if name.startswith("sta"):
        return (f"{r['liberty']} + RC {r['rc']}: "
                f"WNS max {r['wns_max']} ns, min {r['wns_min']} ns, unconstrained endpoints "
                f"{r['unconstrained_endpoints']}, worst {r.get('worst_path')}"
                + f", max slew / cap violations {r['max_slew_violations']} / {r['max_cap_violations']}"
                + (f", black boxes (no Liberty) {r['black_boxes']}" if r.get("black_boxes") else "")
                + (f", errors {r['errors']}" if r["errors"] else ""))
    if name == "sim":
        return (f"{r['words']} words, {r['fails']} failures; model delays applied (-gspecify): "
                + ", ".join(f"{a} {x['min']:.3f}-{x['max']:.3f} ns ({x['n']})" for a, x in r.get("delay_ns", {}).items())
                + f"; timing checks not run by Icarus: {r.get('timing_checks_not_run')}")
    if name == "router":
        return f"{r['count']} violations left by the detailed router" + (f" {r['types']}" if r["count"] else "")
    if name == "design":
        return f"die {r.get('die_um')} um, cell area {r.get('cell_area_um2')} um2, utilisation {r.get('utilisation_pct')} %"
    return str(r)


def failed_checks(rep: dict) -> list:
    """The checks of the block that did not pass (empty: the block passes): the platform
    as shipped, both DRCs, the router, LVS and its must-fail control, the simulation, the
    STA at every corner of the timing specification, and the STA's constraints, Liberty
    and RC as specified."""
    try:
        corners = timing.load()["corners"]
    except timing.SpecError as e:
        return [f"timing specification: {e}"]

    def ok(f):
        try:
            return bool(f())
        except (KeyError, TypeError):
            return False
    checks = [("platform as shipped", lambda: all(rep["platform"]["as_shipped"].values())),
              ("Magic DRC", lambda: rep["magic_drc"]["count"] == 0),
              ("KLayout DRC", lambda: rep["klayout_drc"]["count"] == 0),
              ("router", lambda: rep["router"]["count"] == 0),
              ("LVS", lambda: rep["lvs"]["result"] == "match" and rep["lvs"]["must_fail_control"] != "match"),
              ("simulation", lambda: rep["sim"]["fails"] == 0)]
    for c in corners:
        s = lambda c=c: rep[timing.step(c)]       # noqa: E731
        checks += [(f"STA {c} slack", lambda s=s: s()["wns_max"] >= 0 and s()["wns_min"] >= 0),
                   (f"STA {c} constrained", lambda s=s: s()["unconstrained_endpoints"] == 0
                    and not s()["errors"] and not s()["black_boxes"]),
                   (f"STA {c} max transition", lambda s=s: s()["max_slew_violations"] == 0 and "max_slew" in s()),
                   (f"STA {c} max capacitance", lambda s=s: s()["max_cap_violations"] == 0 and "max_cap" in s())]
    checks += [("timing as specified", lambda: set(rep["timing_spec"]["corners"]) == set(corners)
                and rep["timing_spec"]["mismatches"] == [])]
    return [name for name, f in checks if not ok(f)]


def passed(rep: dict) -> bool:
    """Every check of the block (failed_checks)."""
    return not failed_checks(rep)


def orfs_failure(t: str, msg: str) -> str:
    """The first ORFS error (stage log and message) for the report."""
    logs = sorted(orfs_dirs(t)["logs"].glob("*.log"), key=lambda p: p.stat().st_mtime)
    for lg in reversed(logs):
        m = re.search(r"^\[ERROR [^\]]+\].*$", lg.read_text(errors="replace"), re.M)
        if m:
            return f"{lg.name}: {m[0]}"
    return msg.splitlines()[0]


OUT = None     # --out: reports and PNG elsewhere, README untouched


def out_dir() -> Path:
    if OUT is None:
        return ROOT / "block" / DESIGN
    OUT.mkdir(parents=True, exist_ok=True)
    return OUT


def write_report(t: str, rep: dict):
    from whr.atomic import atomic_write
    atomic_write(work(t) / "report.json", json.dumps(rep, indent=1, default=str))
    atomic_write(out_dir() / f"report_{t}.json", json.dumps(rep, indent=1, default=str) + "\n")
    if OUT is None:
        update_readme()


def update_readme():
    """The results table of block/README.md (between the RESULTS markers) from the
    committed reports."""
    readme = ROOT / "block" / "README.md"
    if not readme.exists():
        return
    cols = [(d, t) for d in DESIGNS for t in ("hs333", "hd272")]
    rows = ["| | " + " | ".join(f"{d} {t}" for d, t in cols) + " |", "|---" * (len(cols) + 1) + "|"]
    reps = {}
    for d, t in cols:
        p = ROOT / "block" / d / f"report_{t}.json"
        reps[d, t] = json.loads(p.read_text()) if p.exists() else {}

    def cell(r, f):
        try:
            return f(r)
        except (KeyError, TypeError, IndexError):
            return "-"
    try:
        corners = list(timing.load()["corners"])
    except timing.SpecError:
        corners = ["tt"]
    cn = " / ".join(corners)

    def per(r, f):
        return " / ".join(f(r[timing.step(c)]) for c in corners)
    items = [
        ("result", lambda r: "PASS" if r["pass"] else ("FAIL: " + (r.get("blocked") or ", ".join(r.get("failed", []))))),
        ("die / core (um)", lambda r: f"{r['design']['die_um'][0]:g} x {r['design']['die_um'][1]:g} / "
                                      f"{r['design']['core_um'][0]:g} x {r['design']['core_um'][1]:g}"),
        ("cell area (um2), utilisation", lambda r: f"{r['design']['cell_area_um2']:g}, {r['design']['utilisation_pct']:g} %"),
        ("platform (files as shipped)", lambda r: f"{r['platform']['name']} (" + ", ".join(
            f"{f} {'yes' if ok else 'NO'}" for f, ok in r['platform']['as_shipped'].items()) + ")"),
        ("instances (with taps, fill)", lambda r: str(sum(r['design']['masters'].values()))),
        ("hardened latches", lambda r: ", ".join(f"{m} {n}" for m, n in sorted(r['design']['masters'].items())
                                                 if m in BANK_LATCHES) or "none"),
        (f"STA corners {cn}: Liberty + RC", lambda r: ", ".join(
            f"{r[timing.step(c)]['liberty']} + {r[timing.step(c)]['rc']}" for c in corners)),
        ("RC extractions: total net C (pF), R (ohm)", lambda r: ", ".join(
            f"{rc} {x['total_cap_pf']:.4f}, {x['total_res_ohm']:.0f}" for rc, x in r["rcx"].items()
            if isinstance(x, dict))),
        (f"worst setup slack {cn} (ns)", lambda r: per(r, lambda s: f"{s['wns_max']:.3f}")),
        (f"worst hold slack {cn} (ns)", lambda r: per(r, lambda s: f"{s['wns_min']:.3f}")),
        ("worst path (tt)", lambda r: r["sta"]["worst_path"]),
        (f"worst max-transition slack {cn} (ns)", lambda r: per(r, lambda s: f"{s['max_slew']['slack']:.3f}")),
        (f"worst max-capacitance slack {cn} (pF)", lambda r: per(r, lambda s: f"{s['max_cap']['slack']:.4f}")),
        (f"max-transition / max-capacitance violations {cn}", lambda r: per(
            r, lambda s: f"{s['max_slew_violations']}, {s['max_cap_violations']}")),
        (f"unconstrained endpoints {cn}", lambda r: per(r, lambda s: str(s["unconstrained_endpoints"]))),
        ("constraints, Liberty, RC as block/timing.yaml", lambda r: "yes" if not r["timing_spec"]["mismatches"]
         else f"NO: {len(r['timing_spec']['mismatches'])} differences"),
        ("STA black boxes (no Liberty)", lambda r: ", ".join(f"{c} ({i})" for c, i in r["sta"]["black_boxes"]) or "none"),
        ("Magic drc(full) errors", lambda r: str(r["magic_drc"]["count"])),
        ("KLayout sky130A_mr.drc errors (rules run)", lambda r: f"{r['klayout_drc']['count']} ({r['klayout_drc']['categories_run']})"),
        ("netgen LVS", lambda r: r["lvs"]["result"]),
        ("violations left by the detailed router", lambda r: str(r["router"]["count"])),
        ("gate-level simulation (Icarus)", lambda r: f"{r['sim']['words']} words, {r['sim']['fails']} failures, " + (
            "the models' specify delays: " + ", ".join(f"{a} {x['min']:.3f}-{x['max']:.3f} ns"
                                                      for a, x in r["sim"]["delay_ns"].items())
            if r["sim"].get("specify") else "zero delay")),
        ("wall time (s)", lambda r: f"{r['wall_seconds']:g}"),
    ]
    for label, f in items:
        rows.append(f"| {label} | " + " | ".join(cell(reps[c], f) for c in cols) + " |")
    text = readme.read_text()
    a, b = "<!-- RESULTS -->", "<!-- /RESULTS -->"
    if a in text and b in text:
        text = text[:text.index(a) + len(a)] + "\n" + "\n".join(rows) + "\n" + text[text.index(b):]
        from whr.atomic import atomic_write
        atomic_write(readme, text)


def main(argv=None):
    global OUT, DESIGN
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("template", choices=sorted(KIT))
    ap.add_argument("--design", default=DESIGN, choices=DESIGNS)
    ap.add_argument("--steps", default="prep,orfs,signoff")
    ap.add_argument("--word", default="auto", choices=["auto", "dlat", "mbl4_slit", "mbl4_shared"])
    ap.add_argument("--reuse-signoff", action="store_true",
                    help="skip the library sign-off when build/<t>/signoff passed and is newer "
                         "than the sources (make test runs it first)")
    ap.add_argument("--out", default=None,
                    help="write report_<t>.json and the PNG into this folder instead of block/ "
                         "(block/README.md is then left alone)")
    a = ap.parse_args(argv)
    OUT = Path(a.out).resolve() if a.out else None
    DESIGN = a.design
    t, steps = a.template, a.steps.split(",")
    t0 = time.time()
    log = []
    try:
        if "prep" in steps:
            prep(t, a.word, log, a.reuse_signoff)
        if "orfs" in steps:
            try:
                orfs(t, log)
            except Fail as e:
                blocked = orfs_failure(t, str(e))
                rep = {"template": t, "design": DESIGN, "pass": False, "blocked": blocked,
                       "wall_seconds": round(time.time() - t0, 1)}
                write_report(t, rep)
                print("\n".join(log))
                print(f"BLOCK {t}: FAIL in ORFS: {blocked}")
                return 1
        rep = None
        if "signoff" in steps:
            log.append(f"sign-off {t}:")
            rep = signoff(t, log)
    except Fail as e:
        print("\n".join(log))
        print(f"BLOCK {t}: cannot run: {e}", file=sys.stderr)
        return 2
    wall = time.time() - t0
    print("\n".join(log))
    if rep is not None:
        rep["wall_seconds"] = round(wall, 1)
        rep["steps"] = steps
        rep["failed"] = failed_checks(rep)
        rep["pass"] = not rep["failed"]
        write_report(t, rep)
        print(f"BLOCK {t}: {'PASS' if rep['pass'] else 'FAIL'} ({wall:.0f} s)")
        return 0 if rep["pass"] else 1
    print(f"BLOCK {t}: steps {','.join(steps)} done ({wall:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
