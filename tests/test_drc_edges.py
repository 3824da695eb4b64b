"""DRC at its limits: for each kind of rule the sign-off relies on, a plant one grid step
(x.1) past the rule, which both engines must flag with exactly that rule and nothing else,
and one exactly at it, which both must pass, on each template.

Every plant is a renamed copy of a built cell with a few shapes added (whr.damage.plant);
all plants of a template go into one GDS and one DRC run of the sign-off harness
(whr.signoff.drc: each copy in its tap|cell|tap wrap, one Magic drc(full) run, one KLayout
run of the kit deck with feol, beol and offgrid), each error assigned to its wrap.  The
numbers are the rule table's (rules/sky130.yaml), the rule names its kit names; the shared
case c-drc-edge (tests/fixtures/) is the met1 spacing pair, with its own size and gaps.
The edges must catch a harness that checks less: the same run in a copy of the sources
patched to switch the kit deck's back-end rules off (tests/cases/patches/drc_beol_off.patch)
fails every met1 pair.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, record_damage
from whr import Template, library
from whr import damage as D
from whr.rules import rules
from whr.tools import pdk_root

FIX = ROOT / "tests" / "fixtures" / "c-drc-edge" / "README.md"

# The kit deck (sky130A_mr.drc) checks m1.4's 0.03 um enclosure under the category
# '791_m1.4'; its own 'm1.4' is an mcon not covered by met1 at all.
KLAYOUT_NAME = {"met1.enclose_mcon": "791_m1.4"}


def case():
    """The shared case's plant: (size, gap past, gap at, KLayout items, Magic boxes), nm."""
    text = FIX.read_text()
    um = lambda pat: int(round(float(re.search(pat, text, re.S)[1]) * 1000))
    size = um(r"(\d+\.\d+) x \1 um")
    past = um(r"top edge (\d+\.\d+) um below")
    at = um(r"same at (\d+\.\d+) um")
    kl = int(re.search(r"gives m1\.2 \((\d+) item", text)[1])
    mg = int(re.search(r"met1\.2 \((\d+) boxes\)", text)[1])
    return size, past, at, kl, mg


# kind (the CI summary's damage kind), rule table key, victim cell, the whr.damage helper
# that places the plant, its arguments after the cell given the rule's figure v (one grid
# step past the rule, or exactly at it)
PLANTS = [
    ("spacing", "met1.space", "whr__inv_1", "beside_rail", lambda v: [v, case()[0]]),
    ("min-width", "met1.width", "whr__inv_1", "strip", lambda v: ["met1", v]),
    ("enclosure", "met1.enclose_mcon", "whr__inv_1", "enclosed_mcon", lambda v: [v]),
    ("well", "nwell.width", "whr__inv_1", "well_finger", lambda v: [v]),
    ("well", "nwell.space", "whr__mbl4_slit", "slit_gap", lambda v: [v]),
]

# Plants every copy from a plan and runs the harness's DRC on them (in this process, or in a
# copy of the sources: PYTHONPATH names its src/).  argv: template, run folder, plan (JSON
# [[key, side, victim, helper, args]]); writes drc_edges.json {whr, report, copies}.
RUN = """
import json, sys
from pathlib import Path
import whr
from whr import Template, library
from whr import damage as D
from whr.signoff import drc
tname, work, plan = sys.argv[1], Path(sys.argv[2]), json.loads(sys.argv[3])
t = Template.load(tname)
built = {n: library.build(n, t) for n in sorted({"whr__tap_1"} | {p[2] for p in plan})}
cells, copies = [built["whr__tap_1"]], {}
for key, side, victim, helper, args in plan:
    c = built[victim]
    c = D.plant(c, getattr(D, helper)(c, *args), key.replace(".", "_") + "_" + side)
    copies[key + "/" + side] = c.name
    cells.append(c)
rep = drc(cells, t, work, "edge")
(work / "drc_edges.json").write_text(json.dumps({"whr": whr.__file__, "report": rep, "copies": copies}))
"""


def values(key):
    """(one grid step past, at) the rule: the shared case's gaps for m1.2 (equal to the
    table's: test_the_case_is_one_grid_step_past_m1_2_and_at_it), else the table's."""
    if key == "met1.space":
        return case()[1:3]
    r = rules()
    return r(key) - r.grid, r(key)


def plan(keys=None) -> list:
    return [[key, side, victim, helper, args(v)]
            for _, key, victim, helper, args in PLANTS if keys is None or key in keys
            for side, v in zip(("past", "at"), values(key))]


def run_plan(tname, work, steps, src=None):
    """RUN in a child process (the sources of this checkout, or of the copy `src`):
    {'whr', 'report', 'copies': {'key/side': copy name}}."""
    work.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, **({"PYTHONPATH": str(src)} if src else {})}
    res = subprocess.run([sys.executable, "-c", RUN, tname, str(work), json.dumps(steps)],
                         cwd=src.parent if src else ROOT, env=env, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr[-3000:]
    return json.loads((work / "drc_edges.json").read_text())


def judge(rep, copies, key) -> list:
    """What is wrong with one rule's pair in a DRC report (none: the harness holds the rule
    at its edge).  One grid step past: both engines flag it, with that rule and nothing
    else; exactly at it: both clean."""
    r = rules()
    magic, kl = r.magic_name(key), KLAYOUT_NAME.get(key, r.kit_name(key))
    past = rep[f"{copies[f'{key}/past']}__wrap"]
    at = rep[f"{copies[f'{key}/at']}__wrap"]
    bad = []
    if not (past["magic_drc"] and past["magic_why"]
            and all(w.endswith(f"({magic})") for w in past["magic_why"])):
        bad.append(f"{key} past: Magic {past['magic_drc']} {past['magic_why']}, wanted {magic} alone")
    if not (past["klayout_drc"] and past["klayout_rules"] == [kl]):
        bad.append(f"{key} past: KLayout {past['klayout_drc']} {past['klayout_rules']}, wanted {kl} alone")
    if at["magic_drc"] != 0 or at["klayout_drc"] != 0:
        bad.append(f"{key} at: Magic {at['magic_why']}, KLayout {at['klayout_rules']}, wanted clean")
    return bad


@pytest.fixture(scope="module", params=["hd272", "hs333"])
def edges(request, tmp_path_factory):
    """One DRC run of every plant on a template: (template name, report, copies)."""
    tname = request.param
    res = run_plan(tname, tmp_path_factory.mktemp(f"drc_{tname}"), plan())
    return tname, res["report"], res["copies"]


def test_the_case_is_one_grid_step_past_m1_2_and_at_it():
    """The shared case's gaps are the table's m1.2 less one grid step, and m1.2."""
    r = rules()
    _, past, at, _, _ = case()
    assert r.kit_name("met1.space") == "m1.2"
    assert (past, at) == (r("met1.space") - r.grid, r("met1.space"))


def test_klayout_names_are_the_decks():
    """Every rule name the test expects from KLayout is a category of the kit deck, and
    the renamed enclosure category checks the table's figure."""
    deck = (pdk_root() / "libs.tech" / "klayout" / "drc" / f"{pdk_root().name}_mr.drc").read_text()
    r = rules()
    for _, key, *_ in PLANTS:
        assert f'.output("{KLAYOUT_NAME.get(key, r.kit_name(key))}"' in deck, key
    line = next(ln for ln in deck.splitlines() if '.output("791_m1.4"' in ln)
    assert f"enclosing(mconnotace, {r('met1.enclose_mcon') / 1000:g}," in line, line


@pytest.mark.parametrize("kind, key", [(k, key) for k, key, *_ in PLANTS])
def test_past_fails_its_rule_alone_at_passes(edges, kind, key):
    tname, rep, copies = edges
    assert judge(rep, copies, key) == []
    # the rest of the run is clean: the tap, nothing outside a wrap
    assert rep["whr__tap_1__wrap"]["magic_drc"] == 0 and rep["whr__tap_1__wrap"]["klayout_drc"] == 0
    assert rep["(outside)"]["klayout_drc"] == 0
    r = rules()
    past = rep[f"{copies[f'{key}/past']}__wrap"]
    victim = copies[f"{key}/past"].rsplit("__", 1)[0]
    vp, va = values(key)
    case_name = "c-drc-edge: " if key == "met1.space" else ""
    record_damage(kind, f"{case_name}{r.kit_name(key)} {vp / 1000:.3f} um: Magic drc(full) {past['magic_drc']} x "
                        f"{r.magic_name(key)}, KLayout {past['klayout_drc']} x "
                        f"{KLAYOUT_NAME.get(key, r.kit_name(key))}; {va / 1000:.3f} um: both clean ({victim}, {tname})")


def test_the_shared_case_as_stated(edges):
    """c-drc-edge: the counts the case states for its past plant (KLayout items, Magic
    boxes), and nothing at the rule."""
    tname, rep, copies = edges
    _, gp, ga, kl, mg = case()
    past = rep[f"{copies['met1.space/past']}__wrap"]
    at = rep[f"{copies['met1.space/at']}__wrap"]
    assert (past["klayout_drc"], past["klayout_rules"]) == (kl, ["m1.2"]), past
    assert (past["magic_drc"], len(past["magic_why"])) == (mg, 1) and "(met1.2)" in past["magic_why"][0], past
    assert at["magic_drc"] == 0 and at["klayout_drc"] == 0, at


# ---- the plants' geometry, as drawn into the model (no engine) -----------------------
@pytest.fixture(scope="module", params=["hd272", "hs333"])
def cells(request):
    t = Template.load(ROOT / "templates" / f"{request.param}.yaml")
    return {n: library.build(n, t) for n in ("whr__inv_1", "whr__mbl4_slit")}


def added(copy, cell):
    return copy.rects[len(cell.rects):]


def test_plants_measure_what_they_claim(cells):
    r, g = rules(), rules().grid
    inv, sl = cells["whr__inv_1"], cells["whr__mbl4_slit"]
    for v in values("met1.space"):
        for net in ("VPWR", "VGND"):
            (sq,) = added(D.plant(inv, D.beside_rail(inv, v, case()[0], net), "s"), inv)
            rail = D.rail(inv, net)
            assert (rail.y0 - sq.y1 if net == "VPWR" else sq.y0 - rail.y1) == v
            assert (sq.x1 - sq.x0, sq.y1 - sq.y0) == (case()[0],) * 2 and abs(sq.x0 + sq.x1 - inv.width) <= g
    for v in values("met1.width"):
        (st,) = added(D.plant(inv, D.strip(inv, "met1", v), "w"), inv)
        assert st.x1 - st.x0 == v and (st.x1 - st.x0) * (st.y1 - st.y0) >= r.area("met1.min_area")
    for v in values("met1.enclose_mcon"):
        cut, pad = added(D.plant(inv, D.enclosed_mcon(inv, v), "e"), inv)
        assert (cut.layer, pad.layer) == ("mcon", "met1")
        assert cut.x0 - pad.x0 == pad.x1 - cut.x1 == v
        assert min(cut.y0 - pad.y0, pad.y1 - cut.y1) >= r("met1.enclose_mcon_1dir")
        assert (pad.x1 - pad.x0) * (pad.y1 - pad.y0) >= r.area("met1.min_area")
        assert any(li.layer == "li1" and li.x0 <= cut.x0 and li.x1 >= cut.x1 and li.y0 <= cut.y0
                   and li.y1 >= cut.y1 for li in inv.rects)
    for v in values("nwell.width"):
        (f,) = added(D.plant(inv, D.well_finger(inv, v), "f"), inv)
        top = max(w.y1 for w in inv.rects if w.layer == "nwell")
        assert (f.x1 - f.x0, f.y0, f.y1 - f.y0) == (v, top, r("nwell.width"))
    before = [b.x0 - a.x1 for a, b in D.slits(sl)]
    for v in values("nwell.space"):
        c = D.plant(sl, D.slit_gap(sl, v), "g")
        assert [b.x0 - a.x1 for a, b in D.slits(c)] == [v] + before[1:]
    assert D.slit_gap(sl, before[0]) == []          # already at that gap: nothing to plant


def test_plants_refuse_a_bad_place(cells):
    inv, sl = cells["whr__inv_1"], cells["whr__mbl4_slit"]
    r = rules()
    once = D.plant(inv, D.strip(inv, "met1", r("met1.width")), "w")
    with pytest.raises(ValueError, match="comes within"):
        D.strip(once, "met1", r("met1.width"))          # onto the first strip
    with pytest.raises(ValueError, match="comes within"):
        D.enclosed_mcon(once, r("met1.enclose_mcon"))    # its pad next to the strip
    gap = D.slits(sl)[0][1].x0 - D.slits(sl)[0][0].x1
    with pytest.raises(ValueError, match="narrower"):
        D.slit_gap(sl, gap + r.grid)
    with pytest.raises(ValueError, match="no well slit"):
        D.slit_gap(inv, r("nwell.space"))
    with pytest.raises(ValueError, match="off the"):
        D.plant(inv, [("met1", 0, 1000, 142, 1700)], "o")


def test_rail_is_the_widest_in_either_order(cells):
    """A shorter VPWR met1 drawn before or after the rail: the rail is still the rail."""
    inv = cells["whr__inv_1"]
    rail = D.rail(inv, "VPWR")
    for first in (True, False):
        c = D.renamed(inv, "r")
        stub = type(rail)("met1", rail.x0, rail.y0 - 400, rail.x0 + 300, rail.y0, "VPWR")
        c.rects = ([stub] + c.rects) if first else (c.rects + [stub])
        assert D.rail(c, "VPWR").box == rail.box


# ---- the edges catch a harness that checks less: a patched copy of the sources ----------
BEOL_OFF = ROOT / "tests" / "cases" / "patches" / "drc_beol_off.patch"


def test_a_harness_without_beol_fails_the_metal_edges(tmp_path):
    """The harness's KLayout run with the kit deck's back-end rules off (the patch, applied
    to a copy of the sources): the deck still runs (the harness's category guard passes),
    and the edges fail for every met1 rule on the KLayout side; nwell.1 (front end) still
    holds, Magic still flags all.  The unpatched run is the edges fixture's."""
    tree = tmp_path / "src_copy"
    for d in ("src", "cells", "templates", "rules"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(BEOL_OFF)], cwd=tree, check=True)
    metal = ["met1.space", "met1.width", "met1.enclose_mcon"]
    res = run_plan("hd272", tmp_path / "run", plan(metal + ["nwell.width"]), src=tree / "src")
    assert Path(res["whr"]).is_relative_to(tree / "src"), res["whr"]      # the copy's code ran
    rep, copies = res["report"], res["copies"]
    for key in metal:
        bad = judge(rep, copies, key)
        assert len(bad) == 1 and "KLayout 0 []" in bad[0], (key, bad)
    assert judge(rep, copies, "nwell.width") == []
    record_damage("rule-switch", "the DRC edges: the kit deck with beol off (patched copy, hd272) leaves "
                                 + ", ".join(rules().kit_name(k) for k in metal) + " one grid step past clean")
