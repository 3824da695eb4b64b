"""The characterisation driver: extraction, functional checks, Liberty, re-simulation.

    python -m whr.char <template> [cell ...] [--multibit=first|full|check]

1. R+C extraction of every cell, one Magic process a cell (copies of build/<t>/signoff/mag/*.mag)
   -> build/<t>/char/rcx/<cell>.spice;
2. a process pool (one worker per core this process may run on, whr.tools.ncpu) runs one ngspice bench per cell and corner
   (functional check, tie check, leakage, timing/power grid), the well-tie DC check of tap
   cells, and one off-grid re-simulation point per logic cell and corner;
3. lib/<t>/whr_<t>__<corner>.lib per corner (only if every functional check passed): the
   cells of this run are (re)written, every other cell group of the existing file is kept
   (a run on some cells never shrinks the library), cells in the order of a full run; each
   corner goes to a temporary file beside its target;
4. the re-simulation check against the temporary files; only if every check passed are all
   corners renamed over their targets together (whr.atomic.commit_all), else none;
   build/<t>/char/char.json; a table.
Exit 0 all pass, 1 a functional/tie/tap or re-simulation check failed, 2 bad input, missing
tool or failed simulation (one line naming the file and the cause), 130 / 143 interrupted by
SIGINT / SIGTERM (one line; the pool workers and their ngspice end with it: whr.procs).
"""
from __future__ import annotations

import json
import math
import re
import shutil
import signal
import sys
import time
from concurrent.futures import as_completed
from dataclasses import replace
from pathlib import Path

from .. import library, procs
from ..atomic import temp_beside, atomic_write, commit_all
from ..errors import WhrError
from ..template import Template
from ..tools import ncpu, need
from . import bench, resim
from .bench import Arc, CellSpec
from ..corners import CORNERS
from .extract import rc_extract, subckt_ports
from .liberty import (PHYSICAL_KINDS, bilinear, cell_names, leak_when, liberty_text, read_liberty,
                      with_cells_of)

ROOT = Path(__file__).resolve().parents[3]
KINDS = ("comb", "tie", "tap", "fill", "latch", "celem", "mlatch")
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
    area = cell.width * getattr(cell, "height", t.height) / 1e6
    if kind == "mlatch":
        return bit_views(name, mod, inputs, outputs, area, len(cell.devices))
    return CellSpec(name=name, netlist=Path(), ports=[], inputs=inputs, outputs=outputs, kind=kind,
                    function=dict(function), latch=getattr(mod, "LATCH", None),
                    celem=getattr(mod, "CELEM", None),
                    drive=drive_of(name), area=area, devices=len(cell.devices))


# Check mode (the CI fixtures): a latch of more devices than whr.library.CHECK_DEVICES is
# checked, not re-characterised: its post-layout function at every corner and one arc
# re-simulated against the committed tables (written by make char-<t>).


def _check_views(specs: list) -> list:
    """Check mode: each multi-bit latch's bit views become one whole-cell spec (KIND
    'mlatch', functional check of every bit) and bit 0's view, kept for one re-simulated arc
    and its leakage states; a latch of more than CHECK_DEVICES devices becomes its functional
    check with its leakage states and a copy kept for one re-simulated arc.  The leakage
    states are compared with the committed Liberty (resim.leak_check)."""
    out, seen = [], set()
    for s in specs:
        if not s.view_of and library.tables_kept(s.kind, 1, s.devices):
            out.append(replace(s, check_only=True))
            out.append(replace(s, name=f"{s.name}.arc", subckt=s.subckt or s.name, view_of=s.name,
                               resim_only=True))
            continue
        if not s.view_of:
            out.append(s)
            continue
        if s.view_of in seen:
            continue
        seen.add(s.view_of)
        views = [v for v in specs if v.view_of == s.view_of]
        ds = [v.latch["data_in"] for v in views]
        outs = [v.outputs[0] for v in views]
        out.append(CellSpec(name=s.view_of, netlist=Path(), ports=[], inputs=[s.latch["enable"]] + ds,
                            outputs=outs, kind="mlatch", latch={"enable": s.latch["enable"], "data_in": ds},
                            function={o: f"IQ{k}" for k, o in enumerate(outs)}, drive=s.drive, area=s.area,
                            devices=s.devices, subckt=s.view_of))
        # bit 0's view also gives the cell's leakage states (the Liberty's come from it)
        out.append(replace(views[0], resim_only=True, leak_check=True))
    return out


def bit_views(name, mod, inputs, outputs, area, devices) -> list:
    """A multi-bit latch (KIND 'mlatch', LATCH data_in = [D0, D1, ...], FUNCTION
    {Qk: 'IQk'}) is characterised bit by bit: view k is the cell's netlist as a one-bit
    latch (enable, Dk -> Qk) with the other data inputs held low and the other outputs
    loaded; whr.char.liberty writes the views back as one cell with a latch group per bit."""
    lat = getattr(mod, "LATCH", None) or {}
    ds = lat.get("data_in")
    if not isinstance(ds, (list, tuple)) or lat.get("enable") not in inputs:
        raise WhrError(f"{library.source_path(name)}: KIND mlatch needs LATCH = {{'enable': pin, "
                       f"'data_in': [pins]}}")
    views = []
    for k, d in enumerate(ds):
        out = [o for o in outputs if mod.FUNCTION.get(o) == f"IQ{k}"]
        if d not in inputs or len(out) != 1:
            raise WhrError(f"{library.source_path(name)}: bit {k}: data {d} or output (FUNCTION 'IQ{k}') missing")
        views.append(CellSpec(name=f"{name}.b{k}", netlist=Path(), ports=[], inputs=[lat["enable"], d],
                              outputs=out, kind="latch", function={out[0]: "IQ"},
                              latch={"enable": lat["enable"], "data_in": d}, drive=drive_of(name),
                              area=area, devices=devices, subckt=name,
                              held={x: 0 for x in ds if x != d},
                              loaded=[o for o in outputs if o != out[0]], view_of=name))
    return views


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
                 lib_dir: Path | None = None, work: Path | None = None, multibit: str = "first") -> dict:
    """multibit 'first' (`make char-<t>`): of a multi-bit latch every bit's arcs (delay,
    transition, power, pin capacitance) and function are characterised on its own, the setup
    and hold bisections (most of the ~40 ngspice-minutes a corner of a bit on the
    52-transistor extracted netlist) on bit 0 only, and every bit is given bit 0's setup and
    hold (the bits are one module drawn four times; their arcs' power differs by a fJ with
    the routing of their data and clock); 'full': every bit on its own (4x the time);
    'check' (the CI fixtures): each multi-bit latch gets its post-layout
    functional check (all bits in one transient) at every corner and one arc re-simulated
    against the committed Liberty (lib/<t>/), and is left out of the written Liberty."""
    t0 = time.monotonic()
    need("magic")
    need("ngspice")
    t = Template.load(tname)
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
    cores = min(workers or ncpu(), ncpu())
    with procs.pool(min(cores, len(names))) as pool:
        specs = [v for x in pool.map(_job_spec, names, [t] * len(names))
                 for v in (x if isinstance(x, list) else [x])]
    committed = {c.name: (ROOT / "lib" / tname / f"whr_{tname}__{c.name}.lib") for c in CORNERS.values()}
    if multibit == "check":
        specs = _check_views(specs)
    elif multibit == "first":
        specs = [replace(s, constraints_of=re.sub(r"\.b\d+$", ".b0", s.name))
                 if s.view_of and not s.name.endswith(".b0") else s for s in specs]
    _progress(f"char {tname}: {len(specs)} cell models built ({time.monotonic() - t0:.1f} s)")

    shutil.rmtree(work / "sim", ignore_errors=True)
    cells = list(dict.fromkeys((s.subckt or s.name, s.devices > 0) for s in specs))
    nets = rc_extract(cells, mag_dir, work)
    for s in specs:
        s.netlist = nets[s.subckt or s.name].resolve()
        s.ports = subckt_ports(s.netlist, s.subckt or s.name)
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
        if s.kind == "mlatch" or s.resim_only or s.check_only:      # check mode (see characterise)
            for c in CORNERS.values():
                extra = [("resim", all_arcs[0], *offgrid[s.name])] if s.resim_only else []
                jobs.append(((s.name, c.name, "part0"), _job_bench,
                             (s, c, work / "sim" / f"{s.name}__{c.name}__0", *axes[s.name], [],
                              not s.resim_only, extra)))
            continue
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
            if s.kind == "latch" and not s.constraints_of:
                for kind in ("setup", "hold"):
                    jobs.append(((s.name, c.name, kind), _job_constraints,
                                 (s, c, work / "sim" / f"{s.name}__{c.name}__{kind}", kind,
                                  axes[s.name][1][0])))
    # longest first: constraint bisections, then grids of the cells with the most devices
    jobs.sort(key=lambda j: (j[1] is not _job_constraints, j[1] is not _job_bench, -j[2][0].devices))
    n_workers = max(1, min(cores, len(jobs) or 1))
    done, job_s = {}, {}
    t_sim = time.monotonic()
    with procs.pool(n_workers) as pool:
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
                    key = (s.constraints_of or s.name, c.name, kind)
                    if key in done:
                        b.constraints[kind] = done[key]

    # ---- report -------------------------------------------------------------
    rep = {"template": tname, "cells": {}, "ok": True}
    for s in specs:
        if s.resim_only:
            continue            # reported with its cell, after the Liberty
        r = rep["cells"][s.name] = {"kind": s.kind, "corners": {},
                                    "tables": "committed" if s.kind == "mlatch" or s.check_only else "written"}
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
                if s.kind == "latch":
                    e["leakage_when_nW"] = {leak_when(env, s): p for env, p in b.leak}
                if b.failed and b.func["ok"]:
                    raise WhrError(f"{work / 'sim'}: {s.name} at {c.name}: {b.failed[0]} "
                                   f"({len(b.failed)} failures; see the ngspice.log files)")
                if b.func["ok"] and s.name in resim_arc and not s.check_only:
                    g = b.grid[resim_arc[s.name].key]
                    e["arc"] = g["arc"].key
                    e["delay_ns@0.05ns,5fF"] = {
                        q: bilinear(b.slews, b.loads, [[g["points"][(i, j)][q] for j in range(len(b.loads))]
                                                       for i in range(len(b.slews))], 0.05, 0.005)
                        for q in ("cell_rise", "cell_fall")}
            if s.kind == "mlatch":
                e["func"] += (f"; tables by bit from `make char-{tname}` (check mode: functional "
                              f"check here, one arc re-simulated against {committed[c.name].name})")
            elif s.check_only:
                e["func"] += (f"; tables from `make char-{tname}` (check mode: {s.devices} devices > "
                              f"{library.CHECK_DEVICES}: functional check here, one arc re-simulated against "
                              f"{committed[c.name].name})")
            elif s.kind not in LIBERTY_KINDS and s.kind not in ("tap", "fill"):
                e["func"] += f"; KIND '{s.kind}': no Liberty model, left out of the .lib"
            rep["ok"] &= e["ok"]

    def _resim(e, lib, cell, s, c):
        """Re-simulated arc of spec s at corner c against the tables of `cell` in `lib`."""
        p = done[(s.name, c.name, "bench")].extra.get("resim")
        if p is None:
            raise WhrError(f"{work / 'sim'}: {s.name} at {c.name}: the re-simulation point did not settle")
        sl, ld = offgrid[s.name]
        record = {"cell": cell, "kind": s.kind, "arc": resim_arc[s.name], "inputs": s.inputs,
                  "slew": sl, "load": ld, "sim": p}
        chk = resim.check(lib, record)
        e["resim"], e["resim_record"] = chk, record
        e["ok"] &= chk["ok"]
        rep["ok"] &= chk["ok"]

    def _leak(e, lib, cell, s, c):
        """The leakage states of spec s at corner c (settled DC points) against `cell` in `lib`."""
        b = done[(s.name, c.name, "bench")]
        chk = resim.leak_check(lib, cell, {leak_when(env, s): p for env, p in b.leak})
        e["leak_check"] = chk
        bad = [w for w, v in chk["states"].items() if not v["ok"]]
        e["func"] += (f"; leakage of {len(chk['states'])} states within {resim.LEAK_TOL:.0%} of "
                      f"{lib.name}" if chk["ok"] else
                      f"; LEAKAGE NOT AS COMMITTED in {lib.name}: " + ", ".join(
                          [f"{w} {chk['states'][w]['lib']:.4g} nW (settled {chk['states'][w]['sim']:.4g})"
                           for w in bad] + [f"{w} on one side only" for w in chk["missing"]]))
        e["ok"] &= chk["ok"]
        rep["ok"] &= chk["ok"]

    # check mode: a checked cell's arc and leakage states against the committed Liberty
    # (tables by make char-<t>)
    for s in (s for s in specs if s.resim_only or s.check_only):
        cell = s.view_of or s.name
        for c in CORNERS.values():
            if not committed[c.name].exists():
                raise WhrError(f"{committed[c.name]}: no committed Liberty for {cell} (run make char-{tname})")
            e = rep["cells"][cell]["corners"][c.name]
            if s.resim_only:
                _resim(e, committed[c.name], cell, s, c)
            if s.check_only or s.leak_check:
                _leak(e, committed[c.name], cell, s, c)

    # ---- Liberty (only when every functional check passed) ---------------------
    # every corner to a temporary file, the re-simulation checks on those, then all renamed
    # together: a failed check or a kill leaves the previous files, as a pair
    rep["liberty"] = {}
    if rep["ok"]:
        libspecs = [s for s in specs if s.kind in LIBERTY_KINDS + PHYSICAL_KINDS
                    and not (s.resim_only or s.check_only)]
        final = {c.name: lib_dir / f"whr_{tname}__{c.name}.lib" for c in CORNERS.values()}
        made_dir = not lib_dir.exists()
        lib_dir.mkdir(parents=True, exist_ok=True)
        tmp = {}
        try:
            for c in CORNERS.values():
                res = {s.name: done[(s.name, c.name, "bench")] for s in libspecs if s.kind in LIBERTY_KINDS}
                text = liberty_text(tname, c, libspecs, res)
                if final[c.name].exists():
                    # a run on some cells keeps every other cell of the file (check mode: the
                    # tables of the cells it only checks)
                    read_liberty(final[c.name])      # a damaged file: one line, nothing written
                    before = final[c.name].read_text()
                    mine = set(cell_names(text))
                    text = with_cells_of(text, before, [n for n in cell_names(before) if n not in mine])
                    lost = set(cell_names(before)) - set(cell_names(text))
                    if lost:
                        raise WhrError(f"{final[c.name]}: cell groups {', '.join(sorted(lost))} could not be "
                                       f"carried over (not in the layout this writer gives them)")
                tmp[c.name] = temp_beside(final[c.name])
                tmp[c.name].write_text(text)
            for c in CORNERS.values():
                for s in specs:
                    if s.name not in resim_arc or s.resim_only or s.check_only:
                        continue
                    _resim(rep["cells"][s.name]["corners"][c.name], tmp[c.name], s.subckt or s.name, s, c)
            if rep["ok"]:
                # no SIGINT/SIGTERM between the renames (delivered right after them)
                held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
                try:
                    commit_all([(tmp[c], final[c]) for c in tmp])
                    rep["liberty"] = {c: str(final[c]) for c in tmp}
                finally:
                    signal.pthread_sigmask(signal.SIG_SETMASK, held)
        finally:
            for p in tmp.values():
                p.unlink(missing_ok=True)
            if made_dir and not rep["liberty"]:
                shutil.rmtree(lib_dir, ignore_errors=True)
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


class Terminated(BaseException):
    """SIGTERM, raised in the main thread so that the run ends as on Ctrl-C: pool workers
    ended, temporary Liberty files removed."""


def _terminated(signum, frame):
    # (a pool worker resets SIGTERM to its default: whr.procs)
    raise Terminated()


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    mode = [a.split("=", 1)[1] for a in argv if a.startswith("--multibit=")]
    argv = [a for a in argv if not a.startswith("--multibit=")]
    if not argv or argv[0].startswith("-") or (mode and mode[0] not in ("full", "first", "check")):
        print("usage: python -m whr.char <template> [cell ...] [--multibit=first|full|check]", file=sys.stderr)
        return 2
    previous = signal.signal(signal.SIGTERM, _terminated)
    try:
        rep = characterise(argv[0], argv[1:] or None, multibit=mode[0] if mode else "first")
    except WhrError as e:
        print(f"whr char: {e}", file=sys.stderr)
        return 2
    except (KeyboardInterrupt, Terminated) as e:
        sig = "SIGTERM" if isinstance(e, Terminated) else "SIGINT"
        print(f"whr char: interrupted by {sig}: workers ended, no Liberty file changed", file=sys.stderr)
        return 143 if sig == "SIGTERM" else 130
    finally:
        signal.signal(signal.SIGTERM, previous)
    print(table(rep))
    for c, p in rep["liberty"].items():
        print(f"liberty {c}: {p}")
    if not rep["liberty"]:
        print("liberty: not written (a check failed; the files in place are unchanged)")
    print(f"CHAR {rep['template']}: {'PASS' if rep['ok'] else 'FAIL'} (wall {rep['wall_s']} s; "
          f"simulation {rep['sim_wall_s']} s on {rep['workers']} workers, {rep['sim_job_s']} s summed "
          f"over {len(rep['jobs'])} ngspice jobs)")
    return 0 if rep["ok"] else 1
