"""A latch's Liberty leakage is the static power of its written state, settled.

whr.char.bench writes each (inputs, stored state) of a latch in a transient and seeds a DC
operating point with every node voltage at its end (leak_latch_dc).  Here whr__hdlat_1 (hd272,
tt_025C_1v80), the characteriser's leakage code on the characteriser's R+C netlist, against the
reviewers' decks in tests/fixtures/c-leak-hdlat/ (README there; they share no code with the
characteriser):
  * the decks as written, on the hand CDL: every held state below 0.1 nW (an order-of-magnitude
    bound: the decks run at ngspice's default gmin, whose currents are most of their figure),
    and so every state of the characteriser;
  * the decks with the characteriser's solver tolerances, on the same R+C netlist: each deck's
    state within a factor 2 of the characteriser's figure of the same `when`.
Must-fail: the former method (the supply current averaged over the last 2.5 ns of a 5 ns hold),
a patch to a copy of the sources (tests/cases/patches/leak_hold_average.patch), is more than 2x
off on this cell; a D latch whose hold loop is cut holds its state for the transient's ns but
not at DC, and the hold check refuses exactly the states it cannot hold.
"""
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, record_damage
from whr import library
from whr.char import bench
from whr.corners import CORNERS
from whr.char.extract import rc_extract, subckt_ports
from whr.char.liberty import leak_when
from whr.char.run import cell_spec
from whr.signoff import fresh
from whr.template import Template
from whr.tools import pdk_root

T = "hd272"
CELL = "whr__hdlat_1"
CORNER = "tt_025C_1v80"
OUT = ROOT / "build" / T / "leak_test"
MAG = ROOT / "build" / T / "signoff" / "mag"
FIX = ROOT / "tests" / "fixtures" / "c-leak-hdlat"
PATCH = ROOT / "tests" / "cases" / "patches" / "leak_hold_average.patch"
# deck -> (the Liberty `when` of the state it holds, Q level)
DECKS = {"d1_hold_q1": ("D&!GATE&Q", 1), "d1_then_d0_q1": ("!D&!GATE&Q", 1),
         "d0_hold_q0": ("!D&!GATE&!Q", 0)}
BOUND_NW = 0.1         # the case's bound on a held state of this cell (hd272 tt)
FACTOR = 2.0           # the characteriser against the settled figure of the same netlist
SOLVER = ".option gmin=1e-15 abstol=1e-16"      # the characteriser's leakage tolerances

# the characteriser's leakage of one latch at one corner, {when: nW}, in a process of its own
# (PYTHONPATH picks the sources: this tree's, or a patched copy's)
LEAK_SCRIPT = """
import json, sys
from pathlib import Path
from whr.char import bench
from whr.corners import CORNERS
from whr.char.liberty import leak_when
spec, work, corner = json.loads(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
s = bench.CellSpec(**{**spec, "netlist": Path(spec["netlist"])})
r = bench.run_bench(s, CORNERS[corner], work, [0.1], [0.001], arc_list=[], func=False)
print("LEAKJSON " + json.dumps({"failed": r.failed, "leak": {leak_when(e, s): p for e, p in r.leak}}))
"""


@pytest.fixture(scope="module")
def rcx():
    """The characteriser's R+C netlists of whr__hdlat_1 and whr__dlat_1 (whr.char.extract)."""
    if not fresh(T):     # `make test` runs the sign-off first
        from whr.signoff import signoff
        t = Template.load(ROOT / "templates" / f"{T}.yaml")
        signoff([library.build(n, t) for n in library.cell_names()], t, ROOT / "build" / T / "signoff", T)
    shutil.rmtree(OUT, ignore_errors=True)
    return rc_extract([(CELL, True), ("whr__dlat_1", True)], MAG, OUT / "rcx")


def _spec(name, net):
    s = cell_spec(name, Template.load(T))
    s.netlist, s.ports = net, subckt_ports(net, name)
    return s


def _leak(src, net, work) -> dict:
    spec = dataclasses.asdict(_spec(CELL, net))
    spec["netlist"] = str(spec["netlist"])
    env = dict(os.environ, PYTHONPATH=str(src))
    p = subprocess.run([sys.executable, "-c", LEAK_SCRIPT, json.dumps(spec), str(work), CORNER],
                       capture_output=True, text=True, env=env, cwd=work.parent)
    assert p.returncode == 0, p.stderr[-2000:]
    got = json.loads(re.search(r"^LEAKJSON (.*)$", p.stdout, re.M)[1])
    assert not got["failed"], got["failed"]
    return got["leak"]


def _deck(name: str, cdl, work, extra: str = "") -> tuple:
    """Run a case deck (filled in, `extra` lines after its .temp card): (V(Q), static nW)."""
    work.mkdir(parents=True)
    text = (FIX / f"{name}.sp").read_text().replace("@KIT@", str(pdk_root())).replace("@CDL@", str(cdl))
    if extra:
        text, n = re.subn(r"^(\.temp .*)$", lambda m: m[1] + "\n" + extra, text, flags=re.M)
        assert n == 1
    (work / "deck.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    m = re.search(rf"^RESULT {name} q=(\S+) static_power_nW=(\S+)", p.stdout, re.M)
    assert m, (name, p.stdout[-2000:])
    return float(m[1]), float(m[2])


def _wrapped(net, out):
    """The R+C netlist under the hand CDL's port order (the decks instantiate by position)."""
    ports = subckt_ports(ROOT / "cells" / f"{CELL}.cdl", CELL)
    text = re.sub(rf"^\.subckt {CELL}\b", f".subckt {CELL}__rcx", net.read_text(), count=1,
                  flags=re.M | re.I)
    rc_ports = subckt_ports(net, CELL)
    out.write_text(text + f".subckt {CELL} {' '.join(ports)}\nX0 {' '.join(rc_ports)} {CELL}__rcx\n"
                          f".ends {CELL}\n")
    return out


@pytest.fixture(scope="module")
def figures(rcx, tmp_path_factory):
    """The characteriser's figures (this tree and the patched copy) and the decks' (as written
    on the hand CDL; with SOLVER on the R+C netlist), two ngspice runs at a time."""
    net = rcx[CELL]
    tree = tmp_path_factory.mktemp("old_tree")      # outside the repository: git apply patches it
    shutil.copytree(ROOT / "src", tree / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    subprocess.run(["git", "apply", str(PATCH)], cwd=tree, check=True)     # (no switch in the product)
    assert "avg i(Vdd)" in (tree / "src" / "whr" / "char" / "bench.py").read_text()
    wrap = _wrapped(net, OUT / "wrapped.spice")
    cdl = ROOT / "cells" / f"{CELL}.cdl"
    with ThreadPoolExecutor(2) as pool:
        new = pool.submit(_leak, ROOT / "src", net, OUT / "new")
        old = pool.submit(_leak, tree / "src", net, OUT / "old")
        as_written = {d: pool.submit(_deck, d, cdl, OUT / "decks" / d) for d in DECKS}
        same_net = {d: pool.submit(_deck, d, wrap, OUT / "decks_rcx" / d, SOLVER) for d in DECKS}
        got = {"new": new.result(), "old": old.result(),
               "as_written": {d: f.result() for d, f in as_written.items()},
               "same_net": {d: f.result() for d, f in same_net.items()}}
    (OUT / "figures.json").write_text(json.dumps(got, indent=1, sort_keys=True) + "\n")   # for a reader
    return got


def _within(a: float, b: float) -> bool:
    return b / FACTOR <= a <= b * FACTOR


def test_every_held_state_is_below_the_case_bound(figures):
    """The decks as written (hand CDL) hold their state below 0.1 nW, and so does every state
    the characteriser gives this cell (six: the closed latch with Q = 0 and 1 at each D)."""
    for d, (when, q) in DECKS.items():
        v, nw = figures["as_written"][d]
        assert abs(v - 1.8 * q) < 0.18 and 0 < nw < BOUND_NW, (d, v, nw)
    new = figures["new"]
    assert len(new) == 6 and set(w for w, _ in DECKS.values()) <= set(new), new
    assert all(0 < nw < BOUND_NW for nw in new.values()), new


def test_leakage_is_within_2x_of_the_settled_figure_of_the_same_netlist(figures):
    """The decks with the characteriser's gmin/abstol on the characteriser's R+C netlist: each
    deck's state within a factor 2 of the characteriser's leakage of the same `when`."""
    for d, (when, q) in DECKS.items():
        v, nw = figures["same_net"][d]
        assert abs(v - 1.8 * q) < 0.18, (d, v)
        assert _within(figures["new"][when], nw), (d, when, figures["new"][when], nw)


def test_the_hold_average_is_more_than_2x_off(figures):
    """Must-fail: the former method (leak_hold_average.patch on a copy of the sources) gives
    the states that hold Q = 1 more than 2x the settled figure of the same netlist and more
    than the case's bound; the comparison of the test above catches it."""
    old, ref = figures["old"], figures["same_net"]
    off = [d for d, (when, _) in DECKS.items() if not _within(old[when], ref[d][1])]
    assert {"d1_hold_q1", "d1_then_d0_q1"} <= set(off), (old, ref)
    assert all(old[DECKS[d][0]] > BOUND_NW for d in off), old
    record_damage("liberty-leakage", f"settled leakage against the c-leak-hdlat decks ({CELL}, "
                                     f"the hold average: {', '.join(off)})")


def test_hold_check_refuses_a_latch_that_holds_only_dynamically(rcx, tmp_path):
    """A copy of whr__dlat_1's R+C netlist without its hold loop's transmission gate (the
    devices whose drain and source are both internal nets) stores its state on the bare
    gate capacitance: the transient write holds it for ns, the DC operating point does not
    (where the data input differs from the stored value the output flips).  The real cell
    passes in every state."""
    name = "whr__dlat_1"
    net = rcx[name]
    ports = set(subckt_ports(net, name))
    lines = net.read_text().splitlines()

    def internal(line):
        w = line.split()
        if not (w and w[0][0] in "Xx" and "sky130_fd_pr__" in line):
            return False
        return all(n.split(".")[0] not in ports for n in (w[1], w[3]))
    cut = [ln.split()[0] for ln in lines if internal(ln)]
    assert len(cut) == 2, cut            # the loop's nfet and pfet
    bad = tmp_path / f"{name}.spice"
    bad.write_text("\n".join(ln for ln in lines if not internal(ln)) + "\n")
    s = _spec(name, net)
    c = CORNERS[CORNER]
    good = bench.run_bench(s, c, tmp_path / "good", [0.1], [0.001], arc_list=[], func=False)
    assert not good.failed and len(good.leak) == 6
    s.netlist = bad
    r = bench.run_bench(s, c, tmp_path / "bad", [0.1], [0.001], arc_list=[], func=False)
    refused = {re.search(r"leakage state (\{.*?\})", f)[1]: f for f in r.failed}
    assert all("does not hold the written state" in f for f in r.failed), r.failed
    closed = [e for e, _ in good.leak if e["GATE"] == 0]
    flips = [e for e in closed if e["D"] != e["IQ"]]
    # the data differing from the stored value: the output itself flips at DC
    assert len(flips) == 2 and all("out_q " in refused.get(str(e), "") for e in flips), r.failed
    # the transparent states are driven: never refused; a closed one may be (its stored
    # node drifts off the rail at DC even where the output holds)
    assert set(refused) <= {str(e) for e in closed}, r.failed
    record_damage("liberty-leakage", f"the DC hold check ({name} without its hold loop: "
                                     f"{len(refused)} of its {len(closed)} closed states refused)")
