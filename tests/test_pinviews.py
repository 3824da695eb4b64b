"""Pin DIRECTION and USE across a cell's views (whr.pinviews, SPEC.md 1.1): the LEF, every
Liberty corner, the Verilog model and blackbox and the cell source of every cell of both
templates.

The committed views must agree; the shared case c-lef-direction (the LEF writer patched to
write whr__xor2_1's X as an input, applied to a copy of the sources, the LEF regenerated
there) must fail naming that cell and pin; and one pin of one cell changed in a copy of the
committed LEF (or Liberty, or Verilog model), everything else as committed, must fail
naming that cell and pin alone."""
import copy
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, record_check, record_damage
from whr import Template, library, pinviews
from whr.lef import BODY, RAILS, parse_lef, replace_macro

FIX = ROOT / "tests" / "fixtures" / "c-lef-direction"


@pytest.fixture(scope="module")
def cells(T):
    t = Template.load(T)
    return {n: library.build(n, t) for n in library.cell_names()}


@pytest.fixture(scope="module")
def views(T, cells):
    """Every view of the committed library (LEF, Liberty corners, Verilog model and
    blackbox) and the
    cell sources, read once."""
    return pinviews.gather(T, cells)


def _others(views):
    """The names of the views other than the LEF, in their order."""
    return [v for v in views if v != pinviews.LEF_VIEW]


def _liberty(views):
    return [v for v in views if v.startswith("Liberty ")]


def _with_lef(views, text):
    return {**views, pinviews.LEF_VIEW: pinviews.lef_view(text)}


def _failed(res):
    return {c: p for c, p in res.items() if p}


# ------------------------------------------------------------ committed ----
def test_committed_views_agree(T, cells, views, lef_text):
    """Every pin of every cell: the same pins in every view, the same DIRECTION and USE in
    the LEF, both Liberty corners, the Verilog model and blackbox (DIRECTION) and the cell
    source."""
    assert len(_liberty(views)) >= 2
    assert all(set(v) == set(cells) for v in views.values()), {k: sorted(v) for k, v in views.items()}
    res = pinviews.check_views(views, list(cells))
    assert sorted(res) == sorted(cells)
    assert _failed(res) == {}
    n = pinviews.pin_count(views)
    assert n == sum(len({p.name for p in c.pins}) for c in cells.values()) == \
        sum(len(m.pins) for m in parse_lef(lef_text).values())
    # the kit's convention, as written: each latch's enable USE CLOCK, the supplies INOUT
    lef = views[pinviews.LEF_VIEW]
    clocks = sorted((c, p) for c, pins in lef.items() for p, (_, u) in pins.items() if u == "CLOCK")
    latches = sorted(c for c in cells if getattr(library.load_source(c), "LATCH", None))
    assert [c for c, _ in clocks] == latches and all(p == "GATE" for _, p in clocks) and len(latches) >= 7
    assert all(lef[c][p] == ("INOUT", "POWER" if p in ("VPWR", "VPB") else "GROUND")
               for c in lef for p in lef[c] if p in RAILS or p in BODY)
    record_check(T, "LEF directions", f"{n} pins of {len(cells)} cells: DIRECTION and USE equal in the "
                 f"LEF, {', '.join(_liberty(views))}, the Verilog model and blackbox and the cell source")


# ------------------------------------------------------------ shared case --
@pytest.fixture(scope="module")
def patched_tree(tmp_path_factory):
    """A copy of the sources with tests/fixtures/c-lef-direction/xor2_X_input.patch applied
    (GNU patch -p1) and this checkout's sign-off output of both templates (its GDS and
    Magic's LEF, and the cached cell models the hs333 CDL is derived from)."""
    tree = tmp_path_factory.mktemp("lefdir") / "tree"
    for d in ("src", "cells", "templates", "rules"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    for t in ("hd272", "hs333"):
        so = ROOT / "build" / t / "signoff"
        assert (so / f"{t}.gds").exists(), f"{so}: no sign-off (make signoff-{t})"
        (tree / "build" / t / "signoff").mkdir(parents=True)
        shutil.copy(so / f"{t}.gds", tree / "build" / t / "signoff")
        shutil.copytree(so / "lef", tree / "build" / t / "signoff" / "lef")
        shutil.copytree(ROOT / "build" / t / "models", tree / "build" / t / "models")
    p = subprocess.run(["patch", "-p1", "-i", str(FIX / "xor2_X_input.patch")], cwd=tree,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert (tree / "src" / "whr" / "abstract.py").read_text() != (ROOT / "src" / "whr" / "abstract.py").read_text()
    return tree


def test_shared_case_xor2_output_written_input(T, views, lef_text, patched_tree, cells):
    """`python -m whr.lib <t>` in the patched copy (the LEF abstract `make lib` writes from the
    sign-off): its LEF differs from the committed one in whr__xor2_1's X DIRECTION alone, and
    the check fails that pin alone, naming the views that say output."""
    env = dict(os.environ, PYTHONPATH=str(patched_tree / "src"))
    p = subprocess.run([sys.executable, "-m", "whr.lib", T], cwd=patched_tree, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    made = (patched_tree / "lib" / T / f"whr_{T}.lef").read_text()
    old, new = lef_text.splitlines(), made.splitlines()
    diff = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new) and diff == [("    DIRECTION OUTPUT ;", "    DIRECTION INPUT ;")]
    assert parse_lef(made)["whr__xor2_1"].pins["X"].direction == "INPUT"
    res = pinviews.check_views(_with_lef(views, made), list(cells))
    assert _failed(res) == {"whr__xor2_1": [
        f"whr__xor2_1/X: DIRECTION INPUT in LEF; OUTPUT in {', '.join(_others(views))}"]}
    # the same through the command a user runs on the copy's LEF
    p = subprocess.run([sys.executable, "-m", "whr.pinviews", T, "--lef",
                        str(patched_tree / "lib" / T / f"whr_{T}.lef")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout.splitlines()[0].startswith("whr__xor2_1/X: DIRECTION INPUT in LEF;")
    record_damage("lef-direction", f"LEF directions (c-lef-direction: whr__xor2_1 X written INPUT by a "
                  f"patched abstract writer, {T})")


# ------------------------------------------------------------ planted ------
def _first(lef, want):
    """(cell, pin) of the first cell (by name) with a pin for which want(pin name,
    (DIRECTION, USE)) holds, and its last such pin in port order."""
    for c in sorted(lef):
        hits = [p for p, v in lef[c].items() if want(p, v)]
        if hits:
            return c, hits[-1]
    raise AssertionError("no such pin in the LEF")


PLANTS = {    # kind: (which pin, the change to its LefPin, the DIRECTION/USE line it must give)
    "output written INPUT": (lambda p, v: v[0] == "OUTPUT", {"direction": "INPUT"}),
    "input written OUTPUT": (lambda p, v: v[0] == "INPUT" and v[1] == "SIGNAL", {"direction": "OUTPUT"}),
    "clock pin written USE SIGNAL": (lambda p, v: v[1] == "CLOCK", {"use": "SIGNAL"}),
    "data input written USE CLOCK": (lambda p, v: v == ("INPUT", "SIGNAL"), {"use": "CLOCK"}),
    "power pin written USE GROUND": (lambda p, v: v[1] == "POWER", {"use": "GROUND"}),
    "ground pin written USE POWER": (lambda p, v: v[1] == "GROUND", {"use": "POWER"}),
    "supply written INPUT": (lambda p, v: p == "VPWR", {"direction": "INPUT"}),
    "pin missing": (lambda p, v: v[1] == "SIGNAL", None),
    "pin extra": (lambda p, v: v[0] == "OUTPUT", "extra"),
}


def test_unedited_copy_passes(views, lef_text, cells, tmp_path):
    """The committed LEF read and every macro written back by the same route the planted
    copies take (whr.lef.replace_macro) is the same text, and passes."""
    text = lef_text
    for m in parse_lef(lef_text).values():
        text = replace_macro(text, m)
    assert text == lef_text
    assert _failed(pinviews.check_views(_with_lef(views, text), list(cells))) == {}


@pytest.mark.parametrize("kind", list(PLANTS))
def test_planted_lef_pin_fails_alone(kind, T, views, lef_text, cells):
    """One pin of one cell changed in a copy of the committed LEF (the first cell by name
    with such a pin): that cell fails, with one line naming it, the pin and the views on
    each side; every other cell passes."""
    want, change = PLANTS[kind]
    lef = views[pinviews.LEF_VIEW]
    cell, pin = _first(lef, want)
    mac = parse_lef(lef_text)[cell]
    others = [v for v in _others(views) if pin in views[v][cell]]
    if change is None:
        del mac.pins[pin]
        line = f"{cell}/{pin}: a pin in {', '.join(others)}; not in LEF"
    elif change == "extra":
        q = copy.deepcopy(mac.pins[pin])
        q.name = "XTRA"
        mac.pins = {**mac.pins, "XTRA": q}
        pin, line = "XTRA", f"{cell}/XTRA: a pin in LEF; not in {', '.join(_others(views))}"
    else:
        (field, val), = change.items()
        old = getattr(mac.pins[pin], field)
        assert old != val
        setattr(mac.pins[pin], field, val)
        what = field.upper()
        said = [v for v in others if views[v][cell][pin][0 if field == "direction" else 1] is not None]
        line = f"{cell}/{pin}: {what} {val} in LEF; {old} in {', '.join(said)}"
    bad = replace_macro(lef_text, mac)
    assert bad != lef_text
    res = pinviews.check_views(_with_lef(views, bad), list(cells))
    assert _failed(res) == {cell: [line]}, (kind, res[cell])
    record_damage("lef-direction", f"LEF directions (copies of the committed LEF, one pin each: "
                  f"output INPUT, input OUTPUT, USE of a clock, a data input and each supply, a "
                  f"supply INPUT, a pin missing, a pin extra; {T})")


def test_every_pin_every_change_fails_alone(views, cells):
    """On the views as read: every pin of every cell given each other DIRECTION and each
    other USE in the LEF, and removed from it, fails that cell alone, naming that pin."""
    lef = views[pinviews.LEF_VIEW]
    n = 0
    for cell in sorted(lef):
        for pin, (d, u) in lef[cell].items():
            for k, vals in ((0, ("INPUT", "OUTPUT", "INOUT")), (1, ("SIGNAL", "CLOCK", "POWER", "GROUND"))):
                for val in vals:
                    if val == (d, u)[k]:
                        continue
                    pins = dict(lef[cell])
                    pins[pin] = (val, u) if k == 0 else (d, val)
                    res = pinviews.check_views({**views, pinviews.LEF_VIEW: {**lef, cell: pins}}, list(cells))
                    bad = _failed(res)
                    assert list(bad) == [cell] and len(bad[cell]) == 1, (cell, pin, val, bad)
                    assert bad[cell][0].startswith(f"{cell}/{pin}: {('DIRECTION', 'USE')[k]} {val} in LEF; ")
                    n += 1
            pins = {p: v for p, v in lef[cell].items() if p != pin}
            bad = _failed(pinviews.check_views({**views, pinviews.LEF_VIEW: {**lef, cell: pins}}, list(cells)))
            assert bad == {cell: [bad[cell][0]]} and bad[cell][0].startswith(f"{cell}/{pin}: a pin in ")
            assert bad[cell][0].endswith("; not in LEF")
            n += 1
    assert n == 6 * pinviews.pin_count(views)


def test_planted_liberty_and_verilog_fail_alone(T, views, cells, tmp_path):
    """The other views are held as well: a copy of the tt Liberty whose first latch has lost
    `clock : true` on its enable, and copies of the Verilog model and of the blackbox with
    whr__xor2_1's X declared an input, each fail that cell and pin alone, naming that view."""
    libp = ROOT / "lib" / T / f"whr_{T}__tt_025C_1v80.lib"
    tt = "Liberty tt_025C_1v80"
    assert tt in views
    cell = min(c for c, pins in views[pinviews.LEF_VIEW].items() if any(u == "CLOCK" for _, u in pins.values()))
    text = libp.read_text()
    start = text.index(f'cell ("{cell}")')
    head, body = text[:start], text[start:]
    body2 = body.replace("clock : true;\n", "", 1)
    assert body2 != body
    bad = tmp_path / libp.name
    bad.write_text(head + body2)
    res = pinviews.check_views({**views, tt: pinviews.liberty_view(bad)}, list(cells))
    said = [v for v in views if v not in (tt, pinviews.VERILOG_VIEW, pinviews.BLACKBOX_VIEW)]
    assert _failed(res) == {cell: [f"{cell}/GATE: USE CLOCK in {', '.join(said)}; SIGNAL in {tt}"]}
    for view, name in ((pinviews.VERILOG_VIEW, f"whr_{T}.v"), (pinviews.BLACKBOX_VIEW, f"whr_{T}__blackbox.v")):
        text = (ROOT / "lib" / T / name).read_text()
        m = re.search(r"module whr__xor2_1 \(.*?endmodule", text, re.S)
        vbad = tmp_path / name
        vbad.write_text(text[:m.start()] + m[0].replace("output X;", "input X;") + text[m.end():])
        res = pinviews.check_views({**views, view: pinviews.verilog_view(vbad)}, list(cells))
        rest = [v for v in views if v != view]
        assert _failed(res) == {"whr__xor2_1": [
            f"whr__xor2_1/X: DIRECTION OUTPUT in {', '.join(rest)}; INPUT in {view}"]}


def test_bad_input_exits_2(tmp_path):
    """A missing LEF or an unknown template: one line naming it, exit 2."""
    for args, word in ((["hd272", "--lef", str(tmp_path / "none.lef")], "none.lef"), (["nokit"], "nokit")):
        p = subprocess.run([sys.executable, "-m", "whr.pinviews", *args], cwd=ROOT, capture_output=True, text=True)
        assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and word in p.stderr, p.stderr


def test_verilog_port_reader():
    """whr.verilog.module_ports: a module in ANSI style and one declared in its body (a
    declaration after another on one line, the power pins under an `ifdef) read the same;
    a port listed but not declared, declared but not listed, or declared twice is an error
    naming the file and module."""
    from whr import WhrError
    from whr.verilog import module_ports
    ansi = "module c (input A, B, output X, inout VPWR); endmodule"
    body = ("module c (\n    X, A, B\n`ifdef USE_POWER_PINS\n    , VPWR\n`endif\n);\n"
            "    output X; input A;\n    input B;\n`ifdef USE_POWER_PINS\n    inout VPWR;\n`endif\n"
            "    assign X = A ^ B;\nendmodule\n")
    want = {"A": "input", "B": "input", "X": "output", "VPWR": "inout"}
    assert module_ports(ansi) == {"c": want} and module_ports(body) == {"c": want}
    for text, why in (("module c (A, X); input A; endmodule", "listed, not declared: X"),
                      ("module c (A); input A; output X; endmodule", "declared, not listed: X"),
                      ("module c (A); input A; input A; endmodule", "port A declared twice")):
        with pytest.raises(WhrError, match=f"^f.v: module c: .*{why}"):
            module_ports(text, "f.v")
