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


DAMAGE_KIND = {"contact": "contact", "swap": "swap", "inner": "inner-node", "dice": "dice-cut"}


@pytest.mark.parametrize("kind", ["contact:inv_1", "contact:xor2_1", "swap:dlat_1", "inner:buf_2",
                                  "inner:xor2_1", "dice:n2"])
def test_damage_fails_lvs(damaged, kind):
    cases, rep = damaged
    cell, _ = cases[kind]
    r = rep[f"{cell.name}__wrap"]
    assert r["lvs_cell"] != "match", (kind, r)
    record_damage(DAMAGE_KIND[kind.split(":")[0]], f"netgen LVS ({r['lvs_cell']}) on {cell.name}")


# ------------------------------------------------- issue 6: a finger lost in re-folding --
FINGER_CELLS = 3        # damaged copies at most (hand-routed hs333 cells build in ms)


@pytest.fixture(scope="module")
def hs333():
    from whr import Template
    return Template.load(ROOT / "templates" / "hs333.yaml")


@pytest.fixture(scope="module")
def finger_damaged(hs333, tmp_path_factory):
    """Every hs333 cell with a device of more than one finger that can lose one (whr.damage.
    finger_candidates), up to FINGER_CELLS, built through the retargeter with a re-fold
    that loses one finger of its first such device; one sign-off run holds the damaged
    copies and, as controls, the same cells undamaged.  Schematics: the hs333 CDL derived
    from the hand CDL (untouched)."""
    from whr.damage import finger_candidates, lost_finger
    tmp = tmp_path_factory.mktemp("finger")
    chosen = []
    for n in library.cell_names():
        cand = finger_candidates(library.build(n, hs333))
        if cand and len(chosen) < FINGER_CELLS:
            chosen.append((n, cand[0]))
    assert chosen, "no hs333 cell has a device whose re-fold can lose a finger"
    cases, cdl = {}, {}
    for n, dev in chosen:
        cell = lost_finger(n, hs333, dev)
        cases[n] = cell
        p = tmp / f"{cell.name}.cdl"
        text = library.cdl_path(n, hs333).read_text()
        p.write_text(re.sub(rf"^\.SUBCKT\s+{re.escape(n)}\b", f".SUBCKT {cell.name}", text,
                            flags=re.M | re.I))
        cdl[cell.name] = p
    cells = [library.build("whr__tap_1", hs333)] + [library.build(n, hs333) for n in cases] \
        + list(cases.values())
    work = tmp / "run"
    rep = signoff(cells, hs333, work, "fdmg", cdl=cdl)
    return cases, rep, work


def test_lost_finger_fails_lvs_on_w(finger_damaged):
    from whr.signoff import property_errors
    cases, rep, work = finger_damaged
    caught = []
    for orig, cell in cases.items():
        good = rep[f"{orig}__wrap"]
        assert good["lvs_cell"] == "match" and good["lvs_wrap"] == "match", (orig, good)
        r = rep[f"{cell.name}__wrap"]
        assert r["magic_drc"] == 0 and r["klayout_drc"] == 0, (cell.name, r)   # only LVS sees it
        lost = cell.lost
        m = re.search(rf"^X{re.escape(lost['device'])}\s.*?\bw=([\d.]+)",
                      library.cdl_path(orig, cell.template).read_text(), re.M | re.I)
        hand_w = float(m[1])                          # per-finger W of the hand CDL
        for ctx in (cell.name, f"{cell.name}__wrap"):
            key = "lvs_cell" if ctx == cell.name else "lvs_wrap"
            assert r[key] == "property-errors", (ctx, r)
            errs = property_errors(work / "lvs" / f"{ctx}.out")
            # exactly the damaged device's W: layout one finger short, schematic as drawn
            assert errs and {e["prop"] for e in errs} == {"w"}, (ctx, errs)
            assert all(e["schematic"].endswith(f":{lost['device']}") for e in errs), (ctx, errs)
            assert {(e["layout_value"], e["schematic_value"]) for e in errs} == \
                {(lost["w_finger"], hand_w)}, (ctx, errs, lost)
        assert lost["w_finger"] * lost["nf"] < lost["w_total"]
        caught.append(f"{cell.name} {lost['device']} w {lost['w_finger']:g} vs {hand_w:g}")
    record_damage("finger", "netgen LVS W property error (" + "; ".join(caught) + ")")
