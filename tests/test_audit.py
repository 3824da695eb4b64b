"""whr audit (sensitive-pair distances, nwell islands) on hs333."""
import json
import subprocess
import sys

import pytest

from conftest import ROOT
from whr import Template, library
from whr.audit import audit_pairs, drains, load_pairs, nwell_islands, pair_distance
from whr.layout import Cell

PAIRS = ROOT / "tests" / "cases" / "audit" / "dice_tableI_pairs.yaml"


@pytest.fixture(scope="module")
def hs333():
    return Template.load(ROOT / "templates" / "hs333.yaml")


def test_nwell_islands_from_geometry(hs333):
    for n in ("whr__inv_1", "whr__tap_1", "whr__xor2_1", "whr__dice_1"):
        assert nwell_islands(library.build(n, hs333)) == 1, n     # double height: rows share VPWR
    c = Cell("x", hs333, width=4800)
    c.add("nwell", 0, 1660, 1000, 3520)
    c.add("nwell", 1000, 1660, 2000, 3520)       # touching: one island
    c.add("nwell", 3500, 1660, 4800, 3520)       # apart: a second one
    assert nwell_islands(c) == 2


def test_pair_distance_measure(hd272, hs333):
    """Table I pairs of the DICE: every distance is at least the hd272 one after retargeting;
    a pair sharing a drain node is 0 apart."""
    hs, hd = library.build("whr__dice_1", hs333), library.build("whr__dice_1", hd272)
    rows = audit_pairs(hs, hd, load_pairs(PAIRS))
    assert len(rows) == 12 and all(r["status"] == "ok" for r in rows)
    assert all(r["target_um"] >= r["source_um"] > 0 for r in rows)
    d = drains(hs)
    assert pair_distance(d, "MT1", "MT3") == 0             # they share node D
    assert "N1" in d and all(x0 < x1 and y0 < y1 for x0, y0, x1, y1 in d["N1"])


def test_cli_json_and_exit_code():
    r = subprocess.run([sys.executable, "-m", "whr.cli", "audit", "hs333", "--wells", "--json"],
                       capture_output=True, text=True, cwd=ROOT)
    rep = json.loads(r.stdout)
    assert rep["template"] == "hs333"
    built = {k: v for k, v in rep["cells"].items() if v["model"] == "built"}
    assert built and all(v["nwell_islands"] >= 1 for v in built.values())
    assert r.returncode == (1 if rep["fail"] or rep["errors"] or rep["well_fail"] else 0)
