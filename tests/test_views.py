"""The views (SPEC.md 1): Verilog models and blackbox, LEF/GDS pin check, datasheets.

Every test runs on the real cells of each template (hd272, hs333) after its sign-off (run
here if stale), and every must-fail test damages a real view and asserts the check
reports it.  The committed lib/<t>/ views must equal the regenerated ones."""
import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from conftest import ROOT, record_check, record_damage
from whr import Template, kitlib, library, libread, pincheck, verilog
from whr.lef import parse_lef, replace_macro
from whr.datasheet import kit_name
from whr.kitlib import KIT_LIB
from whr.verilog import clock_pins
from whr.signoff import signoff
from whr.tools import flow_home, pdk_root
from whr.views import instance_top, passed, stale_cells, views, yosys_reads


@pytest.fixture(scope="module", params=["hd272", "hs333"])
def T(request):
    return request.param


@pytest.fixture(scope="module")
def tmpl(T):
    return Template.load(ROOT / "templates" / f"{T}.yaml")


@pytest.fixture(scope="module")
def GDS(T):
    return ROOT / "build" / T / "signoff" / f"{T}.gds"


@pytest.fixture(scope="module")
def cells(tmpl):
    return {n: library.build(n, tmpl) for n in library.cell_names()}


@pytest.fixture(scope="module")
def signed(cells, tmpl, T, GDS):
    """The sign-off GDS/LEF of exactly these cells (re-run when stale)."""
    if not GDS.exists() or stale_cells(cells, GDS):
        signoff(list(cells.values()), tmpl, GDS.parent, T)
    assert not stale_cells(cells, GDS)
    return GDS


@pytest.fixture(scope="module")
def run(signed, T, tmp_path_factory):
    """The whole views step into a temporary lib directory (PNGs included)."""
    out = tmp_path_factory.mktemp("lib") / T
    rep = views(T, out=out)
    return rep, out


@pytest.fixture(scope="module")
def infos(cells, tmpl):
    return [verilog.cell_info(n, tmpl, c) for n, c in cells.items()]


# ---------------------------------------------------------------- Verilog ---
def test_views_pass(run):
    rep, _ = run
    assert passed(rep), rep


def test_models_equal_function_exhaustively(run, infos, tmp_path, T):
    rep, out = run
    model = out / f"whr_{T}.v"
    n_expected = sum(1 << len(c.inputs) for c in infos if c.kind in ("comb", "tie")) + \
        sum(len(verilog.latch_sequence(c)) for c in infos if c.kind == "latch") + \
        sum(len(verilog.celem_sequence(c)) for c in infos if c.kind == "celem") + \
        sum(len(verilog.mlatch_sequence(c)) for c in infos if c.kind == "mlatch")
    assert any(c.kind == "mlatch" for c in infos)
    assert rep["model_vectors"] == n_expected > 0
    sim = verilog.simulate(model, infos, tmp_path / "a")
    assert len(sim) == n_expected
    assert verilog.model_mismatches(model, infos, tmp_path / "b") == []
    assert verilog.model_mismatches(model, infos, tmp_path / "c", ["USE_POWER_PINS"]) == []


def test_damaged_model_is_caught(run, infos, tmp_path, T):
    """Every comb cell, its output assign replaced by the AND/identity of its inputs
    where that differs from FUNCTION, must show mismatching vectors (of that cell only)."""
    _, out = run
    text = (out / f"whr_{T}.v").read_text()
    damaged = 0
    for c in infos:
        if c.kind != "comb":
            continue
        o = c.outputs[0]
        wrong = " & ".join(c.inputs) if len(c.inputs) > 1 else f"~{c.inputs[0]}"
        truth = verilog.truth_table(c.function[o], c.inputs)
        alt = verilog.truth_table(" & ".join(c.inputs) if len(c.inputs) > 1 else f"!{c.inputs[0]}", c.inputs)
        if truth == alt:
            wrong = " | ".join(c.inputs) if len(c.inputs) > 1 else c.inputs[0]
        m = re.search(rf"(module {c.name} \(.*?assign {o} = )(.*?);", text, re.S)
        bad = tmp_path / f"{c.name}.v"
        bad.write_text(text[:m.start(2)] + wrong + text[m.end(2):])
        mism = verilog.model_mismatches(bad, infos, tmp_path / c.name)
        assert mism and all(x.startswith(c.name + " ") for x in mism), (c.name, mism)
        damaged += 1
    assert damaged >= 2


def test_latch_model_sequence(infos):
    """Latch models (when there are latches): the expected sequence holds in opaque phases."""
    for c in infos:
        if c.kind == "latch":
            exp = verilog.latch_expected(c)
            assert exp[2] == exp[1] and exp[3] == exp[1] and exp[6] == exp[5]


def test_hand_cdl_gives_function(infos, tmpl):
    """The LVS schematic of the template (hd272: the hand CDL; hs333: the one derived
    from it) gives FUNCTION."""
    comb = [c for c in infos if c.kind == "comb"]
    assert comb
    for c in comb:
        assert verilog.cdl_mismatches(c, library.cdl_path(c.name, tmpl).read_text()) == [], c.name


def test_cdl_with_wrong_device_fails(infos, tmpl):
    """A CDL whose first pfet is an nfet no longer gives FUNCTION (every comb cell)."""
    for c in [c for c in infos if c.kind == "comb"]:
        text = library.cdl_path(c.name, tmpl).read_text()
        # on a device line, not in a comment (the derived hs333 CDL names the models in one)
        bad = re.sub(r"^([XM]\S*\s.*?)sky130_fd_pr__pfet_01v8\w*", r"\1sky130_fd_pr__nfet_01v8", text,
                     count=1, flags=re.M | re.I)
        assert bad != text
        assert verilog.cdl_mismatches(c, bad), c.name


def test_function_parser_against_python():
    for f, fn in [("(A&!B) | (!A&B)", lambda a, b: a ^ b), ("A B + !A'", lambda a, b: (a & b) | a),
                  ("A ^ B & B", lambda a, b: (a ^ b) & b), ("!(A|B)", lambda a, b: 1 - (a | b))]:
        for (a, b), v in verilog.truth_table(f, ["A", "B"]):
            assert v == fn(a, b), (f, a, b)


def test_yosys_reads_blackbox(run, infos, tmp_path, T):
    _, out = run
    bb = out / f"whr_{T}__blackbox.v"
    assert yosys_reads(bb, infos, tmp_path) == sorted(c.name for c in infos)
    # must fail: one cell without its VPB port
    c = next(c for c in infos if c.signals)
    text = bb.read_text()
    m = re.search(rf"module {c.name} \((.*?)\);", text)
    bad = tmp_path / "bad_bb.v"
    bad.write_text(text[:m.start(1)] + m[1].replace(", VPB", "") + text[m.end(1):])
    assert yosys_reads(bad, infos, tmp_path / "bad") == []


def test_blackbox_ports_equal_lef_pins(run, infos, T):
    _, out = run
    macros = parse_lef((out / f"whr_{T}.lef").read_text())
    text = (out / f"whr_{T}__blackbox.v").read_text()
    for c in infos:
        ports = re.search(rf"module {c.name} \((.*?)\);", text)[1].split(", ")
        assert sorted(ports) == sorted(macros[c.name].pins), c.name


TECH_LEF = {     # the technology LEF of the kit rows each template abuts
    "hd272": lambda: pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef",
    "hs333": lambda: flow_home() / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs.tlef",
}


def test_openroad_accepts(run, infos, tmp_path, T):
    """OpenROAD reads the blackbox file, and a netlist of every cell (power pins
    included) links to our LEF masters."""
    _, out = run
    tlef = TECH_LEF[T]()
    top = tmp_path / "top.v"
    top.write_text(instance_top(infos))
    lef = out / f"whr_{T}.lef"
    for name, body in [("bb", f"read_verilog {out / f'whr_{T}__blackbox.v'}\nputs OR_READ_OK\n"),
                       ("link", f"read_verilog {top}\nlink_design whr_views_top\n"
                        "foreach i [[ord::get_db_block] getInsts] "
                        "{ puts \"INST [[$i getMaster] getName]\" }\n")]:
        tcl = tmp_path / f"{name}.tcl"
        tcl.write_text(f"read_lef {tlef}\nread_lef {lef}\n{body}exit\n")
        p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
        log = p.stdout + p.stderr
        assert p.returncode == 0 and "[ERROR" not in log, log
        if name == "bb":
            assert "OR_READ_OK" in log
        else:
            assert sorted(re.findall(r"^INST (\S+)", log, re.M)) == sorted(c.name for c in infos)


# ---------------------------------------------------------------- pins ------
def test_every_lef_pin_rect_on_its_gds_net(run, cells, T, GDS, tmpl):
    rep, out = run
    lef = out / f"whr_{T}.lef"
    res = pincheck.check(lef, GDS, body_pins=tmpl["lef"]["body_pins"])
    assert sorted(res) == sorted(cells)
    assert all(v == [] for v in res.values()), res
    n = sum(len(p.rects) for m in parse_lef(lef.read_text()).values() for p in m.pins.values())
    assert rep["pin_rects"] == n >= 4 * len(cells)
    record_check(T, "LEF/GDS pins", f"{n} LEF pin rects on their GDS nets")


def _covered_by_model(cell, layer, net, box) -> bool:
    """Independent of the GDS: is box covered by the model's rects of net on layer?"""
    shapes = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in cell.rects
              if r.layer == layer and r.net == net]
    rest = gdstk.boolean(gdstk.rectangle(box[:2], box[2:]), shapes, "not")
    return sum(p.area() for p in rest) == 0


def test_moved_pin_rect_is_reported(run, cells, tmp_path, T, GDS, tmpl):
    """Signal pins of several cells: their first RECT shifted (up or down, inside the
    cell) to where the model says it is off its net must be reported, for that pin only."""
    _, out = run
    text = (out / f"whr_{T}.lef").read_text()
    macros = parse_lef(text)
    cases = []
    for name in sorted(cells):
        c = cells[name]
        H = c.template.height
        for p in c.pins:
            if p.use != "signal":
                continue
            lay, *box = macros[name].pins[p.name].rects[0]
            for dy in (H // 3, -H // 3, H // 2, -H // 2):
                moved = (box[0], box[1] + dy, box[2], box[3] + dy)
                if moved[1] >= 0 and moved[3] <= H and not _covered_by_model(c, lay, p.name, moved):
                    cases.append((name, p.name, dy))
                    break
            break           # one pin per cell
    assert len({c[0] for c in cases}) >= 2, cases
    for name, pin, dy in cases:
        bad = tmp_path / f"{name}_{pin}.lef"
        bad.write_text(pincheck.move_rect(text, name, pin, 0, dy))
        res = pincheck.check(bad, GDS, body_pins=tmpl["lef"]["body_pins"])
        assert any(x.startswith(f"{name}/{pin}:") for x in res[name]), (name, pin, res[name])
        assert all(v == [] for k, v in res.items() if k != name)
    record_damage("lef-pin", f"LEF/GDS pin check ({len(cases)} cells, {T})")


def test_body_pin_in_nwell_is_reported(run, tmp_path, T, GDS, tmpl):
    """Where body pins are drawn (lef.body_pins well): VNB moved up into the nwell is off
    the substrate (two cells).  Where they have no geometry (none): a VNB RECT, even one on
    the VGND rail, is reported."""
    _, out = run
    text = (out / f"whr_{T}.lef").read_text()
    macros = parse_lef(text)
    names = sorted(n for n, m in macros.items() if "VNB" in m.pins)[:2]
    assert len(names) == 2
    body = tmpl["lef"]["body_pins"]
    for n in names:
        bad = tmp_path / f"{n}.lef"
        if body == "well":
            lay, x0, y0, x1, y1 = macros[n].pins["VNB"].rects[0]
            dy = macros[n].size[1] - 300 - y0
            bad.write_text(pincheck.move_rect(text, n, "VNB", 0, dy))
            assert any("pwell RECT overlaps nwell" in x for x in pincheck.check(bad, GDS, [n], body)[n])
        else:
            m = macros[n]
            assert m.pins["VNB"].rects == []
            m.pins["VNB"].rects = [m.pins["VGND"].rects[0]]
            bad.write_text(replace_macro(text, m))
            assert pincheck.check(bad, GDS, [n], body)[n] == [
                f"{n}/VNB: 1 RECT(s), but this template's body pins have no geometry (lef.body_pins none)"]


# ---------------------------------------------------------------- datasheets --
def test_datasheets(run, cells, tmpl):
    rep, out = run
    kit = kitlib.cells(KIT_LIB[tmpl.site], [kit_name(n) for n in cells])
    assert {"inv_1", "dlxtp_1", "xor2_1"} <= set(kit)
    for n, c in cells.items():
        md = (out / "datasheets" / f"{n}.md").read_text()
        w, h = c.width / 1000, c.template.height * getattr(c, "rows", 1) / 1000   # two rows if double height
        assert f"= **{w * h:.4f} um2**" in md
        clocks = set(clock_pins(n))        # a latch's enable: use clock, as its LEF and Liberty
        for p in c.pins:
            use = "clock" if p.name in clocks else p.use
            assert f"| {p.name} | {p.direction} | {use} | {p.layer} |" in md
        ncdl = len(re.findall(r"^[XM]\S*\s.*\bsky130_fd_pr__", library.cdl_path(n, c.template).read_text(),
                              re.M | re.I))
        assert f"hand CDL: {ncdl} transistor(s)" in md
        assert f"{sum(d.nf for d in c.devices)} finger(s)" in md
        doc_first = (library.load_source(n).__doc__ or "").strip().splitlines()[0]
        assert doc_first in md
        png = out / "datasheets" / f"{n}.png"
        assert png.exists() and 1000 < png.stat().st_size < 150_000
        short = kit_name(n)
        if short in kit:
            assert f"{kit[short]['area_um2']:.4f}" in md
    readme = (out / "README.md").read_text()
    assert all(f"[{n}](datasheets/{n}.md)" in readme for n in cells)


@pytest.mark.parametrize("t", ["hd272", "hs333"])
def test_datasheet_pins_once(t):
    """Each committed datasheet lists every pin of its LEF macro exactly once (a
    double-height cell's VGND and VNB, drawn in both rows, were listed twice)."""
    macros = parse_lef((ROOT / "lib" / t / f"whr_{t}.lef").read_text())
    double = 0
    for n, m in macros.items():
        md = (ROOT / "lib" / t / "datasheets" / f"{n}.md").read_text()
        table = md.split("## Pins", 1)[1].split("\n## ", 1)[0]
        rows = [ln.split("|")[1].strip() for ln in table.splitlines() if ln.startswith("| ")][1:]
        assert sorted(rows) == sorted(m.pins), (n, rows)
        double += m.size[1] > 3330
    assert double >= 3          # the double-height cells are among them


def _printed_equal(csv_text: str, got) -> bool:
    """got equals the CSV's number to the CSV's printed precision (half its last digit)."""
    m = re.fullmatch(r"-?\d*\.?(\d*)(?:e([-+]?\d+))?", csv_text)
    assert m, csv_text
    ulp = 10.0 ** (int(m[2] or 0) - len(m[1]))
    return got is not None and abs(got - float(csv_text)) <= 0.5 * ulp * (1 + 1e-9)


@pytest.mark.parametrize("lib_short", ["hd", "hs"])
def test_kit_figures_equal_anchors_csv(lib_short):
    """The kit's figures read from its own Liberty and LEF (whr.kitlib, what the datasheets,
    area.md and latches.md print) equal every row of the anchors CSV to its printed
    precision: area, width, height, the compared arc and its timing type, input caps,
    delays, transitions, internal energies, leakage, group counts, grid points.  The CSV's
    transistor count is the one figure taken from it (no hs netlist here).  The average
    energy is compared to one last digit: the CSV averaged its rounded rise/fall values."""
    rows = kitlib.anchors(lib_short)
    assert len(rows) == 17
    got = kitlib.cells(lib_short, [r["cell"] for r in rows])
    checked = 0
    for r in rows:
        g = got[r["cell"]]
        for k, v in r.items():
            if k in ("lib", "cell", "note", "transistor_count"):
                continue
            if v == "":                    # the CSV has no such figure: neither has the kit
                assert k not in g, (r["cell"], k, g[k])
                continue
            try:
                x = float(v)
            except ValueError:             # arc, main input, timing type, grid point
                assert g[k] == v, (r["cell"], k, v, g[k])
                checked += 1
                continue
            if math.isnan(x):
                assert math.isnan(g[k]), (r["cell"], k, g[k])
            elif k == "avg_int_energy_fJ":
                assert _printed_equal(v, g[k]) or abs(g[k] - x) <= 10.0 ** -len(v.split(".")[1]), \
                    (r["cell"], k, v, g[k])
            else:
                assert _printed_equal(v, g[k]), (r["cell"], k, v, g[k])
            checked += 1
        assert g["transistor_count"] == int(r["transistor_count"])
    assert checked > 200         # 268 figures per library today


def test_latch_cost_section_is_regenerated():
    """lib/hd272/latches.md's cost section is what `python -m whr.latchtable hd272` writes,
    its kit row the kit's dlxtp_1 as read from the kit's Liberty and LEF."""
    from whr import latchtable
    sec = latchtable.section("hd272")
    assert sec in (ROOT / "lib" / "hd272" / "latches.md").read_text(), \
        "lib/hd272/latches.md is stale: run python -m whr.latchtable hd272"
    k = kitlib.cells("hd", ["dlxtp_1"])["dlxtp_1"]
    assert (f"| kit dlxtp_1 | 18 | {k['area_um2']:.2f} | 1 | {k['cell_rise_ns']:.4f} / "
            f"{k['cell_fall_ns']:.4f} | {k['avg_int_energy_fJ']:.2f} | {k['leakage_nW']:.4f} |") in sec


def test_our_liberty_numbers_in_datasheets(run, infos, T):
    _, out = run
    libp = ROOT / "lib" / T / f"whr_{T}__tt_025C_1v80.lib"
    assert libp.exists(), f"{libp}: not characterised (make char-{T})"
    lib = libread.read(libp)
    for c in infos:
        md = (ROOT / "lib" / T / "datasheets" / f"{c.name}.md").read_text()
        for i, o in __import__("whr.datasheet", fromlist=["arcs"]).arcs(c):
            n = libread.arc_numbers(lib, c.name, i, o)
            if n and "cell_rise_ns" in n:
                assert f"| {i}->{o} | whr | {n['cell_rise_ns']:.4f} |" in md


# ---------------------------------------------------------------- outputs ---
def test_deterministic_and_committed(run, tmp_path, T):
    """A second run writes byte-identical text views, equal to the committed ones."""
    _, out = run
    out2 = tmp_path / T
    views(T, out=out2, png=False)
    files = [p.relative_to(out) for p in out.rglob("*") if p.is_file() and p.suffix != ".png"]
    assert len(files) >= 5
    for f in files:
        assert (out / f).read_bytes() == (out2 / f).read_bytes(), f
        committed = ROOT / "lib" / T / f
        if f.suffix == ".lib":
            continue
        assert committed.exists(), f"{committed} not written by python -m whr.views {T}"
        assert committed.read_bytes() == (out / f).read_bytes(), f"{committed} is stale"
    record_check(T, "views committed", f"{len(files)} files (LEF, Verilog, CDL, datasheets) "
                 "equal the regenerated")


@pytest.mark.parametrize("mod", ["whr.views", "whr.kitcheck"])
def test_bad_template_exits_2(mod):
    p = subprocess.run([sys.executable, "-m", mod, "nokit"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "nokit" in p.stderr


@pytest.mark.parametrize("mod,tool", [("whr.views", "iverilog"), ("whr.kitcheck", "magic")])
def test_missing_tool_exits_2(mod, tool):
    env = dict(__import__("os").environ, PATH=str(Path(sys.executable).parent))
    p = subprocess.run([sys.executable, "-m", mod, "hd272"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert p.returncode == 2
    assert p.stderr.strip() == f"whr {mod.split('.')[1]}: {tool}: not found on PATH"
