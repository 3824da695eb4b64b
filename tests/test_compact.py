"""Issue 6: x-compaction of hs333 cells with a constraint graph, and its must-fail twin."""
import json
import subprocess
import sys

import pytest

from conftest import ROOT, record_damage
from whr import Template, library
from whr.audit import audit_pairs, load_pairs, pairs_files
from whr.compact import compact
from whr.signoff import passed, signoff

PAIRS = ROOT / "tests" / "cases" / "audit" / "dice_tableI_pairs.yaml"


@pytest.fixture(scope="module")
def hs333():
    return Template.load(ROOT / "templates" / "hs333.yaml")


@pytest.fixture(scope="module")
def kept(hs333):
    return compact("whr__dice_1", hs333, PAIRS)


@pytest.fixture(scope="module")
def dropped(hs333):
    return compact("whr__dice_1", hs333, None)


def test_compaction_keeping_pairs_saves_width_and_passes_audit(hd272, hs333, kept, tmp_path):
    base = library.build("whr__dice_1", hs333)
    assert kept.cell.width % hs333.site_width == 0
    assert kept.sites < base.sites and kept.saved_sites == base.sites - kept.sites
    rows = audit_pairs(kept.cell, library.build("whr__dice_1", hd272), load_pairs(PAIRS))
    assert rows and all(r["status"] == "ok" for r in rows), [r for r in rows if r["status"] != "ok"]
    # a pair edge sets the width: the critical path says so
    assert any(e["why"].startswith("pair (") for e in kept.critical), kept.critical
    rep = signoff([library.build("whr__tap_1", hs333), kept.cell], hs333, tmp_path, "cmpk")
    assert passed(rep), rep["whr__dice_1__wrap"]


def test_compaction_without_pairs_makes_audit_fail(hd272, hs333, kept, dropped):
    """Must-fail: the same compaction with the pair edges dropped packs the cell tighter
    and brings sensitive pairs closer than on hd272; the audit says FAIL."""
    assert dropped.sites < kept.sites
    rows = audit_pairs(dropped.cell, library.build("whr__dice_1", hd272), load_pairs(PAIRS))
    fails = [r for r in rows if r["status"] == "FAIL"]
    assert fails, rows
    assert all(r["target_um"] < r["source_um"] for r in fails)
    assert all(e["why"].startswith(("difftap.3", "cell edge", "island span")) for e in dropped.critical)
    record_damage("pair-constraint", f"whr audit --pairs (whr__dice_1 hs333: {len(fails)} pairs FAIL)")


def test_every_cell_compacted_without_its_pairs_fails_the_audit(hd272, hs333, dropped):
    """Must-fail on every cell with a pairs file (tests/cases/<kind>_pairs.yaml, the strike
    sweep's sensitive pairs) that packs tighter once the pair edges are dropped (a cell
    that does not move has no damage to catch): the audit FAILs each of them."""
    caught = []
    for name, path in pairs_files().items():
        res = dropped if name == dropped.name else compact(name, hs333, None)
        if res.saved_sites == 0:
            continue
        rows = audit_pairs(res.cell, library.build(name, hd272), load_pairs(path))
        fails = [r for r in rows if r["status"] == "FAIL"]
        assert fails, (name, res.sites, res.base_sites)
        caught.append(f"{name} {len(fails)}/{len(rows)} pairs")
    assert len(caught) >= 2, caught
    record_damage("pair-constraint", f"whr audit --pairs (hs333, pair edges dropped: {', '.join(caught)})")


def test_hand_cell_is_not_compacted(hs333):
    res = compact("whr__inv_1", hs333, None)
    assert res.saved_sites == 0 and "hand-routed" in res.note


def test_cli_reports_saving_and_critical_path():
    r = subprocess.run([sys.executable, "-m", "whr.cli", "compact", "hs333/whr__dice_1", "--keep", str(PAIRS)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    assert "saved" in r.stdout and "critical path" in r.stdout and "pair (" in r.stdout
    rep = json.loads((ROOT / "build" / "hs333" / "compact" / "whr__dice_1.json").read_text())
    assert rep["saved_sites"] > 0 and rep["sites_after"] * 0.48 == pytest.approx(rep["width_after_um"])
    bad = subprocess.run([sys.executable, "-m", "whr.cli", "compact", "whr__dice_1"],
                         capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 2 and bad.stderr.count("\n") == 1
