"""The LEF abstract a router can use (SPEC.md, "LEF abstracts").

Every cell of the committed LEF, in every orientation its SITE and SYMMETRY allow in a row
and at both parities of the placement grid, in rows of the template's ORFS platform
(its tech LEF and make_tracks.tcl as shipped), gets an access point for every signal pin
from OpenROAD's pin access analysis.  Must fail: a copy of the LEF with one pin's shapes
hidden (as a blanket abstract hides it) names exactly that pin, in every orientation,
while a second pin, hidden but for the shapes under its access point, still passes.  And the abstract
itself: no obstruction over a pin's own metal, every shape on the 5 nm grid, every cut
of the GDS an obstruction."""
import gdstk
import pytest

from conftest import ROOT, record_check, record_damage
from whr import Template, library, pinaccess
from whr.abstract import BODY, RAILS, covered_pins
from whr.lef import off_grid, parse_lef, replace_macro

VICTIM = ("whr__hdlat_1", "D")      # the pin a user's router first stopped at (DRT-0073)
NEAR = ("whr__hdlat_1", "Q")        # hidden but for the shapes under its access point


@pytest.fixture(scope="module")
def reached(T):
    """The committed LEF's run, in build/<t>/pinaccess (the CI summary's access column)."""
    return pinaccess.check(T)


def hide(text: str, macro: str, pin: str, keep_at=None) -> str:
    """A LEF copy in which `pin` of `macro` is written as a blanket abstract writes it: the
    pin only its li1, a met1 obstruction over that li1, its met1 and met2 obstructions.
    With keep_at (x, y in nm), the shapes that hold that point stay the pin's, uncovered."""
    macs = parse_lef(text)
    m = macs[macro]
    p = m.pins[pin]
    kept = []
    for r in p.rects:
        lay, x0, y0, x1, y1 = r
        if keep_at and x0 <= keep_at[0] <= x1 and y0 <= keep_at[1] <= y1:
            kept.append(r)
            continue
        m.obs.append(("met1" if lay == "li1" else lay, x0, y0, x1, y1))
        if lay == "li1":
            kept.append(r)
    p.rects = kept
    m.obs.sort(key=lambda r: (r[0], r[1:]))
    return replace_macro(text, m)


def test_every_signal_pin_is_reached(T, reached, lef_text):
    cells = [n for n, m in parse_lef(lef_text).items() if m.cls.startswith("CORE")]
    assert sorted(cells) == sorted(n for n in library.cell_names())
    assert reached["placements"] == 8 * len(cells)
    assert reached["failed"] == [], pinaccess.table(reached)
    for c in cells:
        sig = [p.name for p in parse_lef(lef_text)[c].pins.values() if p.use in ("SIGNAL", "CLOCK")]
        assert sorted(reached["reached"].get(c, {})) == sorted(sig), c
        for p, (a, n) in reached["reached"].get(c, {}).items():
            assert a == n == 8, (c, p, a, n)
    record_check(T, "pin access", f"{reached['pins']} signal pins of {len(cells)} cells in "
                                  f"{reached['placements']} placements, each with an access point")


def test_hidden_pin_is_named_and_the_rest_pass(T, reached, lef_text, tmp_path):
    """One copy of the LEF: VICTIM hidden (the router finds no access point for it in any
    orientation, and names it), NEAR hidden but for the shapes under the access point the
    router chose for it (N, even site): just inside, one landing is enough, it passes; every
    other pin of the library passes."""
    cell, pin = VICTIM
    x, y, lay = reached["access_points"][f"{NEAR[0]} N 0"][NEAR[1]]
    mac = parse_lef(lef_text)[NEAR[0]]
    kept = [r for r in mac.pins[NEAR[1]].rects if r[1] <= x <= r[3] and r[2] <= y <= r[4]]
    assert kept and len(kept) < len(mac.pins[NEAR[1]].rects), (NEAR, x, y, lay)
    bad = tmp_path / "hidden.lef"
    bad.write_text(hide(hide(lef_text, cell, pin), *NEAR, keep_at=(x, y)))
    rep = pinaccess.check(T, lef=bad, work=tmp_path / "run")
    assert rep["stopped"]
    assert {(c, p) for c, o, par, p in rep["failed"]} == {VICTIM}, pinaccess.table(rep)
    assert {o for c, o, par, p in rep["failed"]} == {"N", "FN", "FS", "S"}, pinaccess.table(rep)
    record_damage("pin-hidden", f"pin access ({cell}/{pin} under OBS, {T})")


def test_abstract_in_the_kits_style(T, lef_text):
    """No OBS over a signal pin's own metal; supplies as met1 rails; body pins as the
    template says; every shape on the grid; every mcon/via of the GDS in the OBS."""
    t = Template.load(T)
    gds = {c.name: c for c in gdstk.read_gds(str(ROOT / "build" / T / "signoff" / f"{T}.gds"),
                                              unit=1e-6).cells}
    for n, m in parse_lef(lef_text).items():
        assert covered_pins(m) == [], n
        assert off_grid(m) == [], n
        for r in RAILS:
            assert m.pins[r].rects and {x[0] for x in m.pins[r].rects} == {"met1"}, (n, r)
        for b, well in BODY.items():
            if b in m.pins:
                layers = {x[0] for x in m.pins[b].rects}
                assert layers == ({well} if t["lef"]["body_pins"] == "well" else set()), (n, b)
        cuts = sorted(r for r in m.obs if r[0] in ("mcon", "via"))
        drawn = {(lay, *(round(v * 1000) for xy in p.bounding_box() for v in xy))
                 for lay, l in (("mcon", 67), ("via", 68))
                 for p in gds[n].get_polygons(depth=None, layer=l, datatype=44)}
        assert set(cuts) == drawn and len(cuts) == len(drawn), n
        for p in m.pins.values():
            if p.use in ("SIGNAL", "CLOCK"):
                assert {x[0] for x in p.rects} <= {"li1", "met1", "met2"} and p.rects, (n, p.name)


def test_covered_pin_is_found(lef_text):
    """The abstract's own check: one OBS rectangle over one shape of one pin is reported,
    for that pin and layer only."""
    cell, pin = VICTIM
    m = parse_lef(lef_text)[cell]
    r = m.pins[pin].rects[0]
    m.obs.append(r)
    assert covered_pins(m) == [(pin, r[0])]
