"""Must-fail: damaged copies of real built cells, all in one sign-off run, each caught by
the check that should catch it (LVS here; DRC and W in test_signoff.py)."""
import re

import pytest

from conftest import ROOT, record_damage
from whr import library
from whr.damage import cut_net, drop_contacts, swap_pins
from whr.signoff import signoff


def _cdl_as(name, new):
    text = library.cdl_path(name).read_text()
    return re.sub(rf"^\.SUBCKT\s+{re.escape(name)}\b", f".SUBCKT {new}", text, flags=re.M | re.I)


@pytest.fixture(scope="module")
def damaged(hd272, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("damage")
    built = {n: library.build(n, hd272) for n in ("whr__inv_1", "whr__buf_2", "whr__dlat_1", "whr__dice_1", "whr__xor2_1")}
    cases = {
        # kind: (damaged copy, original)
        "contact:inv_1": (drop_contacts(built["whr__inv_1"], "Y"), "whr__inv_1"),
        "contact:xor2_1": (drop_contacts(built["whr__xor2_1"], "n1"), "whr__xor2_1"),
        "swap:dlat_1": (swap_pins(built["whr__dlat_1"], "D", "GATE"), "whr__dlat_1"),
        "inner:buf_2": (cut_net(built["whr__buf_2"], "n1", layers=("li1",)), "whr__buf_2"),
        "inner:xor2_1": (cut_net(built["whr__xor2_1"], "m"), "whr__xor2_1"),
        "dice:n2": (cut_net(built["whr__dice_1"], "n2"), "whr__dice_1"),
    }
    cdl = {}
    for kind, (cell, orig) in cases.items():
        p = tmp / f"{cell.name}.cdl"
        p.write_text(_cdl_as(orig, cell.name))
        cdl[cell.name] = p
    cells = [library.build("whr__tap_1", hd272)] + [c for c, _ in cases.values()]
    rep = signoff(cells, hd272, tmp / "run", "dmg", cdl=cdl)
    return cases, rep


@pytest.mark.parametrize("kind", ["contact:inv_1", "contact:xor2_1", "swap:dlat_1", "inner:buf_2",
                                  "inner:xor2_1", "dice:n2"])
def test_damage_fails_lvs(damaged, kind):
    cases, rep = damaged
    cell, _ = cases[kind]
    r = rep[f"{cell.name}__wrap"]
    assert r["lvs_cell"] != "match", (kind, r)
    record_damage(kind.split(":")[0] if kind != "dice:n2" else "dice", f"netgen LVS ({r['lvs_cell']}) on {cell.name}")
