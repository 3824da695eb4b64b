"""Pin escape (SPEC.md 1.2): every signal pin of every cell has a point where a block's
router can stack mcon / via1 / via2 up to met3 clear of the cell's other metal, and the
abstract writes each pin only around those points.

The geometry of the check, kind by kind, each just inside (passes) and just past (fails)
its rule, on either side of the stack: another net's met1 (m1.2), met2 (m2.2), li1 (li.3,
an li1 pin's mcon pad), a cut (via.2, ct.2) and the rail keep-out (SPEC.md 2.1).  On the
committed LEFs: every pin of both templates has one, and a copy with one pin's escapes
covered names that pin alone.  The cell router reserves an escape where its routing left
none and repairs the routing around it: without that (a patch to a copy of the sources)
the C-element's inputs and output on hd272 have none."""
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, record_check, record_damage
from whr import Template, escape, library
from whr.lef import parse_lef, replace_macro
from whr.rules import rules

R = rules()
X, Y = 5000, 1360          # a point far from the rails (hd272: 2.72 um rows)
RAILS_Y = [0, 2720, 5440]


def reach(layer: str, axis: int) -> int:
    """How far, at least, the stacked stack's pads on `layer` reach from its point along
    x (axis 0) or y (axis 1), over the configurations whr.escape tries."""
    out = []
    for cfg in escape.configs((0,)):
        sh = escape.shapes(X, Y, cfg, "met1", R)
        boxes = sh[layer] if layer in ("met1", "met2") else [sh[layer]]
        out.append(max(max(b[2 + axis] - (X, Y)[axis], (X, Y)[axis] - b[axis]) for b in boxes))
    return min(out)


# (layer, how far the stack's pads reach along x at the least, the spacing rule)
KINDS = {
    "met1": (reach("met1", 0), R("met1.space")),
    "met2": (reach("met2", 0), R("met2.space")),
    "via": (R("via.size") // 2, R("via.space")),
}


@pytest.mark.parametrize("side", [1, -1], ids=["right", "left"])
@pytest.mark.parametrize("kind", sorted(KINDS))
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_stack_spacing_each_kind_and_side(kind, side, past):
    """Another net's shape at the rule's distance from the stack's narrowest pad fits;
    5 nm nearer does not."""
    half, space = KINDS[kind]
    edge = X + side * (half + space - (5 if past else 0))
    box = (edge, Y - 400, edge + 300, Y + 400) if side > 0 else (edge - 300, Y - 400, edge, Y + 400)
    assert escape.fits(X, Y, "met1", {kind: [box]}, RAILS_Y, R) is (not past)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_li1_pin_mcon_pad_and_cut(past):
    """An li1 pin: its mcon's li1 pad li.3 from another net's li1, its cut ct.2 from
    another cut (a cut on the very same spot is the pin's own)."""
    ms = R("mcon.size") // 2
    d = ms + R("li.space") - (5 if past else 0)
    assert escape.fits(X, Y, "li1", {"li1": [(X + d, Y - 85, X + d + 170, Y + 85)]}, RAILS_Y, R) is (not past)
    d = ms + R("mcon.space") - (5 if past else 0)
    assert escape.fits(X, Y, "li1", {"mcon": [(X + d, Y - ms, X + d + 2 * ms, Y + ms)]}, RAILS_Y, R) is (not past)
    assert escape.fits(X, Y, "li1", {"mcon": [(X - ms, Y - ms, X + ms, Y + ms)]}, RAILS_Y, R)


@pytest.mark.parametrize("rail", [0, 2720], ids=["below", "above"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_stack_keeps_the_rail_keepout(rail, past):
    """Stacked (no step), the met2 pads as low as they go: a via at pdn.rail_keepout + their
    half-height from a rail fits, 5 nm nearer does not."""
    d = R("pdn.rail_keepout") + reach("met2", 1) - (5 if past else 0)
    y = rail + d if rail == 0 else rail - d
    assert escape.fits(X, y, "met1", {}, RAILS_Y, R, steps=(0,)) is (not past)


def test_a_step_of_the_via2_is_an_escape():
    """met2 over the via1 from above: stacked the via2's pad meets it, one met1 track down
    it does not."""
    top = Y + reach("met2", 1) + R("met2.space") - 5
    block = {"met2": [(X - 500, top, X + 500, top + 140)]}
    assert not escape.fits(X, Y, "met1", block, RAILS_Y, R, steps=(0,))
    assert escape.fits(X, Y, "met1", block, RAILS_Y, R, steps=(0, 340, -340))


def test_a_metal_pin_escapes_on_the_tracks_only():
    """A met1 pin whose only free point is off the met2 tracks has no escape; the same
    point on an li1-only pin, the centre of its shape, is one; moved onto a track the
    met1 pin has one."""
    t = Template.load("hd272")
    xs, ys = escape.grid(t)
    x_on, y_on = xs[0] + 10 * xs[1], ys[0] + 3 * ys[1]
    x_off = x_on + 115
    wire = lambda x: (x - 70, y_on - 70, x + 70, y_on + 70)
    assert escape.escapes({"met1": [wire(x_off)]}, {}, xs, ys, RAILS_Y, R) == []
    assert escape.escapes({"li1": [(x_off - 85, y_on - 85, x_off + 85, y_on + 85)]}, {}, xs, ys, RAILS_Y, R) \
        == [(x_off, y_on, "li1")]
    assert (x_on, y_on, "met1") in escape.escapes({"met1": [wire(x_on)]}, {}, xs, ys, RAILS_Y, R)


def test_every_signal_pin_has_an_escape(T, lef_text):
    """Every signal pin of the committed LEF has an escape, and is written only where the
    stacks of its escapes land (SPEC.md 1.1): each pin rectangle inside the box of one of
    their landings."""
    rep = escape.check(T)
    assert sorted(rep["cells"]) == sorted(n for n in library.cell_names()
                                          if parse_lef(lef_text)[n].cls.startswith("CORE"))
    assert rep["failed"] == [], escape.table(rep)
    t = Template.load(T)
    xs, ys = escape.grid(t)
    for name, mac in parse_lef(lef_text).items():
        rails = [k * t.height for k in range(round(mac.size[1] / t.height) + 1)]
        for pin, pts in escape.check_macro(mac, t).items():
            others = escape._others(mac, mac.pins[pin])
            fp = {}
            for x, y, start in pts:
                metal = any(r[0] in ("met1", "met2") for r in mac.pins[pin].rects)
                cfg = escape.fit(x, y, start, others, rails, R, (0, ys[1], -ys[1]), not metal)
                for lay, bs in escape.landing(x, y, start, cfg, R).items():
                    fp.setdefault(lay, []).extend(bs)
            for lay, *b in mac.pins[pin].rects:
                assert any(x0 <= b[0] and y0 <= b[1] and b[2] <= x1 and b[3] <= y1
                           for x0, y0, x1, y1 in fp.get(lay, [])), (name, pin, lay, b)
    n = sum(len(p) for p in rep["cells"].values())
    record_check(T, "pin escape", f"{n} signal pins, each with a via stack to met3")


def test_abstract_writes_all_the_metal(T, lef_text):
    """A pin written only around its escapes leaves the rest of its metal to the OBS: on
    li1, met1 and met2 every shape of every cell's GDS lies under the LEF's pin and OBS
    rectangles (metal left out would let a router come too near it)."""
    import gdstk
    from whr.rules import layers
    gds = {c.name: c for c in gdstk.read_gds(str(ROOT / "build" / T / "signoff" / f"{T}.gds"),
                                              unit=1e-9).cells}
    lmap = layers()
    for name, mac in parse_lef(lef_text).items():
        for lay in ("li1", "met1", "met2"):
            drawn = gds[name].get_polygons(depth=None, layer=lmap[lay]["drawing"][0],
                                           datatype=lmap[lay]["drawing"][1])
            lef = [gdstk.rectangle(r[1:3], r[3:5]) for p in mac.pins.values() for r in p.rects if r[0] == lay]
            lef += [gdstk.rectangle(r[1:3], r[3:5]) for r in mac.obs if r[0] == lay]
            left = gdstk.boolean(drawn, lef, "not", precision=1e-3)
            assert not [q for q in left if q.area() > 1], (name, lay, [q.bounding_box() for q in left][:3])


VICTIM = ("whr__hdlat_1", "D")


def test_covered_escapes_name_the_pin(T, lef_text, tmp_path):
    """A copy of the LEF with a met2 obstruction over every escape of one pin (as far as
    a jog of the stack reaches): that pin is named, every other pin of the library still
    passes."""
    t = Template.load(T)
    macs = parse_lef(lef_text)
    m = macs[VICTIM[0]]
    pts = escape.check_macro(m, t)[VICTIM[1]]
    assert pts
    reach = escape.grid(t)[1][1] + 100
    for x, y, _ in pts:
        m.obs.append(("met2", x - 70, y - reach, x + 70, y + reach))
    bad = tmp_path / "covered.lef"
    bad.write_text(replace_macro(lef_text, m))
    rep = escape.check(T, lef=bad)
    assert rep["failed"] == [list(VICTIM)], escape.table(rep)
    r = subprocess.run([sys.executable, "-m", "whr.escape", T, "--lef", str(bad)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 1 and f"NO ESCAPE {VICTIM[0]} pin {VICTIM[1]}" in r.stdout
    record_damage("pin-escape", f"pin escape ({VICTIM[0]}/{VICTIM[1]} under met2, {T})")


def test_router_reserves_the_escapes(tmp_path):
    """The C-element on hd272: built from the sources every pin has an escape; built from a
    copy whose chains.py skips the reservation (tests/cases/patches/no_escape.patch), its
    inputs A and B have none: the reservation is what gives them one."""
    t = Template.load("hd272")
    pins = ["A", "B", "C", "Q"]
    assert all(escape.cell_escapes(library.build("whr__cel3_1", t), pins).values())
    tree = tmp_path / "tree"
    for d in ("src", "cells", "templates", "rules"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    subprocess.run(["git", "apply", str(ROOT / "tests" / "cases" / "patches" / "no_escape.patch")],
                   cwd=tree, check=True)
    code = ("from whr import library, escape; from whr.template import Template;"
            "t = Template.load('hd272'); c = library.build('whr__cel3_1', t);"
            "print(sorted(p for p, e in escape.cell_escapes(c, ['A', 'B', 'C', 'Q']).items() if not e))")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=tree,
                       env={"PYTHONPATH": str(tree / "src"), "PATH": "/usr/bin:/bin"})
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "['A', 'B']"
