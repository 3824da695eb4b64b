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
    row = next((ln for ln in (ROOT / "UNMET.md").read_text().splitlines()
                if ln.startswith("| cells with met2, via1 or via2 nearer a rail")), "")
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


# ---------------------------------------------------------------- tap gap (SPEC.md 2.2) --
def test_tap_gap_is_derived_from_the_platforms_tapcell():
    """rules pdn.tap_distance is the -distance of both platforms' tapcell.tcl, and the gaps
    are those of the checkerboard snapped to whole sites (hd272 30 sites, hs333 29)."""
    d = rules()("pdn.tap_distance")
    for platform in ("sky130hd", "sky130hs"):
        tcl = (flow_home() / "platforms" / platform / "tapcell.tcl").read_text()
        m = re.search(r"-distance\s+([\d.]+)", tcl)
        assert m and round(float(m[1]) * 1000) == d, platform
    want = {"hd272": (59, 29), "hs333": (57, 28)}
    for name, (one, two) in want.items():
        t = Template.load(name)
        assert (railcheck.tap_gap(t, 1), railcheck.tap_gap(t, 2)) == (one, two), name


def unmet_wide(t: str) -> set:
    row = next((ln for ln in (ROOT / "UNMET.md").read_text().splitlines()
                if ln.startswith("| cells wider than the platform's tap gap")), "")
    part = re.search(rf"{t}: ([^;|]*)", row)
    return set(re.findall(r"whr__\w+", part[1])) if part else set()


def test_cells_against_the_tap_gap(built):
    t, gds = built
    res = railcheck.check_taps(gds, library.cell_names(), t)
    wide = {n for n, p in res.items() if p}
    assert wide == unmet_wide(t.name), {n: p for n, p in res.items() if p}
    record_check(t.name, "tap gap", f"{len(res) - len(wide)} of {len(res)} cells fit; "
                                    f"{len(wide)} listed in UNMET.md")


def _boxed(name: str, sites: int, rows: int, t) -> gdstk.Cell:
    c = gdstk.Cell(name)
    bl, bd = layers()["prBoundary"]["drawing"]
    for r in range(rows):           # a boundary per row, as our double-height cells have
        c.add(gdstk.rectangle((0, r * t.height), (sites * t.site_width, (r + 1) * t.height), layer=bl, datatype=bd))
    return c


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("name", ["hd272", "hs333"])
def test_one_site_past_the_tap_gap_fails(name, rows):
    """A cell one site wider than the gap is named with its width and the gap; one at the
    gap passes; a single-height cell as wide as the double-height gap passes."""
    t = Template.load(name)
    gap = railcheck.tap_gap(t, rows)
    got = railcheck.too_wide(t, _boxed("wide", gap + 1, rows, t))
    assert got and got.startswith(f"wide: {gap + 1} sites wide, {rows} row") and f"leave {gap} sites" in got
    assert railcheck.too_wide(t, _boxed("fits", gap, rows, t)) is None
    if rows == 2:
        assert railcheck.too_wide(t, _boxed("one_row", gap + 1, 1, t)) is None
    record_damage("tap-gap", f"tap gap ({rows} row(s), one site past it, {name})")
