"""ngspice benches on the RC netlist of one cell.

A bench holds one instance of the cell and loops over its points in a ``.control`` block
(``alter`` of the PWL input sources and of the load capacitor, one ``tran`` per point,
``meas``, ``echo``): faster than one big netlist, since each ``tran`` takes its own time
step, and the kit models are loaded once per process (model_lines: 0.1 s for the MOS part).
The driver (run.py) runs one process per cell, corner and arc, plus one per latch
constraint kind, in a process pool.

Sections (what ``run_bench`` returns):
  * ``func``   -- transient walk, one input change per step: comb every input vector; latch
                  transparent 0/1, hold of 0 and of 1 with the data at both values, capture on
                  the opening edge, closing at 0 and 1; celem a Gray cycle forwards and back.
                  Each output is sampled at the end of the step: within 10 % of VDD of the rail;
  * ``tie``    -- DC: HI/LO with a 1 uA load (sink on HI, source into LO), within 2 % of VDD;
  * ``leak``   -- supply current per input vector (DC, gmin 1e-15, abstol 1e-16) or, for a
                  latch, per (inputs, stored state) from a DC point seeded with the node
                  voltages of a transient that wrote the state (see leak_latch_dc); for a
                  C-element per (inputs, held output) at the end of a 0.1 s hold in a transient
                  that wrote the state (see control_leak_celem);
  * ``grid``   -- per arc and per (slew, load) point: input rises at t0, falls at t1 (latch
                  enable arcs: data preset behind the closed latch, enable opens; C-element
                  arcs: the other inputs preset to the switching value, the pin under test is
                  the last to switch); 50 % delays,
                  20-80 % output transitions, supply energy per window, input-pin charge over
                  the ramp, settle voltages; points that do not settle are re-run longer;
  * ``run_constraints`` -- latch setup/hold by bisection (see control_constraint).
Input waveforms are linear ramps; the 0-100 % ramp time is slew/0.6, so the 20-80 % time
equals the table's input slew (the kit's 'ramp' driver waveform does the same).
"""
from __future__ import annotations

import math
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from ..errors import WhrError
from ..corners import Corner
from ..spice import model_lines
from .expr import Expr, sensitizing, vectors

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
FUNC_TOL = 0.10        # outputs within 10 % of VDD of the rail
TIE_TOL = 0.02         # tie outputs within 2 % of VDD with a 1 uA load
TIE_LOAD = 1e-6        # A
SETTLE_TOL = 0.01      # a grid point must settle within 1 % of VDD before the next edge
WIN_MULT = 3           # each edge gets r + 3 windows w before the next edge
WIN_BASE = 0.3         # ns, intrinsic part of the window estimate w
# Time step.  A dense train of breakpoints (a PULSE source with NP pulses, 4 corners per
# period w/BP_FINE) covers [edge, edge + w]: ngspice cuts its step at every breakpoint, so the
# edges are resolved finely while the settling tail runs at the coarse maximum step w/BP_COARSE.
# Against a run with ~30x finer steps everywhere this keeps delays, transitions and energies of
# whr__clkbuf_4 within 0.4 % and input capacitance within 1.5 %, at 1/4 of the run time.
# A point whose output edge ends outside the dense span is re-run with a longer window.
BP_FINE = 40
BP_COARSE = 30
RAMP_POINTS = 6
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

    celem: dict | None = None  # KIND 'celem': {'inputs': [...], 'inverting': bool}
    # a per-bit view of a multi-bit cell (KIND 'mlatch'): the cell's subcircuit, the other
    # bits' data inputs held (pin -> level) and their outputs loaded but not measured
    subckt: str = ""
    held: dict = field(default_factory=dict)
    loaded: list = field(default_factory=list)
    view_of: str = ""
    resim_only: bool = False   # check mode: only the re-simulation point of this view
    leak_check: bool = False   # check mode: a resim_only view that also gives its leakage states
    check_only: bool = False   # check mode: the functional check only (tables committed)
    constraints_of: str = ""   # a later bit's view: setup and hold are this (bit 0's) view's

    def exprs(self) -> dict:
        if self.kind == "celem":
            return {}
        return {o: Expr(self.function[o]) for o in self.outputs if o in self.function}


@dataclass
class Arc:
    pin: str             # related input pin
    out: str
    side: dict           # side-input values held during the arc
    unate: str           # positive | negative (comb); for 'edge' arcs: 'non'
    kind: str = "comb"   # comb (combinational; a latch's transparent D->Q) | edge (enable->Q)
                         # | celem (C-element: the last input to switch -> Q)
    env1: dict = field(default_factory=dict)   # input vector settled after window 1
    env2: dict = field(default_factory=dict)   # ... after window 2
    in_first: str = "rise"                     # direction of the input's first edge

    @property
    def key(self) -> str:
        s = "".join(f"_{k}{v}" for k, v in sorted(self.side.items()))
        return f"{self.pin}__{self.out}{s}" + ("__edge" if self.kind == "edge" else "")

    @property
    def out_first(self) -> str:
        """Direction of the output's edge in window 1."""
        return "fall" if self.unate == "negative" else "rise"


@dataclass(frozen=True)
class LatchInfo:
    enable: str          # enable pin
    open_level: int      # enable level at which the latch is transparent
    data: str            # data pin
    data_pol: int        # 1: IQ = D, 0: IQ = !D
    outputs: dict        # output -> level of the output when IQ = 1


def latch_info(spec: CellSpec) -> LatchInfo:
    """LATCH = {'enable': 'GATE' | '!GATE_N', 'data_in': 'D' | '!D'} on exactly two inputs."""
    src = f"{spec.name}: LATCH"
    if not spec.latch or "enable" not in spec.latch or "data_in" not in spec.latch:
        raise WhrError(f"{spec.name}: KIND 'latch' needs LATCH = {{'enable': .., 'data_in': ..}}")
    def single(text):
        e = Expr(text)
        if len(e.names) != 1:
            raise WhrError(f"{src} {text!r}: must name exactly one input pin")
        pin = e.names[0]
        if pin not in spec.inputs:
            raise WhrError(f"{src} {text!r}: {pin} is not an input pin of {spec.name}")
        return pin, e.eval({pin: 1})
    en, lvl = single(spec.latch["enable"])
    d, pol = single(spec.latch["data_in"])
    if en == d or set(spec.inputs) != {en, d}:
        raise WhrError(f"{src}: only latches with exactly the inputs enable and data are supported "
                       f"(inputs {spec.inputs})")
    outs = {}
    for o, e in spec.exprs().items():
        hi, lo = e.eval({"IQ": 1, "IQN": 0}), e.eval({"IQ": 0, "IQN": 1})
        if hi == lo:
            raise WhrError(f"{spec.name}: output {o} = {spec.function[o]!r} does not depend on IQ")
        outs[o] = hi
    return LatchInfo(en, lvl, d, pol, outs)


@dataclass(frozen=True)
class CelemInfo:
    inputs: tuple        # the C-element's inputs (all input pins)
    inverting: bool      # Q = !value when all inputs agree
    out: str             # the one output pin


def celem_info(spec: CellSpec) -> CelemInfo:
    """CELEM = {'inputs': [...], 'inverting': bool} on all input pins and one output."""
    ce = spec.celem or {}
    cin = list(ce.get("inputs", []))
    if not cin or sorted(cin) != sorted(spec.inputs) or len(spec.outputs) != 1:
        raise WhrError(f"{spec.name}: CELEM inputs {cin} must be the input pins {spec.inputs} "
                       f"and the cell must have one output")
    return CelemInfo(tuple(cin), bool(ce.get("inverting", False)), spec.outputs[0])


def celem_out(ci: CelemInfo, v: int) -> int:
    """Output level once every input is at v."""
    return 1 - v if ci.inverting else v


def arcs(spec: CellSpec) -> list:
    """Timing arcs: comb -> one per (input, output, sensitizing side vector); latch -> per
    output the transparent data->output arc (enable held open) and the enable->output edge;
    celem -> one per input: the other inputs already at the new value, this input switches
    last and the output changes (both directions in one arc)."""
    out = []
    if spec.kind == "comb":
        for o, e in spec.exprs().items():
            for pin in spec.inputs:
                for side, unate in sensitizing(e, spec.inputs, pin):
                    out.append(Arc(pin, o, side, unate, env1={**side, pin: 1}, env2={**side, pin: 0}))
    elif spec.kind == "latch":
        li = latch_info(spec)
        for o, q1 in li.outputs.items():
            # D rising gives IQ = data_pol, output level q1 if IQ = 1
            lvl = q1 if li.data_pol else 1 - q1
            side = {li.enable: li.open_level}
            out.append(Arc(li.data, o, side, "positive" if lvl else "negative",
                           env1={**side, li.data: 1}, env2={**side, li.data: 0}))
        for o, q1 in li.outputs.items():
            d_hi = 1 if (q1 == 1) == (li.data_pol == 1) else 0      # D value giving output 1
            out.append(Arc(li.enable, o, {}, "non", kind="edge",
                           env1={li.enable: li.open_level, li.data: d_hi},
                           env2={li.enable: li.open_level, li.data: 1 - d_hi},
                           in_first="rise" if li.open_level else "fall"))
    elif spec.kind == "celem":
        ci = celem_info(spec)
        for pin in spec.inputs:
            out.append(Arc(pin, ci.out, {}, "negative" if ci.inverting else "positive", kind="celem",
                           env1={p: 1 for p in spec.inputs}, env2={p: 0 for p in spec.inputs}))
    return out


def geom(lo: float, hi: float, n: int) -> list:
    return [float(f"{lo * (hi / lo) ** (k / (n - 1)):.5g}") for k in range(n)]


GRID_N = 6             # table size (GRID_N x GRID_N)


def axes(drive: int, n: int | None = None) -> tuple:
    """Slew 0.01..1.5 ns; load 0.0005..0.1 pF times the drive (geometric, n points)."""
    n = n or GRID_N
    return geom(0.01, 1.5, n), geom(0.0005 * drive, 0.1 * drive, n)


# ------------------------------------------------------------------ netlist ----
def _num(v: float) -> str:
    return f"{v:.6g}"



def netlist_head(spec: CellSpec, corner: Corner, cload: float, with_models: bool = True,
                 full_models: bool = False) -> list:
    L = [f"* whr.char bench: {spec.name} at {corner.name}"]
    if with_models:
        L += model_lines(corner, spec.netlist, full_models)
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
        elif p in spec.held:
            conn.append("vdd" if spec.held[p] else "0")
        elif p in spec.loaded:
            conn.append(f"q_{p}")
            L.append(f"C_{p} q_{p} 0 {_num(cload)}p")
        else:
            raise WhrError(f"{spec.netlist}: port {p} of {spec.name} is neither a supply nor a signal pin")
    for p in spec.inputs:
        L.append(f"V_{p} in_{p} 0 PWL(0 0 1n 0)")
    L.append(f"X0 {' '.join(conn)} {spec.subckt or spec.name}")
    # breakpoint trains for the timing points (see BP_FINE)
    L += ["Vbp1 bp1 0 PULSE(0 1 1 1p 1p 1p 2p 1)", "Rbp1 bp1 0 1G",
          "Vbp2 bp2 0 PULSE(0 1 1 1p 1p 1p 2p 1)", "Rbp2 bp2 0 1G"]
    for o in spec.outputs:
        L.append(f"C_{o} out_{o} 0 {_num(cload)}p")
        L.append(f"I_{o} out_{o} 0 0")
    return L


def _window(slew: float, cload: float, drive: int, stretch: float) -> float:
    r = slew / 0.6
    return stretch * (r + WIN_BASE + K_NS_PER_PF * cload / max(drive, 1))


def func_sequence(spec: CellSpec) -> list:
    """[(vector, {output: expected 0/1 or None})] for the functional transient."""
    ex = spec.exprs()
    seq = []
    if spec.kind == "comb":
        for env in vectors(spec.inputs):
            seq.append((env, {o: e.eval(env) for o, e in ex.items()}))
    elif spec.kind == "latch":
        # one input changes per step (no races).  (enable, data): transparent 0; close; data
        # rises behind the closed latch (hold 0); open (capture 1); close with data 1; data
        # falls behind it (hold 1); open (capture 0); transparent rise and fall; close at 0.
        li = latch_info(spec)
        op, cl = li.open_level, 1 - li.open_level
        iq = None
        for e, d in ((op, 0), (cl, 0), (cl, 1), (op, 1), (cl, 1), (cl, 0), (op, 0), (op, 1),
                     (op, 0), (cl, 0)):
            env = {li.enable: e, li.data: d}
            if e == op:
                iq = d if li.data_pol else 1 - d
            seq.append((env, {o: (q1 if iq else 1 - q1) for o, q1 in li.outputs.items()}))
    elif spec.kind == "mlatch":
        # every bit at once: alternating words written, the data changed behind the closed
        # latch (all hold), captured, each bit alone toggled while transparent; one input
        # changes per step (the data settle before the enable moves)
        en, ds = spec.latch["enable"], list(spec.latch["data_in"])
        n = len(ds)
        alt = [k % 2 for k in range(n)]
        words = [(1, alt), (0, alt), (0, [1 - v for v in alt]), (1, [1 - v for v in alt]),
                 (0, [0] * n), (0, [1] * n), (1, [1] * n), (1, [0] * n)]
        words += [(1, [int(j == k) for j in range(n)]) for k in range(n)] + [(0, [1] * n)]
        outs = {k: o for o in spec.outputs for k in range(n) if spec.function[o] == f"IQ{k}"}
        env = {en: 1, **{d: 0 for d in ds}}         # open, all zero: the start state
        iq = [0] * n
        seq.append((dict(env), {o: 0 for o in outs.values()}))
        for e, word in words:
            for d, v in zip(ds, word):          # one data input at a time
                if env.get(d) != v:
                    env = {**env, d: v}
                    if env[en]:
                        iq = [env[x] for x in ds]
                    seq.append((dict(env), {o: iq[k] for k, o in outs.items()}))
            if env[en] != e:
                env = {**env, en: e}
                if e:
                    iq = [env[x] for x in ds]
                seq.append((dict(env), {o: iq[k] for k, o in outs.items()}))
    elif spec.kind == "celem":
        # Gray cycle forwards, then backwards: one input changes per step
        n = len(spec.inputs)
        gray = [k ^ (k >> 1) for k in range(2 ** n)]
        walk = gray + [gray[0]] + list(reversed(gray[1:])) + [gray[0]]
        iq = None
        ci = celem_info(spec)
        for g in walk:
            env = {p: (g >> (n - 1 - i)) & 1 for i, p in enumerate(spec.inputs)}
            vals = {env[p] for p in spec.inputs}
            if len(vals) == 1:          # all inputs equal: the C-element takes their value
                iq = vals.pop()
            q = None if iq is None else celem_out(ci, iq)
            seq.append((env, {spec.outputs[0]: q}))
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


def leak_states(spec: CellSpec) -> list:
    """Static states for leakage: every input vector; for a latch also the stored IQ where the
    latch is closed (where it is open IQ follows the data); for a C-element the output level
    IQ (= the output's value), both where the inputs disagree (hold)."""
    if spec.kind == "celem":
        ci = celem_info(spec)
        out = []
        for env in vectors(spec.inputs):
            vals = {env[p] for p in spec.inputs}
            if len(vals) == 1:
                out.append({**env, "IQ": celem_out(ci, vals.pop())})
            else:
                out += [{**env, "IQ": 0}, {**env, "IQ": 1}]
        return out
    if spec.kind != "latch":
        return list(vectors(spec.inputs))
    li = latch_info(spec)
    out = []
    for env in vectors(spec.inputs):
        if env[li.enable] == li.open_level:
            out.append({**env, "IQ": env[li.data] if li.data_pol else 1 - env[li.data]})
        else:
            out += [{**env, "IQ": 0}, {**env, "IQ": 1}]
    return out


LEAK_FLOOR_A = 1e-15  # A: 10 x the leakage runs' abstol; |I| below it is numerical noise
LEAK_STEP = 1.0     # ns per preset step of the transient that writes a latch's leakage state
LEAK_HOLD = 5.0     # ns held in the written state before every node voltage is read
LEAK_NODES = "leak_{k}.ic"      # node voltages at the end of state k's write (ngspice wrnodev)
LEAK_DC = "dc_{k}.ic"           # ... of state k's DC operating point
LEAK_DIR = "leakop"             # subfolder of a bench's run folder: the operating-point run


def leak_write(spec: CellSpec, corner: Corner, st: dict) -> tuple:
    """The inputs' PWL points (enable, data) and the end time (ns) of one transient that
    writes latch state st from a fixed start (latch open, data 0): data to the value for IQ
    with the latch open, enable to the state's level, data to the state's level, hold."""
    li = latch_info(spec)
    vdd, rp = corner.vdd, PRESET_RAMP
    pts = {li.enable: [(0.0, li.open_level * vdd)], li.data: [(0.0, 0.0)]}
    cur = {li.enable: li.open_level, li.data: 0}
    t = 0.0
    d_for_iq = st["IQ"] if li.data_pol else 1 - st["IQ"]
    for pin, val in ((li.enable, li.open_level), (li.data, d_for_iq), (li.enable, st[li.enable]),
                     (li.data, st[li.data])):
        if cur[pin] != val:
            pts[pin] += [(t, cur[pin] * vdd), (t + rp, val * vdd)]
            cur[pin] = val
        t += LEAK_STEP
    t += LEAK_HOLD
    for pin in pts:
        pts[pin].append((t, cur[pin] * vdd))
    return pts[li.enable], pts[li.data], t


def control_leak_latch(spec: CellSpec, corner: Corner) -> list:
    """Latch leakage, part 1 (in the bench's deck): per state one transient (gmin 1e-15,
    abstol 1e-16) that writes the state (leak_write) and holds it LEAK_HOLD ns; every node
    voltage at its end goes to LEAK_NODES (wrnodev).  Part 2 (leak_latch_dc): a DC operating
    point per state seeded with those voltages."""
    li = latch_info(spec)
    L = ["option gmin=1e-15 abstol=1e-16 method=gear"]
    for k, st in enumerate(leak_states(spec)):
        en, dd, t = leak_write(spec, corner, st)
        L += [_pwl_alter(li.enable, en), _pwl_alter(li.data, dd),
              f"tran {_num(LEAK_STEP / 50)}n {_num(t)}n 0 {_num(LEAK_STEP / 20)}n",
              f"wrnodev {LEAK_NODES.format(k=k)}", "destroy all"]
    L += ["option gmin=1e-12 abstol=1e-12 method=trap"]
    return L


def read_nodev(path: Path) -> dict:
    """{node: volts} of an ngspice wrnodev file (`.ic v(<node>) = <value>` lines)."""
    if not path.exists():
        raise WhrError(f"{path}: missing (ngspice wrote no node voltages)")
    out = {}
    for m in re.finditer(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", path.read_text(), re.M):
        v = _f(m[2])
        if v is None:
            raise WhrError(f"{path}: node {m[1]}: {m[2]!r} is not a number")
        out[m[1].lower()] = v
    if not out:
        raise WhrError(f"{path}: no node voltage")
    return out


def gate_nodes(spec: CellSpec) -> set:
    """The nodes (as ngspice names them in the bench: x0.<net>) that drive a device's gate in
    the cell's netlist: the logic levels that make up a latch's state (a node between
    stacked devices or behind off devices holds no level of its own)."""
    nodes = set()
    for line in Path(spec.netlist).read_text().splitlines():
        w = line.split()
        if len(w) >= 6 and w[0][0] in "Xx" and any(t.startswith("sky130_fd_pr__") for t in w):
            nodes.add(f"x0.{w[2].lower()}")
    return nodes


def control_leak_dc(spec: CellSpec, corner: Corner, k: int, st: dict) -> list:
    """Latch leakage, part 2, for state k: the state's circuit (leak_<k>.cir: the bench's with
    a .nodeset of every node written in part 1), its inputs at the state's levels, a DC
    operating point (gmin 1e-15, abstol 1e-16); the supply current and every node voltage."""
    L = [f"source leak_{k}.cir", "option gmin=1e-15 abstol=1e-16"]
    for p in spec.inputs:
        v = corner.vdd * st[p]
        L.append(f"alter @V_{p}[pwl] = [ 0 {_num(v)} 1 {_num(v)} ]")
    L += ["op", f"let l_{k} = vdd#branch", f"echo LEAK {k} $&l_{k}",
          f"wrnodev {LEAK_DC.format(k=k)}", "destroy all", "remcirc"]
    return L


def leak_latch_dc(spec: CellSpec, corner: Corner, work: Path, head: list) -> tuple:
    """Latch leakage, part 2: the stable state nearest the written one.  Per state a DC
    operating point at the state's inputs whose solver starts from the node voltages at the
    end of the write (a .nodeset only seeds the solver: the answer is a true DC solution; a
    transient hold does not reach DC within ns: nodes charged through nearly-off devices
    approach their level with a 1/t current tail of nA).  The solution must still hold the
    state: every output at its level and every gate node that the write left within
    FUNC_TOL of a rail still at that rail.  Returns (ngspice output, [failures])."""
    li = latch_info(spec)
    d = work / LEAK_DIR
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    states = leak_states(spec)
    fixed = {"vdd", "0", "bp1", "bp2"} | {f"in_{p}".lower() for p in spec.inputs}
    control = []
    for k, st in enumerate(states):
        seed = read_nodev(work / LEAK_NODES.format(k=k))
        ns = [f".nodeset v({n})={_num(v)}" for n, v in sorted(seed.items()) if n not in fixed]
        (d / f"leak_{k}.cir").write_text("\n".join(head + ns + [".end"]) + "\n")
        control += control_leak_dc(spec, corner, k, st)
    text = spice.run(deck([f"* whr.char leakage operating points: {spec.name} at {corner.name}"],
                            control), d)
    vdd, tol = corner.vdd, FUNC_TOL * corner.vdd
    gates = gate_nodes(spec)
    failed = []
    for k, st in enumerate(states):
        seed = read_nodev(work / LEAK_NODES.format(k=k))
        dc = read_nodev(d / LEAK_DC.format(k=k))
        want = {f"out_{o}".lower(): (q1 if st["IQ"] else 1 - q1) * vdd for o, q1 in li.outputs.items()}
        for n in sorted(gates & set(seed)):
            for rail in (0.0, vdd):
                if abs(seed[n] - rail) <= tol:
                    want.setdefault(n, rail)
        bad = [f"{n} {want[n]:.3g} V -> {dc.get(n)}" for n in sorted(want)
               if dc.get(n) is None or abs(dc[n] - want[n]) > tol]
        if bad:
            failed.append(f"leakage state {st}: the DC operating point does not hold the written "
                          f"state ({', '.join(bad[:4])}{' ...' if len(bad) > 4 else ''})")
    return text, failed


CELEM_LEAK_HOLD = 1e8   # ns (0.1 s): a C-element's leakage state is held this long before the
                        # supply current is read: a pseudo-transient to its DC point (below)


def celem_write(spec: CellSpec, corner: Corner, st: dict) -> tuple:
    """The inputs' PWL points {pin: [(ns, V)]} and the end time (ns) of the transient that
    writes C-element leakage state st: every input at the value that gives the held output
    IQ (the state is set), then each input that differs from st, one at a time, LEAK_STEP
    apart, to its level in st (no step makes every input agree on the other value, unless
    st itself does), then held CELEM_LEAK_HOLD."""
    ci = celem_info(spec)
    vdd, rp = corner.vdd, PRESET_RAMP
    w = next(v for v in (0, 1) if celem_out(ci, v) == st["IQ"])
    pts = {p: [(0.0, w * vdd)] for p in spec.inputs}
    t = LEAK_STEP
    for p in spec.inputs:
        if st[p] != w:
            pts[p] += [(t, w * vdd), (t + rp, st[p] * vdd)]
            t += LEAK_STEP
    return pts, t + CELEM_LEAK_HOLD


def control_leak_celem(spec: CellSpec, corner: Corner) -> list:
    """C-element leakage per (inputs, held output IQ): per state one transient (gear, gmin
    1e-15, abstol 1e-16) that writes the state (celem_write) and holds it CELEM_LEAK_HOLD;
    the supply current and the output at its end.  A DC point alone cannot pick the held
    state (where the inputs disagree the stage has two stable points and a metastable one,
    which an operating point from scratch can land on), and a hold of ns is not static
    (nodes charged through nearly-off devices draw a 1/t current tail of nA); held 0.1 s,
    with time steps that grow to the hold's length, the circuit is at the stable DC point
    of the written state (whr__cel3_1 on hd272, every state at tt and ss: within 0.4 % of a DC
    operating point seeded with the node voltages of the state written and held 10 ns).  The
    output must still be at the held level (FUNC_TOL), or the cell does not hold the state."""
    ci = celem_info(spec)
    L = ["option gmin=1e-15 abstol=1e-16 method=gear"]
    for k, st in enumerate(leak_states(spec)):
        pts, t = celem_write(spec, corner, st)
        # (seconds here: the hold's end in ns does not print as an ngspice number with a suffix)
        L += [f"alter @V_{p}[pwl] = [ " + " ".join(f"{_num(x * 1e-9)} {_num(v)}" for x, v in pts[p] + [(t, pts[p][-1][1])])
              + " ]" for p in spec.inputs]
        L += [f"tran {_num(LEAK_STEP / 50 * 1e-9)} {_num(t * 1e-9)} 0 {_num(t * 1e-9)}",
              f"let n_{k} = length(vdd#branch) - 1",
              f"let l_{k} = vdd#branch[n_{k}]",
              f"let q_{k} = v(out_{ci.out.lower()})[n_{k}]",
              f"echo LEAK {k} $&l_{k}", f"echo LEAKQ {k} $&q_{k}", "destroy all"]
    L += ["option gmin=1e-12 abstol=1e-12 method=trap"]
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
    if arc.kind == "edge":
        return control_edge_point(arc, spec, corner, slew, cload, tag, stretch, cbase)
    if arc.kind == "celem":
        return control_celem_point(arc, spec, corner, slew, cload, tag, stretch, cbase)
    vdd = corner.vdd
    r = slew / 0.6
    w = _window(slew, cload, spec.drive, stretch)
    t0 = 0.05
    t1 = t0 + r + WIN_MULT * w
    te = t1 + r + WIN_MULT * w
    out_first = arc.out_first
    out_second = "fall" if out_first == "rise" else "rise"
    lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    L = []
    for o in spec.outputs:
        L.append(f"alter C_{o} c={_num(cload if o == arc.out else cbase)}p")
    dt = w / BP_FINE
    # the ramps carry RAMP_POINTS-1 inner (collinear) points: breakpoints inside the ramp
    pts = [(0.0, 0.0)] + _ramp(t0, r, 0.0, vdd) + _ramp(t1, r, vdd, 0.0)
    L.append(f"alter @V_{arc.pin}[pwl] = [ " + " ".join(f"{_num(t)}e-9 {_num(v)}" for t, v in pts) + " ]")
    for nm, tt in (("Vbp1", t0), ("Vbp2", t1)):
        L.append(f"alter @{nm}[pulse] = [ 0 1 {_num(tt)}e-9 {_num(dt / 4)}e-9 {_num(dt / 4)}e-9 "
                 f"{_num(dt / 4)}e-9 {_num(dt)}e-9 {BP_FINE + 1} ]")
    tm = w / BP_COARSE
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
          f"meas tran c1 integ i(V_{arc.pin}) from={_num(t0)}n to={_num(t0 + r)}n",
          f"meas tran c2 integ i(V_{arc.pin}) from={_num(t1)}n to={_num(t1 + r)}n",
          f"meas tran v1 find {vout} at={_num(t1 - tm)}n",
          f"meas tran v2 find {vout} at={_num(te - 2 * tm)}n",
          f"echo PT {tag} {_num(t1)} {_num(te - t1)} {_num(r)} {_num(w)} $&d1 $&d2 $&s1 $&s2 $&e1 $&e2 "
          f"$&c1 $&c2 $&v1 $&v2",
          "destroy all"]
    return L


def _slew_meas(name: str, vout: str, edge: str, td: float, vdd: float) -> str:
    a, b = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    return (f"meas tran {name} trig {vout} val={_num(a)} td={_num(td)}n {edge}=1 "
            f"targ {vout} val={_num(b)} td={_num(td)}n {edge}=1")


def _pwl_alter(pin: str, pts: list) -> str:
    return f"alter @V_{pin}[pwl] = [ " + " ".join(f"{_num(t)}e-9 {_num(v)}" for t, v in pts) + " ]"


def _bp_alters(t0: float, t1: float, w: float) -> list:
    dt = w / BP_FINE
    return [f"alter @{nm}[pulse] = [ 0 1 {_num(tt)}e-9 {_num(dt / 4)}e-9 {_num(dt / 4)}e-9 "
            f"{_num(dt / 4)}e-9 {_num(dt)}e-9 {BP_FINE + 1} ]" for nm, tt in (("Vbp1", t0), ("Vbp2", t1))]


PRESET_RAMP = 0.05 / 0.6   # ns: ramp of the data input while it is preset behind a closed latch
PRESET_GAP = 0.3           # ns: settle time after each preset edge


def control_edge_point(arc: Arc, spec: CellSpec, corner: Corner, slew: float, cload: float,
                       tag: str, stretch: float, cbase: float) -> list:
    """enable->output of a latch.  Latch open, data at the value for output 0; enable closes,
    data changes (latch closed), enable opens at t0 (slew under test): output rises (window 1,
    until the enable closes again at tC); data changes back, enable opens at t1: output falls
    (window 2).  All enable edges use the slew under test; data edges are fast presets."""
    vdd = corner.vdd
    li = latch_info(spec)
    r = slew / 0.6
    w = _window(slew, cload, spec.drive, stretch)
    op, cl = li.open_level * vdd, (1 - li.open_level) * vdd
    d1 = arc.env1[li.data] * vdd           # data giving output 1
    d0 = arc.env2[li.data] * vdd
    tA = 0.05                               # enable closes
    tB = tA + r + PRESET_GAP                # data -> d1
    t0 = tB + PRESET_RAMP + PRESET_GAP      # enable opens: output rises
    tC = t0 + r + WIN_MULT * w              # enable closes
    tD = tC + r + PRESET_GAP                # data -> d0
    t1 = tD + PRESET_RAMP + PRESET_GAP      # enable opens: output falls
    te = t1 + r + WIN_MULT * w
    en = [(0.0, op)] + _ramp(tA, r, op, cl) + _ramp(t0, r, cl, op) + _ramp(tC, r, op, cl) + _ramp(t1, r, cl, op)
    dd = [(0.0, d0), (tB, d0), (tB + PRESET_RAMP, d1), (tD, d1), (tD + PRESET_RAMP, d0)]
    tm = w / BP_COARSE
    open_edge = arc.in_first
    vin, vout = f"v(in_{li.enable})", f"v(out_{arc.out})"
    mid = 0.5 * vdd
    L = [f"alter C_{o} c={_num(cload if o == arc.out else cbase)}p" for o in spec.outputs]
    L += [_pwl_alter(li.enable, en), _pwl_alter(li.data, dd)] + _bp_alters(t0, t1, w)
    L += [f"tran {_num(tm)}n {_num(te)}n 0 {_num(tm)}n",
          f"meas tran d1 trig {vin} val={_num(mid)} td={_num(t0)}n {open_edge}=1 "
          f"targ {vout} val={_num(mid)} td={_num(t0)}n rise=1",
          f"meas tran d2 trig {vin} val={_num(mid)} td={_num(t1)}n {open_edge}=1 "
          f"targ {vout} val={_num(mid)} td={_num(t1)}n fall=1",
          _slew_meas("s1", vout, "rise", t0, vdd), _slew_meas("s2", vout, "fall", t1, vdd),
          f"meas tran e1 integ i(Vdd) from={_num(t0)}n to={_num(tC)}n",
          f"meas tran e2 integ i(Vdd) from={_num(t1)}n to={_num(te)}n",
          # enable charge: opening edge (t0) and closing edge (tC)
          f"meas tran c1 integ i(V_{li.enable}) from={_num(t0)}n to={_num(t0 + r)}n",
          f"meas tran c2 integ i(V_{li.enable}) from={_num(tC)}n to={_num(tC + r)}n",
          f"meas tran v1 find {vout} at={_num(tC - tm)}n",
          f"meas tran v2 find {vout} at={_num(te - 2 * tm)}n",
          f"echo PT {tag} {_num(tC - t0)} {_num(te - t1)} {_num(r)} {_num(w)} $&d1 $&d2 $&s1 $&s2 "
          f"$&e1 $&e2 $&c1 $&c2 $&v1 $&v2",
          "destroy all"]
    return L


def control_celem_point(arc: Arc, spec: CellSpec, corner: Corner, slew: float, cload: float,
                        tag: str, stretch: float, cbase: float) -> list:
    """The last input of a C-element -> output.  Every input 0 (output set); the other inputs
    rise (fast presets, output holds) at tA; the pin rises at t0 (slew under test): every
    input is 1, the output switches (window 1, until tC); the other inputs fall (presets,
    output holds) at tC; the pin falls at t1: every input is 0, the output switches back
    (window 2).  Energies are integrated over [t0, tC] and [t1, te], clear of the presets."""
    vdd = corner.vdd
    r = slew / 0.6
    w = _window(slew, cload, spec.drive, stretch)
    others = [p for p in spec.inputs if p != arc.pin]
    tA = 0.05
    t0 = tA + PRESET_RAMP + PRESET_GAP
    tC = t0 + r + WIN_MULT * w
    t1 = tC + PRESET_RAMP + PRESET_GAP
    te = t1 + r + WIN_MULT * w
    side = [(0.0, 0.0), (tA, 0.0), (tA + PRESET_RAMP, vdd), (tC, vdd), (tC + PRESET_RAMP, 0.0)]
    pin = [(0.0, 0.0)] + _ramp(t0, r, 0.0, vdd) + _ramp(t1, r, vdd, 0.0)
    tm = w / BP_COARSE
    out_first = arc.out_first
    out_second = "fall" if out_first == "rise" else "rise"
    vin, vout = f"v(in_{arc.pin})", f"v(out_{arc.out})"
    mid = 0.5 * vdd
    L = [f"alter C_{o} c={_num(cload if o == arc.out else cbase)}p" for o in spec.outputs]
    L += [_pwl_alter(p, side) for p in others] + [_pwl_alter(arc.pin, pin)] + _bp_alters(t0, t1, w)
    L += [f"tran {_num(tm)}n {_num(te)}n 0 {_num(tm)}n",
          f"meas tran d1 trig {vin} val={_num(mid)} td={_num(t0)}n rise=1 "
          f"targ {vout} val={_num(mid)} td={_num(t0)}n {out_first}=1",
          f"meas tran d2 trig {vin} val={_num(mid)} td={_num(t1)}n fall=1 "
          f"targ {vout} val={_num(mid)} td={_num(t1)}n {out_second}=1",
          _slew_meas("s1", vout, out_first, t0, vdd), _slew_meas("s2", vout, out_second, t1, vdd),
          f"meas tran e1 integ i(Vdd) from={_num(t0)}n to={_num(tC)}n",
          f"meas tran e2 integ i(Vdd) from={_num(t1)}n to={_num(te)}n",
          f"meas tran c1 integ i(V_{arc.pin}) from={_num(t0)}n to={_num(t0 + r)}n",
          f"meas tran c2 integ i(V_{arc.pin}) from={_num(t1)}n to={_num(t1 + r)}n",
          f"meas tran v1 find {vout} at={_num(tC - tm)}n",
          f"meas tran v2 find {vout} at={_num(te - 2 * tm)}n",
          f"echo PT {tag} {_num(tC - t0)} {_num(te - t1)} {_num(r)} {_num(w)} $&d1 $&d2 $&s1 $&s2 "
          f"$&e1 $&e2 $&c1 $&c2 $&v1 $&v2",
          "destroy all"]
    return L


def _ramp(t: float, r: float, v0: float, v1: float) -> list:
    return [(t + r * k / RAMP_POINTS, v0 + (v1 - v0) * k / RAMP_POINTS) for k in range(RAMP_POINTS + 1)]


def control_arc_side(arc: Arc, spec: CellSpec, corner: Corner) -> list:
    L = []
    for p, v in sorted(arc.side.items()):
        x = corner.vdd * v
        L.append(f"alter @V_{p}[pwl] = [ 0 {_num(x)} 1 {_num(x)} ]")
    return L


# ------------------------------------------------------------------ running ----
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
    extra: dict = field(default_factory=dict)     # tag -> point values (re-simulation points)
    constraints: dict = field(default_factory=dict)   # 'setup'|'hold' -> {(edge, i, j): ns}
    failed: list = field(default_factory=list)        # grid points that never settled
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    seconds: float = 0.0


def _parse_points(text: str) -> dict:
    pts = {}
    for m in re.finditer(r"^PT (\S+) (.*)$", text, re.M):
        pts[m[1]] = [_f(x) for x in m[2].split()]
    return pts


def _point_values(vals: list, arc: Arc, corner: Corner, cload: float,
                  p_static: tuple = (0.0, 0.0)) -> dict | None:
    """Turn one PT line into table quantities; None if a measurement is missing or the output
    did not settle within SETTLE_TOL of the rail before the next edge / the end.
    p_static: DC supply power (W) of the state after window 1 (input high) and window 2."""
    if vals is None or len(vals) != 14 or any(v is None for v in vals):
        return None
    w1, w2, r, w, d1, d2, s1, s2, e1, e2, c1, c2, v1, v2 = vals
    # the output edge (to its 20/80 % point) must end inside the finely stepped span [0, w]
    # after the input edge starts: 50 % input at r/2, then the delay, then half the transition
    if max(r / 2 + d1 * 1e9 + s1 * 1e9 / 2, r / 2 + d2 * 1e9 + s2 * 1e9 / 2) > w:
        return None
    vdd = corner.vdd
    first_high = arc.out_first == "rise"
    want1, want2 = (vdd, 0.0) if first_high else (0.0, vdd)
    if abs(v1 - want1) > SETTLE_TOL * vdd or abs(v2 - want2) > SETTLE_TOL * vdd:
        return None
    # supply energy per window less the DC (leakage) power of the settled state over it (J)
    en1 = -vdd * e1 - p_static[0] * w1 * 1e-9
    en2 = -vdd * e2 - p_static[1] * w2 * 1e-9
    half_cv2 = 0.5 * cload * 1e-12 * vdd ** 2
    rise = {"delay": d1, "slew": s1, "energy": en1} if first_high else {"delay": d2, "slew": s2, "energy": en2}
    fall = {"delay": d2, "slew": s2, "energy": en2} if first_high else {"delay": d1, "slew": s1, "energy": en1}
    return {
        "cell_rise": rise["delay"] * 1e9, "cell_fall": fall["delay"] * 1e9,
        "rise_transition": rise["slew"] * 1e9, "fall_transition": fall["slew"] * 1e9,
        # kit convention: the 1/2 C V^2 of the load is folded in: rise_power = E_supply(rise)
        # - 1/2 C V^2 (= internal + 1/2 C V^2), fall_power = E_supply(fall) - 1/2 C V^2
        "rise_power": (rise["energy"] - half_cv2) * 1e12, "fall_power": (fall["energy"] - half_cv2) * 1e12,
        # input pin charge over the input's first ramp (c1) and second ramp (c2) / VDD, pF
        "cin_" + arc.in_first: abs(c1) / vdd * 1e12,
        "cin_" + ("fall" if arc.in_first == "rise" else "rise"): abs(c2) / vdd * 1e12,
    }


def _static_power(res: BenchResult, spec: CellSpec, arc: Arc) -> tuple:
    """DC supply power (W) of the settled states after window 1 and after window 2."""
    def p(env):
        for e, nw in res.leak:
            if all(e[k] == env[k] for k in env):
                return nw * 1e-9
        return 0.0
    return (p(arc.env1), p(arc.env2)) if res.leak else (0.0, 0.0)


def leaks(spec: CellSpec) -> bool:
    """Whether a bench of this spec gives its leakage states (not a check-mode re-simulation
    view, unless it stands for its cell's leakage: leak_check)."""
    return not spec.resim_only or spec.leak_check


def run_bench(spec: CellSpec, corner: Corner, work: Path, slews: list, loads: list,
              arc_list: list | None = None, func: bool = True, extra: list = (),
              full_models: bool = False) -> BenchResult:
    """One ngspice process for one cell at one corner: the functional/tie check (if func),
    leakage per vector, the (slew, load) grid of every arc in arc_list (default: all arcs) and
    the extra single points [(tag, arc, slew, load)] (the off-grid re-simulation).  Grid
    points that did not settle are simulated again, alone, with 3x and then 9x longer windows."""
    t_start = time.monotonic()
    res = BenchResult(spec.name, corner.name, slews=list(slews), loads=list(loads))
    cbase = loads[0]
    head = netlist_head(spec, corner, cbase, with_models=spec.devices > 0, full_models=full_models)
    arc_list = arcs(spec) if arc_list is None else arc_list
    control, seq = [], []
    if func and spec.kind in ("comb", "latch", "celem", "mlatch"):
        c, seq = control_func(spec, corner, loads[len(loads) // 2])
        control += c
    if func and spec.kind == "tie":
        control += control_tie(spec)
    if spec.kind in ("comb", "tie"):
        control += control_leak(spec, corner)
    if spec.kind == "latch" and leaks(spec):
        # (stale node files of an earlier run in this folder must not seed this one)
        for f in work.glob(LEAK_NODES.format(k="*")):
            f.unlink()
        control += control_leak_latch(spec, corner)
    if spec.kind == "celem":
        control += control_leak_celem(spec, corner)
    points = [(f"{a.key}:{i}:{j}", a, s, cl) for a in arc_list
              for i, s in enumerate(slews) for j, cl in enumerate(loads)] + list(extra)
    control += _control_points(points, spec, corner, 1.0, cbase)
    text = spice.run(deck(head, control), work)
    leak_text, leak_failed = text, []
    if spec.kind == "latch" and leaks(spec):
        leak_text, leak_failed = leak_latch_dc(spec, corner, work, head)

    # functional ----------------------------------------------------------------
    checks, ok = [], True
    if func and spec.kind in ("comb", "latch", "celem", "mlatch"):
        got = {(int(m[1]), m[2]): _f(m[3]) for m in re.finditer(r"^FUNC (\d+) (\S+) (\S+)", text, re.M)}
        for k, (env, want) in enumerate(seq):
            for o, w in want.items():
                v = got.get((k, o))
                if w is None:
                    continue
                good = v is not None and abs(v - w * corner.vdd) <= FUNC_TOL * corner.vdd
                ok &= good
                checks.append({"step": k, "inputs": env, "output": o, "want": w, "volts": v, "ok": good})
        res.func = {"ok": ok and bool(checks), "checks": checks,
                    "note": f"{len(checks)} samples, tolerance {FUNC_TOL:.0%} of VDD"}
    elif func and spec.kind == "tie":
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
    if spec.kind in ("comb", "tie", "latch", "celem") and leaks(spec):
        got = {int(m[1]): _f(m[2]) for m in re.finditer(r"^LEAK (\d+) (\S+)", leak_text, re.M)}
        src = work / LEAK_DIR / "bench.spice" if spec.kind == "latch" else work / "bench.spice"
        for k, env in enumerate(leak_states(spec)):
            if got.get(k) is None:
                raise WhrError(f"{src}: no leakage result for vector {env}")
            nw = -got[k] * corner.vdd * 1e9
            floor = LEAK_FLOOR_A * corner.vdd * 1e9
            if nw < -floor:
                raise WhrError(f"{src}: supply delivers {nw:.3g} nW (negative) "
                               f"in state {env}: the leakage simulation is wrong")
            res.leak.append((env, max(nw, 0.0)))   # below the solver's resolution: 0
    if spec.kind == "celem":
        # the output at the end of the hold: the cell still holds the written state
        ci = celem_info(spec)
        vq = {int(m[1]): _f(m[2]) for m in re.finditer(r"^LEAKQ (\d+) (\S+)", text, re.M)}
        for k, env in enumerate(leak_states(spec)):
            v, want = vq.get(k), env["IQ"] * corner.vdd
            if v is None or abs(v - want) > FUNC_TOL * corner.vdd:
                leak_failed.append(f"leakage state {env}: {ci.out} is {v} V after the hold, not "
                                   f"{want:g} V: the cell does not hold this state")
    if res.func and not res.func["ok"]:
        res.failed = leak_failed
        res.seconds = time.monotonic() - t_start
        return res          # a broken cell: its timing would mean nothing
    # timing grid and extra points, with per-point retries -----------------------
    raw = _parse_points(text)
    values = {}
    todo = points
    for stretch in (1.0, 3.0, 9.0):
        if stretch > 1.0:
            rdir = work / f"retry{int(stretch)}"
            raw = _parse_points(spice.run(deck(head, _control_points(todo, spec, corner, stretch, cbase)), rdir))
        left = []
        for tag, a, s, cl in todo:
            v = _point_values(raw.get(tag), a, corner, cl, _static_power(res, spec, a))
            if v is None:
                left.append((tag, a, s, cl))
            else:
                values[tag] = v
        todo = left
        if not todo:
            break
    # a point that still fails is left to the caller (an error for a functional cell)
    res.failed = leak_failed + [f"{a.key} at slew {s} ns, load {cl} pF: did not settle within "
                                f"{SETTLE_TOL:.0%} of VDD or failed to measure" for _, a, s, cl in todo]
    for a in arc_list:
        keys = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
        if all(f"{a.key}:{i}:{j}" in values for i, j in keys):
            res.grid[a.key] = {"arc": a, "points": {(i, j): values[f"{a.key}:{i}:{j}"] for i, j in keys}}
    res.extra = {tag: values[tag] for tag, *_ in extra if tag in values}
    res.seconds = time.monotonic() - t_start
    return res


def _control_points(points: list, spec: CellSpec, corner: Corner, stretch: float, cbase: float) -> list:
    L, side = [], None
    for tag, a, s, cl in points:
        if a.side != side:
            L += [f"alter @V_{p}[pwl] = [ 0 0 1 0 ]" for p in spec.inputs if p != a.pin]
            L += control_arc_side(a, spec, corner)
            side = a.side
        L += control_point(a, spec, corner, s, cl, tag, stretch, cbase)
    return L


# ------------------------------------------------------------------ latch constraints --
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)   # ns, related (enable) and constrained (data) pin: the kit's
CONSTRAINT_RES = 0.005                # ns: bisection stops below this bracket width
CONSTRAINT_TMAX = 0.010               # ns: maximum time step of the constraint transients
DEGRADE = 0.10                        # setup: output 50 % no later than 1.1 x the nominal delay


def _vq(li: LatchInfo, out: str, d: int) -> int:
    """Output level once the latch has taken data value d."""
    iq = d if li.data_pol else 1 - d
    return li.outputs[out] if iq else 1 - li.outputs[out]


def control_constraint(spec: CellSpec, corner: Corner, kind: str, edge: str, i: int, j: int,
                       rel: float, con: float, cload: float) -> list:
    """Setup or hold of the data pin against the closing edge of the enable, for a data edge
    'rise'/'fall', by bisection in the .control block on the skew sk (ns):
      setup: sk = t(enable 50 %) - t(data 50 %); passes if the output reaches 50 % of the new
             value no later than (1 + DEGRADE) x the nominal data->output delay after the data
             edge and ends within 10 % of VDD of the new rail;
      hold:  sk = t(data 50 %) - t(enable 50 %); passes if the output stays within 10 % of VDD
             of the old rail from the enable edge to the end.
    Both pass for large sk; the bracket ends are simulated first and must fail / pass.
    The reported value is the passing end of the final bracket (resolution CONSTRAINT_RES)."""
    li = latch_info(spec)
    out = next(iter(li.outputs))
    vdd = corner.vdd
    old = 0 if edge == "rise" else 1
    new = 1 - old
    qo, qn = _vq(li, out, old), _vq(li, out, new)
    op, cl = li.open_level * vdd, (1 - li.open_level) * vdd
    rg, rd = rel / 0.6, con / 0.6
    base = 0.1 + max(rg, rd)
    tag = f"{kind}:{edge}:{i}:{j}"
    vout = f"v(out_{out})"
    tm = CONSTRAINT_TMAX
    L = [f"alter C_{out} c={_num(cload)}p"]
    # nominal data->output delay: enable stays open
    t_n = base
    L += [_pwl_alter(li.enable, [(0, op), (1, op)]),
          _pwl_alter(li.data, [(0, old * vdd), (t_n - rd / 2, old * vdd), (t_n + rd / 2, new * vdd)]),
          f"tran {_num(tm)}n {_num(t_n + rd + 3.0)}n 0 {_num(tm)}n",
          f"meas tran dn trig v(in_{li.data}) val={_num(vdd / 2)} {edge}=1 "
          f"targ {vout} val={_num(vdd / 2)} {'rise' if qn else 'fall'}=1",
          "let dnv = dn * 1e9", 'set dn = "$&dnv"', "destroy all"]
    tail = 0.2 + max(rg, rd) / 2

    def sim(sk_expr: str) -> list:
        S = [f"let sk = {sk_expr}", "let pos = sk gt 0"]
        if kind == "setup":
            S += [f"let td = {_num(base)} + (1 - pos) * (0 - sk)", "let tg = td + sk"]
        else:
            S += [f"let tg = {_num(base)} + (1 - pos) * (0 - sk)", "let td = tg + sk"]
        S += [f"let da = (td - {_num(rd / 2)}) * 1e-9", f"let db = (td + {_num(rd / 2)}) * 1e-9",
              f"let ga = (tg - {_num(rg / 2)}) * 1e-9", f"let gb = (tg + {_num(rg / 2)}) * 1e-9",
              f"let te = (td + tg + abs(td - tg)) / 2 + {_num(tail)} + 2 * $dn",
              f"let tq = (td + {1 + DEGRADE} * $dn) * 1e-9", "let tz = te * 1e-9 - 2e-12",
              "let tend = te * 1e-9", f"let tw = (tg - {_num(rg / 2)}) * 1e-9",
              f"alter @V_{li.data}[pwl] = [ 0 {_num(old * vdd)} $&da {_num(old * vdd)} $&db {_num(new * vdd)} ]",
              f"alter @V_{li.enable}[pwl] = [ 0 {_num(op)} $&ga {_num(op)} $&gb {_num(cl)} ]",
              f"tran {_num(tm)}n $&tend 0 {_num(tm)}n"]
        hi_rail, lo_rail = 0.9 * vdd, 0.1 * vdd
        if kind == "setup":
            cmp_a = f"qa gt {_num(vdd / 2)}" if qn else f"qa lt {_num(vdd / 2)}"
            cmp_e = f"qe gt {_num(hi_rail)}" if qn else f"qe lt {_num(lo_rail)}"
            S += [f"meas tran qa find {vout} at=$&tq", f"meas tran qe find {vout} at=$&tz",
                  f"let pass = ({cmp_a}) and ({cmp_e})"]
        else:
            if qo:
                S += [f"meas tran qx min {vout} from=$&tw to=$&tz", f"let pass = qx gt {_num(hi_rail)}"]
            else:
                S += [f"meas tran qx max {vout} from=$&tw to=$&tz", f"let pass = qx lt {_num(lo_rail)}"]
        return S

    # bracket: the data edge clear of the enable edge by 0.2 ns (plus two nominal delays on
    # the side where a late capture or a pushed-out output would still pass)
    edge_sum = rg / 2 + rd / 2 + 0.2
    if kind == "setup":
        L += [f"let lo = -{_num(edge_sum)}", f"let hi = {_num(edge_sum)} + 2 * $dn"]
    else:
        L += [f"let lo = -{_num(edge_sum)} - 2 * $dn", f"let hi = {_num(edge_sum)}"]
    L += ['set lo = "$&lo"', 'set hi = "$&hi"', 'set bad = "0"', "destroy all"]
    L += sim("$hi") + ["if not pass", '  set bad = "1"', "end", "destroy all"]
    L += sim("$lo") + ["if pass", '  set bad = "1"', "end", "destroy all"]
    L += ["let width = $hi - $lo", f"while width gt {_num(CONSTRAINT_RES)}"] + \
         ["  " + x for x in sim("($lo + $hi) / 2")] + \
         ["  if pass", '    set hi = "$&sk"', "  else", '    set lo = "$&sk"', "  end",
          "  destroy all", "  let width = $hi - $lo", "end"]
    L.append(f"echo CN {tag} $hi $lo $bad $dn")
    return L


def run_constraints(spec: CellSpec, corner: Corner, work: Path, kind: str, cload: float) -> dict:
    """{(edge, i, j): value ns} of setup or hold over CONSTRAINT_SLEWS (related x constrained)."""
    head = netlist_head(spec, corner, cload)
    control = []
    for edge in ("rise", "fall"):
        for i, rel in enumerate(CONSTRAINT_SLEWS):
            for j, con in enumerate(CONSTRAINT_SLEWS):
                control += control_constraint(spec, corner, kind, edge, i, j, rel, con, cload)
    text = spice.run(deck(head, control), work)
    got = {}
    for m in re.finditer(r"^CN (\w+):(\w+):(\d+):(\d+) (\S+) (\S+) (\S+) (\S+)", text, re.M):
        hi, lo, bad, dn = _f(m[5]), _f(m[6]), m[7], _f(m[8])
        key = (m[2], int(m[3]), int(m[4]))
        if bad.strip() != "0" or hi is None or dn is None:
            raise WhrError(f"{work / 'bench.spice'}: {kind} {key}: the bisection bracket does not "
                           f"fail at one end and pass at the other, or the nominal delay failed "
                           f"(log {work / 'ngspice.log'})")
        got[key] = hi
    if len(got) != 2 * len(CONSTRAINT_SLEWS) ** 2:
        raise WhrError(f"{work / 'bench.spice'}: {kind}: {len(got)} of {2 * len(CONSTRAINT_SLEWS) ** 2} "
                       f"constraint results (log {work / 'ngspice.log'})")
    return got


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
    text = spice.run(deck(head, control), work)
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
