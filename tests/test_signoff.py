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


def test_changed_w_fails_lvs(hd272, tmp_path):
    bad = tmp_path / "whr__inv_1.cdl"
    bad.write_text(change_w(library.cdl_path("whr__inv_1").read_text(), "MN0", 0.55))
    cells = [library.build("whr__tap_1", hd272), library.build("whr__inv_1", hd272)]
    rep = signoff(cells, hd272, tmp_path / "run", "dmg", cdl={"whr__inv_1": bad})
    w = rep["whr__inv_1__wrap"]
    assert w["magic_drc"] == 0 and w["klayout_drc"] == 0     # only LVS can see it
    assert w["lvs_cell"] == "property-errors"
    assert not passed(rep)
    record_damage("width", "netgen LVS property error (W)")
