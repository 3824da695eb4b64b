"""Liberty footprints (SPEC.md, "Liberty"): every cell of every committed Liberty has the
footprint of its own kind (its name without the drive), so a resizer told to match
footprints keeps a hardened latch.  Proved with OpenROAD's resizer on a latch too weak for
its load: with the committed Liberty whr__hdlat_1 stays; with a copy in which its
footprint is the plain latch's, or with no footprints at all (the Liberty before they
were written), the same run swaps it for whr__dlat_1."""
import re
import subprocess

import pytest

from conftest import ROOT, record_check, record_damage
from whr import Template
from whr.char.liberty import footprint, footprint_problems
from whr.tools import flow_home

# the dont_use list README.md gives a block (physical cells, hardened storage, C-element)
DONT_USE = "whr__tap_1 whr__fill_* whr__dice_1 whr__dmr_1 whr__tmr_1 whr__hdlat_1 whr__mbl4_* whr__cel3_1"

NETLIST = """module top (d, g, y);
  input d, g; output [7:0] y;
  wire q;
  whr__hdlat_1 u0 (.D(d), .GATE(g), .Q(q));
""" + "".join(f"  whr__inv_1 l{k} (.A(q), .Y(y[{k}]));\n" for k in range(8)) + "endmodule\n"

SCRIPT = """\
read_lef {tlef}
read_lef {lef}
read_liberty {lib}
read_verilog top.v
link_design top
initialize_floorplan -die_area {{0 0 60 60}} -core_area {{5 5 55 55}} -site {site}
source {tracks}
source {rc}
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_initial_place -density 0.5
create_clock -period 0.3 [get_ports g]
set_input_delay 0 -clock [get_clocks g] [get_ports d]
set_output_delay 0 -clock [get_clocks g] [get_ports y*]
set_load 0.2 [get_ports y*]
estimate_parasitics -placement
set_dont_use {{{dont_use}}}
repair_design -match_cell_footprint
repair_timing -setup -match_cell_footprint
puts "WHR_U0 [[[[ord::get_db_block] findInst u0] getMaster] getName]"
foreach i [[ord::get_db_block] getInsts] {{ puts "WHR_INST [$i getName] [[$i getMaster] getName]" }}
exit
"""


@pytest.mark.parametrize("t", ["hd272", "hs333"])
def test_every_cell_has_its_kinds_footprint(t):
    libs = sorted((ROOT / "lib" / t).glob("*.lib"))
    assert len(libs) >= 2
    for p in libs:
        text = p.read_text()
        assert footprint_problems(text) == [], p.name
        names = re.findall(r'^    cell \("(\S+)"\)', text, re.M)
        kinds = {footprint(n) for n in names}
        assert len(kinds) == len({re.sub(r"_[0-9]+$", "", n) for n in names})
        for hard in ("whr__hdlat_1", "whr__dice_1", "whr__dmr_1", "whr__tmr_1", "whr__dlat_1"):
            assert sum(footprint(n) == footprint(hard) for n in names) == 1, (p.name, hard)
    record_check(t, "Liberty footprints", f"{len(libs)} Liberty files, every cell its kind's footprint")


def test_footprint_check_fails_on_a_shared_footprint():
    text = (ROOT / "lib" / "hd272" / "whr_hd272__tt_025C_1v80.lib").read_text()
    bad = text.replace('cell_footprint : "whr__hdlat";', 'cell_footprint : "whr__tmr";')
    assert footprint_problems(bad) == ["whr__hdlat_1: cell_footprint 'whr__tmr' is not its kind's 'whr__hdlat'"]
    gone = text.replace('        cell_footprint : "whr__xor2";\n', "")
    assert footprint_problems(gone) == ["whr__xor2_1: no cell_footprint"]


def _resize(t: str, lib_text: str, work) -> str:
    tp = Template.load(t)
    pd = flow_home() / "platforms" / tp["lef"]["platform"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "top.v").write_text(NETLIST)
    lib = work / "lib.lib"
    lib.write_text(lib_text)
    (work / "r.tcl").write_text(SCRIPT.format(
        tlef=pd / "lef" / tp["lef"]["tech_lef"], lef=ROOT / "lib" / t / f"whr_{t}.lef", lib=lib,
        site=tp.site, tracks=pd / "make_tracks.tcl", rc=pd / "setRC.tcl", dont_use=DONT_USE))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "r.tcl"], cwd=work,
                       capture_output=True, text=True)
    m = re.search(r"^WHR_U0 (\S+)", p.stdout, re.M)
    assert p.returncode == 0 and m, p.stdout[-3000:] + p.stderr[-2000:]
    insts = dict(re.findall(r"^WHR_INST (\S+) (\S+)", p.stdout, re.M))
    drawn = {f"l{k}": "whr__inv_1" for k in range(8)}
    assert any(insts.get(i) != c for i, c in drawn.items()) or len(insts) > 9, "the resizer did nothing"
    return m[1]


@pytest.mark.parametrize("t", ["hd272", "hs333"])
def test_resizer_keeps_the_hardened_latch(t, tmp_path):
    lib = (ROOT / "lib" / t / f"whr_{t}__tt_025C_1v80.lib").read_text()
    assert _resize(t, lib, tmp_path / "ours") == "whr__hdlat_1"
    shared = lib.replace('cell_footprint : "whr__hdlat";', 'cell_footprint : "whr__dlat";')
    assert shared != lib
    assert _resize(t, shared, tmp_path / "shared") != "whr__hdlat_1"
    none = re.sub(r'^        cell_footprint : "[^"]*";\n', "", lib, flags=re.M)
    assert _resize(t, none, tmp_path / "none") != "whr__hdlat_1"
    record_damage("footprint", f"OpenROAD resizer swaps whr__hdlat_1 when its footprint is shared ({t})")
