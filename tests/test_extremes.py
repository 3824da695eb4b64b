"""Every worst, least or greatest value that is judged, reported or written has a test here
(or where AUDIT says) on unequal inputs in both orders, so that the test fails when min and
max change places.

AUDIT below is the list of the reductions of src/whr and block/*.py that produce such a
value (found by a search for min(, max(, sorted(...)[0]/[-1], np.min/np.max and the words
worst/least/greatest/smallest/largest/closest/nearest/slowest/best/worse): where it lives,
what it reduces, where its value goes (judged: a pass/fail; reported: README, lib/*.md,
datasheets, reports; written: Liberty/LEF/Verilog), and the test that feeds it unequal
inputs in both orders, or why it needs none.

Must-fail: each patch of MUST_FAIL (the shared case c-minmax-latchtable, and planted ones in
tests/cases/patches/minmax_*.patch) exchanges min and max in one reduction of a COPY of the
sources (GNU `patch -p1`); the tests named beside it, run on that copy (PYTHONPATH), must
fail, and all of them must pass on the unpatched copy.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT, record_damage

HERE = Path(__file__).resolve()
PATCHES = ROOT / "tests" / "cases" / "patches"
SHARED = ROOT / "tests" / "fixtures" / "c-minmax-latchtable"

# (where, what it reduces, where the value goes, covered by: a test of this module, another
# test file's test, or "none: <why>")
AUDIT = [
    ("src/whr/latchtable.py section", "the slower of each latch's D->Q rise and fall (D->Q / dlat column)",
     "reported: lib/hd272/latches.md", "test_latch_cost_takes_the_slower_d_to_q_edge"),
    ("src/whr/latchtable.py section", "the slower D->Q edge of hdlat and of the DICE (the reading's ratio)",
     "reported: lib/hd272/latches.md", "test_latch_cost_takes_the_slower_d_to_q_edge"),
    ("src/whr/libread.py arc_numbers", "the slowest of an arc's timing groups per table (delay, transition)",
     "reported: latches.md, datasheets, kit rows; judged: UNMET delay against the kit",
     "test_arc_numbers_take_the_slowest_timing_group"),
    ("src/whr/libread.py Table._seg", "the interpolation segment clamped to the table (least/greatest segment)",
     "reported: every figure read at the datasheets' point", "test_table_point_outside_the_grid_uses_the_end_segment"),
    ("src/whr/unmet.py worse_edge", "the edge of the greater ratio to the kit", "judged: UNMET.md, README Status",
     "tests/test_unmet.py::test_worse_edge_either_order"),
    ("src/whr/unmet.py within", "the tolerance: EPS x the greater of 1 and |limit|", "judged: every UNMET.md row",
     "test_target_tolerance_scales_with_the_greater_of_1_and_the_limit"),
    ("src/whr/unmet.py liberty_corners", "corners not built: the count less the fewest of any template",
     "reported: UNMET.md", "test_unmet_corners_not_built_counts_the_template_with_fewest"),
    ("src/whr/sensreport.py summary_rows", "qcrit_min: the smallest single-node critical charge of a latch",
     "reported: lib/hd272/latches.md", "test_sensreport_smallest_node_qcrit"),
    ("src/whr/sensreport.py summary_rows", "upset_min: the smallest single-strike upset charge",
     "reported: lib/hd272/latches.md", "test_sensreport_smallest_single_strike_upset"),
    ("src/whr/sensreport.py summary_rows", "the smallest double-strike critical charge over the states",
     "reported: lib/hd272/latches.md", "test_sensreport_smallest_double_strike"),
    ("src/whr/sensreport.py section", "per state: Qcrit min..max", "reported: lib/hd272/latches.md",
     "test_sensreport_per_state_qcrit_range"),
    ("src/whr/sens.py table", "per state: Qcrit min..max", "reported: `whr sens` output",
     "test_sens_table_qcrit_range"),
    ("src/whr/sens.py Study.run", "qmax: the largest single-node critical charge (strike = 3 x qmax)",
     "reported: yaml and latches.md (strike fC); judged: the pair and triple sweep",
     "test_study_strike_charge_is_three_times_the_largest_qcrit"),
    ("src/whr/sens.py Study.run", "min_upset_charge_fC: the least single-node upset charge of a state",
     "reported: yaml, latches.md", "test_study_min_upset_charge_is_the_least"),
    ("src/whr/sens.py Study.critical_charges", "the bracket: least charge that flips, greatest below it that does not",
     "reported: yaml, latches.md", "test_study_critical_charge_brackets_the_threshold"),
    ("src/whr/sens.py Study.pair_critical_charge", "the least double-strike charge over the node pairs, its bracket",
     "reported: yaml, latches.md", "test_study_double_strike_is_the_least_over_the_pairs"),
    ("src/whr/sens.py Study.pair_critical_charge", "which brackets are refined (those below the least upper end)",
     "neither: it only selects the simulations", "none: a swap refines more brackets, with the same answer"),
    ("src/whr/sens.py sensitive_devices", "off test from the lower (nfet) / higher (pfet) terminal; struck node: "
     "the higher (nfet) / lower (pfet) undriven terminal", "judged: which devices are sensitive",
     "test_sensitive_devices_overdrive_and_struck_node"),
    ("src/whr/sens.py Bench._deck", "MIN of a node pulled low, MAX of a node pulled high after the strike",
     "judged: the node flipped", "test_sens_deck_measures_the_extreme_toward_the_pull"),
    ("src/whr/hardness.py copy_distance", "the closest two devices of different copies",
     "reported: datasheets, whr audit --pairs, README", "test_copy_distance_is_the_closest_pair_of_two_copies"),
    ("src/whr/hardness.py smallest", "the smallest pair distance; the closest pair on separate diffusions",
     "reported: datasheets, whr audit --pairs", "test_smallest_pair_distance"),
    ("src/whr/audit.py pair_distance", "the closest drain regions of two devices",
     "judged: HARD targets, audit_pairs; reported", "test_pair_distance_takes_the_closest_regions"),
    ("src/whr/audit.py rect_dist", "each axis' gap: the greater of 0 and the two sides' gaps",
     "judged: every pair distance", "test_rect_dist_on_each_side"),
    ("src/whr/audit.py fingers", "a diffusion chain's ends: least x0, greatest x1 (outer S/D regions)",
     "judged/reported: pair distances", "test_fingers_outer_regions_reach_the_chain_ends"),
    ("src/whr/datasheet.py hardness_marks", "the closest drain regions of a marked pair",
     "reported: datasheet picture", "test_datasheet_marks_the_closest_regions"),
    ("src/whr/datasheet.py wells_md", "an nwell island's least x0 and greatest x1 (slit widths)",
     "reported: datasheets", "test_datasheet_slits_from_the_island_extents"),
    ("src/whr/kitcheck.py nearest_xor", "the kit cell and orientation of least XOR area",
     "reported: kit XOR report (min XOR, nearest)", "test_kitcheck_nearest_is_the_least_xor"),
    ("src/whr/kitlib.py _nearest", "the grid point nearest the datasheets' point",
     "reported: kit figures (*_grid_ns)", "test_kitlib_nearest_grid_point"),
    ("src/whr/xcheck/check.py _limits", "the largest slew and load index of a pin's tables",
     "judged: max_transition / max_capacitance of every committed Liberty", "test_xcheck_limits_against_the_largest_index"),
    ("src/whr/xcheck/check.py span", "least and greatest simulated leakage of a `when`",
     "judged: leakage_power, cell_leakage_power", "test_xcheck_leakage_span"),
    ("src/whr/xcheck/sims.py measure_constraint", "hold: the lowest output (old Q high) / highest (old Q low)",
     "judged: setup/hold entries", "test_xcheck_hold_judged_on_the_excursion_toward_the_other_rail"),
    ("src/whr/char/bench.py control_constraint", "hold: meas min (old Q high) / max (old Q low) of the output",
     "written: Liberty hold tables", "test_char_hold_measures_the_excursion_toward_the_other_rail"),
    ("src/whr/char/bench.py _point_values", "the later end of the two output edges against the fine window",
     "written: Liberty tables (a point that did not settle is refused)", "test_char_point_refused_when_either_edge_ends_late"),
    ("src/whr/char/bench.py run_bench", "leakage clamped to the greater of 0 and the figure", "written: Liberty",
     "tests/test_leakage.py::test_every_held_state_is_below_the_case_bound"),
    ("src/whr/char/liberty.py pin groups", "max_transition / max_capacitance: the last (greatest) index",
     "written: Liberty", "test_xcheck_limits_against_the_largest_index (the judge of every committed Liberty)"),
    ("src/whr/char/run.py table", "the greatest re-simulation error of a cell and corner",
     "reported: characterisation table", "test_char_table_reports_the_greatest_resim_error"),
    ("block/flow.py worst_max_path", "the max path of least slack", "reported: block report, README",
     "test_block_worst_path_is_the_least_slack"),
    ("block/flow.py sta", "WNS max / min", "judged/reported", "none: OpenSTA's own reduction (worst_slack_cmd)"),
    ("block/flow.py limit_checks", "the worst pin of max slew / max capacitance", "reported",
     "none: OpenSTA's report_check_types orders its pins; the first row is read"),
    ("src/whr/railcheck.py band_gap", "a shape's distance from a rail: the greater of 0 and each side's gap",
     "judged: rail keep-out", "test_rail_band_gap_on_each_side"),
    ("src/whr/railcheck.py outline", "a cell's outline: least and greatest corner of its boundary rows",
     "judged: rail keep-out, tap gap", "test_rail_outline_is_the_union_of_the_boundaries"),
    ("src/whr/signoff.py fresh", "the newest source file", "judged: a sign-off is reused",
     "test_signoff_fresh_against_the_newest_source"),
    ("src/whr/{autoroute,chains,compact,devices,escape,layout,refold,route,contexts,pinaccess,damage}.py",
     "coordinates, spans and gaps of the drawing", "drawn: judged whole by DRC, LVS, the rail, tap and pin checks",
     "none: layout generation; no extreme of it is reported (compacted cells: tests/test_compact.py signs them off)"),
    ("src/whr/pincheck.py, views.py, libread.Table, xcheck/model.py", "segment/box normalisation, table reshape",
     "judged whole by the LEF/GDS pin check, views committed", "none: ordering of two ends, not an extreme of values"),
    ("src/whr/{library,procs,char/run,char/extract,xcheck/check}.py", "worker counts, job order",
     "neither", "none: not a value"),
    ("src/whr/char/bench.py, xcheck/plan.py, xcheck/sims.py", "simulation windows and time steps",
     "neither (a window too short fails its measurement)", "none: not reported"),
]


# ------------------------------------------------------------------ Liberty ----
def _liberty(cells: dict) -> str:
    """A Liberty of `cells` {name: [(related, {table: value}), ...]} (one timing group per
    tuple on pin Q, every table point the same value)."""
    L = ['library ("synthetic") {', '    time_unit : "1ns";', '    leakage_power_unit : "1nW";',
         '    capacitive_load_unit (1.000000, "pf");',
         '    lu_table_template ("t2x2") {', '        variable_1 : input_net_transition;',
         '        variable_2 : total_output_net_capacitance;', '        index_1 ("0.01, 0.1");',
         '        index_2 ("0.001, 0.01");', '    }']
    for name, groups in cells.items():
        L += [f'    cell ("{name}") {{', '        area : 10.0;', '        cell_leakage_power : 0.01;',
              '        pin ("Q") {', '            direction : output;']
        for related, tables in groups:
            L += ['            timing () {', f'                related_pin : "{related}";']
            for key, v in tables.items():
                L += [f'                {key} ("t2x2") {{',
                      f'                    values ("{v}, {v}", "{v}, {v}");', '                }']
            L.append('            }')
        L += ['        }', '    }']
    return "\n".join(L + ["}", ""])


# D->Q (cell_rise, cell_fall) ns: the slower edge is the rise in some latches, the fall in others
LATCH_EDGES = {"whr__dlat_1": (0.20, 0.10), "whr__dice_1": (0.30, 0.50), "whr__dmr_1": (0.60, 0.45),
               "whr__tmr_1": (0.42, 0.70), "whr__hdlat_1": (1.10, 0.40)}
# slower over slower (by hand); the faster edges would give 3.00, 4.50, 4.20, 4.00 and 1.33x
SLOWER_OVER_DLAT = {"whr__dice_1": "2.50", "whr__dlat_1": "1.00", "whr__dmr_1": "3.00",
                    "whr__tmr_1": "3.50", "whr__hdlat_1": "5.50"}
HDLAT_OVER_DICE = "2.20"


@pytest.mark.parametrize("swap", [False, True], ids=["as-given", "rise-fall-exchanged"])
def test_latch_cost_takes_the_slower_d_to_q_edge(swap, tmp_path, monkeypatch):
    """lib/hd272/latches.md's D->Q / dlat column and the reading's hdlat / DICE ratio, from a
    Liberty whose latches have the rise slower in some and the fall in others (and every
    latch's edges exchanged): each ratio is the slower edge over the slower edge."""
    from whr import latchtable
    cells = {n: [("D", {"cell_rise": f if swap else r, "cell_fall": r if swap else f})]
             for n, (r, f) in LATCH_EDGES.items()}
    lib = tmp_path / "lib" / "hd272" / "whr_hd272__tt_025C_1v80.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text(_liberty(cells))
    monkeypatch.setattr(latchtable, "ROOT", tmp_path)           # the Liberty it reads
    monkeypatch.setattr(latchtable, "kit_row", lambda *a: None)  # the kit's row is not compared here
    text = latchtable.section("hd272")
    ratios = {}
    for line in text.splitlines():
        c = [x.strip() for x in line.strip("|").split("|")]
        if len(c) == 6 and c[0] in LATCH_EDGES:
            ratios[c[0]] = c[3]
    assert ratios == SLOWER_OVER_DLAT, text
    m = re.search(r"\) and ([\d.]+)x in D->Q", text)
    assert m and m[1] == HDLAT_OVER_DICE, text


@pytest.mark.parametrize("order", [0, 1])
def test_arc_numbers_take_the_slowest_timing_group(order, tmp_path):
    """An arc with two timing groups (the rise slower in one, the fall in the other; listed
    either way round): every delay and transition is the slower group's; another pin's
    slower group is not taken."""
    from whr import libread
    a = {"cell_rise": 0.30, "cell_fall": 0.20, "rise_transition": 0.05, "fall_transition": 0.09}
    b = {"cell_rise": 0.25, "cell_fall": 0.35, "rise_transition": 0.08, "fall_transition": 0.04}
    g = [("D", a), ("D", b)][::1 if order == 0 else -1] + [("GATE", {k: 9.0 for k in a})]
    p = tmp_path / "x.lib"
    p.write_text(_liberty({"whr__x_1": g}))
    n = libread.arc_numbers(libread.read(p), "whr__x_1", "D", "Q")
    got = {k: round(n[f"{k}_ns"], 6) for k in a}
    assert got == {"cell_rise": 0.30, "cell_fall": 0.35, "rise_transition": 0.08, "fall_transition": 0.09}


def test_table_point_outside_the_grid_uses_the_end_segment(tmp_path):
    """A 3x3 table of g(slew) + h(load), each curved (a different slope per segment): below
    the first index the first segment is extended, above the last the last one, between
    them the segment that holds the point (figures by hand)."""
    from whr import libread
    g, h = (0.0001, 0.01, 0.09), (0.0001, 0.01, 0.25)      # s^2 at 0.01, 0.1, 0.3; 100 c^2 at 0.001, 0.01, 0.05
    rows = ", ".join('"' + ", ".join(f"{a + b:.4f}" for b in h) + '"' for a in g)
    p = tmp_path / "x.lib"
    p.write_text(_liberty({"whr__x_1": [("D", {"cell_rise": 0.0})]})
                 .replace('index_1 ("0.01, 0.1")', 'index_1 ("0.01, 0.1, 0.3")')
                 .replace('index_2 ("0.001, 0.01")', 'index_2 ("0.001, 0.01, 0.05")')
                 .replace('values ("0.0, 0.0", "0.0, 0.0")', f"values ({rows})"))
    lib = libread.read(p)
    t = libread.Table(lib.find("cell", "whr__x_1")[0].find("pin", "Q")[0].find("timing")[0].find("cell_rise")[0],
                      libread.templates(lib))
    for s, c, v in ((0.5, 0.1, 0.17 + 0.55), (0.0, 0.0, -0.001 - 0.001), (0.2, 0.005, 0.05 + 0.0045),
                    (0.5, 0.0, 0.17 - 0.001), (0.0, 0.1, -0.001 + 0.55)):
        assert t.at(s, c) == pytest.approx(v), (s, c)


# -------------------------------------------------------------------- UNMET ----
def test_target_tolerance_scales_with_the_greater_of_1_and_the_limit():
    """The tolerance is EPS x max(1, |limit|): 15 EPS at a limit of 15, EPS at 0.5 (a
    figure 10 EPS over 15 is met, 0.9 EPS over 0.5 is met)."""
    from whr import unmet
    e = unmet.EPS
    assert unmet.within(15 + 10 * e, 15) and not unmet.within(15 + 20 * e, 15)
    assert unmet.within(15 - 10 * e, 15, at_most=False) and not unmet.within(15 - 20 * e, 15, at_most=False)
    assert unmet.within(0.5 + 0.9 * e, 0.5) and not unmet.within(0.5 + 1.5 * e, 0.5)


@pytest.mark.parametrize("few", ["hd272", "hs333"])
def test_unmet_corners_not_built_counts_the_template_with_fewest(few, tmp_path):
    """Three corners on one template, one on the other (either way round), five wanted:
    the row says the other 4 are not built, and it is not met."""
    from whr import unmet
    corners = {"hd272": ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"], "hs333": ["tt_025C_1v80"]}
    if few == "hd272":
        corners = {"hd272": corners["hs333"], "hs333": corners["hd272"]}
    for t, cs in corners.items():
        (tmp_path / "lib" / t).mkdir(parents=True)
        for c in cs:
            (tmp_path / "lib" / t / f"whr_{t}__{c}.lib").write_text("")
    m = SimpleNamespace(root=tmp_path, names=["hd272", "hs333"])
    (row,) = unmet.liberty_corners({"count": 5, "set_in": "SPEC.md 3"}, m)
    assert "the other 4 are not built" in row.measured and not row.met, row.measured


# ------------------------------------------------------------ sensitivity ----
SENS_STATES = {   # per state: [(node, flip fC)], single-strike upset fC, double-strike fC (pair)
    0: ([("n1", 6.0), ("n2", 2.5), ("n3", None)], 9.0, (7.5, ["P1", "N2"])),
    1: ([("n1", 4.0), ("n2", 11.0)], 3.5, (5.5, ["P2", "N1"])),
}


def _sens_report(cell: str, swap: bool) -> dict:
    """A whr sens report of `cell` (its stored states, its CDL's digest) whose figures are
    SENS_STATES, given to the states in order or exchanged, each state's nodes reversed
    when exchanged."""
    import hashlib
    from whr import sens
    sha = hashlib.sha256((sens.CELLS / f"{cell}.cdl").read_bytes()).hexdigest()[:16]
    states = []
    for k, (lab, d, _) in enumerate(sens.states_of(cell)):
        nodes, up, (dbl, pair) = SENS_STATES[(k + swap) % 2]
        nodes = nodes[::-1] if swap else nodes
        states.append(dict(
            state=lab, D=d, Q=d, strike_charge_fC=30.0, min_upset_charge_fC=up,
            critical_charge=[dict(node=n, pull="low", flip_fC=q) for n, q in nodes],
            double_strike_critical_charge=dict(fC=dbl, pair=pair),
            counts=dict(sensitive=3, singles=0, pairs=1, pairs_tested=3, triples=0, triples_tested=1,
                        core_pairs=1, core_triples=0, node_pairs=1)))
    return dict(cell=cell, netlist_kind="cdl", netlist_sha256=sha, paper=None, states=states, wall_s=1.0)


@pytest.fixture(params=[False, True], ids=["in-order", "exchanged"])
def sens_reports(request):
    from whr import sensreport
    return {(cell, c): _sens_report(cell, request.param) for cell in sensreport.LATCHES for c in sensreport.CORNERS}


def test_sensreport_smallest_node_qcrit(sens_reports):
    from whr import sensreport
    assert {r["qcrit_min"] for r in sensreport.summary_rows(sens_reports)} == {2.5}


def test_sensreport_smallest_single_strike_upset(sens_reports):
    from whr import sensreport
    assert {r["upset_min"] for r in sensreport.summary_rows(sens_reports)} == {3.5}


def test_sensreport_smallest_double_strike(sens_reports):
    from whr import sensreport
    rows = sensreport.summary_rows(sens_reports)
    assert {(r["dbl"]["fC"], tuple(r["dbl"]["pair"])) for r in rows} == {(5.5, ("P2", "N1"))}


def test_sensreport_per_state_qcrit_range(sens_reports, tmp_path):
    """The section as written from the reports: the summary's smallest figures and each
    state's Qcrit min..max."""
    import yaml
    from whr import sensreport
    for (cell, c), rep in sens_reports.items():
        (tmp_path / f"{cell}_{c}.yaml").write_text(yaml.safe_dump(rep))
    text = sensreport.section(tmp_path)
    per_state = [ln for ln in text.splitlines() if re.match(r"\| whr__\w+ \| (tt|ss) \| (D=[01]|[01]{4,6}) \| ", ln)]
    from whr import sens
    assert len(per_state) == len(sensreport.CORNERS) * sum(len(sens.states_of(c)) for c in sensreport.LATCHES), text
    ranges = {re.findall(r"\| ([\d.]+\.\.[\d.]+) \|", ln)[0] for ln in per_state}
    assert ranges == {"2.5..6.0", "4.0..11.0"}, per_state
    summary = [ln for ln in text.splitlines() if re.match(r"\| whr__\w+ \| (tt|ss) \| \d+/\d+ \|", ln)]
    assert summary and all("| 2.5 | 3.5 | 5.5 (P2,N1," in ln for ln in summary), summary


def test_sens_table_qcrit_range():
    from whr import sens
    for swap in (False, True):
        rep = _sens_report("whr__dice_1", swap)
        text = sens.table({"tt": dict(rep, paper=None)})
        assert sorted(re.findall(r"\| ([\d.]+\.\.[\d.]+) \|", text)) == ["2.5..6.0", "4.0..11.0"], text


# a latch of three storage nodes a, b, Q for whr.sens.Study (a fake bench gives its answers)
XLAT = """* two cross-coupled inverters a/b and an output inverter (a -> Q)
.subckt xlat D GATE Q VGND VNB VPB VPWR
XN1 a b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 a b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 b a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 b a VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 Q a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 Q a VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends xlat
"""
# per state (D=0, D=1): flip fC and single upset fC of each struck node, and the per-node
# charge at which two nodes struck together upset Q (None: never); the greatest and least
# fall on different nodes in the two states
FLIP = {"D=0": {"a": 4.0, "b": 10.0, "Q": 2.0}, "D=1": {"a": 12.0, "b": 3.0, "Q": 6.0}}
UPSET = {"D=0": {"a": 20.0, "b": 8.0, "Q": None}, "D=1": {"a": 5.0, "b": None, "Q": 30.0}}
PAIR = {"D=0": {frozenset("aQ"): 3.0}, "D=1": {frozenset("bQ"): 2.5}}
DOUBLE = {"D=0": 3.0, "D=1": 2.5}       # the least over the pairs (b alone upsets at 8, a at 5)


class FakeBench:
    """Answers whr.sens.Bench.run from FLIP, UPSET and PAIR (no ngspice)."""

    def __init__(self):
        self.d = {"D=0": 0, "D=1": 1}

    def run(self, cases, what="strikes"):
        from whr import sens
        out = []
        for cs in cases:
            vdd, d = sens.CORNERS[cs.corner].vdd, self.d[cs.state]
            if cs.probe:
                a = vdd * (1 - d)
                out.append(sens.Result(q=vdd * d, op={"a": a, "b": vdd - a, "Q": vdd * d},
                                       vth={n: 0.4 for n in ("N1", "P1", "N2", "P2", "N3", "P3")}))
                continue
            qs = {n: q for n, _, q in cs.strikes}
            up = any(UPSET[cs.state][n] is not None and q >= UPSET[cs.state][n] for n, q in qs.items())
            p = PAIR[cs.state].get(frozenset(qs)) if len(qs) == 2 else None
            up = up or (p is not None and min(qs.values()) >= p)
            r = sens.Result(q=vdd * (1 - d) if up else vdd * d)
            if cs.extreme:
                n, pol = cs.extreme
                hit = qs[n] >= FLIP[cs.state][n]
                r.extreme = (0.0 if hit else vdd) if pol == "low" else (vdd if hit else 0.0)
            out.append(r)
        return out


@pytest.fixture(scope="module")
def study_report(tmp_path_factory):
    """whr.sens.Study.run on XLAT at tt with FakeBench: {state: report of the state}."""
    from whr import sens
    p = tmp_path_factory.mktemp("xlat") / "xlat.cdl"
    p.write_text(XLAT)
    st = sens.Study(sens.parse_netlist(p, "xlat"), ["tt"], bench=FakeBench(), progress=False)
    rep = st.run()
    return {s["state"]: s for s in rep["tt"]["states"]}


def _near(x, ref):
    """x reached by the section search from above: ref <= x <= ref + 1/32 of ref."""
    return ref <= x <= ref * (1 + 1 / 32)


def test_study_critical_charge_brackets_the_threshold(study_report):
    """Each node's critical charge is the least charge seen to flip it (within the search's
    resolution of its threshold) and its lower end the greatest seen not to, below it."""
    for lab, st in study_report.items():
        got = {x["node"]: x for x in st["critical_charge"]}
        assert set(got) == set(FLIP[lab]), got
        for n, f in FLIP[lab].items():
            x = got[n]
            assert _near(x["flip_fC"], f) and f - f / 16 <= x["flip_lo_fC"] < f, (lab, n, x)
            u = UPSET[lab][n]
            if u is not None and u < 256:
                assert _near(x["upset_fC"], u) and x["upset_lo_fC"] < u, (lab, n, x)


def test_study_strike_charge_is_three_times_the_largest_qcrit(study_report):
    for lab, st in study_report.items():
        big = max(FLIP[lab].values())
        assert _near(st["max_critical_charge_fC"], big), (lab, st["max_critical_charge_fC"])
        assert st["strike_charge_fC"] == pytest.approx(3 * st["max_critical_charge_fC"], abs=2e-3)


def test_study_min_upset_charge_is_the_least(study_report):
    for lab, st in study_report.items():
        least = min(u for u in UPSET[lab].values() if u is not None)
        assert _near(st["min_upset_charge_fC"], least), (lab, st["min_upset_charge_fC"])


def test_study_double_strike_is_the_least_over_the_pairs(study_report):
    """Three node pairs per state, upsetting at different charges: the double-strike
    critical charge is the least of them, with its pair, and its lower bound below it."""
    for lab, st in study_report.items():
        d = st["double_strike_critical_charge"]
        assert d["node_pairs_searched"] == 3 and _near(d["fC"], DOUBLE[lab]), (lab, d)
        assert d["lo_fC"] < DOUBLE[lab], (lab, d)
        want = [n for n in PAIR[lab] if PAIR[lab][n] == DOUBLE[lab]][0]
        assert set(d["nets"]) == set(want), (lab, d)


@pytest.mark.parametrize("order", [0, 1])
def test_sensitive_devices_overdrive_and_struck_node(order, tmp_path):
    """Pass devices between a (1.8 V) and c (0 V), written d->s and s->d: an nfet with its
    gate at 0 V is off and struck on a (the higher terminal), a pfet with its gate at VPWR
    is off and struck on c (the lower); with the gate at 0.5 V (vth 0.4 V) the nfet is on
    (overdrive from the lower terminal) and so is the pfet (from the higher)."""
    from whr import sens
    ends = ("a", "c") if order == 0 else ("c", "a")
    text = (".subckt xp D GATE Q VGND VNB VPB VPWR\n"
            f"XN1 {ends[0]} GATE {ends[1]} VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            f"XP1 {ends[0]} VPWR {ends[1]} VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
            f"XN2 {ends[0]} g {ends[1]} VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            f"XP2 {ends[0]} g {ends[1]} VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
            "XN3 Q a VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends xp\n")
    p = tmp_path / "xp.cdl"
    p.write_text(text)
    net = sens.parse_netlist(p, "xp")
    op = {"a": 1.8, "c": 0.0, "g": 0.5, "Q": 0.0}
    off, sv = sens.sensitive_devices(net, op, {n: 0.4 for n in ("N1", "P1", "N2", "P2", "N3")}, 1.8, 0)
    assert set(off) == {"N1", "P1"}, off
    assert {(s.device, s.node, s.pol) for s in sv} == {("N1", "a", "low"), ("P1", "c", "high")}, sv


def test_sens_deck_measures_the_extreme_toward_the_pull(tmp_path):
    """A node struck toward VGND is judged on its lowest voltage (MIN), toward VPWR on its
    highest (MAX)."""
    from whr import sens
    p = tmp_path / "xlat.cdl"
    p.write_text(XLAT)
    b = sens.Bench(sens.parse_netlist(p, "xlat"), workdir=tmp_path / "w", progress=False, full_models=True)
    deck = b._deck("tt", [sens.Case("tt", "D=0", strikes=(("a", "low", 1.0),), extreme=("a", "low")),
                          sens.Case("tt", "D=0", strikes=(("b", "high", 1.0),), extreme=("b", "high"))])
    got = re.findall(r"^\.meas tran (e\d) (\w+) ", deck, re.M)
    assert got == [("e0", "MIN"), ("e1", "MAX")], got


# ------------------------------------------------------------ hardness ----
def _box(x, w=100):
    return (x, 0, x + w, 100)


def test_rect_dist_on_each_side():
    from whr.audit import rect_dist
    a = (0, 0, 10, 10)
    for b, d in (((20, 0, 30, 10), 10), ((0, 30, 10, 40), 20), ((20, 30, 30, 40), 10 * 5 ** 0.5),
                 ((5, 5, 30, 30), 0)):
        assert rect_dist(a, b) == pytest.approx(d) and rect_dist(b, a) == pytest.approx(d), b
        m = (-b[2], -b[3], -b[0], -b[1])               # the mirror image: the other side
        assert rect_dist((-10, -10, 0, 0), m) == pytest.approx(d), m


@pytest.mark.parametrize("order", [0, 1])
def test_pair_distance_takes_the_closest_regions(order):
    """Devices with two drain regions each, listed either way round: the distance is that of
    the closest two regions."""
    from whr.audit import pair_distance
    s = slice(None, None, 1 if order == 0 else -1)
    dr = {"A": [_box(0), _box(5000)][s], "B": [_box(5300), _box(9000)][s]}
    assert pair_distance(dr, "A", "B") == 200 and pair_distance(dr, "B", "A") == 200


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_pair_distance(order):
    """A pairs list with a shared drain (0 apart), a pair 0.3 um apart and one 1.2 um apart,
    in both orders: smallest 0 (one shared), the closest pair apart (A, B) at 0.3 um."""
    from whr import hardness
    dm = {"A": [_box(0)], "B": [_box(400)], "C": [_box(0)], "D": [_box(1300)]}
    pairs = [("A", "B", "t"), ("A", "C", "t"), ("B", "D", "t")][::1 if order == 0 else -1]
    s = hardness.smallest(pairs, dm)
    assert (s["um"], s["a"], s["b"], s["shared"]) == (0.0, "A", "C", 1), s
    assert s["apart"] == {"um": 0.3, "a": "A", "b": "B"}, s


def _copies_cell(groups: dict):
    """A stand-in for a built chain cell: one row, one island per copy (whr.hardness reads
    the island groups of the chain placement)."""
    isl = [SimpleNamespace(n=" ".join(["s0"] + [f"{d}:g s{k + 1}" for k, d in enumerate(devs)]), p="", group=g)
           for g, devs in groups.items()]
    return SimpleNamespace(name="xcopies", chain={"rows": [isl]})


@pytest.mark.parametrize("mirror", [False, True])
def test_copy_distance_is_the_closest_pair_of_two_copies(mirror):
    """Two copies L1 (A1, A2) and L2 (B1, B2): the closest devices of different copies are
    1.4 um apart, (A2, B1) or mirrored (A1, B2); the two devices of one copy, closer
    still, are not a pair of copies."""
    from whr import hardness
    xs = {"A1": 0, "A2": 1000, "B1": 2500, "B2": 6000}
    if mirror:
        xs = {"A1": 2500, "A2": 6000, "B1": 0, "B2": 1000}
    dm = {d: [_box(x)] for d, x in xs.items()}
    cell = _copies_cell({"L1": ["A1", "A2"], "L2": ["B1", "B2"]})
    got = hardness.copy_distance(cell, ("L1", "L2"), dm)
    assert got == {"um": 1.4, "a": "A1" if mirror else "A2", "b": "B2" if mirror else "B1", "devices": 4}, got


@pytest.mark.parametrize("order", [0, 1])
def test_datasheet_marks_the_closest_regions(order, monkeypatch):
    """The picture joins the centres of the closest drain regions of the marked pair."""
    from whr import audit, datasheet
    s = slice(None, None, 1 if order == 0 else -1)
    dm = {"A": [_box(0), _box(5000)][s], "B": [_box(5300), _box(9000)][s]}
    monkeypatch.setattr(audit, "drains", lambda cell: dm)
    marks = datasheet.hardness_marks(None, {"copies": {"a": "A", "b": "B", "um": 0.2}})
    assert [m[:4] for m in marks] == [(5.05, 0.05, 5.35, 0.05)], marks


def _rect(x0, y0, x1, y1, net=None):
    return SimpleNamespace(x0=x0, y0=y0, x1=x1, y1=y1, net=net)


@pytest.mark.parametrize("order", [0, 1])
def test_datasheet_slits_from_the_island_extents(order):
    """Two nwell islands of two overlapping rectangles each, listed either way round: the
    slit is from the first island's greatest x1 to the second's least x0 (1.500 um)."""
    from whr import datasheet
    rects = [_rect(1000, 0, 2000, 100), _rect(0, 0, 1200, 100), _rect(3900, 0, 4800, 100), _rect(3500, 0, 4000, 100)]
    rects = rects[::1 if order == 0 else -1]
    cell = SimpleNamespace(chain={"taps": [0, 1]}, layer_rects=lambda layer: rects if layer == "nwell" else [])
    text = "\n".join(datasheet.wells_md(SimpleNamespace(name="whr__inv_1"), cell))
    assert "2 nwell island(s)" in text and "Slits (nwell to nwell): 1.500 um" in text, text


@pytest.mark.parametrize("mirror", [False, True])
def test_fingers_outer_regions_reach_the_chain_ends(mirror):
    """A diffusion chain of two touching rectangles of different heights (the taller one
    right, or mirrored left), a gate on each: the outer S/D regions end at the chain's least
    x0 and greatest x1."""
    from whr import audit
    diffs = [_rect(0, 0, 1000, 420), _rect(1000, 0, 1500, 650)]
    polys = [_rect(400, -130, 550, 780), _rect(1200, -130, 1350, 780)]
    if mirror:
        diffs = [_rect(1500 - r.x1, r.y0, 1500 - r.x0, r.y1) for r in diffs][::-1]
        polys = [_rect(1500 - r.x1, r.y0, 1500 - r.x0, r.y1) for r in polys][::-1]
    labels = [SimpleNamespace(layer="poly", text=f"M{k}^", x=(p.x0 + p.x1) / 2, y=100) for k, p in enumerate(polys)]
    layers = {"diff": diffs, "poly": polys, "nwell": [], "li1": []}
    cell = SimpleNamespace(layer_rects=lambda layer: layers[layer], labels=labels)
    f = audit.fingers(cell)
    assert len(f) == 2, f
    sides = [s for x in f for s in x["sd"]]
    assert min(s["x0"] for s in sides) == 0 and max(s["x1"] for s in sides) == 1500, sides
    assert all(s["x0"] < s["x1"] for s in sides), sides


# -------------------------------------------------------------- kit, xcheck ----
@pytest.mark.parametrize("order", [0, 1])
def test_kitcheck_nearest_is_the_least_xor(order):
    from whr import kitcheck
    rows = [{"area": 2.0, "kit": "a", "orient": "R0"}, {"area": 0.5, "kit": "b", "orient": "MX"},
            {"area": 1.0, "kit": "c", "orient": "MY"}][::1 if order == 0 else -1]
    assert kitcheck.nearest_xor(rows)["kit"] == "b"


def test_kitlib_nearest_grid_point():
    from whr import kitlib
    axis = [0.01, 0.05, 0.2]
    assert [kitlib._nearest(axis, x) for x in (0.02, 0.04, 0.06, 0.15, 0.5)] == [0, 1, 1, 2, 2]


@pytest.mark.parametrize("order", [0, 1])
def test_xcheck_limits_against_the_largest_index(order):
    """A pin whose two timing groups have tables of different extent (either first): the
    Liberty's max_transition / max_capacitance must be the largest index of them all; the
    smaller table's largest index is refused."""
    from whr.xcheck import check
    from whr.xcheck.model import Table, Timing
    tr, cap = "input_net_transition", "total_output_net_capacitance"
    big = Timing("Q", "D", "combinational", "positive_unate", None,
                 {"cell_rise": Table("cell_rise", [0.01, 0.5, 1.5], [0.0005, 0.1], [], tr, cap)})
    small = Timing("Q", "GATE", "rising_edge", "non_unate", None,
                   {"cell_rise": Table("cell_rise", [0.01, 0.5], [0.0005, 0.03], [], tr, cap)})
    tm = [big, small][::1 if order == 0 else -1]
    for lim, ok in (({"max_transition": 1.5, "max_capacitance": 0.1}, True),
                    ({"max_transition": 0.5, "max_capacitance": 0.03}, False)):
        rows = check._limits(SimpleNamespace(name="x", limits={"Q": lim}, timings=tm))
        assert [(r["entry"], r["xcheck"], r["ok"]) for r in rows] == \
            [("max_transition", 1.5, ok), ("max_capacitance", 0.1, ok)], rows


def test_xcheck_leakage_span():
    from whr.xcheck import check
    assert check.span([0.3, 0.1, 0.7]) == (0.1, 0.7) and check.span([0.7, 0.1, 0.3]) == (0.1, 0.7)


@pytest.mark.parametrize("old_q", [0, 1])
def test_xcheck_hold_judged_on_the_excursion_toward_the_other_rail(old_q):
    """The output holds its old rail after the closing enable edge: a glitch of 0.8 V toward
    the other rail fails the hold, wherever it is; a quiet output passes."""
    from whr.xcheck import sims
    vdd = 1.8
    t = np.linspace(0, 4, 401)
    rail = vdd * old_q
    for glitch_at, ok in ((None, True), (2.0, False), (3.5, False)):
        q = np.full_like(t, rail)
        if glitch_at is not None:
            q[np.argmin(abs(t - glitch_at))] = rail + (0.8 if old_q == 0 else -0.8)
        w = {"time": t * 1e-9, "v(in_D)": np.zeros_like(t), "v(out_Q)": q}
        sim = SimpleNamespace(kind="hold", meta={"pin": "D", "out": "Q", "old_q": old_q, "close_start": 1.0})
        assert sims.measure_constraint(w, sim, vdd)["pass"] is ok, (glitch_at, ok)


def test_char_hold_measures_the_excursion_toward_the_other_rail():
    """whr__dlat_1's hold bench: holding Q low it measures the output's maximum against 10 %
    of VDD, holding Q high its minimum against 90 %."""
    from whr.char import bench
    from whr.char.run import cell_spec
    from whr.corners import CORNERS
    from whr.template import Template
    s = cell_spec("whr__dlat_1", Template.load("hd272"))
    c = CORNERS["tt_025C_1v80"]
    for edge, fn, cmp_ in (("rise", "max", "lt 0.18"), ("fall", "min", "gt 1.62")):   # old Q 0, old Q 1
        L = bench.control_constraint(s, c, "hold", edge, 0, 0, 0.05, 0.05, 0.005)
        got = {ln for ln in L if ln.startswith(("meas tran qx", "let pass = qx"))}
        assert got == {f"meas tran qx {fn} v(out_Q) from=$&tw to=$&tz", f"let pass = qx {cmp_}"}, got


@pytest.mark.parametrize("late", [1, 2])
def test_char_point_refused_when_either_edge_ends_late(late):
    """A grid point whose first or second output edge ends past the fine window is refused;
    both inside, it is taken."""
    from whr.char import bench
    from whr.corners import CORNERS
    arc = SimpleNamespace(out_first="rise", in_first="rise")
    c = CORNERS["tt_025C_1v80"]

    def vals(d1, d2):      # w1 w2 r w d1 d2 s1 s2 e1 e2 c1 c2 v1 v2 (ns windows, s, J, C, V)
        return [2.0, 2.0, 0.05, 1.0, d1, d2, 0.2e-9, 0.2e-9, -1e-14, -1e-14, 1e-15, 1e-15, 1.8, 0.0]
    assert bench._point_values(vals(0.3e-9, 0.4e-9), arc, c, 0.005) is not None
    assert bench._point_values(vals(0.95e-9, 0.4e-9) if late == 1 else vals(0.3e-9, 0.95e-9), arc, c, 0.005) is None


@pytest.mark.parametrize("order", [0, 1])
def test_char_table_reports_the_greatest_resim_error(order):
    from whr.char import run
    errs = [("cell_rise", 0.004), ("cell_fall", 0.021), ("rise_power", 0.009)][::1 if order == 0 else -1]
    rep = {"cells": {"whr__x_1": {"kind": "comb", "corners": {"tt_025C_1v80": {
        "ok": True, "func": "ok", "resim": {"tables": {k: {"err": e} for k, e in errs}}}}}}}
    line = run.table(rep).splitlines()[1]
    assert re.search(r"\s2\.1%\s", line), line


# -------------------------------------------------------- block, rails ----
def _path(start, end, typ, slack):
    return (f"Startpoint: {start}\nEndpoint: {end}\nPath Group: clk\nPath Type: {typ}\n\n"
            f"  {slack:.3f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n")


@pytest.mark.parametrize("order", [0, 1])
def test_block_worst_path_is_the_least_slack(order):
    import whr
    block = str(Path(whr.__file__).resolve().parents[2] / "block")     # beside the sources under test
    sys.path.insert(0, block)
    try:
        import flow
    finally:
        sys.path.remove(block)
    ps = [_path("r1", "r2", "max", 0.450), _path("in1", "r3", "max", -0.120)][::1 if order == 0 else -1]
    txt = "STA_BEGIN\n" + "".join(ps) + _path("r4", "r5", "min", -0.300) + "WNS_MAX -0.120\n"
    assert flow.worst_max_path(txt) == "in1 -> r3, slack -0.120 ns"


def test_rail_band_gap_on_each_side():
    from whr.railcheck import band_gap
    assert band_gap(100, 300, 0) == 100 and band_gap(-300, -100, 0) == 100
    assert band_gap(-50, 50, 0) == 0 and band_gap(2820, 3000, 2720) == 100 and band_gap(2400, 2620, 2720) == 100


@pytest.mark.parametrize("order", [0, 1])
def test_rail_outline_is_the_union_of_the_boundaries(order):
    import gdstk
    from whr.railcheck import outline
    from whr.rules import layers
    bl, bd = layers()["prBoundary"]["drawing"]
    c = gdstk.Cell("x")
    for r in [((0, 0), (4.6, 2.72)), ((0, 2.72), (5.0, 5.44))][::1 if order == 0 else -1]:
        c.add(gdstk.rectangle(*r, layer=bl, datatype=bd))
    assert outline(c, 1000) == (0, 0, 5000, 5440)


@pytest.mark.parametrize("newer", ["cells", "src"])
def test_signoff_fresh_against_the_newest_source(newer, tmp_path, monkeypatch):
    """A sign-off older than the newest source file (either of two) is stale; newer than
    both, fresh."""
    from whr import signoff
    monkeypatch.setattr(signoff, "ROOT", tmp_path)
    rep = tmp_path / "build" / "t" / "signoff" / "signoff.json"
    rep.parent.mkdir(parents=True)
    rep.write_text("{}")
    for k, d in enumerate(signoff.SOURCES):
        (tmp_path / d).mkdir()
        f = tmp_path / d / "f"
        f.write_text("")
        os.utime(f, (1000, 3000 if d == newer else 1000))
    os.utime(rep, (2000, 2000))
    assert not signoff.fresh("t")
    os.utime(rep, (4000, 4000))
    assert signoff.fresh("t")


# ------------------------------------------------------------ must-fail ----
# patch -> the tests of this module it must make fail (each exchanges min and max, or takes
# the other end of a sorted list, in one reduction of AUDIT)
MUST_FAIL = {
    SHARED / "latchtable_min_edge.patch": ["test_latch_cost_takes_the_slower_d_to_q_edge"],
    PATCHES / "minmax_arc_fastest_group.patch": ["test_arc_numbers_take_the_slowest_timing_group"],
    PATCHES / "minmax_sensreport_qcrit.patch": ["test_sensreport_smallest_node_qcrit",
                                                "test_sensreport_per_state_qcrit_range"],
    PATCHES / "minmax_sensreport_upset.patch": ["test_sensreport_smallest_single_strike_upset",
                                                "test_sensreport_per_state_qcrit_range"],
    PATCHES / "minmax_sensreport_double.patch": ["test_sensreport_smallest_double_strike",
                                                 "test_sensreport_per_state_qcrit_range"],
    PATCHES / "minmax_sens_strike.patch": ["test_study_strike_charge_is_three_times_the_largest_qcrit"],
    PATCHES / "minmax_sens_upset.patch": ["test_study_min_upset_charge_is_the_least"],
    PATCHES / "minmax_sens_qcrit.patch": ["test_study_critical_charge_brackets_the_threshold"],
    PATCHES / "minmax_sens_double.patch": ["test_study_double_strike_is_the_least_over_the_pairs"],
    PATCHES / "minmax_copy_distance.patch": ["test_copy_distance_is_the_closest_pair_of_two_copies"],
    PATCHES / "minmax_smallest_pair.patch": ["test_smallest_pair_distance"],
    PATCHES / "minmax_pair_distance.patch": ["test_pair_distance_takes_the_closest_regions"],
    PATCHES / "minmax_datasheet_marks.patch": ["test_datasheet_marks_the_closest_regions"],
    PATCHES / "minmax_datasheet_slits.patch": ["test_datasheet_slits_from_the_island_extents"],
    PATCHES / "minmax_xcheck_limits.patch": ["test_xcheck_limits_against_the_largest_index"],
}
COPIED = ("src", "cells", "templates", "rules")      # what the tests above read of the sources
MODELS = Path("build") / "hd272" / "models"          # the latches' built models (whr.library's cache)


def _copy(dest: Path, patch: Path | None) -> Path:
    for d in COPIED:
        shutil.copytree(ROOT / d, dest / d, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    # the model cache, keyed by a hash of the sources a model is built from: a patch of a
    # module no cell is built with leaves it valid (a latch is minutes to route, seconds cached)
    shutil.copytree(ROOT / MODELS, dest / MODELS)
    if patch:       # GNU patch: the shared case's file opens with prose, which it skips
        p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=dest,
                           capture_output=True, text=True)
        assert p.returncode == 0, (patch.name, p.stdout, p.stderr)
    return dest


def _pytest(tree: Path, names: list) -> tuple:
    """This module's tests `names` on the sources of `tree`: (exit code, failed test names)."""
    env = dict(os.environ, PYTHONPATH=str(tree / "src"))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider",
                        *[f"{HERE}::{n}" for n in names]], cwd=tree, env=env, capture_output=True, text=True)
    failed = set(re.findall(r"^FAILED \S+::(\w+)", p.stdout, re.M))
    return p.returncode, failed, p.stdout[-3000:] + p.stderr[-2000:]


@pytest.fixture(scope="module")
def must_fail_runs(tmp_path_factory):
    """Every patch of MUST_FAIL on a copy of its own, and the unpatched copy (two at a time)."""
    from whr import library
    from whr.template import Template
    t = Template.load("hd272")
    for n in LATCH_EDGES:            # cached here first (the sign-off has built them in CI)
        library.build(n, t)
    base = tmp_path_factory.mktemp("minmax")
    every = sorted({n for ns in MUST_FAIL.values() for n in ns})
    jobs = {None: every, **{p: ns for p, ns in MUST_FAIL.items()}}
    with ThreadPoolExecutor(2) as ex:
        fut = {p: ex.submit(lambda p=p, ns=ns: _pytest(_copy(base / (p.stem if p else "unpatched"), p), ns))
               for p, ns in jobs.items()}
        return {p: f.result() for p, f in fut.items()}


def test_unpatched_copy_passes(must_fail_runs):
    rc, failed, out = must_fail_runs[None]
    assert rc == 0 and not failed, out


@pytest.mark.parametrize("patch", list(MUST_FAIL), ids=lambda p: p.stem)
def test_min_max_exchanged_fails(must_fail_runs, patch):
    rc, failed, out = must_fail_runs[patch]
    assert rc == 1 and set(MUST_FAIL[patch]) <= failed, (patch.name, failed, out)


def test_every_patch_was_caught(must_fail_runs):
    """Recorded for the CI summary once the unpatched copy passed and every patch failed."""
    assert must_fail_runs[None][0] == 0
    caught = [p.stem for p in MUST_FAIL if must_fail_runs[p][0] == 1 and set(MUST_FAIL[p]) <= must_fail_runs[p][1]]
    assert len(caught) == len(MUST_FAIL), caught
    record_damage("min-max", f"tests/test_extremes.py on {len(caught)} patched copies "
                             f"({', '.join(caught)}; the unpatched copy passes)")


def test_audit_names_tests_that_exist():
    """Each AUDIT row names a test of this module, another test file's test, or why none."""
    here = HERE.read_text()
    for where, what, use, by in AUDIT:
        if by.startswith("none: "):
            continue
        name = by.split(" (")[0]
        if "::" in name:
            f, fn = name.split("::")
            assert f"def {fn}(" in (ROOT / f).read_text(), by
        else:
            assert f"def {name}(" in here, by
    named = {by.split(" (")[0] for *_, by in AUDIT}
    for ns in MUST_FAIL.values():
        assert set(ns) <= named, ns
