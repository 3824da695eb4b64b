"""Issue 9: CI runs the block (issue 8) through place & route and its sign-off.

`python block/flow.py <t> --reuse-signoff --out build/block/<t>/ci` for hs333 and hd272 at once:
the library sign-off `make test` ran first (build/<t>/signoff, reused when it passed and is
newer than the sources), the ORFS platform, ORFS place & route, then Magic and KLayout DRC,
netgen LVS, OpenSTA at tt and ss and the Icarus gate-level simulation of the routed
netlist.  The reports go to build/ (block/README.md and the committed reports are left
alone); the asserts read the outcomes from the report, not the exit code alone.
"""
import json
import subprocess
import sys

import pytest

from conftest import ROOT

TEMPLATES = ["hs333", "hd272"]


@pytest.fixture(scope="module")
def flows():
    """Both templates' flows at once: much of ORFS (placement, CTS, most of the sign-off)
    runs on one core, so on a 2-core machine the two overlap.  Output into a log each."""
    procs = {}
    for t in TEMPLATES:
        out = ROOT / "build" / "block" / t / "ci"
        out.mkdir(parents=True, exist_ok=True)
        (out / f"report_{t}.json").unlink(missing_ok=True)
        log = (out / "flow.log").open("w")
        procs[t] = (subprocess.Popen([sys.executable, str(ROOT / "block" / "flow.py"), t, "--reuse-signoff",
                                      "--out", str(out)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                     text=True), log, out)
    done = {}
    for t, (p, log, out) in procs.items():
        try:
            p.wait()
        finally:
            log.close()
        done[t] = (p.returncode, (out / "flow.log").read_text(), out / f"report_{t}.json")
    return done


@pytest.fixture(scope="module", params=TEMPLATES)
def block(request, flows):
    t = request.param
    rc, log, rep = flows[t]
    assert rep.exists(), f"block/flow.py {t} wrote no report (exit {rc}):\n{log[-4000:]}"
    r = json.loads(rep.read_text())
    return t, (rc, log), r


def test_block_routes_and_signs_off(block):
    t, p, r = block
    assert not r.get("blocked"), f"{t}: ORFS stopped: {r['blocked']}"
    assert r["router"]["count"] == 0, r["router"]
    assert r["magic_drc"]["count"] == 0, r["magic_drc"]
    assert r["klayout_drc"]["count"] == 0, r["klayout_drc"]
    assert r["klayout_drc"]["categories_run"] >= 100
    assert r["lvs"]["result"] == "match", r["lvs"]
    # the LVS must-fail control (two XOR inputs swapped in the schematic) must not match
    assert r["lvs"]["must_fail_control"] != "match"


def test_block_timing_is_constrained_and_met(block):
    t, p, r = block
    for corner in ("sta", "sta_ss"):
        s = r[corner]
        assert "error" not in s, s
        assert s["unconstrained_endpoints"] == 0, s["unconstrained_list"]
        assert not s["errors"] and not s["black_boxes"], s
        assert s["wns_max"] is not None and s["wns_max"] >= 0, (corner, s["worst_path"])
        assert s["wns_min"] is not None and s["wns_min"] >= 0, corner


def test_block_gate_level_simulation(block):
    t, p, r = block
    s = r["sim"]
    assert "error" not in s, s
    assert s["words"] == 64 and s["fails"] == 0, s
    # every stored bit (8 data bits and the parity) was upset in turn: the multi-bit
    # latches' bit states when the word is held in them
    assert len(s["upset_states"]) == 9
    rc, log = p
    assert r["pass"] and rc == 0, log[-2000:]
