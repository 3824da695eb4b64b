"""Must-fail: damaged copies of real built cells, all in one sign-off run, each caught by
the check that should catch it (LVS here; DRC and W in test_signoff.py)."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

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
REFOLD_CASES = ROOT / "tests" / "cases" / "refold"        # test cells the re-folder changes
LOST_FINGER = ROOT / "tests" / "cases" / "patches" / "lost_finger.patch"
SIGN_OFF = """
import json, sys
from pathlib import Path
import whr
from whr import library
from whr.signoff import signoff
from whr.template import Template
work, names = Path(sys.argv[1]), sys.argv[2:]
t = Template.load("hs333")
cells = [library.build(n, t) for n in ["whr__tap_1", *names]]
rep = signoff(cells, t, work, "finger")
(work / "finger.json").write_text(json.dumps({
    "whr": whr.__file__, "report": rep, "folds": {c.name: c.folds for c in cells[1:]},
    "cdl": {n: library.cdl_path(n, t).read_text() for n in names}}))
"""


@pytest.fixture(scope="module")
def hs333():
    from whr import Template
    return Template.load(ROOT / "templates" / "hs333.yaml")


def _refolded_on(t) -> dict:
    """The cells the undamaged re-folder changes on t (whr.damage.refolded), among the
    library cells and the re-fold test cells: {name: (source folder, folds)}.  Each source
    not drawn on t is evaluated on t as the retargeter evaluates it (BuildMode refold),
    placed but not routed: the folds are settled before the router runs."""
    from whr.damage import refolded
    out = {}
    for folder in (library.CELLS, REFOLD_CASES):
        with pytest.MonkeyPatch.context() as mp:
            mp.setattr(library, "CELLS", folder)
            cells = [library.build_native(n, t.with_mode(refold=True, route=False))
                     for n in library.cell_names() if library.drawn_on(n) != t.name]
        out.update({c.name: (folder, folds) for c, folds in refolded(cells)})
    return out


def _tree(tmp, name, victims, patch=None):
    """A copy of the sources (src, cells, templates, rules) with the victims' sources in its
    cells/, the patch applied if one is given."""
    tree = tmp / name
    for d in ("src", "cells", "templates", "rules"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    for n, (folder, _) in victims.items():
        for f in folder.glob(f"{n}.*"):
            shutil.copy(f, tree / "cells")
    if patch:
        subprocess.run(["git", "apply", str(patch)], cwd=tree, check=True)
    return tree


@pytest.fixture(scope="module")
def finger_lost(hs333, tmp_path_factory):
    """Every cell the re-folder changes on hs333, built on hs333 and signed off (Magic,
    netgen against the derived CDL, KLayout) in two copies of the sources: as they are,
    and with tests/cases/patches/lost_finger.patch applied (a re-folder that draws every
    device it re-folds one finger's W short).  -> (victims, {copy: its results and run folder})."""
    victims = _refolded_on(hs333)
    assert victims, "the re-folder changes no cell on hs333: nothing to plant the fault in"
    tmp = tmp_path_factory.mktemp("finger")
    runs = {}
    for name, patch in (("good", None), ("bad", LOST_FINGER)):
        tree = _tree(tmp, name, victims, patch)
        work = tmp / f"{name}_run"
        work.mkdir()
        env = {**os.environ, "PYTHONPATH": str(tree / "src")}
        runs[name] = (tree, work, subprocess.Popen([sys.executable, "-c", SIGN_OFF, str(work), *victims],
                                                   cwd=tree, env=env, stderr=subprocess.PIPE, text=True))
    errs = {name: proc.communicate()[1] for name, (_, _, proc) in runs.items()}   # both run together
    out = {}
    for name, (tree, work, proc) in runs.items():
        assert proc.returncode == 0, (name, errs[name][-2000:])
        res = json.loads((work / "finger.json").read_text())
        assert Path(res["whr"]).is_relative_to(tree / "src"), res["whr"]   # the copy's code ran
        out[name] = (res, work)
    return victims, out


def test_refold_losing_a_finger_fails_lvs_on_w(finger_lost):
    """The undamaged copy of each re-folded cell signs off; the copy built by the patched
    re-folder is DRC-clean, its derived schematic unchanged, and netgen names exactly the
    re-folded devices' w as property errors (layout: the W of one finger more, schematic:
    the hand CDL's W over the planned fingers), in the cell and in its tap wrap."""
    from whr.signoff import property_errors
    victims, runs = finger_lost
    (good, _), (bad, work) = runs["good"], runs["bad"]
    caught = []
    for n, (_, folds) in victims.items():
        assert good["folds"][n] == folds, (n, good["folds"][n])      # the same re-folder as the library's
        g = good["report"][f"{n}__wrap"]
        assert g["magic_drc"] == 0 and g["klayout_drc"] == 0, (n, g)
        assert g["lvs_cell"] == "match" and g["lvs_wrap"] == "match", (n, g)
        r = bad["report"][f"{n}__wrap"]
        assert r["magic_drc"] == 0 and r["klayout_drc"] == 0, (n, r)   # only LVS sees it
        assert bad["cdl"][n] == good["cdl"][n]                          # the schematic is the hand CDL's
        want = {}
        for dev, f in folds.items():
            w_total, m = round(f["w_total"] * 1000), f["nf_to"]
            want[dev] = (w_total // (m + 1) // 5 * 5 / 1000, w_total / m / 1000)
            assert want[dev][0] < want[dev][1]
        for ctx in (n, f"{n}__wrap"):
            assert r["lvs_cell" if ctx == n else "lvs_wrap"] == "property-errors", (ctx, r)
            errs = property_errors(work / "lvs" / f"{ctx}.out")
            got = {e["schematic"].rsplit(":", 1)[-1]: (round(e["layout_value"], 4), round(e["schematic_value"], 4))
                   for e in errs}
            assert {e["prop"] for e in errs} == {"w"} and len(got) == len(errs), (ctx, errs)
            assert got == {d: (round(a, 4), round(b, 4)) for d, (a, b) in want.items()}, (ctx, errs)
        caught += [f"{n} {dev} w {a:g} vs {b:g}" for dev, (a, b) in sorted(want.items())]
    record_damage("finger", "netgen LVS W property error (re-folder patched: " + "; ".join(caught) + ")")
