"""whr sens: real ngspice strikes on small subsets, one corner (tt), and the reduced CI run
of the CLI (one state of whr__dice_1 and whr__hdlat_1 at tt).  The full sweep is `make sens`."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from whr import sens, spice
from whr.audit import pairs_path
from whr.errors import WhrError

ROOT = Path(__file__).resolve().parents[1]
STATE = "0101"          # DICE n1..n4, D = 0


def _study(net, tmp, progress=False):
    return sens.Study(net, ["tt"], bench=sens.Bench(net, workdir=tmp, progress=progress))


@pytest.fixture(scope="module")
def dice(tmp_path_factory):
    """The DICE held at 0101 (tt): operating point and the critical charge of every struck node."""
    net = sens.cdl_netlist("whr__dice_1")
    st = _study(net, tmp_path_factory.mktemp("dice"))
    st.operating_points()
    st.ops = {k: v for k, v in st.ops.items() if k[1] == STATE}
    crit = st.critical_charges()
    qmax = max(v["flip"] for v in crit.values())
    return st, crit, sens.PAIR_FACTOR * qmax


def test_dice_operating_point(dice):
    st, _, _ = dice
    o = st.ops[("tt", STATE)]
    assert o["op"]["n1"] < 0.1 and o["op"]["n2"] > 1.7 and o["op"]["n3"] < 0.1 and o["op"]["n4"] > 1.7
    sensitive = {s.device: (s.node, s.pol) for s in o["sens"]}
    # the off core devices of the paper's Table I and their struck nodes
    assert sensitive["P1"] == ("n1", "high") and sensitive["P3"] == ("n3", "high")
    assert sensitive["N2"] == ("n2", "low") and sensitive["N4"] == ("n4", "low")
    assert "P2" not in sensitive and "N1" not in sensitive          # on devices


def test_below_critical_charge_no_flip_and_dlat_above_flips(dice, tmp_path):
    st, crit, _ = dice
    q = crit[("tt", STATE, "n2", "low")]["flip"]
    assert q is not None and 1.0 < q < 100.0
    below = sens.Case("tt", STATE, strikes=(("n2", "low", 0.5 * q),), extreme=("n2", "low"))
    at = sens.Case("tt", STATE, strikes=(("n2", "low", q),), extreme=("n2", "low"))
    r_below, r_at = st.bench.run([below, at], "below qcrit")
    assert r_below.extreme > 0.9 and abs(r_below.q) < 0.9          # node not flipped, Q still 0
    assert r_at.extreme < 0.9                                        # at Qcrit the node crosses VDD/2
    assert abs(r_at.q) < 0.9                                         # ... and the DICE still holds

    # the unhardened latch: well above its own critical charge, one strike flips Q
    net = sens.cdl_netlist("whr__dlat_1")
    dl = _study(net, tmp_path / "dlat")
    dl.operating_points()
    s = {x.device: x for x in dl.ops[("tt", "D=0")]["sens"]}["MN2"]     # mb (high) pulled low
    c = dl.critical_charges({("tt", "D=0"): [(s.node, s.pol)]})[("tt", "D=0", s.node, s.pol)]
    assert c["flip"] is not None
    lo, hi = dl.bench.run([sens.Case("tt", "D=0", strikes=((s.node, s.pol, 0.5 * c["flip"]),)),
                           sens.Case("tt", "D=0", strikes=((s.node, s.pol, 3 * c["flip"]),))], "dlat")
    assert abs(lo.q) < 0.9 and hi.q > 0.9


def test_dice_pairs_but_no_single(dice):
    st, _, charge = dice
    names = [s.device for s in st.ops[("tt", STATE)]["sens"]]
    out = st.sweep({("tt", STATE): charge}, triples=False)[("tt", STATE)]
    assert not any(out["single"].values()), [g for g, b in out["single"].items() if b]
    assert any(out["pair"].values())
    assert out["pair"][("P1", "P3")] is True          # Table I, both nodes n1 and n3 pulled high
    assert len(out["pair"]) == len(names) * (len(names) - 1) // 2


def test_must_fail_dice_without_cross_coupling(dice, tmp_path):
    """N2's gate moved from n3 to n1: n2 becomes a plain inverter of n1, a single
    strike on n1 now flips the cell at the charge the real DICE survives."""
    _, _, charge = dice
    text = (ROOT / "cells" / "whr__dice_1.cdl").read_text()
    bad, n = re.subn(r"^(XN2 n2) n3 (VGND)", r"\1 n1 \2", text, flags=re.M)
    assert n == 1
    p = tmp_path / "whr__dice_1.cdl"
    p.write_text(bad)
    net = sens.parse_netlist(p, "whr__dice_1")
    st = _study(net, tmp_path / "sim")
    st.operating_points()
    names = [s.device for s in st.ops[("tt", STATE)]["sens"]]
    cases, sig = st.strike_sets("tt", STATE, [(n,) for n in names], charge)
    res = st.bench.run(cases, "damaged singles")
    upsets = [c.strikes for c, r in zip(cases, res) if sens.q_wrong(r.q, 0, 1.8)]
    assert upsets, "a DICE without one cross-coupling must be upset by a single strike"


def test_errors(tmp_path):
    with pytest.raises(WhrError, match="unknown cell"):
        sens.sens_cli("whr__nope_1", ["tt"])
    with pytest.raises(WhrError, match="unknown corner"):
        sens.sens_cli("whr__dice_1", ["ff"])
    with pytest.raises(WhrError, match="not a latch"):
        sens.cdl_netlist("whr__maj3_1")
    p = tmp_path / "x.cdl"
    p.write_text("* nothing\n")
    with pytest.raises(WhrError, match="no .subckt"):
        sens.parse_netlist(p, "whr__dice_1")


def test_failed_simulation_is_an_error(tmp_path):
    text = (ROOT / "cells" / "whr__dice_1.cdl").read_text()
    p = tmp_path / "whr__dice_1.cdl"
    p.write_text(text.replace("sky130_fd_pr__nfet_01v8 w=0.42", "sky130_fd_pr__nfet_nonexistent w=0.42", 1)
                 .replace("XP1 n1 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt",
                          "XP1 n1 n4 VPWR VPB sky130_fd_pr__pfet_nonexistent"))
    net = sens.parse_netlist(p, "whr__dice_1")
    full = sens.Bench(net, workdir=tmp_path / "full", progress=False, full_models=True)
    with pytest.raises(WhrError, match="ngspice failed"):
        sens.Study(net, ["tt"], bench=full).operating_points()
    with pytest.raises(WhrError, match="no .subckt for sky130_fd_pr__nfet_nonexistent"):
        _study(net, tmp_path / "sim").operating_points()        # the reduced models refuse first
    # with the reduced models, a deck ngspice rejects is an error too
    p.write_text(text.replace("XP1 n1 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63",
                              "XP1 n1 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={nosuchparam}"))
    with pytest.raises(WhrError, match="ngspice failed"):
        _study(sens.parse_netlist(p, "whr__dice_1"), tmp_path / "sim2").operating_points()


def test_merge_pairs_keeps_other_corners():
    rep = {"tt": {"states": [{"state": "0101", "pairs": [["P3", "P1"]], "triples": []}]}}
    old = {"pairs": [{"devices": ["P1", "P3"], "state": "0101", "corners": ["ss", "tt"]},
                     {"devices": ["N2", "N4"], "state": "0101", "corners": ["tt"]},
                     {"devices": ["P2", "P4"], "state": "1010", "corners": ["ss"]}]}
    doc = sens.merge_pairs("whr__dice_1", rep, old)
    got = {(tuple(e["devices"]), e["state"]): e["corners"] for e in doc["pairs"]}
    assert got == {(("P1", "P3"), "0101"): ["ss", "tt"], (("P2", "P4"), "1010"): ["ss"]}


# ------------------------------------------------------------------ the CLI, reduced run
# `whr sens whr__dice_1` and `whr sens whr__hdlat_1` in CI on one state at tt
# (the full sweep, every state at tt and ss, is `make sens`).  --out keeps build/sens/ and
# tests/cases/ untouched.

def _whr(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "whr.cli", *args], cwd=cwd, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE)


def _cdl_devices(cell):
    devs = {}
    for ln in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        m = re.match(r"^X(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np])fet", ln)
        if m:
            devs[m[1]] = m[2]
    return devs


def _cli_run(tmp_path_factory, cell, state):
    out = tmp_path_factory.mktemp(cell)
    pairs = pairs_path(cell)
    assert pairs.parent == ROOT / "tests" / "cases"
    before = pairs.read_bytes() if pairs.exists() else None
    p = _whr("sens", cell, "--corner", "tt", "--states", state, "--out", str(out))
    assert p.returncode == 0, p.stderr[-2000:]
    assert (pairs.read_bytes() if pairs.exists() else None) == before, "--out must not touch tests/cases"
    rep = yaml.safe_load((out / f"{cell}_tt.yaml").read_text())
    return p, rep, yaml.safe_load((out / pairs.name).read_text())


@pytest.fixture(scope="module")
def cli_dice(tmp_path_factory):
    return _cli_run(tmp_path_factory, "whr__dice_1", STATE)


@pytest.fixture(scope="module")
def cli_hdlat(tmp_path_factory):
    return _cli_run(tmp_path_factory, "whr__hdlat_1", "010101")


def _check_common(cell, p, rep, pairs_doc, state):
    devs = _cdl_devices(cell)
    assert rep["cell"] == cell and rep["corner"] == "tt" and rep["states_run"] == [state]
    assert [s["state"] for s in rep["states"]] == [state]
    st = rep["states"][0]
    # the printed table has the row of this state, with the YAML's counts
    row = next(ln for ln in p.stdout.splitlines() if ln.startswith(f"| {cell} | tt | {state} |"))
    k = st["counts"]
    assert f"| {k['pairs']}/{k['pairs_tested']} |" in row and f"| {k['triples']}/{k['triples_tested']} |" in row
    assert not any(ln.startswith(f"| {cell} |") and f"| {state} |" not in ln for ln in p.stdout.splitlines())
    # sensitive devices are off devices of the CDL, struck on a storage/internal net
    assert st["sensitive"], "a latch holding a state has sensitive transistors"
    for s in st["sensitive"]:
        assert s["device"] in devs and s["device"] in st["off"]
        assert s["pull"] == ("low" if devs[s["device"]] == "n" else "high")
        assert s["qcrit_fC"] is not None and s["qcrit_fC"] > 0
    names = {s["device"] for s in st["sensitive"]}
    assert st["pairs"], "a double strike at 3x the critical charge upsets some pair"
    for g in st["pairs"]:
        assert len(g) == 2 and set(g) <= names
    for t in st["triples"]:
        assert len(t) == 3 and set(t) <= names and len({devs[n] for n in t}) == 1      # same well
    assert k["pairs"] == len(st["pairs"]) and k["pairs_tested"] == len(names) * (len(names) - 1) // 2
    # hardened: no single strike at 3x the largest critical charge upsets Q
    assert st["single_upsets"] == []
    assert st["strike_charge_fC"] == pytest.approx(3 * st["max_critical_charge_fC"], abs=2e-3)
    d = st["double_strike_critical_charge"]
    assert d["pair"] in st["pairs"] and 0 < d["lo_fC"] <= d["fC"] <= st["strike_charge_fC"]
    # the pairs file written beside the report: the same pairs, by device name
    got = {(tuple(e["devices"]), e["state"]) for e in pairs_doc["pairs"]}
    assert got == {(tuple(sorted(g, key=sens._devkey)), state) for g in st["pairs"]}
    return st


def test_cli_reduced_dice(cli_dice, tmp_path):
    p, rep, pairs_doc = cli_dice
    st = _check_common("whr__dice_1", p, rep, pairs_doc, STATE)
    assert rep["paper"]["pairs"] == 6
    # the DICE core pair of Table I whose nodes n1, n3 are both pulled high
    assert ["P1", "P3"] in st["pairs"] and ["N2", "N4"] in st["pairs"]
    assert st["nodes"]["n1"] < 0.1 and st["nodes"]["n2"] > 1.7
    # the double-strike critical charge is a real threshold: re-simulate its pair just
    # above and just below (0.001 fC: the YAML's rounding)
    d = st["double_strike_critical_charge"]
    net = sens.cdl_netlist("whr__dice_1")
    sn = {s["device"]: (s["node"], s["pull"]) for s in st["sensitive"]}
    hit = [sn[n] for n in d["pair"]]
    b = sens.Bench(net, workdir=tmp_path, progress=False)
    hi, lo = b.run([sens.Case("tt", STATE, strikes=tuple((n, pl, d["fC"] + 1e-3) for n, pl in hit)),
                    sens.Case("tt", STATE, strikes=tuple((n, pl, d["lo_fC"] - 1e-3) for n, pl in hit))], "recheck")
    assert sens.q_wrong(hi.q, 0, 1.8) and not sens.q_wrong(lo.q, 0, 1.8)


def test_cli_reduced_hdlat(cli_hdlat):
    p, rep, pairs_doc = cli_hdlat
    st = _check_common("whr__hdlat_1", p, rep, pairs_doc, "010101")
    assert rep["paper"]["pairs"] == 2 and rep["paper"]["triples"] == 5
    assert st["paper_pairs"] is not None and st["paper_triples"] is not None
    assert "paper's pairs: found" in p.stdout


def _one_line_error(p, *words):
    assert p.returncode == 2, (p.returncode, p.stderr)
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("whr sens: "), p.stderr
    for w in words:
        assert w in lines[0], lines[0]
    assert "Traceback" not in p.stderr and p.stdout == ""


def test_cli_bad_input_exit_2(tmp_path):
    _one_line_error(_whr("sens", "whr__nope_1", "--out", str(tmp_path)), "whr__nope_1", "unknown cell")
    _one_line_error(_whr("sens", "whr__dice_1", "--corner", "tt,ff", "--out", str(tmp_path)), "ff", "unknown corner")
    _one_line_error(_whr("sens", "whr__inv_1", "--out", str(tmp_path)), "whr__inv_1", "not a latch", "no storage nodes")
    _one_line_error(_whr("sens", "whr__dice_1", "--states", "0110", "--out", str(tmp_path)), "0110", "unknown state")
    assert not list(tmp_path.iterdir()), "a refused run writes nothing"


def test_reduced_models_match_the_kit_section(tmp_path):
    """Bench.reduced_models (the two MOS subckts of the kit section) against the full
    .lib section: the same deck measures the same numbers at tt and ss."""
    net = sens.cdl_netlist("whr__dice_1")
    cases = {c: [sens.Case(c, STATE, probe=True),
                 sens.Case(c, STATE, strikes=(("n2", "low", 6.0),), extreme=("n2", "low")),
                 sens.Case(c, STATE, strikes=(("n1", "high", 40.0), ("n3", "high", 40.0)))]
             for c in ("tt", "ss")}
    out = {}
    for full in (False, True):
        b = sens.Bench(net, workdir=tmp_path / str(full), progress=False, full_models=full)
        out[full] = {c: b.run(cs, c) for c, cs in cases.items()}
        deck = b._deck("tt", cases["tt"])
        assert (".lib " in deck) == full and ("models_tt.spice" in deck) != full
    for c in cases:
        for r, f in zip(out[False][c], out[True][c]):
            assert r.q == f.q and r.extreme == f.extreme and r.op == f.op and r.vth == f.vth
    assert sens.q_wrong(out[True]["tt"][2].q, 0, 1.8)          # the n1+n3 pair does upset


def test_reduced_models_missing_subckt(tmp_path):
    text = (ROOT / "cells" / "whr__dice_1.cdl").read_text().replace("pfet_01v8_hvt", "pfet_01v8_nosuch")
    p = tmp_path / "whr__dice_1.cdl"
    p.write_text(text)
    b = sens.Bench(sens.parse_netlist(p, "whr__dice_1"), workdir=tmp_path / "w", progress=False)
    with pytest.raises(WhrError, match="no .subckt for sky130_fd_pr__pfet_01v8_nosuch"):
        b.reduced_models("tt")


def test_merge_pairs_keeps_other_states():
    rep = {"tt": {"states": [{"state": "0101", "pairs": [["P1", "P3"]], "triples": []}]}}
    old = {"pairs": [{"devices": ["N2", "N4"], "state": "0101", "corners": ["tt"]},
                     {"devices": ["P2", "P4"], "state": "1010", "corners": ["ss", "tt"]}]}
    doc = sens.merge_pairs("whr__dice_1", rep, old)
    got = {(tuple(e["devices"]), e["state"]): e["corners"] for e in doc["pairs"]}
    assert got == {(("P1", "P3"), "0101"): ["tt"], (("P2", "P4"), "1010"): ["ss", "tt"]}


def test_cores_follow_affinity():
    assert sens.Bench(sens.cdl_netlist("whr__dice_1"), progress=False).jobs == len(os.sched_getaffinity(0))


def test_sensreport_takes_only_full_current_reports(cli_dice, tmp_path):
    """lib/hd272/latches.md is regenerated only from reports of every state on the current CDL."""
    from whr import sensreport
    _, rep, _ = cli_dice
    with pytest.raises(WhrError, match="missing"):
        sensreport.load("whr__dice_1", "tt", tmp_path)
    (tmp_path / "whr__dice_1_tt.yaml").write_text(yaml.safe_dump(rep))
    with pytest.raises(WhrError, match="not all of 0101, 1010"):           # a --states run
        sensreport.load("whr__dice_1", "tt", tmp_path)
    full = dict(rep, states=[dict(rep["states"][0]), dict(rep["states"][0], state="1010")])
    (tmp_path / "whr__dice_1_tt.yaml").write_text(yaml.safe_dump(full))
    assert sensreport.load("whr__dice_1", "tt", tmp_path)["cell"] == "whr__dice_1"
    (tmp_path / "whr__dice_1_tt.yaml").write_text(yaml.safe_dump(dict(full, netlist_sha256="0" * 16)))
    with pytest.raises(WhrError, match="another netlist"):
        sensreport.load("whr__dice_1", "tt", tmp_path)


# ------------------------------------------------------------------ safe outputs
def _max_threads(cmd, cwd, env) -> tuple:
    """Run cmd; the most threads /proc showed for it while it ran (looked at until it
    ended: no time limit), and its output."""
    p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    most = 0
    status = Path(f"/proc/{p.pid}/status")
    while p.poll() is None:
        try:
            m = re.search(r"^Threads:\s+(\d+)", status.read_text(), re.M)
        except OSError:
            break
        if m:
            most = max(most, int(m[1]))
    out = p.communicate()[0]
    return most, out


def test_deck_sets_one_thread(tmp_path):
    """Every deck sets num_threads=1 itself, first in its one .control section (the check of
    whr.spice.run): run alone, with the kit's plain spinit and OMP_NUM_THREADS=1, ngspice runs
    one thread and the .tran once, then the end mark; the same deck without that line runs two
    threads (the control: ngspice's OpenMP default ignores OMP_NUM_THREADS)."""
    net = sens.cdl_netlist("whr__dice_1")
    b = sens.Bench(net, workdir=tmp_path / "w", progress=False)
    b._models["tt"] = b.reduced_models("tt")
    cases = [sens.Case("tt", STATE, strikes=(("n2", "low", q),)) for q in (1.0, 2.0, 4.0, 8.0)] * 2
    deck = b._deck("tt", cases)
    assert deck.count(".control\n") == 1 and "\n.control\nset num_threads=1\n" in deck, deck
    env = dict(os.environ, OMP_NUM_THREADS="1")
    seen = {}
    for kind, text in (("deck", deck), ("without", deck.replace("\nset num_threads=1\n", "\n"))):
        d = tmp_path / kind
        d.mkdir()
        (d / ".spiceinit").write_text(b.spinit.read_text())       # the kit's: no num_threads
        (d / "deck.spice").write_text(text)
        seen[kind], out = _max_threads(["ngspice", "-b", "deck.spice"], d, env)
        meas = list(re.finditer(r"^q7\s+=", out, re.M))
        assert len(meas) == 1, out[-2000:]                                   # the .tran ran once
        assert meas[0].start() < out.index(spice.END), out[-2000:]          # ... before the end mark
    assert seen == {"deck": 1, "without": 2}, seen


def test_default_work_folder_is_per_run():
    """Two benches (two concurrent `whr sens` runs) on one cell never share a work folder;
    the default folder is removed after the run (cleanup), a given one is kept."""
    net = sens.cdl_netlist("whr__dice_1")
    a, b = sens.Bench(net, progress=False), sens.Bench(net, progress=False)
    try:
        assert a.workdir != b.workdir
        for x in (a, b):
            assert x.workdir.is_dir() and x.workdir.parent == ROOT / "build" / "sens" / "work"
            assert x.workdir.name.startswith("whr__dice_1_cdl.")
    finally:
        a.cleanup()
        b.cleanup()
    assert not a.workdir.exists() and not b.workdir.exists()


def test_given_work_folder_is_kept(tmp_path):
    b = sens.Bench(sens.cdl_netlist("whr__dice_1"), workdir=tmp_path / "w", progress=False)
    b.reduced_models("tt")
    b.cleanup()
    assert (tmp_path / "w" / "models_tt.spice").exists()
