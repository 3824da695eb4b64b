"""CI runs both blocks through the platform's own flow (SPEC.md 2) and their sign-off.

`python block/flow.py <t> --design <d> --reuse-signoff --out build/block/<t>/<d>/ci` for the
parity store and the configuration register, one after the other on each template, both
templates at once: the library sign-off `make test` ran first (build/<t>/signoff, reused when
it passed and is newer than the sources), the platform (hd272: a copy of ORFS's sky130hd
as shipped; hs333: our platform with sky130hs's pdn.tcl, tapcell.tcl and make_tracks.tcl),
ORFS, then Magic and KLayout DRC, netgen LVS, OpenSTA at tt and ss and the Icarus
gate-level simulation of the routed netlist.  The reports go to build/ (block/README.md and
the committed reports are left alone); the asserts read the outcomes from the report, not
the exit code alone.
"""
import json
import re
import subprocess
import sys

import pytest

from conftest import ROOT

TEMPLATES = ["hs333", "hd272"]
DESIGNS = ["whr_parity_store", "whr_config_bank"]


@pytest.fixture(scope="module")
def flows():
    """Per template one process running both designs in turn (they share the platform
    folder); the two templates at once.  Output into a log per design."""
    procs = {}
    for t in TEMPLATES:
        cmds = []
        for d in DESIGNS:
            out = ROOT / "build" / "block" / t / d / "ci"
            out.mkdir(parents=True, exist_ok=True)
            (out / f"report_{t}.json").unlink(missing_ok=True)
            cmds.append(f"{sys.executable} {ROOT / 'block' / 'flow.py'} {t} --design {d} --reuse-signoff "
                        f"--out {out} > {out / 'flow.log'} 2>&1")
        procs[t] = subprocess.Popen(["bash", "-c", "; ".join(cmds)], cwd=ROOT)
    for p in procs.values():
        p.wait()
    done = {}
    for t in TEMPLATES:
        for d in DESIGNS:
            out = ROOT / "build" / "block" / t / d / "ci"
            done[t, d] = ((out / "flow.log").read_text(), out / f"report_{t}.json")
    return done


@pytest.fixture(scope="module", params=[(t, d) for d in DESIGNS for t in TEMPLATES],
                ids=lambda p: f"{p[1]}-{p[0]}")
def block(request, flows):
    t, d = request.param
    log, rep = flows[t, d]
    assert rep.exists(), f"block/flow.py {t} --design {d} wrote no report:\n{log[-4000:]}"
    return t, d, json.loads(rep.read_text())


def test_block_routes_and_signs_off(block):
    t, d, r = block
    assert not r.get("blocked"), f"{t} {d}: ORFS stopped: {r['blocked']}"
    assert r["router"]["count"] == 0, r["router"]
    assert r["magic_drc"]["count"] == 0, r["magic_drc"]
    assert r["klayout_drc"]["count"] == 0, r["klayout_drc"]
    assert r["klayout_drc"]["categories_run"] >= 100
    assert r["lvs"]["result"] == "match", r["lvs"]
    # the LVS must-fail control (the first inputs of two of our cells swapped in the
    # schematic) must not match
    assert r["lvs"]["must_fail_control"] != "match"


def test_block_runs_on_the_platform_as_shipped(block):
    """The platform's pdn.tcl, tapcell.tcl and make_tracks.tcl (and on hd272 its whole
    config.mk) were byte-equal to ORFS's when the block ran."""
    t, d, r = block
    files = r["platform"]["as_shipped"]
    want = {"pdn.tcl", "tapcell.tcl", "make_tracks.tcl"} | ({"config.mk"} if t == "hd272" else set())
    assert set(files) == want and all(files.values()), files
    assert r["platform"]["name"] == {"hd272": "sky130hd", "hs333": "whr_hs333"}[t]


def test_design_configs_leave_the_platform_alone():
    """No design config or hook of ours sets a power grid, tap script, track script or
    placement of its own (SPEC.md 2)."""
    files = [p for p in (ROOT / "block").rglob("*") if p.suffix in (".mk", ".tcl")]
    assert files
    bad = re.compile(r"PDN_TCL|TAPCELL_TCL|make_tracks|pdn_stripe|setPlacementStatus|FIRM|"
                     r"create_blockage|blockage|place_cell")
    for p in files + [ROOT / "block" / "flow.py"]:
        hits = [ln for ln in p.read_text().splitlines() if bad.search(ln) and not ln.lstrip().startswith("#")]
        if p.name == "flow.py":     # it names the shipped files it compares, never writes them
            hits = [ln for ln in hits if "write_text" in ln or "setPlacementStatus" in ln or "FIRM" in ln]
        assert not hits, (p, hits)


@pytest.mark.parametrize("t", TEMPLATES)
def test_config_bank_holds_its_state_in_hardened_latches(flows, t):
    """64 latches, all of one hardened cell: whr__hdlat_1, or while the platform's flow
    cannot take it (SPEC.md 2), the next of block/flow.py's BANK_LATCHES it can take, and
    UNMET.md then lists the block's hdlat target; no other latch or flip-flop."""
    log, rep = flows[t, "whr_config_bank"]
    assert rep.exists(), log[-4000:]
    r = json.loads(rep.read_text())
    latch, masters = r["latch"], r["design"]["masters"]
    assert masters.get(latch, 0) == 64, masters
    others = [m for m in masters if re.search(r"dlx|dlat|dfx|dff|edfxtp|sdf|dice|dmr|tmr|hdlat|mbl4", m) and m != latch]
    assert not others, others
    if latch != "whr__hdlat_1":
        unmet = (ROOT / "UNMET.md").read_text()
        assert "| a synthesised block holding its state in >= 50 whr__hdlat_1" in unmet, latch


def test_block_timing_is_constrained_and_met(block):
    t, d, r = block
    for corner in ("sta", "sta_ss"):
        s = r[corner]
        assert "error" not in s, s
        assert s["unconstrained_endpoints"] == 0, s["unconstrained_list"]
        assert not s["errors"] and not s["black_boxes"], s
        assert s["wns_max"] is not None and s["wns_max"] >= 0, (corner, s["worst_path"])
        assert s["wns_min"] is not None and s["wns_min"] >= 0, corner


def test_block_gate_level_simulation(block):
    t, d, r = block
    s = r["sim"]
    assert "error" not in s, s
    assert s["words"] == {"whr_parity_store": 64, "whr_config_bank": 72}[d] and s["fails"] == 0, s
