"""Hardness by layout.  The hardened cells keep their sensitive pairs apart by
their placement (the paper's four whr__hdlat_1 pairs at least half the cell's diagonal
apart, every DICE Table I pair at least 3.0 um), on hd272 and, retargeted and compacted
keeping the pairs, on hs333; whr audit --pairs checks it, and a placement one column past
a target, or the placement whr__hdlat_1 had before, fails."""
import json
import subprocess
import sys

import pytest

from conftest import ROOT, record_damage, whr_once
from whr import Template, hardness, library
from whr.audit import audit, drains, load_pairs, pairs_path
from whr.damage import move_islands
from whr.errors import WhrError

PREVIOUS = ROOT / "tests" / "cases" / "hardness" / "whr__hdlat_1_rowpaired.py"
HARDENED = ("whr__dice_1", "whr__hdlat_1")
PAPER = [("N5", "N9"), ("N9", "P6"), ("P9b", "P5"), ("P9b", "N6")]


@pytest.fixture(scope="module", params=["hd272", "hs333"])
def tmpl(request):
    return Template.load(request.param)


def _rows(name, cell):
    return hardness.check_targets(cell, hardness.targets(name), drains(cell))


def test_sources_state_the_targets():
    """The hardness targets, as the sources state them (a source cannot quietly drop one)."""
    h = hardness.targets("whr__hdlat_1")
    paper = [t for t in h.values() if t.get("min") == hardness.HALF_DIAGONAL]
    assert len(paper) == 1 and sorted(map(tuple, paper[0]["pairs"])) == sorted(PAPER)
    for name in HARDENED:
        dice = [t for t in hardness.targets(name).values() if t.get("min_um") == 3.0]
        assert len(dice) == 1 and sorted(map(tuple, dice[0]["pairs"])) == sorted(hardness.DICE_TABLE_I)
    for name, copies in (("whr__dmr_1", 2), ("whr__tmr_1", 3), ("whr__mbl4_shared", 4), ("whr__mbl4_slit", 4)):
        assert len(library.load_source(name).COPIES) == copies


@pytest.mark.parametrize("name", HARDENED)
def test_targets_hold(tmpl, name):
    """Every pair of every target at least its distance, on both templates; area not grown
    past the placement's own (hd272: dice 50.05 um2, 20 sites: the 18 of its Table I
    placement, the column of its li1 VGND strap and one more column free for the li1
    crossings of its shared rail, SPEC.md 2.1; hdlat 70.07 um2, 28 sites: the placement whose
    rows cross their shared rail on poly and li1)."""
    cell = library.build(name, tmpl)
    rows = _rows(name, cell)
    assert rows and all(r["status"] == "ok" for r in rows), [r for r in rows if r["status"] != "ok"]
    if tmpl.name == "hd272":
        area = cell.width * cell.height / 1e6
        assert area <= {"whr__dice_1": 50.048, "whr__hdlat_1": 70.0672}[name] + 1e-9, area
    if name == "whr__hdlat_1":
        half = hardness.half_diagonal(cell) / 1000
        paper = [r for r in rows if (r["a"], r["b"]) in PAPER]
        assert len(paper) == 4 and all(r["um"] >= r["min_um"] == round(half, 3) for r in paper), paper


@pytest.mark.parametrize("name", HARDENED)
def test_hs333_never_closer_than_hd272(name):
    """Retargeted, every target pair is at least as far apart as on the source template."""
    hd, hs = (library.build(name, Template.load(t)) for t in ("hd272", "hs333"))
    a, b = {(r["a"], r["b"]): r["um"] for r in _rows(name, hd)}, {(r["a"], r["b"]): r["um"] for r in _rows(name, hs)}
    assert a.keys() == b.keys() and all(b[k] >= a[k] for k in a), {k: (a[k], b[k]) for k in a if b[k] < a[k]}


@pytest.mark.parametrize("name", HARDENED)
def test_compacted_on_hs333_keeps_pairs_and_targets(name):
    """whr compact hs333/<cell> --keep tests/cases/<kind>_pairs.yaml, as a user types it (for
    whr__hdlat_1 the specification's command, SPEC.md 3): no pair closer than on hd272 and
    every target held in the model it saves, where whr audit hs333 --pairs reads it."""
    r = whr_once(f"whr compact hs333/{name} --keep {pairs_path(name).relative_to(ROOT)}")
    assert r.returncode == 0, r.stderr
    saved = json.loads((ROOT / "build" / "hs333" / "compact" / f"{name}.json").read_text())
    assert saved["pairs_kept"] == len(load_pairs(pairs_path(name), cell=name)), saved    # no other run since
    rep = audit("hs333", pairs=True, wells=False, names=[name])
    comp = rep["cells"][f"{name} (compacted)"]
    assert all(p["status"] == "ok" for p in comp["pairs"]), [p for p in comp["pairs"] if p["status"] != "ok"]
    assert comp["hard"] and all(h["status"] == "ok" for h in comp["hard"]), comp["hard"]
    assert rep["hard_fail"] == 0 and rep["fail"] == 0


def test_previous_hdlat_placement_fails():
    """Must-fail: the row-paired placement whr__hdlat_1 once had (kept in tests/cases/hardness/,
    placed but not routed: the audit measures devices only) misses every paper pair and
    two Table I pairs; the audit of that model fails."""
    for tn in ("hd272", "hs333"):
        t = Template.load(tn)
        old = library.placement(PREVIOUS, t)
        rows = _rows("whr__hdlat_1", old)
        fails = {(r["a"], r["b"]) for r in rows if r["status"] == "FAIL"}
        assert set(PAPER) <= fails and {("P1", "P3"), ("P2", "P4")} <= fails, (tn, fails)
        if tn == "hd272":
            rep = audit(tn, pairs=True, wells=False, names=["whr__hdlat_1"], models={"whr__hdlat_1": old})
            assert rep["hard_fail"] == len(fails)
    record_damage("pair-target", f"whr audit --pairs (whr__hdlat_1's previous placement: "
                                 f"{len(fails)} target pairs FAIL)")


def _one_column_past(name, cell, a, b, target, devices):
    """Move `devices` (a and what moves with it) toward b column by column; -> (columns,
    moved copy, its row of the pair) of the first move below the target, and the pair's
    row one column before it."""
    dm = drains(cell)
    xa = sum(r[0] + r[2] for r in dm[a]) / len(dm[a])
    xb = sum(r[0] + r[2] for r in dm[b]) / len(dm[b])
    step = 1 if xb > xa else -1
    before = None
    for k in range(0, 60):
        moved = move_islands(cell, devices, step * k)
        d = [r for r in _rows(name, moved) if {r["a"], r["b"]} == {a, b} and r["target"] == target][0]
        if d["status"] == "FAIL":
            return k, moved, d, before
        before = d
    raise AssertionError(f"{a} never came closer than the target to {b}")


def _one_site_past(name, cell, a, b, target):
    """Widen a copy of the cell a site at a time, its devices where they are, until the
    half diagonal it must keep its paper pairs apart passes the pair's distance; ->
    (sites, widened copy, its row of the pair) of the first FAIL, and the row one site
    before it."""
    from whr.damage import renamed
    before = None
    for k in range(0, 60):
        wide = renamed(cell, "wide")
        wide.width += k * cell.template.site_width
        d = [r for r in _rows(name, wide) if {r["a"], r["b"]} == {a, b} and r["target"] == target][0]
        if d["status"] == "FAIL":
            return k, wide, d, before
        before = d
    raise AssertionError(f"{a},{b} never came nearer than half the diagonal")


@pytest.mark.parametrize("name,target_kind", [("whr__hdlat_1", "paper"), ("whr__dice_1", "dice"),
                                              ("whr__hdlat_1", "dice")])
def test_one_column_past_the_target_fails(hd272, name, target_kind):
    """Just past the limit, each side: the pair with the least margin.  A DICE pair: its
    device moved one column at a time toward its partner.  A paper pair (at least half the
    cell's diagonal apart; the D latch and the C-element fill row 0 with no column to spare
    between them): the cell widened a site at a time, the pair where it is.  The first
    column (site) past the target FAILs (and the audit of that copy counts it), the one
    before holds."""
    cell = library.build(name, hd272)
    rows = _rows(name, cell)
    rows = [r for r in rows if (r["rule"] == hardness.HALF_DIAGONAL) == (target_kind == "paper")]
    worst = min(rows, key=lambda r: r["um"] - r["min_um"])
    a, b = worst["a"], worst["b"]
    if target_kind == "paper":
        k, moved, bad, before = _one_site_past(name, cell, a, b, worst["target"])
    else:
        k, moved, bad, before = _one_column_past(name, cell, a, b, worst["target"], [a])
    assert k >= 1 and bad["um"] < bad["min_um"]
    assert before["status"] == "ok" and before["um"] >= before["min_um"]
    rep = audit("hd272", pairs=True, wells=False, names=[name], models={name: moved})
    assert rep["cells"][name]["hard"] and rep["hard_fail"] >= 1
    what = f"widened {k} site(s)" if target_kind == "paper" else f"moved {k} column(s)"
    record_damage("pair-target", f"whr audit --pairs ({name} {a},{b} {what}: "
                                 f"{bad['um']:.3f} < {bad['min_um']:.3f} um)")


def test_redundant_copies_reported(hd272):
    """dmr/tmr/mbl4: the closest devices of two different copies, reported by the audit."""
    rep = audit("hd272", pairs=True, wells=False, names=["whr__dmr_1", "whr__tmr_1", "whr__mbl4_shared", "whr__mbl4_slit"])
    for name, copies in (("whr__dmr_1", ("L1", "L2")), ("whr__tmr_1", ("L1", "L2", "L3")),
                         ("whr__mbl4_shared", tuple(f"B{i}" for i in range(4)))):
        c = rep["cells"][name]["copies"]
        groups = hardness.device_groups(library.build(name, hd272))
        assert groups[c["a"]] in copies and groups[c["b"]] in copies and groups[c["a"]] != groups[c["b"]]
        assert c["um"] > 0
    # the slit keeps bits further apart than the shared well
    assert rep["cells"]["whr__mbl4_slit"]["copies"]["um"] > rep["cells"]["whr__mbl4_shared"]["copies"]["um"]


def test_audit_cli_prints_the_targets():
    """whr audit --pairs prints per cell the smallest pair distance and each target pair,
    exit 0 when all hold (CI prints this output)."""
    r = subprocess.run([sys.executable, "-m", "whr.cli", "audit", "hd272", "--pairs"],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr
    out = r.stdout
    assert "whr__hdlat_1: 13.80 um" in out or "whr__hdlat_1:" in out
    for a, b in PAPER:
        assert any(f"{a:>4s},{b:<4s}" in ln and "half diagonal" in ln and ln.endswith("ok")
                   for ln in out.splitlines()), (a, b)
    assert "smallest pair distance" in out and "redundant copies" in out


def test_bad_targets_are_one_line(tmp_path):
    """A source whose HARD is malformed is one error naming the source."""
    src = tmp_path / "whr__bad_1.py"
    src.write_text((ROOT / "cells" / "whr__dice_1.py").read_text()
                   .replace('"min_um": 3.0', '"min_um": 3.0, "min": "half diagonal"'))
    with pytest.raises(WhrError, match="whr__bad_1.py: HARD"):
        hardness.targets(str(src))
