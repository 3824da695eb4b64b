"""Compare every entry of a Liberty file with the cross-check's own simulations.

Entries and how each is judged (x: the cross-check's figure, v: the Liberty's, both at the
same point; a table is read at its own index points, no interpolation):

  cell_rise, cell_fall, rise_transition, fall_transition   |v - x| <= 15 % of x + 3 ps
  rise_power, fall_power (pJ)        |v - x| <= 20 % of |x| + 2 % of C VDD^2 / 2 + 0.2 fJ
  timing_sense                        equal to the sense the simulation shows
  rise/fall_capacitance (pF)          |v - x| <= 15 % of x (x: the mean over the pin's arcs
                                      at the tables' middle point, as the header states)
  capacitance                         the mean of rise and fall, 1 %
  setup / hold rise/fall_constraint   the latch passes at v + m and fails at v - m,
                                      m = 20 % of |v| + 20 ps
  leakage_power per when (nW)         within 25 % + 0.1 pW of x (a when that leaves bits open:
                                      of the range over the fillings)
  cell_leakage_power                  the mean of the Liberty's own states, 1 %, and within
                                      25 % of the mean of x
  max_transition / max_capacitance    the largest index of the pin's tables
  arcs                                every input an output depends on has an arc to it; a
                                      latch's data has setup and hold against its enable

Each tolerance is a few times the spread between this bench and the characteriser seen on
the committed library, and each is far inside a factor of 2.
"""
from __future__ import annotations

import math
from concurrent.futures import as_completed
from pathlib import Path

from .. import libread, library, procs
from ..corners import CORNERS
from ..errors import WhrError
from ..tools import ncpu
from . import model, netlist, plan
from .sims import run_job

# kind: (share of |x|, absolute, share of C VDD^2 / 2)
TOL = {"delay": (0.15, 0.003, 0.0), "trans": (0.15, 0.003, 0.0), "power": (0.20, 2e-4, 0.02),
       "cap": (0.15, 0.0, 0.0), "leak": (0.25, 1e-4, 0.0), "margin": (0.20, 0.020, 0.0)}
DELAY_KEYS = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
              "rise_transition": ("trans", "rise"), "fall_transition": ("trans", "fall")}
CHUNK = 30          # simulations per ngspice process (each loads the kit's models: ~4 s)


def corner_of(lib) -> object:
    name = str(lib.args[0]) if lib.args else ""
    for cname, c in CORNERS.items():
        if name.endswith(cname):
            return c
    raise WhrError(f"liberty {name}: not a corner of whr.corners ({', '.join(CORNERS)})")


class Runner:
    """Collects simulations per cell, runs them in a pool, re-runs unsettled edges."""

    def __init__(self, tname: str, corner, lib_cells: dict, nets: dict, workers: int):
        self.t, self.corner, self.cells, self.nets, self.workers = tname, corner, lib_cells, nets, workers
        self.todo: dict = {}          # cell -> [Sim]
        self.got: dict = {}           # tag -> result

    def add(self, cell: str, sim):
        if sim.tag not in self.got and all(s.tag != sim.tag for s in self.todo.get(cell, [])):
            self.todo.setdefault(cell, []).append(sim)

    def run(self):
        jobs = []
        base = netlist.folder(self.t) / "runs" / self.corner.name
        for cell, sims in self.todo.items():
            c = self.cells[cell]
            net = self.nets[cell]
            ports = netlist.ports(net, cell)
            for k in range(0, len(sims), CHUNK):
                part = sims[k:k + CHUNK]
                jobs.append((cell, ports, str(net), c.inputs, c.outputs, self.corner, part,
                             str(base / f"{cell}__{len(self.got)}_{k}")))
        self.todo = {}
        # the largest netlists first: the pool ends with the small jobs
        jobs.sort(key=lambda j: -Path(j[2]).stat().st_size * len(j[6]))
        if not jobs:
            return
        with procs.pool(max(1, min(self.workers, len(jobs)))) as ex:
            futs = [ex.submit(run_job, *j) for j in jobs]
            for f in as_completed(futs):
                self.got.update(f.result())


def limit(kind: str, x: float, half_cv2: float = 0.0) -> float:
    """How far a Liberty figure may lie from the cross-check's x (TOL)."""
    rel, ab, frac = TOL[kind]
    return rel * abs(x) + ab + frac * half_cv2


def within(kind: str, v: float, x: float, half_cv2: float = 0.0) -> bool:
    return abs(v - x) <= limit(kind, x, half_cv2)


def margin(v: float) -> float:
    """The skew either side of a Liberty constraint at which the latch must pass (v + m)
    and fail (v - m)."""
    return limit("margin", v)


def span(values: list) -> tuple:
    """(least, greatest) of the simulated figures of one Liberty entry (a `when` that leaves
    bits open is simulated at each of them)."""
    return min(values), max(values)


def in_range(kind: str, v: float, lo: float, hi: float) -> bool:
    """v within the limit of the range [lo, hi] of figures (a `when` that leaves bits open)."""
    return lo - limit(kind, lo) <= v <= hi + limit(kind, hi)


def shows_factor_of_2(r: dict) -> bool | None:
    """Whether a Liberty figure of this row doubled or halved lies past the row's limit:
    a table value v against the cross-check's x (|2v - x| and |v/2 - x| beyond the limit at
    x); a constraint v, which the latch meets somewhere within v +- m (m = margin(v)), by
    v' = 2v or v/2 tested at v' +- margin(v') clear of that range (|v' - v| beyond
    margin(v') + m: |v| above 200 ps halved, 100 ps doubled).  Near zero the absolute term
    of a limit (3 ps, 0.2 fJ + 2 % of C VDD^2 / 2, 20 ps) is wider than a factor of 2.
    None for a row without a limit."""
    v, lim = r.get("liberty"), r.get("limit")
    if lim is None or not isinstance(v, float):
        return None
    if " " in r["entry"]:                    # setup / hold
        return all(abs(f * v - v) > margin(f * v) + margin(v) for f in (2.0, 0.5))
    x = r["xcheck"]
    return abs(2 * v - x) > lim and abs(v / 2 - x) > lim


def _rel_ok(v: float, x: float, rel: float, ab: float) -> bool:
    return abs(v - x) <= rel * abs(x) + ab


def check(tname: str, lib_path: Path, cells: list | None = None, workers: int | None = None) -> dict:
    lib = libread.read(lib_path, cells)
    corner = corner_of(lib)
    vdd = corner.vdd
    names = [g.args[0] for g in lib.find("cell")] if cells is None else list(cells)
    lc = {n: model.cell(lib, n) for n in names}
    nets = netlist.extract(tname, names)
    # every point of the tables CI does not regenerate (whr.library.tables_kept)
    every = {n for n, c in lc.items() if library.tables_kept(c.kind, len(c.latches), netlist.devices(nets[n]))}
    rows = []
    R = Runner(tname, corner, lc, nets, workers or ncpu())

    def row(cell, entry, where, v, x, ok, note="", lim=None):
        rows.append({"cell": cell, "entry": entry, "where": where, "liberty": v, "xcheck": x,
                     "ok": bool(ok), "note": note, **({} if lim is None else {"limit": lim})})

    # ---- what to simulate: arcs, nominal delays, leakage --------------------------------
    arcs = {}        # (cell, timing index, point) -> tag
    for n, c in lc.items():
        for ti, t in enumerate(c.timings):
            if t.ttype in ("combinational", "rising_edge", "falling_edge"):
                tb = t.tables.get("cell_rise") or next(iter(t.tables.values()), None)
                if tb is None:
                    continue
                base = tb.i2[0]
                for (i, j) in plan.points(len(tb.i1), len(tb.i2), n in every):
                    tag = f"{n}:arc{ti}:{i}:{j}"
                    arcs[(n, ti, (i, j))] = tag
                    R.add(n, plan.edge_sim(c, t, tb.i1[i], tb.i2[j], base, vdd, 1.0, tag))
        for k, (when, _) in enumerate(c.leakage):
            if c.kind == "physical":
                continue
            for s in plan.leak_sims(c, when, vdd, f"{n}:leak{k}", _base_load(c)):
                R.add(n, s)
    # ---- constraints: the nominal data->output delays here, pass/fail at +- m below ------
    cons = []
    for n, c in lc.items():
        for ti, t in enumerate(c.timings):
            if not (t.ttype.startswith("setup_") or t.ttype.startswith("hold_")):
                continue
            la = next((l for l in c.latches if l.data == t.pin), None)
            if la is None or la.enable != t.related:
                row(n, t.ttype, f"{t.pin} vs {t.related}", None, None, False, "not a latch's data against its enable")
                continue
            out = next(o for o in c.outputs if c.latch_of(o)[0] is la)
            pol = c.latch_of(out)[1]
            closing = "falling" if la.open_level else "rising"
            if not t.ttype.endswith(closing):
                row(n, t.ttype, f"{t.pin} vs {t.related}", None, None, False,
                    f"the latch closes on the enable's {closing} edge")
                continue
            kind = "setup" if t.ttype.startswith("setup") else "hold"
            load = _base_load(c)
            for tk, tb in t.tables.items():
                edge = "rise" if tk.startswith("rise") else "fall"
                rel_first = "related" in tb.var1
                for (i, j) in plan.points(len(tb.i1), len(tb.i2), n in every):
                    rs, cs = (tb.i1[i], tb.i2[j]) if rel_first else (tb.i2[j], tb.i1[i])
                    ntag = f"{n}:nom:{la.data}:{edge}:{cs}"
                    R.add(n, plan.nominal_sim(c, la, out, pol, edge, cs, load, vdd, ntag))
                    cons.append((n, ti, tk, (i, j), kind, edge, la, out, pol, rs, cs, load, ntag, tb.at(i, j)))
    R.run()
    # unsettled edges and nominal delays: longer windows, a bounded number of times
    for stretch in (3.0, 9.0):
        again = [(k, tag) for k, tag in arcs.items() if R.got.get(tag) is None]
        nominal = {x[12]: x for x in cons if R.got.get(x[12]) is None}
        if not again and not nominal:
            break
        for (n, ti, (i, j)), tag in again:
            c, t = lc[n], lc[n].timings[ti]
            tb = t.tables.get("cell_rise") or next(iter(t.tables.values()))
            R.got.pop(tag, None)
            R.add(n, plan.edge_sim(c, t, tb.i1[i], tb.i2[j], tb.i2[0], vdd, stretch, tag))
        for (n, ti, tk, ij, kind, edge, la, out, pol, rs, cs, load, ntag, v) in nominal.values():
            R.got.pop(ntag, None)
            R.add(n, plan.nominal_sim(lc[n], la, out, pol, edge, cs, load, vdd, ntag, stretch))
        R.run()
    for (n, ti, tk, ij, kind, edge, la, out, pol, rs, cs, load, ntag, v) in cons:
        nom = R.got.get(ntag)
        if nom is None:
            continue
        m = margin(v)
        for side, sk in (("late", v + m), ("early", v - m)):
            tag = f"{n}:{kind}{ti}:{tk}:{ij[0]}:{ij[1]}:{side}:{sk:.6f}"
            R.add(n, plan.constraint_sim(lc[n], la, out, pol, kind, edge, sk, rs, cs, load,
                                         nom["delay"], vdd, tag))
    R.run()

    # ---- verdicts -------------------------------------------------------------------------
    caps = {}          # (cell, pin) -> {'rise': [...], 'fall': [...]}
    for n, c in lc.items():
        for ti, t in enumerate(c.timings):
            if t.ttype not in ("combinational", "rising_edge", "falling_edge"):
                continue
            tb0 = t.tables.get("cell_rise") or next(iter(t.tables.values()), None)
            if tb0 is None:
                row(n, "timing", f"{t.related}->{t.pin}", None, None, False, "an arc with no table")
                continue
            senses = set()
            for ij in plan.points(len(tb0.i1), len(tb0.i2), n in every):
                res = R.got.get(arcs[(n, ti, ij)])
                where = f"{t.related}->{t.pin} {t.ttype}{' when ' + t.when if t.when else ''} at ({ij[0]},{ij[1]})"
                if res is None:
                    row(n, "timing", where, None, None, False, "did not settle in 9 windows")
                    continue
                edges = [e for e in res["edges"] if not e.get("charge_only")]
                by_out = {e["out"]: e for e in edges}
                for e in edges:
                    senses.add("positive_unate" if e["in"] == e["out"] else "negative_unate")
                for tk, (what, oe) in DELAY_KEYS.items():
                    if tk not in t.tables or oe not in by_out:
                        if tk in t.tables:
                            row(n, tk, where, t.tables[tk].at(*ij), None, False, f"no output {oe} edge")
                        continue
                    x, v = by_out[oe][what], t.tables[tk].at(*ij)
                    row(n, tk, where, v, x, within(what, v, x), lim=limit(what, x))
                pw = next((p for p in c.powers if p.pin == t.pin and p.related == t.related
                           and (p.when or None) == (t.when or None)), None)
                if pw is None:
                    pw = next((p for p in c.powers if p.pin == t.pin and p.related == t.related), None)
                load = tb0.i2[ij[1]]
                half_cv2 = 0.5 * load * 1e-12 * vdd ** 2
                for pk in ("rise_power", "fall_power"):
                    if pw is None or pk not in pw.tables:
                        continue
                    oe = pk.split("_")[0]
                    if oe not in by_out:
                        continue
                    x = (by_out[oe]["energy"] - half_cv2) * 1e12           # pJ
                    v = pw.tables[pk].at(*ij)
                    row(n, pk, where, v, x, within("power", v, x, half_cv2 * 1e12),
                        lim=limit("power", x, half_cv2 * 1e12))
                mid = (len(tb0.i1) // 2, len(tb0.i2) // 2)
                if ij == mid:
                    for e in res["edges"]:
                        caps.setdefault((n, t.related), {}).setdefault(e["in"], []).append(e["qin"] / vdd * 1e12)
            if t.sense in ("positive_unate", "negative_unate") and t.ttype == "combinational":
                ok = senses == {t.sense}
                row(n, "timing_sense", f"{t.related}->{t.pin}", t.sense, "/".join(sorted(senses)), ok)
    for (n, pin), qs in caps.items():
        got = lc[n].caps.get(pin, {})
        for edge in ("rise", "fall"):
            if f"{edge}_capacitance" not in got:
                row(n, f"{edge}_capacitance", pin, None, None, False, "missing")
                continue
            if edge not in qs:
                continue
            x = sum(qs[edge]) / len(qs[edge])
            v = got[f"{edge}_capacitance"]
            row(n, f"{edge}_capacitance", pin, v, x, within("cap", v, x))
        if all(k in got for k in ("capacitance", "rise_capacitance", "fall_capacitance")):
            mean = (got["rise_capacitance"] + got["fall_capacitance"]) / 2
            row(n, "capacitance", pin, got["capacitance"], mean,
                _rel_ok(got["capacitance"], mean, 0.01, 1e-6), "the mean of rise and fall")
    for (n, ti, tk, ij, kind, edge, la, out, pol, rs, cs, load, ntag, v) in cons:
        m = margin(v)
        where = f"{lc[n].timings[ti].pin} vs {lc[n].timings[ti].related} at ({ij[0]},{ij[1]})"
        nom = R.got.get(ntag)
        if nom is None:
            row(n, f"{kind} {tk}", where, v, None, False, "the nominal data->output delay did not settle")
            continue
        late = R.got[f"{n}:{kind}{ti}:{tk}:{ij[0]}:{ij[1]}:late:{v + m:.6f}"]["pass"]
        early = R.got[f"{n}:{kind}{ti}:{tk}:{ij[0]}:{ij[1]}:early:{v - m:.6f}"]["pass"]
        note = {(True, False): "", (False, False): f"fails at v + {m * 1e3:.0f} ps: optimistic",
                (True, True): f"passes at v - {m * 1e3:.0f} ps: pessimistic",
                (False, True): "passes early, fails late"}[(late, early)]
        row(n, f"{kind} {tk}", where, v, f"pass at +m: {late}, at -m: {early}", late and not early, note, lim=m)
    for n, c in lc.items():
        xs = []
        for k, (when, v) in enumerate(c.leakage):
            if c.kind == "physical":
                x = 0.0 if netlist.devices(nets[n]) == 0 else None
                row(n, "leakage_power", when or "-", v, x, x == 0.0 and v == 0.0, "no device")
                xs.append((0.0, 0.0))
                continue
            res = [r for tag, r in R.got.items() if tag.startswith(f"{n}:leak{k}:")]
            if not res or not all(r["held"] for r in res):
                row(n, "leakage_power", when or "-", v, None, False,
                    "the state was not held" if res else "not simulated")
                continue
            lo, hi = span([r["nW"] for r in res])
            ok = in_range("leak", v, lo, hi)
            row(n, "leakage_power", when or "-", v, lo if lo == hi else f"{lo:.4g}..{hi:.4g}", ok)
            xs.append((lo, hi))
        if c.cell_leakage is not None:
            mean_v = sum(v for _, v in c.leakage) / len(c.leakage) if c.leakage else 0.0
            row(n, "cell_leakage_power", "mean of the states", c.cell_leakage, mean_v,
                _rel_ok(c.cell_leakage, mean_v, 0.01, 1e-7))
            if xs and len(xs) == len(c.leakage):
                lo = sum(a for a, _ in xs) / len(xs)
                hi = sum(b for _, b in xs) / len(xs)
                row(n, "cell_leakage_power", "against the simulated states", c.cell_leakage,
                    lo if lo == hi else f"{lo:.4g}..{hi:.4g}", in_range("leak", c.cell_leakage, lo, hi))
        rows.extend(_limits(c))
        rows.extend(_arcs(c))
    failed = [r for r in rows if not r["ok"]]
    return {"template": tname, "liberty": str(lib_path), "corner": corner.name, "rows": rows,
            "failed": failed, "counts": _counts(rows), "every_point": sorted(every)}


def _base_load(c) -> float:
    for t in c.timings:
        for tb in t.tables.values():
            if "capacitance" in tb.var2:
                return tb.i2[0]
    return 0.0005


def _limits(c) -> list:
    out = []
    for pin, lim in c.limits.items():
        i1 = [tb.i1[-1] for t in c.timings for tb in t.tables.values()
              if (t.related == pin or t.pin == pin) and "transition" in tb.var1]
        i2 = [tb.i2[-1] for t in c.timings if t.pin == pin for tb in t.tables.values()
              if "capacitance" in tb.var2]
        if "max_transition" in lim and i1:
            out.append({"cell": c.name, "entry": "max_transition", "where": pin, "liberty": lim["max_transition"],
                        "xcheck": max(i1), "ok": math.isclose(lim["max_transition"], max(i1)), "note": "largest slew index"})
        if "max_capacitance" in lim and i2:
            out.append({"cell": c.name, "entry": "max_capacitance", "where": pin, "liberty": lim["max_capacitance"],
                        "xcheck": max(i2), "ok": math.isclose(lim["max_capacitance"], max(i2)), "note": "largest load index"})
    return out


def _arcs(c) -> list:
    """Every input an output depends on has an arc to it (latches: data and enable to the
    output, setup and hold of the data against the enable)."""
    have = {(t.related, t.pin) for t in c.timings if t.ttype in ("combinational", "rising_edge", "falling_edge")}
    cons = {(t.pin, t.related, t.ttype.split("_")[0]) for t in c.timings}
    want, wcons = set(), set()
    kind = c.kind
    if kind == "comb":
        for o in c.outputs:
            for p in c.inputs:
                rest = [q for q in c.inputs if q != p]
                if any(c.out_value(o, {**e, p: 0}) != c.out_value(o, {**e, p: 1}) for e in model.vectors(rest)):
                    want.add((p, o))
    elif kind == "latch":
        for o in c.outputs:
            la, _ = c.latch_of(o)
            want |= {(la.data, o), (la.enable, o)}
            wcons |= {(la.data, la.enable, "setup"), (la.data, la.enable, "hold")}
    elif kind == "celem":
        want = {(p, o) for o in c.outputs for p in c.inputs}
    missing = sorted(want - have) + sorted(wcons - cons)
    return [{"cell": c.name, "entry": "arcs", "where": f"{len(want) + len(wcons)} expected",
             "liberty": len(have) + len({x for x in cons if x in wcons}), "xcheck": len(want) + len(wcons),
             "ok": not missing, "note": "missing " + ", ".join(map(str, missing)) if missing else ""}]


def _counts(rows: list) -> dict:
    out = {}
    for r in rows:
        d = out.setdefault(r["entry"], [0, 0])
        d[0] += 1
        d[1] += 0 if r["ok"] else 1
    return out


def table(rep: dict, all_rows: bool = False) -> str:
    L = [f"xcheck {rep['template']} {rep['corner']}: {rep['liberty']}"]
    if rep.get("every_point"):
        kept = [r for r in rep["rows"] if r["cell"] in rep["every_point"] and shows_factor_of_2(r) is not None]
        near = sum(1 for r in kept if not shows_factor_of_2(r))
        L.append(f"  every point of every table: {', '.join(rep['every_point'])} (CI keeps their committed groups); "
                 f"{len(kept)} points, {near} so near zero that a factor of 2 is within the limit")
    for k, (n, bad) in sorted(rep["counts"].items()):
        L.append(f"  {k:28s} {n:5d} compared  {bad:4d} failed")
    for r in (rep["rows"] if all_rows else rep["failed"]):
        v, x = r["liberty"], r["xcheck"]
        fv = f"{v:.6g}" if isinstance(v, float) else str(v)
        fx = f"{x:.6g}" if isinstance(x, float) else str(x)
        L.append(f"  {'ok  ' if r['ok'] else 'FAIL'} {r['cell']:20s} {r['entry']:22s} {r['where']:44s} "
                 f"liberty {fv:>12s}  xcheck {fx:>12s}  {r['note']}")
    return "\n".join(L)
