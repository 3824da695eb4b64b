"""The Foundation sign-off on every hd272 cell, and proof that the harness can fail."""
import json
import time

import pytest

from conftest import ROOT, record_damage
from whr import library
from whr.damage import change_w, cheapest_per_style, met1_gap
from whr.signoff import fresh, passed, signoff

@pytest.fixture(scope="module")
def report(hd272):
    """`make test` runs `python -m whr.signoff hd272` first; reuse its report if no source
    changed since, else run the harness here."""
    path = ROOT / "build" / "hd272" / "signoff" / "signoff.json"
    if fresh("hd272"):
        return json.loads(path.read_text())
    cells = [library.build(n, hd272) for n in library.cell_names()]
    return signoff(cells, hd272, path.parent, "hd272")


def test_every_cell_every_context_is_clean(report):
    cells = library.cell_names()
    for c in cells:
        r = report[f"{c}__wrap"]
        assert r["magic_drc"] == 0, (c, r["magic_why"])
        assert r["klayout_drc"] == 0, (c, r["klayout_rules"])
        want = "match" if r["devices"] else "empty"
        assert r["lvs_cell"] == want and r["lvs_wrap"] == want, (c, r)
    arr = report["hd272__array"]
    assert arr["magic_drc"] == 0 and arr["klayout_drc"] == 0 and arr["lvs_wrap"] == "match"
    assert report["(outside)"]["klayout_drc"] == 0
    assert passed(report)


def test_met1_gap_is_caught_by_both_drc_engines(hd272, tmp_path):
    """The VPWR met1 rail cut below m1.2 in the cheapest cell of each drawing style
    (hand-routed, chain, double height: whr.damage.cheapest_per_style)."""
    built = [library.build(n, hd272) for n in library.cell_names()]
    chosen = [c for c, _ in cheapest_per_style(built, lambda c: c.layer_rects("met1") or None)]
    assert len(chosen) == 3, [c.name for c in chosen]
    cells = [library.build("whr__tap_1", hd272)] + [met1_gap(c) for c in chosen]
    rep = signoff(cells, hd272, tmp_path, "dmg")
    for c in chosen:
        w = rep[f"{c.name}__wrap"]
        assert w["magic_drc"] > 0 and any("met1.2" in why for why in w["magic_why"]), (c.name, w)
        assert w["klayout_drc"] > 0 and "m1.2" in w["klayout_rules"], (c.name, w)
    assert not passed(rep)
    record_damage("spacing", f"Magic drc(full) met1.2 and KLayout m1.2 ({', '.join(c.name for c in chosen)})")


@pytest.mark.parametrize("tname", ["hd272", "hs333"])
def test_lvs_alone_fails_a_changed_w_and_swapped_ports(tname, tmp_path):
    """One sign-off run per template: whr__inv_1's schematic with MN0 at W=0.55 instead of
    0.65, whr__xor2_1's with A and X swapped in its .SUBCKT line (hd272: the shared case's
    file; hs333: the same edit to the CDL derived from the hand CDL), beside the untouched
    tap.  DRC is clean, so LVS alone fails both; the tap passes; signoff.json and the
    table name the cell and both port orders."""
    from whr import Template
    from whr.damage import swap_ports
    from whr.signoff import table
    t = Template.load(ROOT / "templates" / f"{tname}.yaml")
    bad_w = tmp_path / "whr__inv_1.cdl"
    bad_w.write_text(change_w(library.cdl_path("whr__inv_1", t).read_text(), "MN0", 0.55))
    swapped = tmp_path / "whr__xor2_1.cdl"
    if tname == "hd272":
        swapped.write_text((ROOT / "tests" / "fixtures" / "c-lvs-edges" / "xor2_port_swap_AX.cdl").read_text())
    else:
        swapped.write_text(swap_ports(library.cdl_path("whr__xor2_1", t).read_text(), "whr__xor2_1", "A", "X"))
    cells = [library.build(n, t) for n in ("whr__tap_1", "whr__inv_1", "whr__xor2_1")]
    rep = signoff(cells, t, tmp_path / "run", "dmg", cdl={"whr__inv_1": bad_w, "whr__xor2_1": swapped})
    for n in ("whr__inv_1", "whr__xor2_1"):
        w = rep[f"{n}__wrap"]
        assert w["magic_drc"] == 0 and w["klayout_drc"] == 0, (n, w)     # only LVS can see it
    assert rep["whr__inv_1__wrap"]["lvs_cell"] == "property-errors"
    x = rep["whr__xor2_1__wrap"]
    assert x["lvs_cell"] == "port-order", x
    order = {"cell": "whr__xor2_1", "schematic": "X B A VGND VNB VPB VPWR".split(),
             "reference": "A B X VGND VNB VPB VPWR".split()}
    assert x["lvs_port_order"] == order
    assert json.loads((tmp_path / "run" / "signoff.json").read_text())["whr__xor2_1__wrap"]["lvs_port_order"] == order
    tap = rep["whr__tap_1__wrap"]
    assert tap["lvs_cell"] == "empty" and "lvs_port_order" not in tap and "lvs_port_order" not in rep["whr__inv_1__wrap"]
    assert ("lvs: whr__xor2_1: .SUBCKT lists X B A VGND VNB VPB VPWR; the cell's port order "
            "(LEF, layout) is A B X VGND VNB VPB VPWR") in table(rep)
    assert not passed(rep)
    # the port order alone fails the sign-off: netgen matched the cell and its wrap
    assert x["lvs_wrap"] == "match"
    alone = {k: dict(rep[k]) for k in ("whr__tap_1__wrap", "whr__xor2_1__wrap", "(outside)")}
    assert not passed(alone)
    del alone["whr__xor2_1__wrap"]["lvs_port_order"]
    alone["whr__xor2_1__wrap"]["lvs_cell"] = "match"
    assert passed(alone)
    record_damage("width", f"netgen LVS property error (W), {tname}")
    record_damage("port-order", f"sign-off LVS port order in the table and signoff.json, {tname} "
                                "(whr__xor2_1 A X swapped)")
