"""Issue 3 kit checks: our cells abut kit cells DRC-clean (Magic and the kit KLayout
deck), and no cell is a copy of a kit cell (XOR).  The must-fail tests use a real defect
(a met1 rail gap) and a real copy of a kit cell made at run time in tmp (never stored)."""
import gdstk
import pytest

from conftest import ROOT, record_check
from whr import Template, library
from whr.damage import met1_gap
from whr.gds import atomic_write_gds, to_gdstk
from whr.kitcheck import abutment, kit_for, kitcheck, passed, read_cells, xor_against_kit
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
    # every cell placed plain and mirrored in each of the three rows
    # every cell twice (as drawn and mirrored) in each of its rows: three rows for a
    # single-height cell, the two row pairs for a double-height one
    assert a["our_placements"] == sum(2 * (3 if c.rows == 1 else 2) for c in cells.values())
    assert a["kit_placements"] >= 3 * 2 * len(cells)
    assert a["magic_drc"] == 0, a["magic_why"]
    assert a["klayout_drc"] == 0, a["klayout_rules"]
    record_check(tmpl.name, "kit abutment", f"{a['our_placements']} of ours beside {kit['lib']}: "
                 "Magic and KLayout DRC 0")


def test_no_cell_equals_a_kit_cell(report, cells, tmpl):
    x = report["xor"]
    assert sorted(x) == sorted(cells)
    compared = [n for n, r in x.items() if r["candidates"]]
    assert len(compared) >= len(cells) // 2
    for n in compared:
        assert x[n]["equal"] == [] and x[n]["min_area"] > 0, (n, x[n])
    assert passed(report)
    record_check(tmpl.name, "kit XOR", f"{len(compared)} cells XORed (diff, poly, met1) "
                 "against the kit cells of their width: none equal")


def test_rail_gap_is_caught_next_to_kit_cells(hd272, tmp_path):
    """The same damage as the sign-off must-fail test, in the kit array: both engines."""
    cs = [library.build("whr__tap_1", hd272), met1_gap(library.build("whr__inv_1", hd272))]
    a = abutment({c.name: to_gdstk(c) for c in cs}, {c.name: c.width / 1000 for c in cs},
                 hd272, tmp_path, "dmg")
    assert a["magic_drc"] > 0 and any("met1.2" in w for w in a["magic_why"]), a
    assert a["klayout_drc"] > 0 and "m1.2" in a["klayout_rules"], a


def test_xor_finds_a_kit_copy(hd272, tmp_path):
    """A kit inv_1 copied at run time (as drawn and mirrored in X) under our names is
    found equal to the kit inv_1, with an empty XOR; our own inv_1 is not."""
    kit = kit_for(hd272)
    kcells = read_cells(kit["gds"], [kit["inv"]])
    src = kcells[kit["inv"]]
    w = 1380
    same = gdstk.Cell("whr__copy")
    same.add(gdstk.Reference(src))
    mir = gdstk.Cell("whr__mirror")
    mir.add(gdstk.Reference(src, (w / 1000, 0), rotation=3.141592653589793, x_reflection=True))
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    for c in [same, mir, *kcells.values(), to_gdstk(library.build("whr__inv_1", hd272))]:
        lib.add(c)
    gds = atomic_write_gds(lib, tmp_path / "copy.gds")
    r = xor_against_kit(gds, {"whr__copy": w, "whr__mirror": w, "whr__inv_1": w}, kit, tmp_path)
    assert kit["inv"] in r["whr__copy"]["equal"] and r["whr__copy"]["min_area"] == 0
    assert r["whr__copy"]["orient"] == "N"
    assert kit["inv"] in r["whr__mirror"]["equal"] and r["whr__mirror"]["orient"] == "MY"
    assert r["whr__inv_1"]["equal"] == [] and r["whr__inv_1"]["min_area"] > 0
