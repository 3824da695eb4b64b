"""CI runs both blocks through the platform's own flow (SPEC.md 2) and their sign-off.

`python block/flow.py <t> --design <d> --reuse-signoff --out build/block/<t>/<d>/ci` for the
parity store and the configuration register, one after the other on each template, both
templates at once: the library sign-off `make test` ran first (build/<t>/signoff, reused when
it passed and is newer than the sources), the platform (hd272: a copy of ORFS's sky130hd
as shipped; hs333: our platform with sky130hs's pdn.tcl, tapcell.tcl and make_tracks.tcl),
ORFS, then Magic and KLayout DRC, netgen LVS, one RC extraction per RC corner, OpenSTA at
each corner of the timing specification (block/timing.yaml: tt with the nominal RC, ss with
the maximum) and the Icarus gate-level simulation of the routed netlist (the models' specify
delays applied, iverilog -gspecify).  The reports go to build/ (block/README.md and the
committed reports are left alone); the asserts read the outcomes from the report, not the
exit code alone.  block/timing.py compares the SDC each
block is signed off with, block/<design>/constraint.sdc and the STA scripts the flow wrote
with the specification, on the files as written and on copies with one value just past it.
"""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, record_damage

sys.path.insert(0, str(ROOT / "block"))
import timing  # noqa: E402  (block/timing.py)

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
    """At every corner of the specification: every endpoint constrained, setup and hold
    met, no max-transition or max-capacitance violation (and both checks ran), the
    corner's Liberty and RC named in the report."""
    t, d, r = block
    spec = timing.load()
    for corner, c in spec["corners"].items():
        s = r[timing.step(corner)]
        assert "error" not in s, s
        assert s["unconstrained_endpoints"] == 0, s["unconstrained_list"]
        assert not s["errors"] and not s["black_boxes"], s
        assert s["wns_max"] is not None and s["wns_max"] >= 0, (corner, s["worst_path"])
        assert s["wns_min"] is not None and s["wns_min"] >= 0, corner
        assert s["max_slew_violations"] == 0 and s["max_cap_violations"] == 0, \
            (f"{corner}: {s['max_slew_violations']} max-transition, {s['max_cap_violations']} max-capacitance "
             f"violations; worst {s.get('max_slew')}, {s.get('max_cap')}")
        assert s["max_slew"]["limit"] <= spec["limits"]["max_transition"] + 1e-9, (corner, s["max_slew"])
        assert s["max_slew"]["slack"] >= 0 and s["max_cap"]["slack"] >= 0, (corner, s)
        assert (s["liberty"], s["rc"]) == (c["liberty"], c["rc"]), (corner, s)
        assert r["timing_spec"]["corners"][corner]["rc"] == c["rc"], r["timing_spec"]
        x = r["rcx"][c["rc"]]
        assert x["rules"].endswith(Path(timing.rules_file(spec, c["rc"])).name) and x["nets"] > 0, x
    # the maximum extraction has more resistance and capacitance than the nominal one
    assert r["rcx"]["max"]["total_res_ohm"] > r["rcx"]["nom"]["total_res_ohm"], r["rcx"]
    assert r["rcx"]["max"]["total_cap_pf"] > r["rcx"]["nom"]["total_cap_pf"], r["rcx"]


def _scripts(t: str, d: str) -> dict:
    spec = timing.load()
    w = ROOT / "build" / "block" / t / d / "signoff"
    return {c: w / timing.step(c) / "sta.tcl" for c in spec["corners"]}


def test_block_timing_as_specified(block, tmp_path):
    """The SDC the block is signed off with (as each corner's STA script loads it, with its
    derates and limits), block/<design>/constraint.sdc, each corner's Liberty and SPEF
    (extracted with the corner's RC rules) equal block/timing.yaml; the flow's report says
    the same."""
    t, d, r = block
    assert r["timing_spec"]["mismatches"] == [], r["timing_spec"]["mismatches"]
    res = timing.check(d, _scripts(t, d), ROOT / "block" / d / "constraint.sdc", tmp_path)
    assert res["mismatches"] == [], res["mismatches"]
    assert set(res["corners"]) == set(timing.load()["corners"])


# Copies of one block's sign-off files, each with one value just past the specification
# (twice block/timing.yaml's tolerance of its kind, above and below), on one item of several
# where there are several (one clock of two, one port, one corner): only that item may be
# reported.  {kind: (file, pattern whose group 1 is the value, tolerance, what must be
# reported ({v}: the value written), what must not)}; file: the sign-off SDC, constraint.sdc
# ('src') or a corner's STA script.
PAST = {
    "clock period (chk)": ("sdc", r"-name chk -period (20\.0000)", "time", r"clock chk: period {v},", r"clock we"),
    "clock period (we)": ("sdc", r"-name we -period (20\.0000)", "time", r"clock we: period {v},", r"clock chk"),
    "waveform edge (chk falls)": ("sdc", r"-name chk .*-waveform \{10\.0000 (15\.0000)\}", "time",
                                  r"clock chk: waveform \{10 {v}\}", r"clock we|period"),
    "input delay (d[3])": ("sdc", r"^set_input_delay (1\.0000) .*\{d\[3\]\}\]", "time",
                           r"input delay of d\[3\]: {v} after the fall of chk", r"d\[[^3]\]"),
    "output delay (err)": ("sdc", r"^set_output_delay (1\.0000) .*\{err\}\]", "time",
                           r"output delay of err: {v} after the rise of chk", r"q\[|par"),
    "input transition (d[5])": ("sdc", r"^set_input_transition (0\.1000) \[get_ports \{d\[5\]\}\]", "time",
                                r"input transition of d\[5\]: {v};", r"d\[[^5]\]|chk|we"),
    "load (q[2])": ("sdc", r"^set_load -pin_load (0\.0050) \[get_ports \{q\[2\]\}\]", "capacitance",
                    r"load of q\[2\]: {v};", r"q\[[^2]\]|par|err"),
    "max transition": ("sdc", r"^set_max_transition (0\.7500)", "time", r"max transition: {v},", r"capacitance"),
    "max capacitance": ("sdc", r"^set_max_capacitance (0\.2000)", "capacitance", r"max capacitance: {v},", r"transition"),
    "derate late (ss)": ("ss", r"^set_timing_derate -late (1\.05)$", "derate",
                         r"^ss .*derate late cell delay .*: {v},", r"^tt|^constraint|early"),
    "derate early (tt)": ("tt", r"^set_timing_derate -early (0\.95)$", "derate",
                          r"^tt .*derate early net delay .*: {v},", r"^ss|late"),
    "input delay (constraint.sdc)": ("src", r"^set_input_delay\s+(1\.0) -clock chk", "time",
                                     r"^constraint\.sdc \(in tt's script\): input delay of d\[\d\]: {v} after",
                                     r"^tt \(|^ss"),
}
# swaps and additions: (file, pattern, replacement, what must be reported, what must not)
SWAPS = {
    "RC of ss swapped for tt's": ("ss", r"^(read_spef .*/)rcx_max/", r"\g<1>rcx_nom/",
                                  r"^ss: RC nom \(rules\.openrcx\.\w+\.nom\.calibre\), specified max", r"^tt"),
    "Liberty of ss swapped for tt's": ("ss", r"^(read_liberty .*__)ss_100C_1v60\.lib$", r"\g<1>tt_025C_1v80.lib",
                                       r"^ss: Liberty \S+__tt_025C_1v80 .* not of corner ss_100C_1v60", r"^tt"),
    "false path": ("sdc", r"\Z", "\nset_false_path -from [get_ports {d[0]}]\n",
                   r"not in the specification: set_false_path", r"delay of|transition|load"),
    "false path at the end of ss's script": ("ss", r"\Z", "\nset_false_path -to [get_ports {err}]\n",
                                             r"^ss .*not in the specification: set_false_path", r"^tt|delay of"),
}


def _edit(path: Path, pattern: str, fn, whole: bool = False) -> str:
    """Replace group 1 (the whole match when `whole`) of the first match of pattern in a
    copy by fn(it); returns the replacement."""
    text = path.read_text()
    m = re.search(pattern, text, re.M)
    assert m, f"{pattern!r} found nothing to change in {path.name}"
    g = 0 if whole else 1
    new = fn(m[g])
    assert new != m[g], f"{pattern!r}: the edit changed nothing in {path.name}"
    path.write_text(text[:m.start(g)] + new + text[m.end(g):])
    return new


def _copies(tmp, t, d):
    """Copies of the block's sign-off SDC, constraint.sdc and each corner's STA script
    (reading the SDC copy); the SPEF, Liberty and netlist they name are the block's own."""
    scripts = _scripts(t, d)
    sdc = Path(next(c for c in timing.commands(scripts["tt"].read_text()) if c[0] == "read_sdc")[-1])
    files = {"sdc": tmp / "6_final.sdc", "src": tmp / "constraint.sdc", "tt": tmp / "tt.tcl", "ss": tmp / "ss.tcl"}
    shutil.copy(sdc, files["sdc"])
    shutil.copy(ROOT / "block" / d / "constraint.sdc", files["src"])
    for c in ("tt", "ss"):
        files[c].write_text(re.sub(r"^read_sdc .*$", f"read_sdc {files['sdc']}", scripts[c].read_text(), flags=re.M))
    return files


def _run(files, d, work):
    return timing.check(d, {"tt": files["tt"], "ss": files["ss"]}, files["src"], work)["mismatches"]


def test_timing_check_fails_each_value_just_past_the_specification(flows, tmp_path):
    """On copies of the parity store's (hs333: two clocks) sign-off files: each kind of
    value just past the specification, above and below (one clock's period, one waveform
    edge, one port's input delay, output delay, input transition and load, each limit, one
    corner's derate, a delay in constraint.sdc), one corner's RC or Liberty swapped for the
    other corner's, and a false path, are each reported, alone; the unchanged copies and
    copies just inside the tolerance, on either side, pass."""
    t, d = "hs333", "whr_parity_store"
    log, rep = flows[t, d]
    assert rep.exists(), log[-4000:]
    spec = timing.load()
    assert set(spec["corners"]) == {"tt", "ss"}
    (tmp_path / "clean").mkdir()
    assert _run(_copies(tmp_path / "clean", t, d), d, tmp_path / "clean" / "w") == []
    cases = []      # (name, file, pattern, edit of the match, whole match?, (must, must not) or None)
    for name, (key, pat, tol, must, must_not) in PAST.items():
        step = spec["tolerance"][tol]
        for k, sign in ((2, 1), (2, -1), (0.5, 1), (0.5, -1)):       # past it; just inside
            cases.append((f"{name} {'+' if sign > 0 else '-'}{k:g} tolerance", key, pat,
                          lambda x, dv=sign * k * step: f"{float(x) + dv:.6g}", False,
                          (must, must_not) if k > 1 else None))
    for name, (key, pat, rep_, must, must_not) in SWAPS.items():
        cases.append((name, key, pat, lambda x, p=pat, r=rep_: re.sub(p, r, x, flags=re.M), True, (must, must_not)))
    caught = []
    for i, (name, key, pat, fn, whole, want) in enumerate(cases):
        w = tmp_path / f"case{i}"
        w.mkdir()
        files = _copies(w, t, d)
        new = _edit(files[key], pat, fn, whole)
        got = _run(files, d, w / "w")
        if want is None:
            assert got == [], (name, got)
            continue
        must, must_not = want
        if not whole:
            must = must.replace("{v}", re.escape(f"{float(new):g}"))
        assert any(re.search(must, x) for x in got), (name, must, got)
        assert not [x for x in got if re.search(must_not, x)], (name, got)
        caught.append(name)
    record_damage("timing-spec", f"block/timing.py against block/timing.yaml ({len(caught)} cases: "
                  + ", ".join(caught) + ")")


def test_block_gate_level_simulation(block):
    """The bench passes with the models' specify delays applied (iverilog -gspecify): the
    delay it measures from an enable's edge at the port to the output's last change is
    above zero (a zero-delay run measures 0.0000 ns) and within the enable's 5 ns pulse."""
    t, d, r = block
    s = r["sim"]
    assert "error" not in s, s
    assert s["words"] == {"whr_parity_store": 64, "whr_config_bank": 72}[d] and s["fails"] == 0, s
    assert s["specify"], s
    assert _delay_problems(d, s["delay_ns"]) == [], s


SIM_ARCS = {"whr_parity_store": {"we->q", "chk->err"}, "whr_config_bank": {"we->q"}}


def _delay_problems(d: str, delays: dict) -> list:
    """What is wrong with the delays a block's bench measured: an arc missing, fewer than 64
    measurements, a delay of 0.05 ns or less (none applied) or of the enable's 5 ns pulse or
    more, the least above the greatest."""
    bad = [f"{a}: not measured" for a in sorted(SIM_ARCS[d] - set(delays))]
    for arc, x in delays.items():
        if not (x["n"] >= 64 and 0.05 < x["min"] <= x["max"] < 5.0):
            bad.append(f"{arc}: {x}")
    return bad


def test_block_simulation_without_specify_measures_zero(block, tmp_path):
    """The control of the delay check above: the bench the flow ran, on the same routed
    netlist and models (and the kit's, as the flow gives them), compiled without -gspecify,
    measures 0 ns on every arc, and the check rejects that."""
    import flow
    t, d, r = block
    base = ROOT / "build" / "block" / t / d
    final = next(base.glob(f"orfs/results/*/{d}/base/6_final.v"))
    tb = base / "signoff" / "sim" / "tb.v" if d == "whr_parity_store" else ROOT / "block" / d / "tb.v"
    models = ROOT / "build" / "block" / t / "whr" / f"whr_{t}.v"
    kit = flow.kit_files(t, "verilog") if re.search(r"^\s*sky130_fd_sc_\w+\s", final.read_text(), re.M) else []
    defs = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] if kit else []
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2005", *defs, "-o", str(exe), *map(str, kit), str(models), str(final),
                    str(tb)], check=True, capture_output=True, text=True, cwd=tmp_path)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True, cwd=tmp_path).stdout
    assert re.search(r"SIM_DONE words=\d+ fails=0", out), out[-2000:]
    line = re.search(r"^SIM_DELAY (.*)$", out, re.M)[1]
    delays = {a: {"n": int(n), "min": float(lo), "max": float(hi)}
              for a, n, lo, hi in re.findall(r"(\S+->\S+) (\d+) (\S+) (\S+)", line)}
    assert set(delays) == SIM_ARCS[d] and all(x["max"] == 0 for x in delays.values()), delays
    assert len(_delay_problems(d, delays)) == len(SIM_ARCS[d])
    record_damage("verilog-delay", f"block gate-level simulation without -gspecify: 0 ns measured, "
                  f"rejected ({d} {t})")
