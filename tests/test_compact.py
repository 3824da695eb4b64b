"""x-compaction of hs333 cells with a constraint graph, and its must-fail twin.  The
README's compaction table ("hs333 and the retargeter") is recomputed here from the same
compactions: a figure that differs fails."""
import json
import re
import subprocess
import sys

import pytest

from conftest import ROOT, record_damage
from whr import Template, library
from whr.audit import audit_pairs, load_pairs, pairs_files
from whr.compact import compact
from whr.signoff import passed, signoff

PAIRS = ROOT / "tests" / "cases" / "audit" / "dice_tableI_pairs.yaml"
TABLE = "| cell | pairs file | sites retargeted | with its pair edges | without | audit of the one without |"


@pytest.fixture(scope="module")
def hs333():
    return Template.load(ROOT / "templates" / "hs333.yaml")


@pytest.fixture(scope="module")
def kept(hs333):
    return compact("whr__dice_1", hs333, PAIRS)


@pytest.fixture(scope="module")
def dropped(hs333):
    return compact("whr__dice_1", hs333, None)


@pytest.fixture(scope="module")
def dropped_all(hd272, hs333, dropped):
    """Every cell with a pairs file (tests/cases/<kind>_pairs.yaml, the strike sweep's
    sensitive pairs) compacted without pair edges, and the audit of it against that file:
    {cell: (Compacted, path, audit rows)}."""
    out = {}
    for name, path in pairs_files().items():
        res = dropped if name == dropped.name else compact(name, hs333, None)
        out[name] = (res, path, audit_pairs(res.cell, library.build(name, hd272), load_pairs(path, cell=name)))
    return out


def readme_table(text: str) -> dict:
    """The README's compaction table: {pairs file: dict(cell, sites, kept, dropped, fail,
    pairs)}, the numbers as written (the first integer of a cell; `a / b` for the audit)."""
    lines = text.splitlines()
    at = [k for k, ln in enumerate(lines) if ln.startswith(TABLE)]
    if len(at) != 1:
        raise AssertionError(f"README.md: {len(at)} compaction tables (header {TABLE!r}), not one")
    out = {}
    for ln in lines[at[0] + 2:]:
        if not ln.startswith("|"):
            break
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        first = lambda x: int(re.match(r"\d+", x)[0])
        fail = re.match(r"(\d+) / (\d+)", c[5])
        out[re.search(r"`([^`]+)`", c[1])[1]] = dict(
            cell=c[0].strip("`"), sites=first(c[2]), kept=first(c[3]), dropped=first(c[4]),
            fail=int(fail[1]), pairs=int(fail[2]))
    return out


def area_md_sites(t) -> dict:
    """{cell: sites compacted keeping its pairs file} of lib/<t>/area.md (its compacted W
    column; tests/test_area.py checks the file equals its regeneration)."""
    out = {}
    for ln in (ROOT / "lib" / t.name / "area.md").read_text().splitlines():
        if ln.startswith("| whr__"):
            c = [x.strip() for x in ln.strip("|").split("|")]
            if c[10] != "-":
                out[c[0]] = round(float(c[10]) * 1000) // t.site_width
    return out


def mismatches(stated: dict, computed: dict) -> list:
    """Every figure of the README table that is not the computed one, and every pairs
    file in one and not the other."""
    bad = [f"{f}: in the README table, no such compaction" for f in stated.keys() - computed.keys()]
    bad += [f"{f}: not in the README table" for f in computed.keys() - stated.keys()]
    for f in stated.keys() & computed.keys():
        for k, v in computed[f].items():
            if stated[f].get(k) != v:
                bad.append(f"{f}: README says {k} {stated[f].get(k)}, the compaction gives {v}")
    return bad


@pytest.fixture(scope="module")
def computed(hs333, kept, dropped, dropped_all):
    """The table's figures from this module's compactions: the DICE with the Table I file
    (kept, dropped) and every cell without its pairs file's edges (dropped_all); with a
    sweep's pairs file kept, the width lib/hs333/area.md states."""
    rel = lambda p: str(p.relative_to(ROOT))
    ti = audit_pairs(dropped.cell, library.build("whr__dice_1", Template.load("hd272")), load_pairs(PAIRS))
    out = {rel(PAIRS): dict(cell="whr__dice_1", sites=kept.base_sites, kept=kept.sites, dropped=dropped.sites,
                            fail=sum(r["status"] == "FAIL" for r in ti), pairs=len(ti))}
    area = area_md_sites(hs333)
    for name, (res, path, rows) in dropped_all.items():
        out[rel(path)] = dict(cell=name, sites=res.base_sites, kept=area[name], dropped=res.sites,
                              fail=sum(r["status"] == "FAIL" for r in rows), pairs=len(rows))
    return out


def test_readme_compaction_figures_are_the_computed_ones(computed):
    bad = mismatches(readme_table((ROOT / "README.md").read_text()), computed)
    assert not bad, bad


def test_readme_figure_check_catches_a_stale_figure(computed):
    """Must-fail: the README's figures of an older layout (the DICE 17 sites with its pair
    edges, 14 without) and a pairs file missing from the table are each named."""
    stated = readme_table((ROOT / "README.md").read_text())
    f = str(PAIRS.relative_to(ROOT))
    stale = {**stated, f: {**stated[f], "kept": 17, "dropped": 14}}
    bad = mismatches(stale, computed)
    assert bad == [f"{f}: README says kept 17, the compaction gives {computed[f]['kept']}",
                   f"{f}: README says dropped 14, the compaction gives {computed[f]['dropped']}"], bad
    gone = sorted(computed)[-1]
    assert mismatches({k: v for k, v in stated.items() if k != gone}, computed) == [f"{gone}: not in the README table"]
    record_damage("stated-figure", "tests/test_compact.py (README compaction table against the compactions)")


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


def test_every_cell_compacted_without_its_pairs_fails_the_audit(dropped_all):
    """Must-fail on every cell with a pairs file that packs tighter once the pair edges are
    dropped (a cell that does not move has no damage to catch): the audit FAILs each of them."""
    caught = []
    for name, (res, path, rows) in dropped_all.items():
        if res.saved_sites == 0:
            continue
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
    # the command's own figures are the README table's (sites_before, sites_after)
    row = readme_table((ROOT / "README.md").read_text())[str(PAIRS.relative_to(ROOT))]
    assert (rep["sites_before"], rep["sites_after"]) == (row["sites"], row["kept"]), (rep, row)
    bad = subprocess.run([sys.executable, "-m", "whr.cli", "compact", "whr__dice_1"],
                         capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 2 and bad.stderr.count("\n") == 1
