"""ngspice benches on the RC netlist: one ngspice process per cell and corner.

Loading the kit models costs ~4 s per process, so a bench holds one instance of the cell
and loops over every point in a ``.control`` block (``alter`` of the PWL input sources and
of the load capacitor, one ``tran`` per point, ``meas``, ``echo``), which is also faster than
one big netlist because each ``tran`` takes its own time step.

Sections of a cell bench (what ``run_bench`` returns):
  * ``func``   -- transient: the inputs walk through input vectors (all 2^n in binary order
                  for 'comb'; a Gray cycle forwards then backwards for 'latch', so exactly one
                  input changes per step: transparent rise/fall, hold of 0 and 1, capture on
                  the enable edge with either data value); each output is sampled at the end
                  of the step and must be within 10 % of VDD of the expected rail;
  * ``tie``    -- DC: HI/LO with a 1 uA load (sink on HI, source into LO), within 2 % of VDD;
  * ``leak``   -- DC (gmin 1e-15, abstol 1e-16, so pA leakage is not swamped by gmin):
                  supply current per input vector;
  * ``grid``   -- per arc (input, output, side-input vector) and per (slew, load) point:
                  input rises at t0, falls at t1; 50 % delays, 20-80 % output transitions,
                  supply energy per window, input-pin charge, settle voltages.
Input waveforms are linear ramps; the 0-100 % ramp time is slew/0.6, so the 20-80 % time
equals the table's input slew (the kit's 'ramp' driver waveform does the same).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import WhrError
from ..tools import need, pdk_root
from .corners import Corner
from .expr import Expr, sensitizing, vectors

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
FUNC_TOL = 0.10        # outputs within 10 % of VDD of the rail
TIE_TOL = 0.02         # tie outputs within 2 % of VDD with a 1 uA load
TIE_LOAD = 1e-6        # A
SETTLE_TOL = 0.01      # a grid point must settle within 1 % of VDD before the next edge
WIN_MULT = 3           # each edge gets r + 3 windows before the next edge
# maximum time step: a fifth of the input ramp and 1/300 of the output window; against a run
# with 32x finer steps this keeps every table entry within 0.6 % (or 2 ps / 2 fJ) on whr__inv_1


def tmax_step(r: float, w: float) -> float:
    return min(r / 5, w / 300)


K_NS_PER_PF = 60.0     # window estimate: output transition ~ K * C / drive (ns)


@dataclass
class CellSpec:
    name: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    kind: str
    function: dict
    latch: dict | None = None
    drive: int = 1
    area: float = 0.0          # um2
    devices: int = 0

    def exprs(self) -> dict:
        return {o: Expr(self.function[o]) for o in self.outputs if o in self.function}


@dataclass
class Arc:
    pin: str
    out: str
    side: dict           # side-input values
    unate: str           # positive | negative

    @property
    def key(self) -> str:
        s = "".join(f"_{k}{v}" for k, v in sorted(self.side.items()))
        return f"{self.pin}__{self.out}{s}"


def arcs(spec: CellSpec) -> list:
    if spec.kind != "comb":
        return []
    out = []
    for o, e in spec.exprs().items():
        for pin in spec.inputs:
            for side, unate in sensitizing(e, spec.inputs, pin):
                out.append(Arc(pin, o, side, unate))
    return out


def geom(lo: float, hi: float, n: int) -> list:
    return [float(f"{lo * (hi / lo) ** (k / (n - 1)):.5g}") for k in range(n)]


def axes(drive: int, n: int = 7) -> tuple:
    """Slew 0.01..1.5 ns; load 0.0005..0.1 pF times the drive (geometric, n points)."""
    return geom(0.01, 1.5, n), geom(0.0005 * drive, 0.1 * drive, n)


# ------------------------------------------------------------------ netlist ----
def _num(v: float) -> str:
    return f"{v:.6g}"



def netlist_head(spec: CellSpec, corner: Corner, cload: float, with_models: bool = True) -> list:
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    L = [f"* whr.char bench: {spec.name} at {corner.name}"]
    if with_models:
        L.append(f".lib {lib} {corner.process}")
    L += [f".include {spec.netlist}", f".temp {_num(corner.temp)}",
          f"Vdd vdd 0 {_num(corner.vdd)}"]
    conn = []
    for p in spec.ports:
        if p in SUPPLY:
            conn.append(SUPPLY[p])
        elif p in spec.inputs:
            conn.append(f"in_{p}")
        elif p in spec.outputs:
            conn.append(f"out_{p}")
        else:
            raise WhrError(f"{spec.netlist}: port {p} of {spec.name} is neither a supply nor a signal pin")
    for p in spec.inputs:
        L.append(f"V_{p} in_{p} 0 PWL(0 0 1n 0)")
    L.append(f"X0 {' '.join(conn)} {spec.name}")
    for o in spec.outputs:
        L.append(f"C_{o} out_{o} 0 {_num(cload)}p")
        L.append(f"I_{o} out_{o} 0 0")
    return L


def _window(slew: float, cload: float, drive: int, stretch: float) -> float:
    r = slew / 0.6
    return stretch * (r + 0.3 + K_NS_PER_PF * cload / max(drive, 1))


def func_sequence(spec: CellSpec) -> list:
    """[(vector, {output: expected 0/1 or None})] for the functional transient."""
    ex = spec.exprs()
    seq = []
    if spec.kind == "comb":
        for env in vectors(spec.inputs):
            seq.append((env, {o: e.eval(env) for o, e in ex.items()}))
    elif spec.kind == "latch":
        if not spec.latch or "enable" not in spec.latch or "data_in" not in spec.latch:
            raise WhrError(f"{spec.name}: KIND 'latch' needs LATCH = {{'enable': .., 'data_in': ..}}")
        en, d = Expr(spec.latch["enable"]), Expr(spec.latch["data_in"])
        n = len(spec.inputs)
        gray = [k ^ (k >> 1) for k in range(2 ** n)]
        walk = gray + [gray[0]] + list(reversed(gray[1:])) + [gray[0]]
        iq = None
        for g in walk:
            env = {p: (g >> (n - 1 - i)) & 1 for i, p in enumerate(spec.inputs)}
            if en.eval(env):
                iq = d.eval(env)
            want = {}
            for o, e in ex.items():
                want[o] = None if iq is None else e.eval({**env, "IQ": iq, "IQN": 1 - iq})
            seq.append((env, want))
    return seq


def control_func(spec: CellSpec, corner: Corner, cload: float) -> tuple:
    seq = func_sequence(spec)
    ramp = 0.05 / 0.6
    period = 0.5 + 4 * _window(0.05, cload, spec.drive, 1.0)
    L = []
    for p in spec.inputs:
        pts, prev = [], None
        for k, (env, _) in enumerate(seq):
            v = corner.vdd * env[p]
            t = k * period
            if k == 0:
                pts.append((0.0, v))
            elif v != prev:
                pts += [(t, prev), (t + ramp, v)]
            prev = v
        pts.append((len(seq) * period, prev))
        L.append(f"alter @V_{p}[pwl] = [ {' '.join(f'{_num(t)}e-9 {_num(v)}' for t, v in pts)} ]")
    tstop = len(seq) * period
    tm = period / 200
    L.append(f"tran {_num(tm)}n {_num(tstop)}n 0 {_num(tm)}n")
    for k, (_, want) in enumerate(seq):
        for o in want:
            L.append(f"meas tran f_{k}_{o} find v(out_{o}) at={_num((k + 1) * period - ramp)}n")
            L.append(f"echo FUNC {k} {o} $&f_{k}_{o}")
    L.append("destroy all")
    return L, seq


def control_leak(spec: CellSpec, corner: Corner) -> list:
    L = ["option gmin=1e-15 abstol=1e-16"]
    for k, env in enumerate(vectors(spec.inputs)):
        for p in spec.inputs:
            v = corner.vdd * env[p]
            L.append(f"alter @V_{p}[pwl] = [ 0 {_num(v)} 1 {_num(v)} ]")
        L += ["op", f"let l_{k} = vdd#branch", f"echo LEAK {k} $&l_{k}", "destroy all"]
    L.append("option gmin=1e-12 abstol=1e-12")
    return L


def control_tie(spec: CellSpec) -> list:
    L = []
    for o in spec.outputs:
        val = spec.function.get(o, "").strip()
        if val not in ("0", "1"):
            raise WhrError(f"{spec.name}: tie output {o} has FUNCTION {val!r}, expected '0' or '1'")
        # ngspice current source n+ n- I: current flows n+ -> source -> n-
        L.append(f"alter I_{o} dc={_num(TIE_LOAD if val == '1' else -TIE_LOAD)}")
    L += ["option gmin=1e-15 abstol=1e-16", "op"]
    for o in spec.outputs:
        L += [f"let t_{o} = v(out_{o})", f"echo TIE {o} $&t_{o}"]
    L += ["destroy all", "option gmin=1e-12 abstol=1e-12"]
    for o in spec.outputs:
        L.append(f"alter I_{o} dc=0")
    return L


def control_point(arc: Arc, spec: CellSpec, corner: Corner, slew: float, cload: float,
                  tag: str, stretch: float, cbase: float) -> list:
    vdd = corner.vdd
    r = slew / 0.6
    w = _window(slew, cload, spec.drive, stretch)
    t0 = 0.05
    t1 = t0 + r + WIN_MULT * w
    te = t1 + r + WIN_MULT * w
    tm = tmax_step(r, w)
    out_first = "rise" if arc.unate == "positive" else "fall"
    out_second = "fall" if out_first == "rise" else "rise"
    lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    L = []
    for o in spec.outputs:
        L.append(f"alter C_{o} c={_num(cload if o == arc.out else cbase)}p")
    L.append(f"alter @V_{arc.pin}[pwl] = [ 0 0 {_num(t0)}e-9 0 {_num(t0 + r)}e-9 {_num(vdd)} "
             f"{_num(t1)}e-9 {_num(vdd)} {_num(t1 + r)}e-9 0 ]")
    L.append(f"tran {_num(tm)}n {_num(te)}n 0 {_num(tm)}n")
    vin, vout = f"v(in_{arc.pin})", f"v(out_{arc.out})"

    def slew_meas(name, edge, td):
        a, b = (lo, hi) if edge == "rise" else (hi, lo)
        return (f"meas tran {name} trig {vout} val={_num(a)} td={_num(td)}n {edge}=1 "
                f"targ {vout} val={_num(b)} td={_num(td)}n {edge}=1")
    L += [f"meas tran d1 trig {vin} val={_num(mid)} rise=1 targ {vout} val={_num(mid)} {out_first}=1",
          f"meas tran d2 trig {vin} val={_num(mid)} td={_num(t1)}n fall=1 "
          f"targ {vout} val={_num(mid)} td={_num(t1)}n {out_second}=1",
          slew_meas("s1", out_first, 0), slew_meas("s2", out_second, t1),
          f"meas tran e1 integ i(Vdd) from=0 to={_num(t1)}n",
          f"meas tran e2 integ i(Vdd) from={_num(t1)}n to={_num(te)}n",
          f"meas tran q1 avg i(Vdd) from={_num(t1 - 0.05 * (t1 - t0))}n to={_num(t1)}n",
          f"meas tran q2 avg i(Vdd) from={_num(te - 0.05 * (te - t1))}n to={_num(te)}n",
          f"meas tran c1 integ i(V_{arc.pin}) from=0 to={_num(t1)}n",
          f"meas tran c2 integ i(V_{arc.pin}) from={_num(t1)}n to={_num(te)}n",
          f"meas tran v1 find {vout} at={_num(t1 - tm)}n",
          f"meas tran v2 find {vout} at={_num(te - 2 * tm)}n",
          f"echo PT {tag} {_num(t1)} {_num(te - t1)} $&d1 $&d2 $&s1 $&s2 $&e1 $&e2 $&q1 $&q2 "
          f"$&c1 $&c2 $&v1 $&v2",
          "destroy all"]
    return L


def control_arc_side(arc: Arc, spec: CellSpec, corner: Corner) -> list:
    L = []
    for p, v in sorted(arc.side.items()):
        x = corner.vdd * v
        L.append(f"alter @V_{p}[pwl] = [ 0 {_num(x)} 1 {_num(x)} ]")
    return L


# ------------------------------------------------------------------ running ----
def run_ngspice(deck: str, work: Path, timeout: int = 1800) -> str:
    need("ngspice")
    work.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / "libs.tech" / "combined" / "spinit"
    if init.exists():
        shutil.copyfile(init, work / ".spiceinit")
    (work / "bench.spice").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=work, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise WhrError(f"{work / 'bench.spice'}: ngspice timed out after {timeout} s") from None
    (work / "ngspice.log").write_text(p.stdout)
    if p.returncode != 0 or "BENCH_END" not in p.stdout:
        err = next((l.strip() for l in p.stdout.splitlines()
                    if re.search(r"error|fatal|not found|interrupted", l, re.I)), f"exit code {p.returncode}")
        raise WhrError(f"{work / 'bench.spice'}: ngspice failed ({err}; log {work / 'ngspice.log'})")
    return p.stdout


def _f(tok: str):
    try:
        v = float(tok)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def deck(head: list, control: list) -> str:
    return "\n".join(head + [".control", "set num_threads=1"] + control +
                     ["echo BENCH_END", ".endc", ".end"]) + "\n"


@dataclass
class BenchResult:
    cell: str
    corner: str
    func: dict = field(default_factory=dict)      # {'ok', 'checks': [...], 'note'}
    leak: list = field(default_factory=list)      # [(env, nW)]
    grid: dict = field(default_factory=dict)      # arc key -> {'arc', 'points': {(i,j): {...}}}
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    seconds: float = 0.0


def _parse_points(text: str) -> dict:
    pts = {}
    for m in re.finditer(r"^PT (\S+) (.*)$", text, re.M):
        pts[m[1]] = [_f(x) for x in m[2].split()]
    return pts


def _point_values(vals: list, arc: Arc, corner: Corner, cload: float) -> dict | None:
    """Turn one PT line into table quantities; None if a measurement is missing/unsettled."""
    if vals is None or len(vals) != 14 or any(v is None for v in vals):
        return None
    w1, w2, d1, d2, s1, s2, e1, e2, q1, q2, c1, c2, v1, v2 = vals
    vdd = corner.vdd
    first_high = arc.unate == "positive"
    want1, want2 = (vdd, 0.0) if first_high else (0.0, vdd)
    if abs(v1 - want1) > SETTLE_TOL * vdd or abs(v2 - want2) > SETTLE_TOL * vdd:
        return None
    # supply energy per window minus the settled static current over the window (J)
    en1 = -vdd * (e1 - q1 * w1 * 1e-9)
    en2 = -vdd * (e2 - q2 * w2 * 1e-9)
    half_cv2 = 0.5 * cload * 1e-12 * vdd ** 2
    # first window: input rises
    rise = {"delay": d1, "slew": s1, "energy": en1} if first_high else {"delay": d2, "slew": s2, "energy": en2}
    fall = {"delay": d2, "slew": s2, "energy": en2} if first_high else {"delay": d1, "slew": s1, "energy": en1}
    return {
        "cell_rise": rise["delay"] * 1e9, "cell_fall": fall["delay"] * 1e9,
        "rise_transition": rise["slew"] * 1e9, "fall_transition": fall["slew"] * 1e9,
        # kit convention: the 1/2 C V^2 of the load is folded in: rise_power = E_supply(rise)
        # - 1/2 C V^2 (= internal + 1/2 C V^2), fall_power = E_supply(fall) - 1/2 C V^2
        "rise_power": (rise["energy"] - half_cv2) * 1e12, "fall_power": (fall["energy"] - half_cv2) * 1e12,
        # input pin charge: rising input (window 1) and falling input (window 2), pF
        "cin_rise": -c1 / vdd * 1e12, "cin_fall": c2 / vdd * 1e12,
    }


def run_bench(spec: CellSpec, corner: Corner, work: Path, slews: list, loads: list,
              stretch: float = 1.0) -> BenchResult:
    """The full bench for one cell at one corner (see module docstring)."""
    t_start = time.monotonic()
    res = BenchResult(spec.name, corner.name, slews=list(slews), loads=list(loads))
    cbase = loads[0]
    head = netlist_head(spec, corner, cbase, with_models=spec.devices > 0)
    control, seq, all_arcs = [], [], []
    if spec.kind in ("comb", "latch"):
        c, seq = control_func(spec, corner, loads[len(loads) // 2])
        control += c
    if spec.kind == "tie":
        control += control_tie(spec)
    if spec.kind in ("comb", "tie"):
        control += control_leak(spec, corner)
    if spec.kind == "comb":
        all_arcs = arcs(spec)
        for a in all_arcs:
            control += control_arc_side(a, spec, corner)
            for i, s in enumerate(slews):
                for j, cl in enumerate(loads):
                    control += control_point(a, spec, corner, s, cl, f"{a.key}:{i}:{j}", stretch, cbase)
            # restore the side inputs' default (0) for the next arc
            control += [f"alter @V_{p}[pwl] = [ 0 0 1 0 ]" for p in a.side]
    text = run_ngspice(deck(head, control), work)

    # functional ----------------------------------------------------------------
    checks, ok = [], True
    if spec.kind in ("comb", "latch"):
        got = {(int(m[1]), m[2]): _f(m[3]) for m in re.finditer(r"^FUNC (\d+) (\S+) (\S+)", text, re.M)}
        for k, (env, want) in enumerate(seq):
            for o, w in want.items():
                v = got.get((k, o))
                if w is None:
                    continue
                good = v is not None and abs(v - w * corner.vdd) <= FUNC_TOL * corner.vdd
                ok &= good
                checks.append({"step": k, "inputs": env, "output": o, "want": w, "volts": v, "ok": good})
        if not checks:
            ok = False
        res.func = {"ok": ok, "checks": checks, "note": f"{len(checks)} samples, tolerance {FUNC_TOL:.0%} of VDD"}
    elif spec.kind == "tie":
        got = {m[1]: _f(m[2]) for m in re.finditer(r"^TIE (\S+) (\S+)", text, re.M)}
        for o in spec.outputs:
            w = 1 if spec.function[o].strip() == "1" else 0
            v = got.get(o)
            good = v is not None and abs(v - w * corner.vdd) <= TIE_TOL * corner.vdd
            ok &= good
            checks.append({"output": o, "want": w, "volts": v, "load_A": TIE_LOAD, "ok": good})
        res.func = {"ok": ok and bool(checks), "checks": checks,
                    "note": f"1 uA load, tolerance {TIE_TOL:.0%} of VDD"}
    # leakage -------------------------------------------------------------------
    if spec.kind in ("comb", "tie"):
        got = {int(m[1]): _f(m[2]) for m in re.finditer(r"^LEAK (\d+) (\S+)", text, re.M)}
        for k, env in enumerate(vectors(spec.inputs)):
            if got.get(k) is None:
                raise WhrError(f"{work / 'bench.spice'}: no leakage result for vector {env}")
            res.leak.append((env, -got[k] * corner.vdd * 1e9))
    # timing grid ---------------------------------------------------------------
    pts = _parse_points(text)
    for a in all_arcs:
        table = {}
        for i in range(len(slews)):
            for j, cl in enumerate(loads):
                v = _point_values(pts.get(f"{a.key}:{i}:{j}"), a, corner, cl)
                if v is None:
                    if stretch < 9:      # unsettled or missing: widen every window and rerun
                        return run_bench(spec, corner, work, slews, loads, stretch * 3)
                    raise WhrError(f"{work / 'bench.spice'}: {a.key} point slew {slews[i]} ns load "
                                   f"{cl} pF did not settle or failed to measure")
                table[(i, j)] = v
        res.grid[a.key] = {"arc": a, "points": table}
    res.seconds = time.monotonic() - t_start
    return res


def run_point(spec: CellSpec, corner: Corner, work: Path, arc: Arc, slew: float, cload: float,
              cbase: float) -> dict:
    """One (slew, load) point of one arc in its own ngspice process (the re-simulation)."""
    head = netlist_head(spec, corner, cbase)
    for stretch in (1.0, 3.0, 9.0):
        control = control_arc_side(arc, spec, corner) + \
            control_point(arc, spec, corner, slew, cload, "resim", stretch, cbase)
        text = run_ngspice(deck(head, control), work)
        v = _point_values(_parse_points(text).get("resim"), arc, corner, cload)
        if v is not None:
            return v
    raise WhrError(f"{work / 'bench.spice'}: re-simulation point did not settle")


# ------------------------------------------------------------------ tap -------
def tap_check(spec: CellSpec, corner: Corner, work: Path) -> dict:
    """DC: 1 V on VPB (VPWR at 0 V) and on VNB (VGND at 0 V); R = 1 V / I.  Tied if R < 100 ohm."""
    for p in ("VPWR", "VPB", "VGND", "VNB"):
        if p not in spec.ports:
            raise WhrError(f"{spec.netlist}: {spec.name} has no port {p}")
    conn = {"VPWR": "0", "VGND": "0", "VPB": "pb", "VNB": "nb"}
    head = [f"* whr.char well-tie check: {spec.name}", f".include {spec.netlist}",
            "Vpb pb 0 1", "Vnb nb 0 1",
            f"X0 {' '.join(conn[p] for p in spec.ports)} {spec.name}"]
    control = ["option gmin=1e-15", "op", "let ip = vpb#branch", "let in = vnb#branch",
               "echo TAP $&ip $&in", "destroy all"]
    text = run_ngspice(deck(head, control), work)
    m = re.search(r"^TAP (\S+) (\S+)", text, re.M)
    if not m or _f(m[1]) is None or _f(m[2]) is None:
        raise WhrError(f"{work / 'bench.spice'}: no well-tie result")
    r = {}
    for name, tok in (("VPB-VPWR", m[1]), ("VNB-VGND", m[2])):
        i = abs(_f(tok))
        r[name] = 1.0 / i if i > 0 else math.inf
    ok = all(v < TAP_MAX_OHM for v in r.values())
    return {"ok": ok, "ohm": r, "note": f"DC 1 V across each pair, tied if R < {TAP_MAX_OHM:g} ohm"}


TAP_MAX_OHM = 100.0
