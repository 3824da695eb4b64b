"""Place, route and sign off the parity-checked storage block on our own cells.

    python block/flow.py <template> [--steps prep,orfs,signoff] [--word dlat|mbl4_slit|mbl4_shared]

Steps (everything generated lands in build/block/<t>/):
  prep     the library sign-off (python -m whr.signoff <t>: our cells' GDS and LEF built
           from source), Liberty (python -m whr.char <t> when lib/<t>/ has none), the
           netlist (block/netlist.py, checked against block/whr_parity_store.v), and the
           ORFS platform folder build/block/<t>/platform: our LEF / Liberty / GDS / CDL /
           Verilog models, the kit platform's tech LEF, tracks, RC and fastroute files
           (run-time copies), our pdn.tcl, tapcell.tcl and a KLayout .lyt made from the
           sky130hd one (the sky130hs one writes routing on wrong layers);
  orfs     make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config_<t>.mk NUM_CORES=$(nproc)
           (synthesis skipped: SYNTH_NETLIST_FILES);
  signoff  on 6_final.gds (our cells' GDS merged in by ORFS): Magic drc(full) of the
           flattened block, the kit KLayout deck (feol, beol, offgrid), netgen LVS of the
           Magic extraction against the routed netlist (openroad write_cdl) expanded with
           our CDL, OpenSTA (Liberty + 6_final.v + SPEF), an Icarus gate-level simulation
           of 6_final.v with our Verilog models, a PNG; block/report_<t>.json and the
           numbers in block/README.md.
Exit 0 when every check passes, 1 when a check fails, 2 when a step could not run.
"""
from __future__ import annotations

import argparse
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
from whr.procs import die_with_parent  # noqa: E402
from whr.tools import ncpu  # noqa: E402

DESIGN = blocknet.TOP
KIT = {
    "hs333": dict(platform="sky130hs", tlef="sky130_fd_sc_hs.tlef", site="unit", site2="unitdbl"),
    "hd272": dict(platform="sky130hd", tlef="sky130_fd_sc_hd.tlef", site="unithd", site2="unithddbl"),
}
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
    return ROOT / "build" / "block" / t


def orfs_dirs(t: str) -> dict:
    w = work(t) / "orfs"
    plat = f"whr_{t}"
    return {k: w / k / plat / DESIGN / "base" for k in ("results", "logs", "reports", "objects")}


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

    # netlist: regenerated from the cell list; the committed one must match it
    net = w / f"{DESIGN}.v"
    r = subprocess.run([py, str(ROOT / "block" / "netlist.py"), "--word", word, "-o", str(net)],
                       capture_output=True, text=True)
    if r.returncode:
        raise Fail(r.stderr.strip() or r.stdout.strip())
    committed = ROOT / "block" / f"{DESIGN}.v"
    if word == "auto" and (not committed.exists() or committed.read_text() != net.read_text()):
        log.append(f"NOTE block/{DESIGN}.v differs from the cell list: run python block/netlist.py "
                   "and commit it (the flow uses the regenerated copy)")
    platform(t, log)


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


def our_tracks(kit_tracks: str, tpl) -> str:
    """The kit's make_tracks.tcl with the vertical li1 and met2 tracks moved onto our cells'
    column grid (template grids.li1: x = offset + k * pitch, the site edges).  The kit's
    cells have their pins and vertical wires on half-sites (x offset 0.23 / 0.24) and its
    tracks follow them; ours put S/D contacts, poly-contact pads and the cell router's
    vertical met2 on the site edges (whr.autoroute), so on the kit's grid our pins'
    contacts lie half a pitch off the tracks.  Measured with the kit-style LEF abstract
    (every cell reaches every pin on the kit's tracks in whr.pinaccess): with the kit's
    tracks the hd272 block still ends with one short left by the detailed router at a
    whr__tmr_1 GATE (met1 over the cell's obstruction beside its GATE bar), with ours it
    routes clean; hs333 routes clean either way."""
    g = tpl["grids"]["li1"]
    off = float(g.get("offset", 0.0))

    def one(m):
        layer, xo, xp = m[1], m[2], float(m[3])
        if layer in ("li1", "met2"):
            if abs(xp - float(g["pitch"])) > 1e-9:
                raise Fail(f"make_tracks {layer}: x pitch {xp} is not our column pitch {g['pitch']}")
            xo = f"{off:.2f}"
        return f"make_tracks {layer} -x_offset {xo} -x_pitch {m[3]}"
    return re.sub(r"make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+)", one, kit_tracks)


def rail_width(lef: str, cell: str) -> float:
    m = re.search(rf"MACRO {cell}\b.*?PIN VPWR.*?LAYER met1 ;\s*RECT\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s*;",
                  lef, re.S)
    return round(float(m[2]) - float(m[1]), 3)


STRAP_CLEAR = """\
# place each instance of a rail-channel cell (@CELLS@) FIRM in a double-height row,
# clear of the VDD met4 straps (pdn.tcl: the VDD straps fall every 27.14 um from the
# core's left edge, 1.6 wide; only their via stacks land on the VPWR rail)
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set cx0 [$core xMin]
set cx1 [$core xMax]
set rows {}
foreach row [$block getRows] {
  if {[string match "*dbl*" [[$row getSite] getName]]} { lappend rows $row }
}
set slot 0
foreach inst [$block getInsts] {
  if {[lsearch -exact {@CELLS@} [[$inst getMaster] getName]] < 0} { continue }
  set w [[$inst getMaster] getWidth]
  set placed 0
  while {!$placed && $slot < 100} {
    set row [lindex $rows [expr {($slot / 2) * 2}]]
    if {$row eq ""} { break }
    set lo [expr {$cx0 + ($slot % 2) * 27140 * $dbu / 1000 + 900 * $dbu / 1000}]
    set hi [expr {$cx0 + ($slot % 2 + 1) * 27140 * $dbu / 1000 - 900 * $dbu / 1000}]
    set sw [[$row getSite] getWidth]
    set x0 [lindex [$row getOrigin] 0]
    set x [expr {$x0 + (($lo - $x0 + $sw - 1) / $sw) * $sw}]
    incr slot
    if {$x + $w <= $hi && $x + $w <= $cx1} {
      $inst setOrient [$row getOrient]
      $inst setLocation $x [lindex [$row getOrigin] 1]
      $inst setPlacementStatus FIRM
      puts "whr: [$inst getName] ([[$inst getMaster] getName]) FIRM at [expr {$x / double($dbu)}] um, clear of the straps"
      # a tap cell against each side in both of its rows: tapcell leaves a FIRM cell's span
      # free, and a cell 12-14 um wide with the nearest row taps beyond its ends has
      # diffusion more than 15 um from a tap (LU.2 / LU.3)
      set tap [[$block getDataBase] findMaster $::env(TAP_CELL_NAME)]
      set tw [$tap getWidth]
      set y [lindex [$row getOrigin] 1]
      foreach r1 [$block getRows] {
        if {[string match "*dbl*" [[$r1 getSite] getName]]} { continue }
        set ry [lindex [$r1 getOrigin] 1]
        if {$ry < $y || $ry >= $y + [[$inst getMaster] getHeight]} { continue }
        foreach {side tx} [list L [expr {$x - $tw}] R [expr {$x + $w}]] {
          set t [odb::dbInst_create $block $tap "whr_tap_[$inst getName]_${side}_$ry"]
          $t setOrient [$r1 getOrient]
          $t setLocation $tx $ry
          $t setPlacementStatus FIRM
        }
      }
      set placed 1
    }
  }
  if {!$placed} { error "whr: no strap-free place for [$inst getName]" }
}
"""


SELF_TAPPED = """\
# place each instance of a self-tapped cell (@SELF@: wells tied inside the cell, no VPB/VNB;
# wider than the tap spacing, so no row gap between two taps holds one) FIRM in a single
# row from the top of the core down, every third row (the rows between are left to the
# placer: room for the many pins of these cells to escape), clear of the cells already
# FIRM, before tapcell: tapcell then leaves their span free (their own tap columns serve it)
set site_rows {}
foreach row [$block getRows] {
  if {![string match "*dbl*" [[$row getSite] getName]]} { lappend site_rows [list [lindex [$row getOrigin] 1] $row] }
}
set site_rows [lsort -integer -decreasing -index 0 $site_rows]
set used {}
foreach inst [$block getInsts] {
  if {[$inst getPlacementStatus] eq "FIRM"} { lappend used [$inst getBBox] }
}
set r 0
foreach inst [$block getInsts] {
  if {[lsearch -exact {@SELF@} [[$inst getMaster] getName]] < 0} { continue }
  set w [[$inst getMaster] getWidth]
  set h [[$inst getMaster] getHeight]
  set placed 0
  while {!$placed && $r < [llength $site_rows]} {
    set row [lindex $site_rows $r 1]
    incr r
    set y [lindex [$row getOrigin] 1]
    set x [lindex [$row getOrigin] 0]
    set free 1
    foreach b $used {
      if {[$b yMin] < $y + $h && [$b yMax] > $y && [$b xMin] < $x + $w && [$b xMax] > $x} { set free 0 }
    }
    if {$free && $x + $w <= $cx1} {
      $inst setOrient [$row getOrient]
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      lappend used [$inst getBBox]
      puts "whr: [$inst getName] ([[$inst getMaster] getName]) FIRM at row y [expr {$y / double($dbu)}] um"
      set placed 1
      incr r 2
    }
  }
  if {!$placed} { error "whr: no free row for [$inst getName]" }
}
"""


def self_tapped(lef: str) -> list:
    """Core cells whose LEF has no VPB pin: they tie their own wells (not the tap itself)."""
    return [m[1] for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\b", lef, re.M | re.S)
            if re.search(r"^\s*CLASS CORE ;", m[2], re.M) and not re.search(r"^\s*PIN VPB\b", m[2], re.M)]


def platform(t: str, log: list):
    """The ORFS platform folder build/block/<t>/platform, written into a temporary folder
    that replaces the previous platform only once it is whole (whr.atomic.staged_dir)."""
    from whr.atomic import staged_dir
    final = work(t) / "platform"
    with staged_dir(final) as pd:
        write_platform(t, log, pd, final)


def write_platform(t: str, log: list, pd: Path, final: Path):
    """Write the platform into pd; `final` is where it will be (the paths files name)."""
    from whr import library
    from whr.abstract import library_lef
    from whr.errors import WhrError
    from whr.lib import collected_cdl
    from whr.template import Template
    from whr import verilog

    kit = KIT[t]
    tpl = Template.load(t)
    fh = flow_home()
    kdir = fh / "platforms" / kit["platform"]
    names = library.cell_names()
    so = ROOT / "build" / t / "signoff"
    library_gds(so / f"{t}.gds", names, pd / f"whr_{t}.gds")
    # the library's LEF abstract, as lib/<t>/ has it (whr.abstract): every pin the shapes
    # of its own net, the other nets' metal and every cut as OBS
    try:
        lef = library_lef(t, names, so)
    except WhrError as e:
        raise Fail(str(e))
    (pd / f"whr_{t}.lef").write_text(lef)
    (pd / f"whr_{t}.cdl").write_text(collected_cdl(names, t))
    for c, p in lib_files(t).items():
        shutil.copy(p, pd / p.name)          # tt for the flow; ss for the sign-off STA
    infos = [verilog.cell_info(n, tpl) for n in names]
    verilog.write_verilog(t, infos, pd)
    # run-time copies of the kit platform's technology files
    shutil.copy(kdir / "lef" / kit["tlef"], pd / kit["tlef"])
    for f in ("make_tracks.tcl", "setRC.tcl", "fastroute.tcl", "rcx_patterns.rules", "fill.json",
              f"{kit['platform']}.lyp"):
        shutil.copy(kdir / f, pd / f)
    tracks = our_tracks((pd / "make_tracks.tcl").read_text(), tpl)
    (pd / "make_tracks.tcl").write_text(tracks)
    # KLayout tech from the hd .lyt (the hs .lyt writes routing on wrong layers)
    lyt = (fh / "platforms" / "sky130hd" / "sky130hd.lyt").read_text()
    lyt = lyt.replace("./platforms/sky130hd/", f"{final}/").replace("sky130hd.lyp", f"{kit['platform']}.lyp")
    # a DEF pin's port is metal: stream it on the drawing layer as well as on the pin
    # purpose (the kit .lyt maps it to <layer>.pin only, 70/16 for met3, which KLayout's
    # deck does not count as metal: the router, counting the pin, ended a top-level pin's
    # wire short and KLayout found m3.6 (min area) on the drawn part)
    lyt, n = re.subn(r"'(li1|met[1-5])\.pin : (\d+)/16'", r"'\1.pin : \2/16';'+\1.pin : \2/20'", lyt)
    if n != 6:
        raise Fail(f"sky130hd.lyt: expected the 6 routing-layer pin maps, found {n}")
    (pd / f"whr_{t}.lyt").write_text(lyt)

    row_h = tpl.height / 1000 if tpl.height > 100 else tpl.height
    rail = rail_width(lef, "whr__inv_1")
    (pd / "pdn.tcl").write_text(f"""\
# whr_{t} power grid: met1 follow-pins on our rails ({rail} um wide, rows {row_h} um),
# met4/met5 straps as in the kit platform's pdn.tcl
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{VPWR}} -power
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{VPB}}
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{VGND}} -ground
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{VNB}}
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{met5}}
add_pdn_stripe -grid {{grid}} -layer {{met1}} -width {{{rail}}} -pitch {{{2 * row_h:.2f}}} -offset {{0}} -followpins
add_pdn_stripe -grid {{grid}} -layer {{met4}} -width {{1.600}} -pitch {{27.140}} -offset {{13.570}}
add_pdn_stripe -grid {{grid}} -layer {{met5}} -width {{1.600}} -pitch {{27.200}} -offset {{13.600}}
add_pdn_connect -grid {{grid}} -layers {{met1 met4}}
add_pdn_connect -grid {{grid}} -layers {{met4 met5}}
""")
    # The cells not yet held to the rail keep-out (SPEC.md 2.1; UNMET.md: met2 over their
    # shared VPWR rail) would be shorted by a met4 strap's via stack there, so they are
    # placed (FIRM) between the straps before the taps and the power grid go in.
    from whr.gds import to_gdstk
    from whr.railcheck import cell_problems
    chan = [n for n in names if cell_problems(to_gdstk(library.build(n, tpl)), tpl.height, 1000)]
    selft = self_tapped(lef)
    (pd / "tapcell.tcl").write_text(STRAP_CLEAR.replace("@CELLS@", " ".join(chan)) +
                                    SELF_TAPPED.replace("@SELF@", " ".join(selft)) +
                                    'tapcell -distance 14 -tapcell_master "$::env(TAP_CELL_NAME)"\n')
    # the hand netlist is kept as written: its signal nets and cells are dont_touch (no
    # buffering, no clock tree, no tie cloning); the supplies are connected before the
    # cells are dont_touch (pdn.tcl's global_connect skips dont_touch instances) and their
    # nets are made after the dont_touch of the signal nets (pdn must add pins to them)
    (pd / "pre_floorplan.tcl").write_text("""\
set_dont_touch [get_nets *]
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_dont_touch [get_cells *]
""")
    # the clocks' buffering is in the hand netlist (whr__clkbuf_4 on we, inv_1 + inv_4 on
    # chk) and CTS would re-drive dont_touch pins: it runs with the clocks removed, which
    # come back from the SDC right after it
    (pd / "pre_cts.tcl").write_text("delete_clock [all_clocks]\n")
    (pd / "post_cts.tcl").write_text("read_sdc $::env(RESULTS_DIR)/3_place.sdc\n")
    # via1 for the detailed router: M1M2_PR_M (met1 and met2 pads both 0.32 along x, 0.26
    # along y) instead of M1M2_PR (met2 pad 0.32 along y).  Our cells run met2 buses along
    # x just above their pins' mcon pads (the multi-bit latches on hd272: the GATE bus at
    # y 0.78, the Q pads at 0.395..0.625 over the VGND rail): on a Q pad M1M2_PR's met2
    # (y 0.35..0.67) comes 0.11 from that bus (m2.2: 0.14), M1M2_PR_M's (0.38..0.64) keeps
    # 0.14; with M1M2_PR the router ran 64 iterations without a legal way out.  Every via
    # is still checked by both DRC decks.
    (pd / "pre_detail_route.tcl").write_text("detailed_route_set_default_via M1M2_PR_M\n")
    fills = " ".join(n for n in names if n.startswith("whr__fill_"))
    (pd / "config.mk").write_text(f"""\
# whr_{t}: ORFS platform generated by block/flow.py from our LEF/Liberty/GDS
export PROCESS = 130
export TECH_LEF = $(PLATFORM_DIR)/{kit['tlef']}
export SC_LEF = $(PLATFORM_DIR)/whr_{t}.lef
export LIB_FILES = $(PLATFORM_DIR)/whr_{t}__{CORNER}.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(PLATFORM_DIR)/whr_{t}.gds $(ADDITIONAL_GDS)
export DONT_USE_CELLS += whr__tap_1 {fills}
export FILL_CELLS = {fills}
export TIEHI_CELL_AND_PORT = whr__conb_1 HI
export TIELO_CELL_AND_PORT = whr__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = whr__buf_2 A X
export ABC_DRIVER_CELL = whr__buf_2
export ABC_LOAD_IN_FF = 5
export PLACE_SITE = {kit['site']}
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export PRE_DETAIL_ROUTE_TCL = $(PLATFORM_DIR)/pre_detail_route.tcl
export TAP_CELL_NAME = whr__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/whr_{t}.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export CDL_FILE = $(PLATFORM_DIR)/whr_{t}.cdl
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = whr__tap_1
""")
    log.append(f"platform {final.relative_to(ROOT)}: {len(names)} cells, rail {rail} um, row {row_h} um")


# ------------------------------------------------------------------ ORFS -----
def orfs(t: str, log: list):
    fh = flow_home()
    d = orfs_dirs(t)
    shutil.rmtree(work(t) / "orfs", ignore_errors=True)
    cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={ROOT / 'block' / f'config_{t}.mk'}",
           f"WORK_HOME={work(t) / 'orfs'}", f"NUM_CORES={NPROC}", f"FLOW_HOME={fh}"]
    t0 = time.time()
    sh(cmd, work(t) / "logs" / "orfs.log", cwd=fh)
    gds = d["results"] / "6_final.gds"
    if not gds.exists():
        raise Fail(f"ORFS finished without {gds}")
    log.append(f"ORFS {t}: {time.time() - t0:.0f} s")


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
    pd = work(t) / "platform"
    out.mkdir(parents=True, exist_ok=True)
    # schematic: the routed design (supplies, taps, fillers) from openroad + our CDL
    (out / "cdl.tcl").write_text(f"""\
read_db {d['results'] / '6_final.odb'}
write_cdl -masters {pd / f'whr_{t}.cdl'} -include_fillers {out / 'top.cdl'}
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
    # one schematic file: our cell CDL then the top
    sch = out / "schematic.cdl"
    sch.write_text((pd / f"whr_{t}.cdl").read_text() + "\n" + (out / "top.cdl").read_text())
    setup = pdk() / "libs.tech" / "netgen" / f"{pdk().name}_setup.tcl"
    rpt = out / "lvs.out"
    rpt.unlink(missing_ok=True)
    sh(["netgen", "-batch", "lvs", f"{out / 'layout.spice'} {DESIGN}", f"{sch} {DESIGN}", str(setup),
        str(rpt), "-json"], out / "netgen.log", cwd=out, check=False)
    from whr.signoff import lvs_result
    res = lvs_result(rpt)
    text = rpt.read_text() if rpt.exists() else ""
    m = re.findall(r"Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)", text)
    # must-fail control: the same schematic with the A inputs of two XOR gates swapped
    lines = sch.read_text().splitlines()
    xs = [i for i, l in enumerate(lines) if l.startswith("X") and l.split()[-1] == "whr__xor2_1"]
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


def sta(t: str, out: Path, corner: str = CORNER) -> dict:
    d = orfs_dirs(t)
    pd = work(t) / "platform"
    out.mkdir(parents=True, exist_ok=True)
    script = out / "sta.tcl"
    script.write_text(f"""\
read_liberty {pd / f"whr_{t}__{corner}.lib"}
read_verilog {d['results'] / '6_final.v'}
link_design {DESIGN}
read_sdc {d['results'] / '6_final.sdc'}
read_spef {d['results'] / '6_final.spef'}
set_propagated_clock [all_clocks]
puts "STA_BEGIN"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap input_pins}} -digits 3
report_checks -path_delay min -digits 3
puts "WNS_MAX [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "WNS_MIN [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
report_tns
report_check_types -max_slew -max_capacitance -violators
puts "UNCONSTRAINED_BEGIN"
report_checks -unconstrained -path_delay max -group_path_count 1000 -format end
puts "UNCONSTRAINED_END"
check_setup -verbose -unconstrained_endpoints
puts "CHECK_SETUP_END"
""")
    txt = sh(["sta", "-no_init", "-exit", str(script)], out / "sta.log", cwd=out, check=False)
    res = {"log": str((out / 'sta.log').relative_to(ROOT))}
    for k in ("WNS_MAX", "WNS_MIN"):
        m = re.search(rf"^{k} (\S+)", txt, re.M)
        res[k.lower()] = float(m[1]) if m else None
    cs = txt.split("UNCONSTRAINED_END")[-1].split("CHECK_SETUP_END")[0]
    m = re.search(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?", cs)
    res["unconstrained_endpoints"] = int(m[1]) if m else 0
    res["unconstrained_list"] = [l.strip() for l in cs.splitlines()[1:] if l.strip() and "Warning" not in l]
    res["errors"] = [l for l in txt.splitlines() if l.startswith("Error")]
    # the worst max path (report_checks prints the worst path of each path group)
    body = txt.split("STA_BEGIN")[-1].split("WNS_MAX")[0]
    paths = []
    for blk in body.split("Startpoint: ")[1:]:
        ep = re.search(r"Endpoint: (.*)", blk)
        sl = re.search(r"(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", blk)
        typ = re.search(r"Path Type: (\w+)", blk)
        if ep and sl and typ and typ[1] == "max":
            paths.append((float(sl[1]), blk.splitlines()[0].strip(), ep[1].strip()))
    if paths:
        sl, sp, ep = min(paths)
        res["worst_path"] = f"{sp} -> {ep}, slack {sl:.3f} ns"
    res["black_boxes"] = re.findall(r"module (\S+) not found\. Creating black box for (\S+)\.", txt)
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

    task write(input [7:0] v);
        begin d = v; #2 we = 1; #5 we = 0; #2 d = $random(seed); end
    endtask
    task check(input expect);
        begin
            #2 chk = 1; #5 chk = 0; #2;
            if (err !== expect) begin
                fails = fails + 1;
                $display("FAIL word %h q %h par %b: err %b, expected %b", w, q, par, err, expect);
            end
{shadows}
        end
    endtask

    initial begin
        seed = {seed}; fails = 0; we = 0; chk = 0; d = 0;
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
    d = orfs_dirs(t)
    pd = work(t) / "platform"
    out.mkdir(parents=True, exist_ok=True)
    netv = (d["results"] / "6_final.v").read_text()
    models = pd / f"whr_{t}.v"
    order, shadows = storage_bits(netv, models.read_text())
    tb = out / "tb.v"
    tb.write_text(bench_text(order, shadows))
    exe = out / "tb.vvp"
    sh(["iverilog", "-g2005", "-o", str(exe), str(models), str(d["results"] / "6_final.v"), str(tb)],
       out / "iverilog.log", cwd=out)
    txt = sh(["vvp", "-n", str(exe)], out / "vvp.log", cwd=out)
    m = re.search(r"SIM_DONE words=(\d+) fails=(\d+)", txt)
    if not m:
        raise Fail(f"simulation did not finish (log {out / 'vvp.log'})")
    return {"words": int(m[1]), "fails": int(m[2]), "upset_states": order,
            "shadows_checked": [f"{a} = {b}" for a, b in shadows]}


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
    rep = {"template": t, "design": DESIGN}
    steps = [("magic_drc", lambda: magic_drc(gds, out / "magic")),
             ("klayout_drc", lambda: klayout_drc(gds, out / "klayout")),
             ("lvs", lambda: lvs(t, gds, out / "lvs")),
             ("sta", lambda: sta(t, out / "sta")),
             ("sta_ss", lambda: sta(t, out / "sta_ss", "ss_100C_1v60")),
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
        return (f"{r['result']} (top-level instances {r['devices']}; must-fail control with two "
                f"XOR inputs swapped: {r['must_fail_control']})")
    if name in ("sta", "sta_ss"):
        return (f"WNS max {r['wns_max']} ns, min {r['wns_min']} ns, unconstrained endpoints "
                f"{r['unconstrained_endpoints']}, worst {r.get('worst_path')}"
                + (f", black boxes (no Liberty) {r['black_boxes']}" if r.get("black_boxes") else "")
                + (f", errors {r['errors']}" if r["errors"] else ""))
    if name == "sim":
        return f"{r['words']} words, {r['fails']} failures"
    if name == "router":
        return f"{r['count']} violations left by the detailed router" + (f" {r['types']}" if r["count"] else "")
    if name == "design":
        return f"die {r.get('die_um')} um, cell area {r.get('cell_area_um2')} um2, utilisation {r.get('utilisation_pct')} %"
    return str(r)


def passed(rep: dict) -> bool:
    try:
        return (rep["magic_drc"]["count"] == 0 and rep["klayout_drc"]["count"] == 0
                and rep["router"]["count"] == 0
                and rep["lvs"]["result"] == "match" and rep["lvs"]["must_fail_control"] != "match"
                and rep["sim"]["fails"] == 0
                and rep["sta"]["unconstrained_endpoints"] == 0 and not rep["sta"]["errors"]
                and rep["sta"]["wns_max"] is not None and rep["sta"]["wns_max"] >= 0
                and rep["sta"]["wns_min"] is not None and rep["sta"]["wns_min"] >= 0)
    except (KeyError, TypeError):
        return False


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
        return ROOT / "block"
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
    rows = ["| | hs333 | hd272 |", "|---|---|---|"]
    reps = {}
    for t in ("hs333", "hd272"):
        p = ROOT / "block" / f"report_{t}.json"
        reps[t] = json.loads(p.read_text()) if p.exists() else {}

    def cell(r, f):
        try:
            return f(r)
        except (KeyError, TypeError, IndexError):
            return "-"
    items = [
        ("result", lambda r: "PASS" if r["pass"] else ("FAIL: " + r["blocked"] if r.get("blocked") else "FAIL")),
        ("die / core (um)", lambda r: f"{r['design']['die_um'][0]:g} x {r['design']['die_um'][1]:g} / "
                                      f"{r['design']['core_um'][0]:g} x {r['design']['core_um'][1]:g}"),
        ("cell area (um2), utilisation", lambda r: f"{r['design']['cell_area_um2']:g}, {r['design']['utilisation_pct']:g} %"),
        ("instances (with taps, fill)", lambda r: str(sum(r['design']['masters'].values()))),
        ("worst setup slack tt / ss (ns)", lambda r: f"{r['sta']['wns_max']:.3f} / {r['sta_ss']['wns_max']:.3f}"),
        ("worst hold slack tt / ss (ns)", lambda r: f"{r['sta']['wns_min']:.3f} / {r['sta_ss']['wns_min']:.3f}"),
        ("worst path (tt)", lambda r: r["sta"]["worst_path"]),
        ("unconstrained endpoints", lambda r: str(r["sta"]["unconstrained_endpoints"])),
        ("STA black boxes (no Liberty)", lambda r: ", ".join(f"{c} ({i})" for c, i in r["sta"]["black_boxes"]) or "none"),
        ("Magic drc(full) errors", lambda r: str(r["magic_drc"]["count"])),
        ("KLayout sky130A_mr.drc errors (rules run)", lambda r: f"{r['klayout_drc']['count']} ({r['klayout_drc']['categories_run']})"),
        ("netgen LVS", lambda r: r["lvs"]["result"]),
        ("violations left by the detailed router", lambda r: str(r["router"]["count"])),
        ("gate-level simulation", lambda r: f"{r['sim']['words']} words, {r['sim']['fails']} failures"),
        ("wall time (s)", lambda r: f"{r['wall_seconds']:g}"),
    ]
    for label, f in items:
        rows.append(f"| {label} | {cell(reps['hs333'], f)} | {cell(reps['hd272'], f)} |")
    text = readme.read_text()
    a, b = "<!-- RESULTS -->", "<!-- /RESULTS -->"
    if a in text and b in text:
        text = text[:text.index(a) + len(a)] + "\n" + "\n".join(rows) + "\n" + text[text.index(b):]
        from whr.atomic import atomic_write
        atomic_write(readme, text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("template", choices=sorted(KIT))
    ap.add_argument("--steps", default="prep,orfs,signoff")
    ap.add_argument("--word", default="auto", choices=["auto", "dlat", "mbl4_slit", "mbl4_shared"])
    ap.add_argument("--reuse-signoff", action="store_true",
                    help="skip the library sign-off when build/<t>/signoff passed and is newer "
                         "than the sources (make test runs it first)")
    ap.add_argument("--out", default=None,
                    help="write report_<t>.json and the PNG into this folder instead of block/ "
                         "(block/README.md is then left alone)")
    a = ap.parse_args(argv)
    global OUT
    OUT = Path(a.out).resolve() if a.out else None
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
        rep["pass"] = passed(rep)
        write_report(t, rep)
        print(f"BLOCK {t}: {'PASS' if rep['pass'] else 'FAIL'} ({wall:.0f} s)")
        return 0 if rep["pass"] else 1
    print(f"BLOCK {t}: steps {','.join(steps)} done ({wall:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
