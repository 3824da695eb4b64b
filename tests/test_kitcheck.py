"""Kit checks: our cells abut kit cells DRC-clean (Magic and the kit KLayout deck), and the
KLayout XOR of diffusion, poly and met1 (each merged, origin-aligned at the lower left,
ours in R0, MX, MY and R180) against every kit cell of the same width finds no cell with
diffusion or poly equal to a kit cell.  The rails-only cells (fill, tap) equal kit fill and
tap cells on these layers: the check names them.  The must-fail tests use a real defect (a
met1 rail gap) and real copies of kit cells made at run time in tmp (never stored)."""
import math
import re

import gdstk
import pytest

from conftest import ROOT, record_check, record_damage
from whr import Template, library
from whr.damage import met1_gap
from whr.gds import atomic_write_gds, to_gdstk
from whr.kitcheck import (XOR_LAYERS, abutment, kit_for, kit_widths, kitcheck, passed,
                          read_cells, xor_against_kit, xor_failures, xor_line)
from whr.signoff import signoff
from whr.views import stale_cells

@pytest.fixture(scope="module", params=["hd272", "hs333"])
def tmpl(request):
    return Template.load(ROOT / "templates" / f"{request.param}.yaml")


@pytest.fixture(scope="module")
def cells(tmpl):
    return {n: library.build(n, tmpl) for n in library.cell_names()}


@pytest.fixture(scope="module")
def report(cells, tmpl):
    """The kit check of the template's signed-off library, into build/<t>/kit/ (the CI
    summary reads its XOR per cell)."""
    gds = ROOT / "build" / tmpl.name / "signoff" / f"{tmpl.name}.gds"
    if not gds.exists() or stale_cells(cells, gds):
        signoff(list(cells.values()), tmpl, gds.parent, tmpl.name)
    return kitcheck(tmpl.name)


def test_abutment_with_kit_cells_is_clean(report, cells, tmpl):
    a = report["abutment"]
    kit = kit_for(tmpl)
    assert set(cells) | {kit["inv"], kit["tap"]} == set(a["cells_placed"])
    # every cell twice (as drawn and mirrored) in each of its rows: three rows for a
    # single-height cell, the two row pairs for a double-height one
    assert a["our_placements"] == sum(2 * (3 if c.rows == 1 else 2) for c in cells.values())
    assert a["kit_placements"] >= 3 * 2 * len(cells)
    assert a["magic_drc"] == 0, a["magic_why"]
    assert a["klayout_drc"] == 0, a["klayout_rules"]
    record_check(tmpl.name, "kit abutment", f"{a['our_placements']} of ours beside {kit['lib']}: "
                 "Magic and KLayout DRC 0")


def test_no_cell_with_devices_equals_a_kit_cell(report, cells, tmpl):
    """Every cell with diffusion or poly differs from every kit cell of its width; the
    rails-only cells are exactly the cells without devices, and each of their equalities
    is named in the line the CI summary prints."""
    x = report["xor"]
    assert sorted(x) == sorted(cells)
    assert {n for n, r in x.items() if r["rails_only"]} == {n for n, c in cells.items() if not c.devices}
    compared = [n for n, r in x.items() if r["candidates"]]
    assert len(compared) >= len(cells) // 2
    for n in compared:
        if not x[n]["rails_only"]:
            assert x[n]["equal"] == [] and x[n]["min_area"] > 0, (n, x[n])
    assert xor_failures(x) == [] and passed(report)
    line = xor_line(x)
    for n, r in x.items():
        assert (f"{n} = {', '.join(r['equal'])}" in line) == bool(r["equal"]), (n, line)
    assert ("none equal" in line) == (not any(r["equal"] for r in x.values()))
    # UNMET.md's row lists these equalities (cell = kit cells, one row for both templates)
    row = next(l for l in (ROOT / "UNMET.md").read_text().splitlines()
               if l.startswith("| no cell equal to a kit cell"))
    listed = {}
    for ours, kits in re.findall(r"((?:whr__\w+)(?: and whr__\w+)*) = kit ([\w, ]+?)(?=;| \()", row):
        for n in ours.split(" and "):
            listed[n] = sorted(kits.split(", "))
    assert listed == {n: sorted(k.split("__", 1)[1] for k in r["equal"]) for n, r in x.items() if r["equal"]}
    record_check(tmpl.name, "kit XOR", line)


# ------------------------------------------------------------ must fail -------
def _flat(src: gdstk.Cell, name: str, move: tuple | None = None) -> gdstk.Cell:
    """A flat copy of a kit cell under our name; move=(layer, datatype): the largest
    shape on that layer moved 5 nm (one manufacturing grid step) in x."""
    polys = src.get_polygons()
    if move:
        on = [p for p in polys if (p.layer, p.datatype) == move]
        max(on, key=lambda p: p.area()).translate(0.005, 0)
    c = gdstk.Cell(name)
    c.add(*polys)
    return c


def _write(tmp_path, new: list, keep=()) -> object:
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    for c in [*new, *keep]:
        lib.add(c)
    return atomic_write_gds(lib, tmp_path / "planted.gds")


def test_rail_gap_is_caught_next_to_kit_cells(hd272, tmp_path):
    """The same damage as the sign-off must-fail test, in the kit array: both engines."""
    cs = [library.build("whr__tap_1", hd272), met1_gap(library.build("whr__inv_1", hd272))]
    a = abutment({c.name: to_gdstk(c) for c in cs}, {c.name: c.width / 1000 for c in cs},
                 hd272, tmp_path, "dmg")
    assert a["magic_drc"] > 0 and any("met1.2" in w for w in a["magic_why"]), a
    assert a["klayout_drc"] > 0 and "m1.2" in a["klayout_rules"], a


def test_xor_finds_kit_copies_and_not_a_shape_moved_a_grid_step(hd272, tmp_path):
    """Kit inv_1 and nand2_1 copied as drawn, buf_2 mirrored (MY), inv_1 flipped (MX),
    nand2_1 turned (R180), each placed off the origin, are equal to their kit cell (and
    fail the check: they have devices); the kit inv_1 with its largest poly, diffusion or
    met1 shape moved 5 nm equals no kit cell; our inv_1 equals none."""
    kit = kit_for(hd272)
    k = {s: f"{kit['lib']}__{s}" for s in ("inv_1", "nand2_1", "buf_2")}
    src = read_cells(kit["gds"], list(k.values()))
    kw = kit_widths(kit)

    def placed(name, s, origin, rotation=0.0, reflect=False):
        c = gdstk.Cell(name)
        c.add(gdstk.Reference(_flat(src[k[s]], f"{name}__src"), origin, rotation=rotation,
                              x_reflection=reflect))
        return c
    copies = {"whr__copy_inv": ("inv_1", "R0", placed("whr__copy_inv", "inv_1", (0.46, 0.0))),
              "whr__copy_nand": ("nand2_1", "R0", placed("whr__copy_nand", "nand2_1", (0, 0))),
              "whr__mirror_buf": ("buf_2", "MY", placed("whr__mirror_buf", "buf_2", (1.84, 0), math.pi, True)),
              "whr__flip_inv": ("inv_1", "MX", placed("whr__flip_inv", "inv_1", (0, 2.72), 0, True)),
              "whr__turn_nand": ("nand2_1", "R180", placed("whr__turn_nand", "nand2_1", (1.84, 2.72), math.pi))}
    moved = {f"whr__moved_{ln}": _flat(src[k["inv_1"]], f"whr__moved_{ln}", XOR_LAYERS[ln])
             for ln in XOR_LAYERS}
    inv = library.build("whr__inv_1", hd272)
    ours = to_gdstk(inv)
    new = [c for _, _, c in copies.values()] + list(moved.values()) + [ours]
    deps = {d.name: d for c in new for d in c.dependencies(True)}
    gds = _write(tmp_path, new, deps.values())
    widths = {n: kw[k[s]] for n, (s, _, _) in copies.items()}
    widths.update({n: kw[k["inv_1"]] for n in moved})
    widths["whr__inv_1"] = round(inv.width)
    r = xor_against_kit(gds, widths, kit, tmp_path / "xor")
    for n, (s, orient, _) in copies.items():
        assert k[s] in r[n]["equal"] and orient in r[n]["equal_orients"][k[s]], (n, r[n])
        assert r[n]["min_area"] == 0 and not r[n]["rails_only"]
    assert sorted(xor_failures(r)) == sorted(copies)
    for n in moved:                              # just past: one grid step on one layer
        ln = n.rsplit("_", 1)[1]
        assert r[n]["equal"] == [] and r[n]["min_area"] > 0, (n, r[n])
        assert r[n]["nearest"] == k["inv_1"] and r[n]["orient"] == "R0", (n, r[n])
        assert r[n]["per_layer"][ln] > 0 and sum(r[n]["per_layer"].values()) == r[n]["per_layer"][ln], r[n]
    assert r["whr__inv_1"]["equal"] == [] and r["whr__inv_1"]["min_area"] > 0
    line = xor_line(r)
    assert "with diffusion or poly EQUAL kit cells" in line and "none equal" not in line
    record_damage("kit-copy", f"kit XOR (hd272: kit {', '.join(k)} copied in R0, MY, MX, R180)")


def test_one_of_our_cells_planted_with_kit_shapes_fails_alone(report, cells, tmpl, tmp_path):
    """The signed-off library with the kit inv_1's shapes planted under whr__inv_1 (its
    width the kit's): that cell alone fails the check, the rest keep their verdicts."""
    kit = kit_for(tmpl)
    lib = gdstk.read_gds(str(ROOT / "build" / tmpl.name / "signoff" / f"{tmpl.name}.gds"), unit=1e-6)
    by = {c.name: c for c in lib.cells}
    victim = by["whr__inv_1"]
    victim.remove(*victim.polygons, *victim.paths, *victim.references, *victim.labels)
    victim.add(*read_cells(kit["gds"], [kit["inv"]])[kit["inv"]].get_polygons())
    gds = _write(tmp_path, lib.cells)
    widths = {n: (kit_widths(kit)[kit["inv"]] if n == "whr__inv_1" else round(c.width))
              for n, c in cells.items()}
    r = xor_against_kit(gds, widths, kit, tmp_path / "xor")
    assert xor_failures(r) == ["whr__inv_1"] and kit["inv"] in r["whr__inv_1"]["equal"]
    assert not passed({"abutment": report["abutment"], "xor": r})
    for n in cells:
        if n != "whr__inv_1":
            assert r[n]["equal"] == report["xor"][n]["equal"], n
    assert f"whr__inv_1 = {kit['inv']}" in xor_line(r).split("with diffusion or poly EQUAL")[1]
    record_damage("kit-copy", f"kit XOR ({tmpl.name}: kit inv_1 under whr__inv_1, the other "
                  f"{len(cells) - 1} cells as signed off)")
