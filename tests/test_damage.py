"""Must-fail: damaged copies of real built cells, all in one sign-off run, each caught by
the check that should catch it (LVS here; DRC and W in test_signoff.py)."""
import re

import pytest

from conftest import ROOT, record_damage
from whr import library
from whr.damage import (asymmetric_inputs, by_size, cheapest_per_style, cut_net, dice_nodes, drop_contacts,
                        inner_net, output_net, swap_pins, wire_layers)
from whr.signoff import signoff


def _cdl_as(name, new):
    text = library.cdl_path(name).read_text()
    return re.sub(rf"^\.SUBCKT\s+{re.escape(name)}\b", f".SUBCKT {new}", text, flags=re.M | re.I)


def _lvs_cases(hd272):
    """The damaged copies, chosen from the built hd272 library by rule (whr.damage), never
    by name: {kind: [(damaged copy, original name, what was done)]}."""
    cells = [library.build(n, hd272) for n in library.cell_names()]
    cases = {k: [] for k in ("contact", "swap", "inner-node", "dice-cut")}
    # the only contact of a node: the output's drain contacts, in the cheapest cell of
    # each drawing style (hand-routed, chain, double height)
    for cell, net in cheapest_per_style(cells, output_net):
        cases["contact"].append((drop_contacts(cell, net), cell.name, f"{net} contacts"))
    # an inner node cut: its met1/met2 wires (li1 in a hand-routed cell), same choice
    for cell, (net, layers) in cheapest_per_style(cells, inner_net):
        cases["inner-node"].append((cut_net(cell, net, layers=layers), cell.name,
                                    f"{net} {'/'.join(layers)}"))
    # two inputs of an asymmetric cell swapped: the three smallest cells whose function
    # changes when two of their inputs are exchanged
    asym = [(c, asymmetric_inputs(c.name)) for c in by_size(cells)]
    for cell, (a, b) in [x for x in asym if x[1]][:SWAP_CELLS]:
        cases["swap"].append((swap_pins(cell, a, b), cell.name, f"{a}<->{b}"))
    # a DICE cross-coupling node cut: every storage node of the smallest cell holding a
    # DICE, the first node of every other one
    dice = [(c, dice_nodes(c)) for c in by_size(cells)]
    dice = [x for x in dice if x[1]]
    for k, (cell, nodes) in enumerate(dice):
        for node in nodes if k == 0 else nodes[:1]:
            cases["dice-cut"].append((cut_net(cell, node, layers=wire_layers(cell, node),
                                              suffix=f"cut_{node}"), cell.name, node))
    return cases


SWAP_CELLS = 3


@pytest.fixture(scope="module")
def damaged(hd272, tmp_path_factory):
    """Every damaged copy in one sign-off run, each against its original's hand CDL."""
    tmp = tmp_path_factory.mktemp("damage")
    cases = _lvs_cases(hd272)
    cdl = {}
    for cell, orig, _ in (x for v in cases.values() for x in v):
        p = tmp / f"{cell.name}.cdl"
        p.write_text(_cdl_as(orig, cell.name))
        cdl[cell.name] = p
    cells = [library.build("whr__tap_1", hd272)] + [c for v in cases.values() for c, _, _ in v]
    rep = signoff(cells, hd272, tmp / "run", "dmg", cdl=cdl)
    return cases, rep


def test_damage_targets_are_real_and_several(damaged):
    """The rules find more than one victim per kind in today's library, and the DICE rule
    finds exactly the four storage nodes of the DICE cell (n1..n4 of its hand CDL)."""
    cases, _ = damaged
    assert all(len(v) >= 2 for v in cases.values()), {k: len(v) for k, v in cases.items()}
    assert [what for c, orig, what in cases["dice-cut"] if orig == "whr__dice_1"] == ["n1", "n2", "n3", "n4"]
    # the rules never pick a cell whose swapped inputs commute
    assert asymmetric_inputs("whr__xor2_1") is None and asymmetric_inputs("whr__maj3_1") is None


@pytest.mark.parametrize("kind", ["contact", "swap", "inner-node", "dice-cut"])
def test_damage_fails_lvs(damaged, kind):
    cases, rep = damaged
    caught = []
    for cell, orig, what in cases[kind]:
        r = rep[f"{cell.name}__wrap"]
        assert r["lvs_cell"] != "match" and r["lvs_wrap"] != "match", (kind, cell.name, what, r)
        caught.append(f"{orig} {what}: {r['lvs_cell']}")
    record_damage(kind, "netgen LVS (" + "; ".join(caught) + ")")


# ---------------------------------------------------------- a finger lost in re-folding --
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
