"""The characterisation driver: extraction, functional checks, Liberty, re-simulation.

    python -m whr.char <template> [cell ...]

1. one Magic run: R+C extraction of every cell (copies of build/<t>/signoff/mag/*.mag)
   -> build/<t>/char/rcx/<cell>.spice;
2. a process pool (os.cpu_count() workers) runs one ngspice bench per cell and corner
   (functional check, tie check, leakage, timing/power grid), the well-tie DC check of tap
   cells, and one off-grid re-simulation point per logic cell and corner;
3. lib/<t>/whr_<t>__<corner>.lib per corner (only if every functional check passed);
4. the re-simulation check against the written Liberty; build/<t>/char/char.json; a table.
Exit 0 all pass, 1 a functional/tie/tap or re-simulation check failed, 2 bad input, missing
tool or failed simulation (one line naming the file and the cause).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import library
from ..errors import WhrError
from ..template import Template
from ..tools import need
from . import bench, resim
from .bench import Arc, CellSpec
from .corners import CORNERS
from .extract import rc_extract, subckt_ports
from .liberty import atomic_write, bilinear, write_liberty

ROOT = Path(__file__).resolve().parents[3]
KINDS = ("comb", "tie", "tap", "fill", "latch", "celem")
LIBERTY_KINDS = ("comb", "tie", "latch", "celem")


def drive_of(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m[1]) if m else 1


def cell_spec(name: str, t: Template) -> CellSpec:
    mod = library.load_source(name)
    kind = getattr(mod, "KIND", None)
    if kind not in KINDS:
        raise WhrError(f"{library.source_path(name)}: KIND {kind!r} is not one of {', '.join(KINDS)}")
    function = getattr(mod, "FUNCTION", None)
    if not isinstance(function, dict):
        raise WhrError(f"{library.source_path(name)}: FUNCTION must be a dict output -> expression")
    cell = library.build(name, t)
    sig = [p for p in cell.pins if p.use == "signal"]
    inputs = [p.name for p in sig if p.direction == "input"]
    outputs = [p.name for p in sig if p.direction == "output"]
    if kind in LIBERTY_KINDS:
        missing = [o for o in outputs if o not in function]
        extra = [o for o in function if o not in outputs]
        if missing or extra or not outputs:
            raise WhrError(f"{library.source_path(name)}: FUNCTION keys {sorted(function)} do not match "
                           f"the output pins {outputs}")
    return CellSpec(name=name, netlist=Path(), ports=[], inputs=inputs, outputs=outputs, kind=kind,
                    function=dict(function), latch=getattr(mod, "LATCH", None),
                    celem=getattr(mod, "CELEM", None),
                    drive=drive_of(name), area=cell.width * getattr(cell, "height", t.height) / 1e6,
                    devices=len(cell.devices))


# --------------------------------------------------------------- pool jobs -----
ARCS_PER_JOB = 1       # arcs per ngspice process (loading the MOS models takes ~0.1 s)


def _timed(fn, *args):
    t = time.monotonic()
    return fn(*args), time.monotonic() - t


def _job_bench(spec, corner, work, slews, loads, arc_list, func, extra):
    return _timed(bench.run_bench, spec, corner, work, slews, loads, arc_list, func, extra)


def _job_constraints(spec, corner, work, kind, cload):
    return _timed(bench.run_constraints, spec, corner, work, kind, cload)


def _job_spec(name, t):
    return cell_spec(name, t)


def _job_tap(spec, corner, work):
    return _timed(bench.tap_check, spec, corner, work)


def merge(parts: list):
    """One BenchResult per cell and corner from the per-chunk results."""
    first = parts[0]
    for p in parts[1:]:
        first.grid.update(p.grid)
        first.extra.update(p.extra)
        first.constraints.update(p.constraints)
        first.failed += p.failed
        first.seconds += p.seconds
    return first


def _progress(msg: str):
    print(msg, file=sys.stderr, flush=True)


def characterise(tname: str, names: list | None = None, workers: int | None = None,
                 lib_dir: Path | None = None, work: Path | None = None) -> dict:
    t0 = time.monotonic()
    need("magic")
    need("ngspice")
    t = Template.load(ROOT / "templates" / f"{tname}.yaml")
    work = Path(work or ROOT / "build" / tname / "char").resolve()
    lib_dir = Path(lib_dir or ROOT / "lib" / tname).resolve()
    mag_dir = ROOT / "build" / tname / "signoff" / "mag"
    if not names:
        # the library cells that the sign-off has built (a source without a signed-off .mag,
        # e.g. work in progress, is left out and named on stderr)
        names = [n for n in library.cell_names() if (mag_dir / f"{n}.mag").exists()]
        skipped = [n for n in library.cell_names() if n not in names]
        if not names:
            raise WhrError(f"{mag_dir}: no signed-off cell .mag (run `python -m whr.signoff {tname}` first)")
        if skipped:
            _progress(f"char {tname}: not in {mag_dir} (not signed off), left out: {', '.join(skipped)}")
    ncpu = min(workers or os.cpu_count() or 1, len(os.sched_getaffinity(0))
               if hasattr(os, "sched_getaffinity") else 10 ** 6)
    with ProcessPoolExecutor(max_workers=max(1, min(ncpu, len(names)))) as pool:
        specs = list(pool.map(_job_spec, names, [t] * len(names)))
    _progress(f"char {tname}: {len(specs)} cell models built ({time.monotonic() - t0:.1f} s)")

    shutil.rmtree(work / "sim", ignore_errors=True)
    nets = rc_extract([(s.name, s.devices > 0) for s in specs], mag_dir, work)
    for s in specs:
        s.netlist = nets[s.name].resolve()
        s.ports = subckt_ports(s.netlist, s.name)
    t_rcx = time.monotonic() - t0
    _progress(f"char {tname}: RC extraction of {len(specs)} cells in {t_rcx:.1f} s")

    axes = {s.name: bench.axes(s.drive) for s in specs}
    per_job = ARCS_PER_JOB
    resim_arc, offgrid = {}, {}
    jobs = []              # (key, fn, args); key = (cell, corner, part)
    for s in specs:
        all_arcs = bench.arcs(s)
        if all_arcs:
            resim_arc[s.name] = all_arcs[0]
            offgrid[s.name] = resim.offgrid(*axes[s.name])
        chunks = [all_arcs[k:k + per_job] for k in range(0, len(all_arcs), per_job)] or [[]]
        for c in CORNERS.values():
            if s.kind == "tap":
                jobs.append(((s.name, c.name, "tap"), _job_tap, (s, c, work / "sim" / f"{s.name}__{c.name}")))
                continue
            if s.kind == "fill":
                continue
            for k, chunk in enumerate(chunks):
                extra = [("resim", resim_arc[s.name], *offgrid[s.name])] if k == 0 and all_arcs else []
                jobs.append(((s.name, c.name, f"part{k}"), _job_bench,
                             (s, c, work / "sim" / f"{s.name}__{c.name}__{k}", *axes[s.name],
                              chunk, k == 0, extra)))
            if s.kind == "latch":
                for kind in ("setup", "hold"):
                    jobs.append(((s.name, c.name, kind), _job_constraints,
                                 (s, c, work / "sim" / f"{s.name}__{c.name}__{kind}", kind,
                                  axes[s.name][1][0])))
    # longest first: constraint bisections, then grids of the cells with the most devices
    jobs.sort(key=lambda j: (j[1] is not _job_constraints, j[1] is not _job_bench, -j[2][0].devices))
    n_workers = max(1, min(ncpu, len(jobs) or 1))
    done, job_s = {}, {}
    t_sim = time.monotonic()
    with ProcessPoolExecutor(max_workers=n_workers) as pool:
        futs = {pool.submit(fn, *args): key for key, fn, args in jobs}
        for k, f in enumerate(as_completed(futs), 1):
            key = futs[f]
            done[key], job_s[key] = f.result()          # a WhrError propagates
            _progress(f"char {tname}: [{k}/{len(jobs)}] {key[0]} {key[1]} {key[2]} "
                      f"{job_s[key]:.1f} s (elapsed {time.monotonic() - t0:.1f} s)")
    t_sim = time.monotonic() - t_sim
    for s in specs:
        for c in CORNERS.values():
            parts = [done[k] for k in sorted(done) if k[0] == s.name and k[1] == c.name
                     and k[2].startswith("part")]
            if parts:
                b = done[(s.name, c.name, "bench")] = merge(parts)
                for kind in ("setup", "hold"):
                    if (s.name, c.name, kind) in done:
                        b.constraints[kind] = done[(s.name, c.name, kind)]

    # ---- report -------------------------------------------------------------
    rep = {"template": tname, "cells": {}, "ok": True}
    for s in specs:
        r = rep["cells"][s.name] = {"kind": s.kind, "corners": {}}
        for c in CORNERS.values():
            e = r["corners"][c.name] = {}
            if s.kind == "fill":
                e["func"] = "no logic (filler: nothing to simulate)"
                e["ok"] = True
            elif s.kind == "tap":
                tp = done[(s.name, c.name, "tap")]
                ohm = lambda v: "0 ohm (shorted in the extraction)" if v < 1e-3 else f"{v:.3g} ohm"
                e.update(func=("wells tied" if tp["ok"] else "WELLS NOT TIED") + ": " + ", ".join(
                    f"{k} {ohm(v)}" for k, v in tp["ohm"].items()) + f"; {tp['note']}", ok=tp["ok"], tap=tp)
            else:
                b = done[(s.name, c.name, "bench")]
                e.update(ok=b.func["ok"], func=b.func["note"],
                         fails=[ck for ck in b.func["checks"] if not ck["ok"]],
                         leakage_nW={"&".join(f"{k}={v}" for k, v in env.items()) or "-": p
                                     for env, p in b.leak})
                if b.failed and b.func["ok"]:
                    raise WhrError(f"{work / 'sim'}: {s.name} at {c.name}: {b.failed[0]} "
                                   f"({len(b.failed)} failures; see the ngspice.log files)")
                if b.func["ok"] and s.name in resim_arc:
                    g = b.grid[resim_arc[s.name].key]
                    e["arc"] = g["arc"].key
                    e["delay_ns@0.05ns,5fF"] = {
                        q: bilinear(b.slews, b.loads, [[g["points"][(i, j)][q] for j in range(len(b.loads))]
                                                       for i in range(len(b.slews))], 0.05, 0.005)
                        for q in ("cell_rise", "cell_fall")}
            if s.kind not in LIBERTY_KINDS and s.kind not in ("tap", "fill"):
                e["func"] += f"; KIND '{s.kind}': no Liberty model, left out of the .lib"
            rep["ok"] &= e["ok"]

    # ---- Liberty (only when every functional check passed) ---------------------
    rep["liberty"] = {}
    if rep["ok"]:
        for c in CORNERS.values():
            libspecs = [s for s in specs if s.kind in LIBERTY_KINDS]
            res = {s.name: done[(s.name, c.name, "bench")] for s in libspecs}
            path = lib_dir / f"whr_{tname}__{c.name}.lib"
            write_liberty(path, tname, c, libspecs, res)
            rep["liberty"][c.name] = str(path)
            for s in specs:
                if s.name not in resim_arc:
                    continue
                p = done[(s.name, c.name, "bench")].extra.get("resim")
                sl, ld = offgrid[s.name]
                if p is None:
                    raise WhrError(f"{work / 'sim'}: {s.name} at {c.name}: the re-simulation point "
                                   f"did not settle")
                record = {"cell": s.name, "kind": s.kind, "arc": resim_arc[s.name], "inputs": s.inputs,
                          "slew": sl, "load": ld, "sim": p}
                chk = resim.check(path, record)
                rep["cells"][s.name]["corners"][c.name]["resim"] = chk
                rep["cells"][s.name]["corners"][c.name]["resim_record"] = record
                rep["ok"] &= chk["ok"]
    rep["wall_s"] = round(time.monotonic() - t0, 1)
    rep["sim_wall_s"] = round(t_sim, 1)
    rep["sim_job_s"] = round(sum(job_s.values()), 1)
    rep["jobs"] = {" ".join(k): round(v, 1) for k, v in sorted(job_s.items())}
    rep["workers"] = n_workers
    atomic_write(work / "char.json", json.dumps(rep, indent=1, sort_keys=True, default=_json) + "\n")
    return rep


def _json(o):
    if isinstance(o, Arc):
        return o.key
    if isinstance(o, float) and not math.isfinite(o):
        return str(o)
    return str(o)


def table(rep: dict) -> str:
    rows = [f"{'cell':18s} {'corner':14s} {'kind':5s} {'result':5s} {'tpLH/tpHL ps @50ps,5fF':>24s} "
            f"{'resim err':>9s}  detail"]
    for name, r in sorted(rep["cells"].items()):
        for cname, e in r["corners"].items():
            d = e.get("delay_ns@0.05ns,5fF")
            ds = f"{d['cell_rise'] * 1e3:.1f}/{d['cell_fall'] * 1e3:.1f}" if d else "-"
            rs = e.get("resim")
            rstr = f"{max(v['err'] for v in rs['tables'].values()):.1%}" if rs else "-"
            detail = e["func"] + (f"; {len(e.get('fails', []))} failing samples" if e.get("fails") else "")
            rows.append(f"{name:18s} {cname:14s} {r['kind']:5s} {'PASS' if e['ok'] else 'FAIL':5s} "
                        f"{ds:>24s} {rstr:>9s}  {detail}")
            for ck in e.get("fails", [])[:4]:
                rows.append(f"    {ck}")
    return "\n".join(rows)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0].startswith("-"):
        print("usage: python -m whr.char <template> [cell ...]", file=sys.stderr)
        return 2
    try:
        rep = characterise(argv[0], argv[1:] or None)
    except WhrError as e:
        print(f"whr char: {e}", file=sys.stderr)
        return 2
    print(table(rep))
    for c, p in rep["liberty"].items():
        print(f"liberty {c}: {p}")
    if not rep["liberty"]:
        print("liberty: not written (a functional check failed)")
    print(f"CHAR {rep['template']}: {'PASS' if rep['ok'] else 'FAIL'} (wall {rep['wall_s']} s; "
          f"simulation {rep['sim_wall_s']} s on {rep['workers']} workers, {rep['sim_job_s']} s summed "
          f"over {len(rep['jobs'])} ngspice jobs)")
    return 0 if rep["ok"] else 1
