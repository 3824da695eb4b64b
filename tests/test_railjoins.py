"""Joins under a double-height cell's shared VPWR rail (SPEC.md 2.1: no met2 where the
platform's via stacks land; chains.rail_joins): whr__hdlat_1 crosses on poly with GATE,
n1 and n3, whr__tmr_1 on poly with GATE and mb2 and on a pfet S/D strip with D.

Measured on the built models of both templates: each join is one shape of its net that
spans the rail's centre line, on its layer, and nothing else of the cell but li1
crossings and the VGND strap does.  Must fail: the same sources with one module moved a
column, so the columns no longer stand in line, are refused before any routing, naming
the net and the columns of both rows."""
import re
from pathlib import Path

import pytest

from conftest import ROOT, record_damage
from whr import Template, library
from whr.errors import WhrError

JOINS = {"whr__hdlat_1": {("poly", "GATE"), ("poly", "n1"), ("poly", "n3")},
         "whr__tmr_1": {("poly", "GATE"), ("poly", "mb2"), ("li1", "D")}}


def _spanning(cell, layer):
    """{net: number of places} where the cell's shapes on `layer` cross its shared VPWR
    rail's centre line (y = H): a shape of the net reaching it from below and one (or the
    same) leaving it upwards, over one x."""
    H = cell.template.height
    below = [r for r in cell.rects if r.layer == layer and r.y0 < H <= r.y1]
    above = [r for r in cell.rects if r.layer == layer and r.y0 <= H < r.y1]
    out = {}
    for a in below:
        if any(b.net == a.net and b.x0 < a.x1 and a.x0 < b.x1 for b in above):
            out[a.net] = out.get(a.net, 0) + 1
    return out


@pytest.mark.parametrize("tname", ["hd272", "hs333"])
@pytest.mark.parametrize("name", sorted(JOINS))
def test_joins_span_the_rail(tname, name):
    cell = library.build(name, Template.load(tname))
    poly = _spanning(cell, "poly")
    assert set(poly) == {n for layer, n in JOINS[name] if layer == "poly"}, poly
    li = {n: k for n, k in _spanning(cell, "li1").items() if n != "VPWR"}     # less the rail itself
    strips = {n for layer, n in JOINS[name] if layer == "li1"}
    assert strips <= set(li), li
    # every other li1 across the rail is a routed crossing (one per net) or the VGND strap
    assert all(n == "VGND" or c == 1 for n, c in li.items()), li
    assert not _spanning(cell, "met2") and set(_spanning(cell, "met1")) <= {"VPWR"}


def _shifted(tmp_path: Path, name: str, *edits) -> Path:
    """A copy of the cell source with each (old, new) text replaced once."""
    src = (ROOT / "cells" / f"{name}.py").read_text()
    for old, new in edits:
        assert src.count(old) == 1, old
        src = src.replace(old, new)
    path = tmp_path / f"{name}.py"
    path.write_text(src)
    return path


@pytest.mark.parametrize("name,old,new,net", [
    # one column more after the DICE's column A: the write gate MT1 leaves the D latch's MT6P
    ("whr__hdlat_1", 'p="n3 P3:n2 VPWR", gap_after=2, group="DICE"', 'p="n3 P3:n2 VPWR", gap_after=3, group="DICE"', "GATE"),
    # the voter one column to the right: MW2 leaves latch 2's mb2 inverter
    ("whr__tmr_1", 'p="ob MPO1:out VPWR MPO2:ob Q", group="V"', 'p="ob MPO1:out VPWR MPO2:ob Q", gap_after=1, group="V"', "mb2"),
])
def test_a_join_out_of_line_is_refused(tmp_path, name, old, new, net):
    path = _shifted(tmp_path, name, (old, new))
    with pytest.raises(WhrError) as e:
        library.build_native(str(path), Template.load("hd272"))
    msg = str(e.value)
    assert f"net {net} has no" in msg and "in line across the shared VPWR rail" in msg, msg
    assert re.search(r"row 0 at x = [\d., ]+ um, row 1 at x = [\d., ]+ um", msg), msg
    record_damage("rail-join", f"chains.rail_joins ({name}: {net} out of line)")


def test_a_strip_out_of_line_is_refused(tmp_path):
    """whr__tmr_1 with latch 3's transmission gates one column to the right: its D strip
    leaves latch 1's (its clock inverter keeps GATE in line, one column less after it keeps
    the voter in place)."""
    path = _shifted(tmp_path, "whr__tmr_1",
                    ("from whr.chains import", "from dataclasses import replace\nfrom whr.chains import"),
                    ("ROW1 = latch_module(3, GAP) + [",
                     "L3 = latch_module(3, GAP)\nROW1 = [L3[0], replace(L3[1], n_shift=1, p_shift=1), replace(L3[2], gap_after=GAP - 1)] + ["))
    with pytest.raises(WhrError) as e:
        library.build_native(str(path), Template.load("hd272"))
    msg = str(e.value)
    assert "net D has no pfet S/D strip in line across the shared VPWR rail" in msg, msg
    record_damage("rail-join", "chains.rail_joins (whr__tmr_1: D strip out of line)")
