"""The rail keep-out (SPEC.md 2.1): no met2, via1 or via2 of a cell nearer a rail's centre
line than rules pdn.rail_keepout, where the platform's power grid drops its via stacks.

The number is derived from the platforms' followpin width and m2.2; every cell of each
template is measured on the sign-off GDS, and the cells that do not meet it yet are
exactly those UNMET.md lists.  Must fail: a met2, via1 or via2 shape planted 5 nm inside
the band of one rail of one cell, below a rail and above one, is reported for that cell and
that rail only; the same shape at the limit is not."""
import re

import gdstk
import pytest

from conftest import ROOT, record_check, record_damage
from whr import Template, library, railcheck
from whr.rules import layers, rules
from whr.signoff import signoff
from whr.tools import flow_home
from whr.views import stale_cells

K = rules()("pdn.rail_keepout")


def test_keepout_is_derived_from_the_platforms_grid():
    width = rules()("pdn.followpin_width")
    assert K == width // 2 + rules()("met2.space")
    for platform in ("sky130hd", "sky130hs"):
        pdn = (flow_home() / "platforms" / platform / "pdn.tcl").read_text()
        m = re.search(r"add_pdn_stripe .*-layer \{met1\} -width \{([\d.]+)\}.*-followpins", pdn)
        assert m and round(float(m[1]) * 1000) == width, platform


def unmet_cells(t: str) -> set:
    """The cells UNMET.md lists for template t on the rail keep-out row."""
    row = next(ln for ln in (ROOT / "UNMET.md").read_text().splitlines()
               if ln.startswith("| cells with met2, via1 or via2 nearer a rail"))
    part = re.search(rf"{t}: ([^;|]*)", row)
    return set(re.findall(r"whr__\w+", part[1])) if part else set()


@pytest.fixture(scope="module", params=["hd272", "hs333"])
def built(request):
    t = Template.load(request.param)
    gds = ROOT / "build" / t.name / "signoff" / f"{t.name}.gds"
    cells = {n: library.build(n, t) for n in library.cell_names()}
    if not gds.exists() or stale_cells(cells, gds):
        signoff(list(cells.values()), t, gds.parent, t.name)
    return t, gds


def test_cells_against_the_keepout(built):
    t, gds = built
    res = railcheck.check(gds, library.cell_names(), t.height)
    failing = {n for n, p in res.items() if p}
    assert failing == unmet_cells(t.name), {n: p[:2] for n, p in res.items() if p}
    record_check(t.name, "rail keep-out", f"{len(res) - len(failing)} of {len(res)} cells clear; "
                                          f"{len(failing)} listed in UNMET.md")


def _plant(cell: gdstk.Cell, layer: str, y0: int, y1: int) -> gdstk.Cell:
    c = cell.copy(cell.name)
    l, d = layers()[layer]["drawing"]
    c.add(gdstk.rectangle((1000, y0), (1150, y1), layer=l, datatype=d))
    return c


@pytest.mark.parametrize("layer", ["met2", "via", "via2"])
def test_planted_shape_is_named_with_its_rail(built, layer):
    """In whr__inv_1 (no met2 of its own): a shape 5 nm inside the band below the VPWR
    rail and one 5 nm inside the band above the VGND rail each give one problem naming the
    cell and that rail; at the limit, none.  The library's other cells are as measured."""
    t, gds = built
    H = t.height
    lib = {c.name: c for c in gdstk.read_gds(str(gds), unit=1e-9).cells}
    inv = lib["whr__inv_1"]
    assert railcheck.cell_problems(inv, H) == []
    cases = {"VPWR": ((H - K - 150 + 5, H - K + 5), (H - K - 150, H - K)),
             "VGND": ((K - 5, K + 145), (K, K + 150))}
    for rail, (inside, limit) in cases.items():
        got = railcheck.cell_problems(_plant(inv, layer, *inside), H)
        assert len(got) == 1 and got[0].startswith(f"whr__inv_1: {layer} ") and f"the {rail} rail" in got[0], got
        assert "0.375 um from" in got[0], got
        assert railcheck.cell_problems(_plant(inv, layer, *limit), H) == []
    record_damage("rail-keepout", f"rail keep-out ({layer} 5 nm inside, whr__inv_1, {t.name})")
