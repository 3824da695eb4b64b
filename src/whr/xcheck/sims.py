"""The cross-check's simulations: stimuli written from what a Liberty cell claims, one
ngspice process per job, waveforms written with ``wrdata`` and measured here (numpy), not
by ngspice's ``meas``.

A simulation (Sim) is a set of piecewise-linear input waveforms, the output loads, a stop
time and a largest time step.  Its kind says how it is measured:

  edges   an input pin rises at t0 and falls at t1 (comb and latch data arcs, C-element
          arcs) or an enable opens at t0 and t1 (latch enable arcs): per edge the 50 %
          delay, the 20-80 % output transition, the supply energy of the edge's window less
          the window's static energy, and the charge the switching pin's source delivers
          during its ramp; an edge whose output or supply current has not settled by the
          window's end is simulated again in a window 3 and 9 times as long;
  nominal the data pin of an open latch switches once (the nominal data -> output delay);
  setup / hold  the data pin switches at a skew from the closing enable edge: pass or fail
          by the Liberty header's criteria;
  leak    a state written by a transient and held for one second: the supply power at the
          end (every slow internal node has settled by then: a 1/t charging tail of nA at
          5 ns is 10 aA at 1 s), and the output level, which must be the state's.

Inputs are linear ramps whose 0-100 % time is the table's 20-80 % slew / 0.6; edges that
only prepare a state take FAST.  The supply source feeds VPWR and VPB; VGND and VNB are
ground.  gmin 1e-15 S and abstol 1e-16 A for the leakage runs (gmin across every junction
would otherwise add pA), gear integration for their one-second holds.
"""
from __future__ import annotations

import hashlib
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import spice
from ..atomic import atomic_write
from ..corners import Corner
from ..errors import WhrError

FAST = 0.02            # ns: 0-100 % ramp of an edge that only prepares a state
HOLD = 1e9             # ns: a leakage state is held one second
SETTLE = 0.01          # an edge's output must end within 1 % of VDD of its rail
TRIES = 3              # windows W, 3 W, 9 W for an edge that has not settled
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def ramp(slew: float) -> float:
    """0-100 % ramp time of a 20-80 % slew (ns)."""
    return slew / 0.6


def tmax_of(r: float) -> float:
    """Largest time step (ns): a tenth of the input ramp, 5-20 ps (ngspice's own error
    control takes smaller steps where the waveforms bend; every ramp corner is a breakpoint)."""
    return max(0.005, min(r / 10.0, 0.02))


@dataclass
class Sim:
    tag: str
    kind: str                       # edges | nominal | setup | hold | leak
    pwl: dict                       # pin -> [(t ns, V)]
    loads: dict                     # output -> pF
    tstop: float                    # ns
    tmax: float                     # ns
    meta: dict = field(default_factory=dict)


def _n(x: float) -> str:
    return f"{x:.6g}"


def _s(ns: float) -> str:
    """ns -> seconds, for ngspice."""
    return f"{ns * 1e-9:.9g}"


def deck_head(cell: str, ports: list, netlist: Path, inputs: list, outputs: list,
              corner: Corner) -> list:
    """The lines of a deck before its simulations: models, netlist, sources, the instance."""
    sha = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:16]
    L = [f"* whr.xcheck: {cell} at {corner.name} (netlist sha256 {sha})",
         *spice.model_lines(corner, Path(netlist)), f".include {netlist}", f".temp {_n(corner.temp)}",
         f"Vdd vdd 0 {_n(corner.vdd)}"]
    conn = []
    for p in ports:
        if p in SUPPLY:
            conn.append(SUPPLY[p])
        elif p in inputs:
            conn.append(f"in_{p}")
        elif p in outputs:
            conn.append(f"out_{p}")
        else:
            raise WhrError(f"{netlist}: port {p} of {cell} is neither a supply nor a Liberty pin")
    for p in inputs:
        L.append(f"V_{p} in_{p} 0 PWL(0 0 1 0)")
    for o in outputs:
        L.append(f"C_{o} out_{o} 0 1f")
    L.append(f"X0 {' '.join(conn)} {cell}")
    return L + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                "option numdgt=12"]


def sim_lines(k: int, s: Sim, inputs: list, outputs: list) -> list:
    """The control lines of simulation number k of a deck (its waveforms into sim<k>.dat)."""
    L = []
    for p in inputs:
        pts = s.pwl.get(p, [(0.0, 0.0)])
        if len(pts) == 1:
            pts = [pts[0], (pts[0][0] + 1.0, pts[0][1])]
        L.append(f"alter @V_{p}[pwl] = [ " + " ".join(f"{_s(t)} {_n(v)}" for t, v in pts) + " ]")
    for o in outputs:
        L.append(f"alter C_{o} c={s.loads.get(o, 0.0005) * 1e-12:.9g}")
    if s.kind == "leak":
        L.append("option gmin=1e-15 abstol=1e-16 method=gear")
    L.append(f"tran {_s(s.tmax)} {_s(s.tstop)} 0 {_s(s.tmax)}")
    vecs = ["i(vdd)"] + [f"v(in_{p})" for p in inputs] + [f"v(out_{o})" for o in outputs] + \
           [f"i(v_{p.lower()})" for p in inputs]
    L.append(f"wrdata sim{k}.dat {' '.join(vecs)}")
    if s.kind == "leak":
        L.append("option gmin=1e-12 abstol=1e-12 method=trap")
    L.append("destroy all")
    return L


def deck(cell: str, ports: list, netlist: Path, inputs: list, outputs: list,
         corner: Corner, sims: list, head: list | None = None) -> str:
    L = list(head or deck_head(cell, ports, netlist, inputs, outputs, corner))
    for k, s in enumerate(sims):
        L += sim_lines(k, s, inputs, outputs)
    L += ["echo BENCH_END", ".endc", ".end"]
    return "\n".join(L) + "\n"


class Wave(dict):
    """Vectors by name, case-blind (ngspice writes node names in lower case)."""

    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())


def read_wave(path: Path) -> dict:
    """{vector name: array} of one wrdata file (single scale, names on the first line)."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WhrError(f"{path}: unreadable waveform file")
    return Wave({n.lower(): data[:, k] for k, n in enumerate(names)})


# ------------------------------------------------------------ measuring ------
def cross(t, v, level: float, rising: bool, after: float) -> float | None:
    """First time after `after` at which v crosses level in the given direction."""
    k0 = int(np.searchsorted(t, after))
    if k0 >= len(t):
        return None
    a, b = v[k0:-1] - level, v[k0 + 1:] - level
    hit = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    if not len(hit):
        return None
    k = k0 + int(hit[0])
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def at(t, v, x: float) -> float:
    return float(np.interp(x, t, v))


def integ(t, y, a: float, b: float) -> float:
    """Integral of y over [a, b] (trapezoids, the end points interpolated)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([at(t, y, a)], y[m], [at(t, y, b)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def measure_edges(w: dict, sim: Sim, vdd: float) -> dict | None:
    """Per measured edge {in, out, delay, trans, energy, qin}; None if an edge did not settle."""
    t = w["time"] * 1e9
    pin, out = sim.meta["pin"], sim.meta["out"]
    vin, vout = w[f"v(in_{pin})"], w[f"v(out_{out})"]
    isup = -w["i(vdd)"]                     # current the supply delivers, A
    iin = -w[f"i(v_{pin.lower()})"]
    res = []
    for e in sim.meta["edges"]:
        t_in, r, t_end = e["t"], e["r"], e["end"]
        rising_in = e["in"] == "rise"
        if e.get("charge_only"):
            qin = integ(t, iin, t_in, t_in + r) * 1e-9
            res.append({"in": e["in"], "charge_only": True, "qin": abs(qin)})
            continue
        v_before = at(t, vout, t_in)
        v_after = at(t, vout, t_end - 1e-3)
        if abs(v_after - round(v_after / vdd) * vdd) > SETTLE * vdd or \
           abs(v_before - round(v_before / vdd) * vdd) > SETTLE * vdd:
            return None
        if round(v_before / vdd) == round(v_after / vdd):
            return None         # not switched within the window: a longer one (check.py), then a failed row
        rising_out = v_after > v_before
        t_i = cross(t, vin, vdd / 2, rising_in, t_in - 1e-6)
        t_o = cross(t, vout, vdd / 2, rising_out, t_in - 1e-6)
        lo = cross(t, vout, 0.2 * vdd if rising_out else 0.8 * vdd, rising_out, t_in - 1e-6)
        hi = cross(t, vout, 0.8 * vdd if rising_out else 0.2 * vdd, rising_out, t_in - 1e-6)
        if None in (t_i, t_o, lo, hi):
            return None
        span = t_end - t_in
        tail = (t > t_end - 0.1 * span) & (t < t_end)
        p_static = vdd * float(np.mean(isup[tail])) if tail.any() else 0.0
        energy = vdd * integ(t, isup, t_in, t_end) * 1e-9 - p_static * span * 1e-9      # J
        # the supply current must be back to a steady level by the window's end: a redundant
        # latch's other copies and voter may still be switching after the output settled
        # (their energy is the edge's); more than 1 % of the edge's energy (0.05 fJ at
        # least) drawn above the tail's least current in the tail: a longer window
        if tail.sum() > 2:
            resid = vdd * integ(t, isup - float(np.min(isup[tail])), t_end - 0.1 * span, t_end) * 1e-9
            if resid > 0.01 * abs(energy) + 5e-17:
                return None
        qin = integ(t, iin, t_in, t_in + r) * 1e-9                                      # C
        res.append({"in": e["in"], "out": "rise" if rising_out else "fall", "delay": t_o - t_i,
                    "trans": hi - lo, "energy": energy, "qin": abs(qin)})
    return {"edges": res}


def measure_nominal(w: dict, sim: Sim, vdd: float) -> dict | None:
    t = w["time"] * 1e9
    d, q = w[f"v(in_{sim.meta['pin']})"], w[f"v(out_{sim.meta['out']})"]
    new_q = sim.meta["new_q"]
    if abs(at(t, q, t[-1]) - new_q * vdd) > SETTLE * vdd:
        return None
    t_d = cross(t, d, vdd / 2, sim.meta["edge"] == "rise", 0.0)
    t_q = cross(t, q, vdd / 2, new_q == 1, 0.0)
    if t_d is None or t_q is None:
        return None
    return {"delay": t_q - t_d}


def measure_constraint(w: dict, sim: Sim, vdd: float) -> dict:
    """{'pass': bool}: setup passes when the output is past 50 % toward the new value at
    t(data 50 %) + 1.1 x the nominal delay and ends within 10 % of VDD of the new rail;
    hold passes when the output stays within 10 % of VDD of the old rail from the start
    of the closing enable ramp to the end."""
    t = w["time"] * 1e9
    m = sim.meta
    d, q = w[f"v(in_{m['pin']})"], w[f"v(out_{m['out']})"]
    if sim.kind == "setup":
        t_d = cross(t, d, vdd / 2, m["edge"] == "rise", 0.0)
        if t_d is None:
            raise WhrError(f"{sim.tag}: the data pin did not switch")
        v_at = at(t, q, t_d + 1.1 * m["nominal"])
        v_end = at(t, q, t[-1])
        if m["new_q"]:
            ok = v_at > vdd / 2 and v_end > 0.9 * vdd
        else:
            ok = v_at < vdd / 2 and v_end < 0.1 * vdd
    else:
        sel = t >= m["close_start"]
        if m["old_q"]:
            ok = bool(np.min(q[sel]) > 0.9 * vdd)
        else:
            ok = bool(np.max(q[sel]) < 0.1 * vdd)
    return {"pass": bool(ok)}


def measure_leak(w: dict, sim: Sim, vdd: float) -> dict:
    t = w["time"] * 1e9
    isup = -w["i(vdd)"]
    n = max(3, len(t) // 20)
    p = vdd * float(np.mean(isup[-n:])) * 1e9          # nW
    outs = {o: at(t, w[f"v(out_{o})"], t[-1]) for o in sim.meta["outputs"]}
    held = all(abs(outs[o] - v * vdd) <= 0.1 * vdd for o, v in sim.meta["expect"].items())
    return {"nW": p, "held": held, "outs": outs}


MEASURE = {"edges": measure_edges, "nominal": measure_nominal, "setup": measure_constraint,
           "hold": measure_constraint, "leak": measure_leak}


# ------------------------------------------------------------ running --------
def run_job(cell: str, ports: list, netlist: str, inputs: list, outputs: list,
            corner: Corner, sims: list, work: str) -> dict:
    """Simulate sims in one ngspice process; {tag: measurement or None (did not settle)}.
    Each simulation's result is cached by its own one-simulation deck and the netlist
    text, so a changed Liberty re-runs only the simulations whose stimuli it changed."""
    work = Path(work)
    cache = work.parent.parent / "cache"
    head = deck_head(cell, ports, Path(netlist), inputs, outputs, corner)
    # a simulation's key: the deck that runs it alone, the netlist and how it is measured
    common = "\n".join(head) + Path(netlist).read_text() + Path(__file__).read_text()
    keys = {s.tag: hashlib.sha256((common + "\n".join(sim_lines(0, s, inputs, outputs)) +
                                   s.kind + json.dumps(s.meta, sort_keys=True, default=str))
                                  .encode()).hexdigest()[:24] for s in sims}
    out, todo = {}, []
    for s in sims:
        f = cache / f"{keys[s.tag]}.json"
        if f.is_file():
            out[s.tag] = json.loads(f.read_text())
        else:
            todo.append(s)
    if not todo:
        return out
    text = deck(cell, ports, Path(netlist), inputs, outputs, corner, todo, head)
    t0 = time.monotonic()
    spice.run(text, work, name="xcheck.spice")
    (work / "seconds").write_text(f"{time.monotonic() - t0:.1f} {' '.join(sorted({s.kind for s in todo}))}\n")
    for k, s in enumerate(todo):
        f = work / f"sim{k}.dat"
        if not f.is_file():
            raise WhrError(f"{work / 'xcheck.spice'}: no waveform of {s.tag} (log {work / 'ngspice.log'})")
        out[s.tag] = MEASURE[s.kind](read_wave(f), s, corner.vdd)
        f.unlink()
        atomic_write(cache / f"{keys[s.tag]}.json", json.dumps(out[s.tag]))
    return out
