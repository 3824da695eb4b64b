"""lib/hd272/latches.md, section "Sensitivity": the five latches compared, from the
reports of ``whr sens <cell> --corner tt,ss`` (build/sens/<cell>_<corner>.yaml, hand CDL).

Per latch and corner: sensitive pairs (summed over the stored states; distinct node pairs
beside them), same-well triples, single upsets, the smallest single-node critical charge
and the smallest double-strike critical charge (the least charge per node that upsets Q
when two distinct struck nodes are hit at once; method in src/whr/sens.py), then the
per-state table that ``whr sens`` prints.  A report that is missing, was run on a subset
of the states (``--states``) or on another netlist than the current cells/<cell>.cdl is an
error: run ``make sens``.

Usage: python -m whr.sensreport [latches.md]   (rewrites only its own section)
"""
from __future__ import annotations

import hashlib
import sys
import textwrap
from pathlib import Path

import yaml

from . import sens
from .atomic import write_section
from .errors import WhrError

ROOT = Path(__file__).resolve().parents[2]
LATCHES = ["whr__dlat_1", "whr__dice_1", "whr__dmr_1", "whr__tmr_1", "whr__hdlat_1"]
CORNERS = list(sens.CORNERS)          # tt, ss (whr.corners by model section)
BEGIN, END = "<!-- sens: begin (whr.sensreport) -->", "<!-- sens: end -->"
OLD_BEGIN = "<!-- sens: begin (whr sens) -->"
DEFAULT = ROOT / "lib" / "hd272" / "latches.md"


def load(cell: str, corner: str, folder: Path | None = None) -> dict:
    folder = Path(folder or ROOT / "build" / "sens")
    p = folder / f"{cell}_{corner}.yaml"
    if not p.exists():
        raise WhrError(f"{_rel(p)}: missing (run `whr sens {cell} --corner tt,ss` or `make sens`)")
    rep = yaml.safe_load(p.read_text())
    want = [lab for lab, _, _ in sens.states_of(cell)]
    got = [st["state"] for st in rep.get("states") or []]
    if got != want:
        raise WhrError(f"{_rel(p)}: states {', '.join(got) or 'none'}, not all of {', '.join(want)} "
                       f"(a --states run; rerun `whr sens {cell} --corner tt,ss`)")
    if "double_strike_critical_charge" not in rep["states"][0]:
        raise WhrError(f"{_rel(p)}: written by an older whr sens (no double-strike critical charge); rerun it")
    cdl = ROOT / "cells" / f"{cell}.cdl"
    sha = hashlib.sha256(cdl.read_bytes()).hexdigest()[:16]
    if rep.get("netlist_kind") != "cdl" or rep.get("netlist_sha256") != sha:
        raise WhrError(f"{_rel(p)}: run on another netlist than the current {_rel(cdl)}; rerun it")
    return rep


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def _f(x, fmt="{:.1f}"):
    return "-" if x is None else fmt.format(x)


def summary_rows(reports: dict) -> list:
    """One dict per (cell, corner) with the comparison numbers."""
    rows = []
    for cell in LATCHES:
        for c in CORNERS:
            rep = reports[(cell, c)]
            sts = rep["states"]
            dbl = [(st["double_strike_critical_charge"], st["state"]) for st in sts
                   if st["double_strike_critical_charge"]["fC"] is not None]
            best = min(dbl, key=lambda x: x[0]["fC"]) if dbl else None
            qflip = [x["flip_fC"] for st in sts for x in st["critical_charge"] if x["flip_fC"] is not None]
            qup = [st["min_upset_charge_fC"] for st in sts if st.get("min_upset_charge_fC") is not None]
            paper = rep.get("paper") or {}
            rows.append(dict(
                cell=cell, corner=c,
                pairs=sum(st["counts"]["pairs"] for st in sts),
                pairs_tested=sum(st["counts"]["pairs_tested"] for st in sts),
                node_pairs=sum(st["counts"]["node_pairs"] for st in sts),
                core_pairs=sum(st["counts"]["core_pairs"] for st in sts),
                paper_pairs=None if paper.get("pairs") is None else paper["pairs"] * len(sts),
                triples=sum(st["counts"]["triples"] for st in sts),
                singles=sum(st["counts"]["singles"] for st in sts),
                qcrit_min=min(qflip) if qflip else None,
                upset_min=min(qup) if qup else None,
                dbl=best[0] if best else None, dbl_state=best[1] if best else None,
                strike=[st["strike_charge_fC"] for st in sts],
                sha=rep["netlist_sha256"], wall=rep.get("wall_s")))
    return rows


def section(folder: Path | None = None) -> str:
    reports = {(cell, c): load(cell, c, folder) for cell in LATCHES for c in CORNERS}
    m = sens.method_dict()
    head = (
        "Written by `make sens` (`whr sens <cell> --corner tt,ss` on the hand CDL of each latch, then "
        "`python -m whr.sensreport`); method in `src/whr/sens.py`.  The latch is written (GATE=1 with D) "
        "and held (GATE=0); off transistors (|Vgs| < model vth) whose non-rail diffusion sits on the "
        "other half of VDD from where a strike pulls are the sensitive ones; a strike is a "
        f"double-exponential current (tau_r {m['tau_r_ps']:g} ps, tau_f {m['tau_f_ps']:g} ps) from that node "
        f"(NMOS pulls low, PMOS pulls high) at {m['strike_time_ns']:g} ns; Q is sampled "
        f"{m['q_sample_ns'] - m['strike_time_ns']:g} ns later.  Each node's critical charge (node crosses "
        "VDD/2) is found first (grid and section); then singles, all pairs and all same-well triples are "
        f"struck together with {sens.PAIR_FACTOR:g}x the largest critical charge of the state.  The "
        "double-strike critical charge is the least charge per node that upsets Q when two distinct "
        "struck nodes are hit at once, minimised over the sensitive pairs (grid below the strike charge, "
        "then section).  tt = %.2f V %g C, ss = %.2f V %g C, %g fF on Q.  Pairs and triples by device are "
        "in `tests/cases/<kind>_pairs.yaml`."
        % (sens.CORNERS["tt"].vdd, sens.CORNERS["tt"].temp, sens.CORNERS["ss"].vdd,
           sens.CORNERS["ss"].temp, m["load_fF"]))
    out = [BEGIN, "## Sensitivity (whr sens)", "", *textwrap.wrap(head, 92), "",
           "### The five latches", "",
           "Both stored states summed; \"core\" counts only the paper's kind of devices (P<i>/N<i>, our",
           "C-element P9b = the paper's P9); the paper's count for both states in brackets (Table I DICE,",
           "Table IV hardened latch).", "",
           "| latch | corner | sensitive pairs / tested | distinct node pairs | core pairs (paper) "
           "| same-well triples | single upsets | smallest node Qcrit fC | smallest single-strike upset fC "
           "| smallest double-strike Qcrit fC (pair, state) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    rows = summary_rows(reports)
    for r in rows:
        d = r["dbl"]
        ds = (f"{d['fC']:.1f} ({','.join(d['pair'])}, {r['dbl_state']})" if d else "-")
        out.append(f"| {r['cell']} | {r['corner']} | {r['pairs']}/{r['pairs_tested']} | {r['node_pairs']} | "
                   f"{'-' if r['paper_pairs'] is None else r['core_pairs']} ({_f(r['paper_pairs'], '{}')}) | {r['triples']} | {r['singles']} | "
                   f"{_f(r['qcrit_min'])} | {_f(r['upset_min'])} | {ds} |")
    out += ["", *textwrap.wrap(
        "\"Single upsets\" counts sensitive transistors whose strike alone, at the strike charge, upsets Q; "
        "the single-strike upset charge is the least charge of one node that upsets Q, searched up to "
        f"{sens.GRID_FC[-1]:g} fC (\"-\": none).  For the plain latch the double-strike charge is no "
        "hardening figure: its pairs include a node that one strike already upsets.", 92), "",
            "### Per state", "",
            "| latch | corner | state | sensitive transistors | single upsets | sensitive pairs / tested "
            "| distinct node pairs | core pairs / paper | same-well triples / tested | core triples / paper "
            "| Qcrit min..max fC | strike fC | double-strike Qcrit fC (pair) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in LATCHES:
        for c in CORNERS:
            rep = reports[(cell, c)]
            paper = rep.get("paper") or {}
            for st in rep["states"]:
                k = st["counts"]
                q = [x["flip_fC"] for x in st["critical_charge"] if x["flip_fC"] is not None]
                d = st["double_strike_critical_charge"]
                out.append(
                    f"| {cell} | {c} | {st['state']} | {k['sensitive']} | {k['singles']} | "
                    f"{k['pairs']}/{k['pairs_tested']} | {k['node_pairs']} | "
                    f"{k['core_pairs'] if paper else '-'} / {_f(paper.get('pairs'), '{}')} | "
                    f"{k['triples']}/{k['triples_tested']} | "
                    f"{k['core_triples'] if paper.get('triples') else '-'} / {_f(paper.get('triples'), '{}')} | "
                    f"{min(q):.1f}..{max(q):.1f} | {st['strike_charge_fC']:.1f} | "
                    + (f"{d['fC']:.1f} ({','.join(d['pair'])})" if d["fC"] is not None else "-") + " |")
    out += ["", "Netlists (sha256, first 16): " + ", ".join(
        f"{cell} {reports[(cell, 'tt')]['netlist_sha256']}" for cell in LATCHES) + ".", END]
    return "\n".join(out) + "\n"


def write(path: Path | None = None, folder: Path | None = None) -> Path:
    return write_section(Path(path or DEFAULT), section(folder), BEGIN, END, "# Latches in hd272\n\n",
                         old_begins=(OLD_BEGIN,))


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    try:
        p = write(argv[0] if argv else None)
    except WhrError as e:
        print(f"whr.sensreport: {e}", file=sys.stderr)
        return 2
    print(f"wrote the sensitivity section of {_rel(p)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
