"""whr sens: single-event strike sensitivity of a latch netlist with ngspice.

Method
------
Netlist.  The hand schematic ``cells/<cell>.cdl`` by default; with ``--extracted`` the
Magic R+C extraction ``build/<template>/char/rcx/<cell>.spice`` (a missing file is an
error naming it).  Device names are the instance names without the leading ``X``.

Bench.  Each strike case is one instance of the cell in a transient testbench:
VPWR = VPB = VDD (1.8 V tt / 1.6 V ss), VGND = VNB = 0, temperature 25 C (tt) or
100 C (ss), kit models ``combined/sky130.lib.spice`` section tt/ss, a 5 fF load on Q.
The corners are the project's (whr.corners: tt_025C_1v80, ss_100C_1v60), named here by
their model section (``process``).
D is held at the state's value from t = 0; GATE = 1 until 0.40 ns, falls in 20 ps
(write), then stays 0 (hold).  Strikes are at t_s = 1.0 ns; Q is sampled at
t_s + 2 ns = 3.0 ns, when the strike current (tau_f = 50 ps) has decayed by e^-40.

Stored states.  whr__dice_1: n1..n4 = 0101 (D=0) and 1010 (D=1); whr__hdlat_1:
n1..n6 = 010101 (D=0) and 101010 (D=1); any other latch (whr__dlat_1, whr__dmr_1,
whr__tmr_1, ...): D = 0 and D = 1.  The written state (named nodes and Q = D) is checked
in the held operating point; a wrong state is an error, not a result.

Sensitive transistors.  From the held operating point at t_s (node voltages and each
device's model threshold ``vth`` read from ngspice): a device is off when
|Vgs| < |vth| (NMOS: Vg - min(Vd, Vs); PMOS: max(Vd, Vs) - Vg).  Its struck diffusion is
the terminal that is not at the device's rail: for an NMOS the higher of drain/source,
for a PMOS the lower (ties within 50 mV: the drain of the hand schematic, i.e. the first
terminal of its line; extracted nets are named after the schematic through devices of
the same name); terminals on a driven pin (rails, D, GATE) are never struck.  It is sensitive
(its node "can be disturbed") when that node sits on the other half of the supply from
where the strike pulls: an off NMOS pulls its node low (node above VDD/2), an off PMOS
pulls it high (node below VDD/2).

Strike.  A double-exponential current I(t) = Q/(tau_f - tau_r) (e^-t/tau_f - e^-t/tau_r),
tau_r = 5 ps, tau_f = 50 ps (ngspice EXP source with equal delays), from the struck
node to VNB (NMOS) or from VPB into the node (PMOS).

Charges.  First the critical charge of each struck node alone: the least charge whose
strike takes the node across VDD/2 within 0.5 ns, found by a coarse log grid
(0.5 .. 256 fC, factor 2) and three rounds of quad-section (3 points per bracket per
round: the bracket shrinks 64x).  The same search gives, where one exists below
256 fC, the least single-node charge that leaves Q wrong at the sample ("upset charge").
Then every single node, every pair and every same-well triple (all-NMOS or all-PMOS) of
sensitive transistors is struck at the same instant with PAIR_FACTOR = 3 times the
largest single-node critical charge of that state and corner.  A pair/triple is
sensitive when Q is wrong at the sample (|V(Q) - VDD*D| > VDD/2).  Devices sharing a
struck node give two current sources on that node; identical strike sets are simulated
once.

Double-strike critical charge.  For each state and corner, the least charge per node
that leaves Q wrong when two distinct struck nodes are hit at the same instant,
minimised over the pairs found sensitive above (a pair whose two devices share one
struck node is one node struck twice and is left out): the grid points below the strike
charge, then three rounds of quad-section on every node pair whose bracket can still
hold the minimum.  Reported with its lower bound and the pair that reaches it.

Speed.  A few strike cases per ngspice process (CASES_PER_JOB = 4, one instance per
case; all instances of a deck share ngspice's time step, so larger decks were not faster
in the measured mix of charges).  The model load is short because the models are the kit's
section cut to the MOS subckts the cell uses (``Bench.reduced_models``: 0.4 s to load
instead of 6 s, same measurements, checked by a test; ``Bench(full_models=True)`` takes
the whole section).  One process per core this process may run on (os.sched_getaffinity,
so under ``taskset -c 0,1`` two), each run by the project's ngspice runner (whr.spice.run)
with one thread (``set num_threads=1`` first in each deck's .control section, which then
runs the deck's .tran, echoes the runner's end mark and quits, so that batch mode does not
run the .tran a second time: ngspice's OpenMP default of 2 threads per process,
OMP_NUM_THREADS=1 notwithstanding, makes parallel processes spin against each other, ~10x
slower, and one thread per run keeps a result independent of the machine); no wall-clock
limit on a run; progress on stderr (at most
every 2 s per batch, and at its end).  Work files: a folder of this run's own in the
``work`` folder of build/sens (concurrent runs share none; removed after a run that
succeeded) or, with ``--out DIR``, in the ``work`` folder of DIR (kept).

Options.  ``--corner tt,ss`` (default tt); ``--states LABEL[,LABEL]`` restricts the run to
some stored states by their labels above (``0101``, ``010101``, ``D=0``; default: all; the
reduced CI run is ``--states 0101`` / ``--states 010101`` at tt); ``--out DIR`` writes the
report YAML and the pairs file into DIR (work files in DIR/work) and leaves build/sens/ and
tests/cases/ alone; ``--extracted`` as above.  An unknown cell, corner or state, or a cell
that is not a latch (no storage nodes, e.g. whr__inv_1), is a one-line error, exit code 2.

Outputs.  build/sens/<cell>_<corner>.yaml (``_rcx`` appended for --extracted) and a table
on stdout; for the hand CDL also tests/cases/<kind>_pairs.yaml (whr.audit.pairs_path:
whr__dice_1 -> dice_pairs.yaml; pairs and triples by
device name, union over states and corners, with the state each came from; entries
from (corner, state)s not rerun are kept).  Each report YAML lists ``states_run``; the
latches.md section (``python -m whr.sensreport``, ``make sens``) takes only reports of
every state on the current CDL.  Files are written to a temp name and renamed.
"""
from __future__ import annotations

import hashlib
import itertools
import math
import re
import shutil
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import spice
from .atomic import atomic_write
from .corners import CORNERS as KIT_CORNERS
from .errors import WhrError
from .tools import ncpu, need

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"

# the corners of whr.corners by the names of the command line: their model section (tt, ss)
CORNERS = {c.process: c for c in KIT_CORNERS.values()}
assert len(CORNERS) == len(KIT_CORNERS), "whr.corners: two corners share a model section"
TAU_R = 5e-12
TAU_F = 50e-12
T_GATE_FALL = 0.40e-9
T_EDGE = 20e-12
T_STRIKE = 1.0e-9
T_SAMPLE = T_STRIKE + 2.0e-9
T_STEP = 10e-12                  # .tran step and max step
FLIP_WINDOW = 0.5e-9
C_LOAD = 5e-15
PAIR_FACTOR = 3.0
GRID_FC = [0.5 * 2 ** k for k in range(10)]      # 0.5 .. 256 fC
REFINE_ROUNDS = 3
REFINE_POINTS = 3
TIE_V = 0.05
CASES_PER_JOB = 4               # strike cases per ngspice process (see "Speed")
# each deck's .control: one thread per ngspice run (ngspice runs 2 OpenMP threads even with
# OMP_NUM_THREADS=1; tests/test_sens.py counts them), the deck's .tran, the end mark of
# whr.spice.run, and quit (batch mode would run the .tran again after the .control section)
CONTROL = f".control\nset num_threads=1\nrun\necho {spice.END}\nquit\n.endc"

SUPPLY_PORTS = {"VPWR", "VGND", "VPB", "VNB"}
DRIVEN_PORTS = SUPPLY_PORTS | {"D", "GATE"}


def base(net: str) -> str:
    """An extracted net piece (n1.t3, a_203_869.n2) without its Magic suffix."""
    m = re.match(r"(.*)\.[tn]\d+$", net)
    return m[1] if m else net


def driven(net: str) -> bool:
    """A rail or a driven input (extracted pieces such as VPWR.t2 included)."""
    return net in DRIVEN_PORTS or net.split(".")[0] in DRIVEN_PORTS

# stored states: (label, D, {node: value}); Q = D in every state of every latch here
STATES = {
    "whr__dice_1": [("0101", 0, dict(n1=0, n2=1, n3=0, n4=1)),
                    ("1010", 1, dict(n1=1, n2=0, n3=1, n4=0))],
    "whr__hdlat_1": [("010101", 0, dict(n1=0, n2=1, n3=0, n4=1, n5=0, n6=1)),
                     ("101010", 1, dict(n1=1, n2=0, n3=1, n4=0, n5=1, n6=0))],
}
DEFAULT_STATES = [("D=0", 0, {}), ("D=1", 1, {})]

# "core" devices: the paper's naming, P<i>/N<i> (our C-element feedback half P<i>b/N<i>b,
# whose P9b/N9b are the devices on qn that the paper calls P9/N9); excluded are write access
# (MT*), clock/data inverters, the C-element feedback devices PQ/NQ and the output inverter
CORE_RE = re.compile(r"^[PN]\d+b?$")

# the paper (Xu Hui, Zeng Yun): sensitive pairs per state, Table I (DICE) and IV, and
# same-well triples, Table V.  Its P9 (the C-element pfet on the output node) is our P9b:
# our P9 sits at the supply end of the stack.
PAPER = {
    "whr__dice_1": {"table": "Table I", "pairs": 6, "triples": None, "lists": {
        "0101": {"pairs": [("P1", "P3"), ("N2", "N4"), ("P1", "N2"), ("P1", "N4"), ("P3", "N2"), ("P3", "N4")]},
        "1010": {"pairs": [("P2", "P4"), ("N1", "N3"), ("P2", "N1"), ("P2", "N3"), ("P4", "N1"), ("P4", "N3")]}}},
    "whr__hdlat_1": {"table": "Tables IV, V", "pairs": 2, "triples": 5, "lists": {
        "010101": {"pairs": [("N9", "N5"), ("N9", "P6")],
                   "triples": [("P1", "P3", "P6"), ("N2", "N4", "N5"), ("N2", "N4", "N9"), ("N2", "N5", "N9"),
                               ("N4", "N5", "N9")]},
        "101010": {"pairs": [("P9b", "P5"), ("P9b", "N6")],
                   "triples": [("P2", "P4", "P5"), ("P2", "P4", "P9b"), ("P2", "P5", "P9b"), ("P4", "P5", "P9b"),
                               ("N1", "N3", "N6")]}}},
}


def paper_compare(cell: str, state: str, what: str, found: list) -> dict | None:
    """The paper's groups of a state: which we find sensitive and which not."""
    ref = ((PAPER.get(cell) or {}).get("lists") or {}).get(state, {}).get(what)
    if ref is None:
        return None
    got = {frozenset(g) for g in found}
    return dict(found=[list(g) for g in ref if frozenset(g) in got],
                not_found=[list(g) for g in ref if frozenset(g) not in got])


# ---------------------------------------------------------------- netlist
@dataclass
class Device:
    name: str          # without the leading X
    inst: str          # as in the netlist
    d: str
    g: str
    s: str
    b: str
    model: str
    kind: str          # "n" or "p"


@dataclass
class Netlist:
    cell: str
    path: Path
    ports: list
    devices: list
    kind: str = "cdl"
    other_nets: list = field(default_factory=list)     # nets of R/C elements (extracted)
    alias: dict = field(default_factory=dict)          # extracted net (base) -> schematic net
    drain: dict = field(default_factory=dict)          # device -> schematic drain net (tie-break)
    order: dict = field(default_factory=dict)          # device -> position in the schematic

    def label(self, n: str) -> str:
        """The schematic name of a net (extracted pieces: via the device correspondence)."""
        b = base(n)
        return self.alias.get(b, b) if self.kind != "cdl" else n

    @property
    def nets(self) -> list:
        """Nets of the cell that are not rails or driven inputs (probed at the operating point)."""
        seen = []
        for n in [t for dv in self.devices for t in (dv.d, dv.g, dv.s, dv.b)] + self.other_nets + ["Q"]:
            if n not in seen and not driven(n) and n != "0":
                seen.append(n)
        return seen

    def device(self, name: str) -> Device:
        for dv in self.devices:
            if dv.name == name:
                return dv
        raise WhrError(f"{self.path}: no device {name}")


def parse_netlist(path: Path, cell: str, kind: str = "cdl") -> Netlist:
    path = Path(path)
    if not path.exists():
        raise WhrError(f"{path}: netlist not found")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, inside, others = None, [], False, []
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside, ports = True, [t for t in tok[2:] if "=" not in t]
            continue
        if key == ".ends" and inside:
            break
        if inside and key[0] in "rc" and len(tok) >= 3:
            others += tok[1:3]
        if inside and key.startswith("x") and len(tok) >= 6:
            model = tok[5]
            if "nfet" in model or "pfet" in model:
                devices.append(Device(tok[0][1:], tok[0], tok[1], tok[2], tok[3], tok[4], model,
                                      "n" if "nfet" in model else "p"))
    if ports is None:
        raise WhrError(f"{path}: no .subckt {cell}")
    if not devices:
        raise WhrError(f"{path}: .subckt {cell} has no MOS devices")
    extra = set(ports) - DRIVEN_PORTS - {"Q"}
    if extra or not {"D", "GATE", "Q"} <= set(ports):
        raise WhrError(f"{cell}: not a latch, no storage nodes to strike ({path.name}: ports {' '.join(ports)}; "
                       f"a latch has D GATE Q VGND VNB VPB VPWR)")
    return Netlist(cell, path, ports, devices, kind, others)


def cdl_netlist(cell: str) -> Netlist:
    p = CELLS / f"{cell}.cdl"
    if not p.exists():
        known = ", ".join(sorted(q.stem for q in CELLS.glob("whr__*.cdl")))
        raise WhrError(f"{cell}: unknown cell (no {p.relative_to(ROOT)}; known: {known})")
    return parse_netlist(p, cell, "cdl")


def extracted_netlist(cell: str, template: str = "hd272") -> Netlist:
    cdl_netlist(cell)                        # unknown cell -> the same error as without --extracted
    p = ROOT / "build" / template / "char" / "rcx" / f"{cell}.spice"
    if not p.exists():
        raise WhrError(f"{p.relative_to(ROOT)}: extracted netlist missing (run the characterisation extraction first)")
    return with_aliases(parse_netlist(p, cell, "rcx"), cdl_netlist(cell))


def with_aliases(ext: Netlist, sch: Netlist) -> Netlist:
    """Name the extracted nets after the schematic through devices of the same name:
    gates first, then the drain/source whose partner is already known."""
    cdl = {dv.name: dv for dv in sch.devices}
    alias = {p: p for p in sch.ports}
    for _ in range(3):
        for dv in ext.devices:
            sd = cdl.get(dv.name)
            if not sd:
                continue
            alias.setdefault(base(dv.g), sd.g)
            a, b = base(dv.d), base(dv.s)
            for x, y in ((a, b), (b, a)):
                if alias.get(x) in (sd.d, sd.s) and y not in alias:
                    alias[y] = sd.s if alias[x] == sd.d else sd.d
    ext.alias = alias
    ext.drain = {dv.name: dv.d for dv in sch.devices}
    ext.order = {dv.name: i for i, dv in enumerate(sch.devices)}
    ext.devices.sort(key=lambda dv: ext.order.get(dv.name, len(ext.order)))
    return ext


def states_of(cell: str) -> list:
    return STATES.get(cell, DEFAULT_STATES)


def select_states(cell: str, labels: list | None) -> list:
    """The stored states of cell named by labels (all of them for None)."""
    known = states_of(cell)
    if labels is None:
        return list(known)
    labels = [x.strip() for x in labels if x.strip()]
    if not labels:
        raise WhrError("--states: no state given (known for %s: %s)" % (cell, ", ".join(k[0] for k in known)))
    out = []
    for lab in labels:
        hit = [k for k in known if k[0] == lab]
        if not hit:
            raise WhrError(f"{lab}: unknown state of {cell} (known: {', '.join(k[0] for k in known)})")
        if hit[0] not in out:
            out.append(hit[0])
    return out


# ---------------------------------------------------------------- simulation
@dataclass
class Case:
    corner: str
    state: str                       # state label
    strikes: tuple = ()              # ((node, pol, charge_fC), ...); pol "low" or "high"
    extreme: tuple | None = None     # (node, pol): measure min/max of node after the strike
    probe: bool = False              # operating point: measure every net and vth at t_s
    key: object = None               # caller's tag


@dataclass
class Result:
    q: float
    extreme: float | None = None
    op: dict = field(default_factory=dict)
    vth: dict = field(default_factory=dict)


def _num(x: float) -> str:
    return f"{x:.6g}"


def work_folder(base: Path, net: Netlist) -> Path:
    """A new work folder of this run's own in base / "work" (<cell>_<kind>.XXXXXXXX):
    concurrent runs on one cell never share one."""
    (base / "work").mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{net.cell}_{net.kind}.", dir=base / "work"))


class Bench:
    """Runs strike cases on one netlist: many instances per ngspice process, processes
    in parallel."""

    def __init__(self, net: Netlist, workdir: Path | None = None, jobs: int | None = None,
                 progress: bool = True, full_models: bool = False):
        self.net = net
        self.full_models = full_models
        self._models = {}
        self.jobs = jobs or ncpu()
        self.progress = progress
        self._workdir = Path(workdir) if workdir else None     # default: made on first use
        self.own_workdir = workdir is None
        need("ngspice")
        from .tools import pdk_root
        root = pdk_root()
        self.lib = root / "libs.tech" / "combined" / "sky130.lib.spice"
        self.spinit = root / "libs.tech" / "combined" / "spinit"
        for f in (self.lib, self.spinit):
            if not f.exists():
                raise WhrError(f"{f}: kit file not found (set PDK_ROOT/PDK)")
        self.state_d = {lab: d for lab, d, _ in states_of(net.cell)}
        self._batch = 0

    # -- one ngspice deck
    def _deck(self, corner: str, cases: list) -> str:
        c = CORNERS[corner]
        vdd = c.vdd
        L = [f"* whr sens: {self.net.cell} ({self.net.kind}) corner {corner}",
             self._models_line(corner), f".temp {c.temp}",
             f".include {self.net.path.resolve()}",
             f"VPWR vpwr 0 {vdd}", "VGND vgnd 0 0",
             f"VGATE gate 0 PWL(0 {vdd} {_num(T_GATE_FALL)} {vdd} {_num(T_GATE_FALL + T_EDGE)} 0)"]
        for lab in sorted({cs.state for cs in cases}):
            L.append(f"VD_{self._sid(lab)} d_{self._sid(lab)} 0 {vdd * self.state_d[lab]}")
        saves = []
        for i, cs in enumerate(cases):
            conn = {"D": f"d_{self._sid(cs.state)}", "GATE": "gate", "Q": f"q{i}",
                    "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
            L.append(f"X{i} " + " ".join(conn[p] for p in self.net.ports) + f" {self.net.cell}")
            L.append(f"CL{i} q{i} 0 {C_LOAD}")
            L.append(f".meas tran q{i} FIND v(q{i}) AT={_num(T_SAMPLE)}")
            for k, (node, pol, qfc) in enumerate(cs.strikes):
                ipk = qfc * 1e-15 / (TAU_F - TAU_R)
                a, b = (self._node(i, node), "vgnd") if pol == "low" else ("vpwr", self._node(i, node))
                L.append(f"IS{i}_{k} {a} {b} EXP(0 {ipk:.6e} {_num(T_STRIKE)} {_num(TAU_R)} "
                         f"{_num(T_STRIKE)} {_num(TAU_F)})")
            if cs.extreme:
                node, pol = cs.extreme
                fn = "MIN" if pol == "low" else "MAX"
                L.append(f".meas tran e{i} {fn} v({self._node(i, node)}) FROM={_num(T_STRIKE)} "
                         f"TO={_num(T_STRIKE + FLIP_WINDOW)}")
            if cs.probe:
                for j, n in enumerate(self.net.nets):
                    L.append(f".meas tran v{i}_{j} FIND v({self._node(i, n)}) AT={_num(T_STRIKE)}")
                for j, dv in enumerate(self.net.devices):
                    vec = f"@m.x{i}.{dv.inst}.m{dv.model}[vth]".lower()
                    saves.append(vec)
                    L.append(f".meas tran t{i}_{j} FIND {vec} AT={_num(T_STRIKE)}")
        if saves:
            L.append(".save all " + " ".join(saves))
        L += [f".tran {_num(T_STEP)} {_num(T_SAMPLE)} 0 {_num(T_STEP)}", CONTROL, ".end", ""]
        return "\n".join(L)

    def _models_line(self, corner: str) -> str:
        if self.full_models:
            return f".lib {self.lib} {CORNERS[corner].process}"
        return f".include {self._models[corner]}"

    def reduced_models(self, corner: str) -> Path:
        """The kit's ``.lib <section>`` cut to what a MOS-only netlist needs: its .param
        lines, the fet/res/cap parameter files and models_global.spice as the section
        includes them, and from continuous/models_fet.spice only the .subckt of each MOS
        model the netlist uses (those subckts are defined nowhere else in the section).
        Loads in ~0.4 s instead of ~6 s; tests/test_sens.py checks that a deck gives the
        same measurements with this file as with the full section."""
        sec = CORNERS[corner].process
        kit = self.lib.parent
        text = self.lib.read_text().splitlines()
        try:
            i0 = next(i for i, ln in enumerate(text) if ln.split()[:2] == [".lib", sec])
        except StopIteration:
            raise WhrError(f"{self.lib}: no .lib {sec}") from None
        out = [f"* whr sens: {self.lib} section {sec}, reduced to the MOS models of {self.net.path.name}"]
        fet = None
        for ln in text[i0 + 1:]:
            tok = ln.split()
            if tok[:1] == [".endl"]:
                break
            if tok[:1] == [".param"]:
                out.append(ln)
            elif tok[:1] == [".include"] and len(tok) > 1:
                inc = tok[1].strip('"')
                if re.fullmatch(r"continuous/(parameters_\w+|models_global)\.spice", inc):
                    out.append(f".include {kit / inc}")
                elif inc == "continuous/models_fet.spice":
                    fet = kit / inc
        if fet is None:
            raise WhrError(f"{self.lib}: .lib {sec} has no continuous/models_fet.spice")
        want = {dv.model for dv in self.net.devices}
        got, cur = set(), None
        for ln in fet.read_text().splitlines():
            tok = ln.split()
            if cur is None and tok[:1] == [".subckt"] and len(tok) > 1 and tok[1] in want:
                cur = tok[1]
                got.add(cur)
            if cur is not None:
                out.append(ln)
                if tok[:1] == [".ends"]:
                    cur = None
        if want - got:
            raise WhrError(f"{fet}: no .subckt for {', '.join(sorted(want - got))} (use the full section)")
        p = self.workdir / f"models_{sec}.spice"
        atomic_write(p, "\n".join(out) + "\n")
        return p

    @staticmethod
    def _sid(label: str) -> str:
        return re.sub(r"\W", "_", label)

    def _node(self, i: int, net: str) -> str:
        """The testbench name of a (non-driven) cell net in instance i."""
        if driven(net):
            raise WhrError(f"{self.net.path}: {net} is a driven net, it cannot be struck or probed")
        return f"q{i}" if net == "Q" else f"x{i}.{net}"

    def _run_job(self, d: Path, corner: str, cases: list) -> list:
        log = d / "ngspice.log"
        text = spice.run(self._deck(corner, cases), d, name="deck.spice")
        meas = {}
        for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.M):
            meas[m[1].lower()] = float(m[2])
        out = []
        for i, cs in enumerate(cases):
            def get(name):
                if name not in meas:
                    raise WhrError(f"{log}: ngspice failed (measurement {name} missing)")
                return meas[name]
            r = Result(get(f"q{i}"))
            if cs.extreme:
                r.extreme = get(f"e{i}")
            if cs.probe:
                r.op = {n: get(f"v{i}_{j}") for j, n in enumerate(self.net.nets)}
                r.vth = {dv.name: get(f"t{i}_{j}") for j, dv in enumerate(self.net.devices)}
            out.append(r)
        return out

    @property
    def workdir(self) -> Path:
        if self._workdir is None:
            self._workdir = work_folder(ROOT / "build" / "sens", self.net)
        return self._workdir

    def cleanup(self):
        """Remove the work folder if this bench made it (the default one)."""
        if self.own_workdir and self._workdir is not None:
            shutil.rmtree(self._workdir, ignore_errors=True)

    def run(self, cases: list, what: str = "strikes") -> list:
        """Simulate cases (any corners/states mixed); results in the same order."""
        self._batch += 1
        bdir = self.workdir / ("b%02d_" % self._batch + re.sub(r"\W", "_", what))
        if bdir.exists():
            shutil.rmtree(bdir)
        tasks = []
        by_corner = {}
        for idx, cs in enumerate(cases):
            if cs.corner not in CORNERS:
                raise WhrError(f"{cs.corner}: unknown corner (known: {', '.join(CORNERS)})")
            by_corner.setdefault(cs.corner, []).append(idx)
        total = len(cases)
        per_job = CASES_PER_JOB
        for corner, idxs in by_corner.items():
            nj = math.ceil(len(idxs) / per_job)
            for k in range(nj):
                part = idxs[k::nj]
                tasks.append((bdir / f"{corner}_{k:02d}", corner, part))
        if not self.full_models:
            for corner in by_corner:
                if corner not in self._models:
                    self._models[corner] = self.reduced_models(corner)
        results = [None] * total
        done = [0, 0]
        t0 = time.time()
        last = [0.0]
        lock = threading.Lock()

        def work(t):
            d, corner, part = t
            res = self._run_job(d, corner, [cases[i] for i in part])
            for i, r in zip(part, res):
                results[i] = r
            with lock:
                done[0] += 1
                done[1] += len(part)
                now = time.time()
                if not self.progress or (done[0] < len(tasks) and now - last[0] < 2.0):
                    return True
                last[0] = now
                print(f"whr sens {self.net.cell}: {what}: {done[0]}/{len(tasks)} jobs, "
                      f"{done[1]}/{total} cases, {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
            return True

        with ThreadPoolExecutor(max_workers=self.jobs) as ex:
            futs = [ex.submit(work, t) for t in tasks]
            errors = []
            for f in futs:
                try:
                    f.result()
                except WhrError as e:
                    errors.append(e)
            if errors:
                raise errors[0]
        return results


# ---------------------------------------------------------------- analysis
@dataclass
class Sensitive:
    device: str
    kind: str
    node: str
    pol: str
    vth: float


def q_wrong(v: float, d: int, vdd: float) -> bool:
    return abs(v - vdd * d) > vdd / 2


def sensitive_devices(net: Netlist, op: dict, vth: dict, vdd: float, d: int) -> tuple:
    """(off devices, sensitive devices) from the held operating point."""
    fixed = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0, "GATE": 0.0, "D": vdd * d}

    def V(n):
        return op[n] if n in op else fixed[n.split(".")[0]]
    off, sens = [], []
    for dv in net.devices:
        vg, vd, vs = V(dv.g), V(dv.d), V(dv.s)
        vt = abs(vth[dv.name])
        over = (vg - min(vd, vs)) if dv.kind == "n" else (max(vd, vs) - vg)
        if over >= vt:
            continue
        off.append(dv.name)
        cands = [t for t in (dv.d, dv.s) if not driven(t)]
        if net.drain.get(dv.name):         # extracted: the schematic drain first on a tie
            cands.sort(key=lambda t: net.label(t) != net.drain[dv.name])
        if not cands:
            continue
        if dv.kind == "n":
            best = max(V(t) for t in cands)
            node = next(t for t in cands if V(t) >= best - TIE_V)
            if V(node) > vdd / 2:
                sens.append(Sensitive(dv.name, "n", node, "low", vth[dv.name]))
        else:
            best = min(V(t) for t in cands)
            node = next(t for t in cands if V(t) <= best + TIE_V)
            if V(node) < vdd / 2:
                sens.append(Sensitive(dv.name, "p", node, "high", vth[dv.name]))
    return off, sens


class Study:
    """The whole method for one netlist over some corners; every step is also usable alone
    (the tests use small subsets)."""

    def __init__(self, net: Netlist, corners: list, bench: Bench | None = None, progress: bool = True,
                 states: list | None = None):
        for c in corners:
            if c not in CORNERS:
                raise WhrError(f"{c}: unknown corner (known: {', '.join(CORNERS)})")
        self.net = net
        self.corners = list(corners)
        self.bench = bench or Bench(net, progress=progress)
        self.states = select_states(net.cell, states)
        self.ops = {}            # (corner, state) -> dict(op, vth, off, sens)

    def vdd(self, corner):
        return CORNERS[corner].vdd

    def dval(self, state):
        return next(d for lab, d, _ in self.states if lab == state)

    def operating_points(self) -> dict:
        cases = [Case(c, lab, probe=True, key=(c, lab)) for c in self.corners for lab, _, _ in self.states]
        res = self.bench.run(cases, "operating point")
        for cs, r in zip(cases, res):
            c, lab = cs.key
            vdd, d = self.vdd(c), self.dval(lab)
            expect = dict(next(e for l2, _, e in self.states if l2 == lab))
            bad = []
            if q_wrong(r.q, d, vdd):
                bad.append(f"Q={r.q:.2f} V")
            named = {}
            for n, v in r.op.items():
                named.setdefault(self.net.label(n), []).append(v)
            for n, val in expect.items():
                for v in named.get(n, []):
                    if abs(v - vdd * val) > 0.2 * vdd:
                        bad.append(f"{n}={v:.2f} V")
                        break
            if bad:
                raise WhrError(f"{self.net.path}: state {lab} at {c} not held after the write "
                               f"(expected {' '.join(f'{n}={v}' for n, v in expect.items())} Q={d}; got {', '.join(bad)})")
            off, sens = sensitive_devices(self.net, r.op, r.vth, vdd, d)
            self.ops[(c, lab)] = dict(op=r.op, vth=r.vth, off=off, sens=sens)
        if not any(o["sens"] for o in self.ops.values()):
            raise WhrError(f"{self.net.cell}: no storage nodes to strike (no off transistor holds a node "
                           f"in any state of {self.net.path.name})")
        return self.ops

    def critical_charges(self, nodes: dict | None = None) -> dict:
        """Critical charges of single nodes.  nodes: {(corner, state): [(node, pol), ...]}
        (default: every struck node of every sensitive device).  Returns
        {(corner, state, node, pol): dict(flip=fC|None, flip_lo=fC, upset=fC|None, upset_lo=fC)}."""
        if nodes is None:
            nodes = {k: sorted({(s.node, s.pol) for s in v["sens"]}) for k, v in self.ops.items()}
        keys = [(c, lab, n, p) for (c, lab), lst in nodes.items() for n, p in lst]
        seen = {k: {} for k in keys}            # charge -> (flipped, upset)

        def cases_for(pts):
            return [Case(k[0], k[1], strikes=((k[2], k[3], q),), extreme=(k[2], k[3]), key=(k, q))
                    for k, qs in pts.items() for q in qs]

        def record(cases, res):
            for cs, r in zip(cases, res):
                k, q = cs.key
                vdd = self.vdd(k[0])
                flipped = r.extreme < vdd / 2 if k[3] == "low" else r.extreme > vdd / 2
                seen[k][q] = (flipped, q_wrong(r.q, self.dval(k[1]), vdd))

        cs = cases_for({k: GRID_FC for k in keys})
        record(cs, self.bench.run(cs, "critical charge grid"))

        def bracket(k, idx):
            pts = sorted(seen[k].items())
            hit = [q for q, f in pts if f[idx]]
            if not hit:
                return None
            hi = min(hit)
            lo = max([q for q, f in pts if not f[idx] and q < hi], default=0.0)
            return lo, hi

        for rnd in range(REFINE_ROUNDS):
            pts = {}
            for k in keys:
                for idx in (0, 1):
                    br = bracket(k, idx)
                    if br:
                        lo, hi = br
                        pts.setdefault(k, set()).update(lo + (hi - lo) * j / (REFINE_POINTS + 1)
                                                        for j in range(1, REFINE_POINTS + 1))
            cs = cases_for({k: sorted(v) for k, v in pts.items()})
            if cs:
                record(cs, self.bench.run(cs, f"bisection {rnd + 1}"))
        out = {}
        for k in keys:
            f, u = bracket(k, 0), bracket(k, 1)
            out[k] = dict(flip=f[1] if f else None, flip_lo=f[0] if f else GRID_FC[-1],
                          upset=u[1] if u else None, upset_lo=u[0] if u else GRID_FC[-1])
        return out

    def strike_sets(self, corner: str, state: str, groups: list, charge: float) -> dict:
        """Q wrong after striking each group of devices (names) at once with charge fC each.
        Returns {tuple(names): bool}; identical strike sets are simulated once."""
        sens = {s.device: s for s in self.ops[(corner, state)]["sens"]}
        sig = {}
        for g in groups:
            sig[tuple(g)] = tuple(sorted((sens[n].node, sens[n].pol) for n in g))
        uniq = sorted(set(sig.values()))
        cases = [Case(corner, state, strikes=tuple((n, p, charge) for n, p in s), key=s) for s in uniq]
        return cases, sig

    def sweep(self, charges: dict, triples: bool = True) -> dict:
        """Singles, pairs and same-well triples at PAIR_FACTOR x the largest single-node
        critical charge of each (corner, state).  charges: {(corner, state): fC}."""
        all_cases, meta = [], []
        for (c, lab), qp in charges.items():
            names = [s.device for s in self.ops[(c, lab)]["sens"]]
            kinds = {s.device: s.kind for s in self.ops[(c, lab)]["sens"]}
            groups = {"single": [(n,) for n in names],
                      "pair": list(itertools.combinations(names, 2))}
            if triples:
                groups["triple"] = [t for t in itertools.combinations(names, 3)
                                    if len({kinds[n] for n in t}) == 1]
            for what, gl in groups.items():
                cases, sig = self.strike_sets(c, lab, gl, qp)
                meta.append(((c, lab), what, sig, len(all_cases), len(cases)))
                all_cases += cases
        res = self.bench.run(all_cases, "pairs and triples")
        out = {}
        for key, what, sig, start, n in meta:
            c, lab = key
            bysig = {all_cases[start + j].key: q_wrong(res[start + j].q, self.dval(lab), self.vdd(c))
                     for j in range(n)}
            out.setdefault(key, {})[what] = {g: bysig[s] for g, s in sig.items()}
        return out

    def pair_critical_charge(self, groups: dict, charges: dict) -> dict:
        """The smallest double-strike critical charge of each (corner, state): the least
        charge per node that upsets Q when two distinct struck nodes are hit at once,
        minimised over the given device pairs.  groups: {(corner, state): [(dev, dev), ...]}
        (pairs found sensitive at charges[(corner, state)] fC); pairs whose two devices
        share a struck node are left out (that is one node struck twice).  Search: the
        critical-charge grid below the strike charge, then REFINE_ROUNDS rounds of
        REFINE_POINTS-point section on every node pair whose bracket can still hold the
        minimum.  Returns {(corner, state): dict(fC, lo_fC, pair=[dev, dev], node_pairs=n)}
        (fC None when no pair of distinct nodes is sensitive)."""
        cand = {}                          # (c, lab, signature) -> first device pair
        for (c, lab), pairs in groups.items():
            sens = {s.device: s for s in self.ops[(c, lab)]["sens"]}
            for g in pairs:
                sig = tuple(sorted((sens[n].node, sens[n].pol) for n in g))
                if sig[0] != sig[1]:
                    cand.setdefault((c, lab, sig), list(g))
        seen = {k: {charges[k[:2]]: True} for k in cand}

        def run(pts, what):
            cases = [Case(k[0], k[1], strikes=tuple((n, p, q) for n, p in k[2]), key=(k, q))
                     for k, qs in pts.items() for q in qs]
            if not cases:
                return
            for cs, r in zip(cases, self.bench.run(cases, what)):
                k, q = cs.key
                seen[k][q] = q_wrong(r.q, self.dval(k[1]), self.vdd(k[0]))

        def bracket(k):
            pts = sorted(seen[k].items())
            hi = min(q for q, bad in pts if bad)
            lo = max([q for q, bad in pts if not bad and q < hi], default=0.0)
            return lo, hi

        run({k: [q for q in GRID_FC if q < charges[k[:2]]] for k in cand}, "double-strike grid")
        for rnd in range(REFINE_ROUNDS):
            best = {}
            for k in cand:
                best[k[:2]] = min(best.get(k[:2], math.inf), bracket(k)[1])
            pts = {}
            for k in cand:
                lo, hi = bracket(k)
                if lo < best[k[:2]]:
                    pts[k] = [lo + (hi - lo) * j / (REFINE_POINTS + 1) for j in range(1, REFINE_POINTS + 1)]
            run(pts, f"double-strike section {rnd + 1}")
        out = {}
        for key in groups:
            ks = [k for k in cand if k[:2] == key]
            if not ks:
                out[key] = dict(fC=None, lo_fC=None, pair=None, node_pairs=0)
                continue
            kb = min(ks, key=lambda k: (bracket(k)[1], k[2]))
            hi = bracket(kb)[1]
            lo = min(min(bracket(k)[0] for k in ks), hi)
            out[key] = dict(fC=hi, lo_fC=lo, pair=cand[kb], nodes=[n for n, _ in kb[2]], node_pairs=len(ks))
        return out

    def run(self) -> dict:
        t0 = time.time()
        self.operating_points()
        crit = self.critical_charges()
        charges, qmax = {}, {}
        for (c, lab) in self.ops:
            fl = [v["flip"] for k, v in crit.items() if k[:2] == (c, lab) and v["flip"] is not None]
            qmax[(c, lab)] = max(fl) if fl else GRID_FC[-1]
            charges[(c, lab)] = PAIR_FACTOR * qmax[(c, lab)]
        sw = self.sweep(charges)
        dbl = self.pair_critical_charge({k: [g for g, bad in sw[k]["pair"].items() if bad] for k in charges},
                                        charges)
        report = {}
        for c in self.corners:
            states = []
            for lab, d, expect in self.states:
                o = self.ops[(c, lab)]
                r = sw[(c, lab)]
                sens = o["sens"]
                singles = [g[0] for g, bad in r["single"].items() if bad]
                pairs = [list(g) for g, bad in r["pair"].items() if bad]
                triples = [list(g) for g, bad in r["triple"].items() if bad]
                sensitive_pairs = {frozenset(p) for p in pairs}
                at = {x.device: (self.net.label(x.node), x.pol) for x in sens}
                states.append(dict(
                    state=lab, D=d, Q=d,
                    nodes={n: round(v, 3) for n, v in sorted(o["op"].items())},
                    node_names={n: self.net.label(n) for n in sorted(o["op"])} if self.net.kind != "cdl" else None,
                    off=o["off"],
                    sensitive=[dict(device=s.device, kind=s.kind, node=s.node, net=self.net.label(s.node), pull=s.pol,
                                    vth=round(s.vth, 3),
                                    qcrit_fC=_r(crit[(c, lab, s.node, s.pol)]["flip"]),
                                    qcrit_upset_fC=_r(crit[(c, lab, s.node, s.pol)]["upset"]))
                               for s in sens],
                    critical_charge=[dict(node=k[2], pull=k[3], flip_fC=_r(v["flip"]),
                                          flip_lo_fC=_r(v["flip_lo"]), upset_fC=_r(v["upset"]),
                                          upset_lo_fC=_r(v["upset_lo"]))
                                     for k, v in crit.items() if k[:2] == (c, lab)],
                    max_critical_charge_fC=_r(qmax[(c, lab)]),
                    min_upset_charge_fC=_r(min([v["upset"] for k, v in crit.items()
                                                if k[:2] == (c, lab) and v["upset"] is not None], default=None)),
                    double_strike_critical_charge=dict(
                        fC=_r(dbl[(c, lab)]["fC"]), lo_fC=_r(dbl[(c, lab)]["lo_fC"]), pair=dbl[(c, lab)]["pair"],
                        nets=[self.net.label(n) for n in dbl[(c, lab)].get("nodes", [])],
                        node_pairs_searched=dbl[(c, lab)]["node_pairs"]),
                    strike_charge_fC=_r(charges[(c, lab)]),
                    single_upsets=singles,
                    pairs=pairs,
                    pairs_without_single=[p for p in pairs if not set(p) & set(singles)],
                    triples=triples,
                    core_pairs=[p for p in pairs if all(CORE_RE.match(n) for n in p)],
                    core_triples=[t for t in triples if all(CORE_RE.match(n) for n in t)],
                    paper_pairs=paper_compare(self.net.cell, lab, "pairs", pairs),
                    paper_triples=paper_compare(self.net.cell, lab, "triples", triples),
                    triples_without_pair=[t for t in triples if not any(
                        frozenset(x) in sensitive_pairs for x in itertools.combinations(t, 2))
                        and not set(t) & set(singles)],
                    counts=dict(sensitive=len(sens), singles=len(singles), pairs=len(pairs),
                                pairs_tested=len(r["pair"]), triples=len(triples),
                                triples_tested=len(r["triple"]),
                                core_pairs=sum(all(CORE_RE.match(n) for n in p) for p in pairs),
                                core_triples=sum(all(CORE_RE.match(n) for n in t) for t in triples),
                                node_pairs=len({frozenset((at[n] for n in p)) for p in pairs})),
                ))
            report[c] = dict(
                cell=self.net.cell, corner=c, netlist=_rel(self.net.path), netlist_kind=self.net.kind,
                netlist_sha256=hashlib.sha256(Path(self.net.path).read_bytes()).hexdigest()[:16],
                vdd=CORNERS[c].vdd, temp_C=CORNERS[c].temp, model_section=CORNERS[c].process,
                method=method_dict(),
                paper={k: v for k, v in PAPER[self.net.cell].items() if k != "lists"} if self.net.cell in PAPER else None,
                states=states,
                wall_s=round(time.time() - t0, 1))
        return report


def _r(x):
    return None if x is None else round(float(x), 3)


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def method_dict() -> dict:
    return dict(
        strike="double exponential current from the struck node (NMOS: to VNB, pulls low; PMOS: from VPB, pulls high)",
        tau_r_ps=TAU_R * 1e12, tau_f_ps=TAU_F * 1e12,
        write="D from t=0, GATE=1 until %.2f ns (20 ps fall), then hold" % (T_GATE_FALL * 1e9),
        strike_time_ns=T_STRIKE * 1e9, q_sample_ns=T_SAMPLE * 1e9,
        q_wrong="|V(Q) - VDD*D| > VDD/2 at the sample",
        load_fF=C_LOAD * 1e15,
        off="|Vgs| < |vth| (model vth at the held operating point)",
        struck_node="terminal not at the device's rail, node on the other half of VDD from the pull",
        critical_charge="least charge taking the node across VDD/2 within %.1f ns: grid %g..%g fC x2, %d rounds of %d-point section"
                        % (FLIP_WINDOW * 1e9, GRID_FC[0], GRID_FC[-1], REFINE_ROUNDS, REFINE_POINTS),
        strike_charge="%g x largest single-node critical charge of the state and corner" % PAIR_FACTOR,
        triples="same well: all-NMOS or all-PMOS sensitive devices",
        double_strike_critical_charge="least charge per node upsetting Q when two distinct struck nodes are hit at once, "
                                      "minimised over the sensitive pairs: grid below the strike charge, %d rounds of "
                                      "%d-point section" % (REFINE_ROUNDS, REFINE_POINTS),
        tran_step_ps=T_STEP * 1e12,
    )


# ---------------------------------------------------------------- output
def table(report: dict) -> str:
    """One row per corner and state.  "core" counts only the paper's kind of devices
    (CORE_RE); the paper's per-state count is in brackets."""
    rows = ["| cell | corner | state | sensitive devices | single upsets | pairs: sensitive/tested | node pairs "
            "| core pairs (paper) | same-well triples: sensitive/tested | core triples (paper) "
            "| Qcrit min..max (fC) | strike (fC) | double-strike Qcrit (fC) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, rep in report.items():
        paper = rep["paper"] or {}
        pp = paper.get("pairs")
        pt = paper.get("triples")
        for st in rep["states"]:
            k = st["counts"]
            q = [x["flip_fC"] for x in st["critical_charge"] if x["flip_fC"] is not None]
            qs = f"{min(q):.1f}..{max(q):.1f}" if q else "-"
            rows.append(f"| {rep['cell']} | {c} | {st['state']} | {k['sensitive']} | {k['singles']} | "
                        f"{k['pairs']}/{k['pairs_tested']} | {k['node_pairs']} | "
                        f"{'-' if pp is None else k['core_pairs']} ({'-' if pp is None else pp}) | "
                        f"{k['triples']}/{k['triples_tested']} | "
                        f"{'-' if pt is None else k['core_triples']} ({'-' if pt is None else pt}) | "
                        f"{qs} | {st['strike_charge_fC']:.1f} | {_dbl(st)} |")
    return "\n".join(rows)


def _dbl(st: dict) -> str:
    d = st.get("double_strike_critical_charge") or {}
    if d.get("fC") is None:
        return "-"
    return f"{d['fC']:.1f} ({','.join(d['pair'])})"


def details(report: dict) -> str:
    out = []
    for c, rep in report.items():
        for st in rep["states"]:
            out.append(f"{rep['cell']} {c} state {st['state']}:")
            out.append("  sensitive: " + " ".join(f"{s['device']}({s['net']}{'v' if s['pull'] == 'low' else '^'}"
                                                  f" {s['qcrit_fC']})" for s in st["sensitive"]))
            if st["single_upsets"]:
                out.append("  single upsets: " + " ".join(st["single_upsets"]))
            out.append("  pairs: " + (" ".join("(" + ",".join(p) + ")" for p in st["pairs"]) or "none"))
            out.append("  triples: " + (" ".join("(" + ",".join(t) + ")" for t in st["triples"]) or "none"))
            d = st.get("double_strike_critical_charge") or {}
            if d.get("fC") is not None:
                out.append(f"  double-strike critical charge: {d['lo_fC']}..{d['fC']} fC per node, "
                           f"pair ({','.join(d['pair'])}) on {'+'.join(d['nets'])}, "
                           f"{d['node_pairs_searched']} node pairs searched")
            for what in ("pairs", "triples"):
                pc = st.get(f"paper_{what}")
                if pc:
                    out.append(f"  paper's {what}: found " + (" ".join("(" + ",".join(g) + ")" for g in pc["found"]) or "none")
                               + "; not sensitive here " + (" ".join("(" + ",".join(g) + ")" for g in pc["not_found"]) or "none"))
    return "\n".join(out)


def pairs_file(cell: str) -> Path:
    """tests/cases/<kind>_pairs.yaml (whr.audit.pairs_path: the one naming of pairs files)."""
    from .audit import pairs_path
    return pairs_path(cell, ROOT / "tests" / "cases")


def merge_pairs(cell: str, report: dict, existing: dict | None) -> dict:
    """Union over states and corners; entries of (corner, state)s not in report are kept."""
    run = {(c, st["state"]) for c, rep in report.items() for st in rep["states"]}
    acc = {"pairs": {}, "triples": {}}
    if existing:
        for what in ("pairs", "triples"):
            for e in existing.get(what) or []:
                keep = [c for c in e.get("corners", []) if (c, str(e["state"])) not in run]
                if keep:
                    acc[what][(tuple(e["devices"]), str(e["state"]))] = set(keep)
    for c, rep in report.items():
        for st in rep["states"]:
            for what in ("pairs", "triples"):
                for g in st[what]:
                    acc[what].setdefault((tuple(sorted(g, key=_devkey)), st["state"]), set()).add(c)
    corners = sorted({c for d in acc.values() for s in d.values() for c in s})
    shas = dict((existing or {}).get("cdl_sha256") or {})
    for c, rep in report.items():
        if rep.get("netlist_sha256"):
            shas[c] = rep["netlist_sha256"]
    doc = dict(
        cell=cell,
        written_by="whr sens (hand CDL cells/%s.cdl)" % cell,
        cdl_sha256={c: shas[c] for c in sorted(shas) if c in corners or c in report},
        method="Q wrong %g ns after a simultaneous strike of each pair / same-well triple of sensitive (off) transistors, "
               "%g x the largest single-node critical charge; tau_r %g ps, tau_f %g ps" % (
                   (T_SAMPLE - T_STRIKE) * 1e9, PAIR_FACTOR, TAU_R * 1e12, TAU_F * 1e12),
        corners=corners,
        pairs=[dict(devices=list(k[0]), state=k[1], corners=sorted(v)) for k, v in sorted(acc["pairs"].items())],
        triples=[dict(devices=list(k[0]), state=k[1], corners=sorted(v)) for k, v in sorted(acc["triples"].items())],
    )
    return doc


def _devkey(name: str):
    m = re.match(r"([A-Za-z]+)(\d*)(.*)", name)
    return (m[1], int(m[2]) if m[2] else -1, m[3]) if m else (name, -1, "")


def sens_cli(cell: str, corners: list, extracted: bool = False, states: list | None = None,
             out: str | Path | None = None):
    corners = [c.strip() for c in corners if c.strip()]
    if not corners:
        raise WhrError("--corner: no corner given (known: tt, ss)")
    for c in corners:
        if c not in CORNERS:
            raise WhrError(f"{c}: unknown corner (known: {', '.join(CORNERS)})")
    net = extracted_netlist(cell) if extracted else cdl_netlist(cell)
    chosen = select_states(cell, states)
    outdir = Path(out).resolve() if out else ROOT / "build" / "sens"
    if not extracted:       # one pairs file per kind: never merge into another cell's
        pf = outdir / pairs_file(cell).name if out else pairs_file(cell)
        try:
            other = (yaml.safe_load(pf.read_text()) or {}).get("cell") if pf.exists() else None
        except (yaml.YAMLError, AttributeError, OSError) as e:
            raise WhrError(f"{pf}: cannot read the pairs file ({type(e).__name__})") from None
        if other not in (None, cell):
            raise WhrError(f"{pf}: the pairs file of {other}, not of {cell} (one pairs file per kind)")
    t0 = time.time()
    bench = Bench(net, workdir=work_folder(outdir, net)) if out else None
    study = Study(net, corners, bench=bench, states=states)
    report = study.run()
    study.bench.cleanup()          # the default work folder (with --out it is kept)
    wall = time.time() - t0
    texts = {}
    suffix = "_rcx" if extracted else ""
    for c, rep in report.items():
        rep["wall_s"] = round(wall, 1)
        rep["states_run"] = [lab for lab, _, _ in chosen]
        rep["all_states"] = [lab for lab, _, _ in states_of(cell)]
        texts[outdir / f"{cell}_{c}{suffix}.yaml"] = yaml.safe_dump(rep, sort_keys=False)
    if not extracted:
        pf = outdir / pairs_file(cell).name if out else pairs_file(cell)
        old = yaml.safe_load(pf.read_text()) if pf.exists() else None
        texts[pf] = yaml.safe_dump(merge_pairs(cell, report, old), sort_keys=False,
                                   default_flow_style=None, width=100)
    for p, t in texts.items():
        atomic_write(p, t)
    m = method_dict()
    print(f"# whr sens {cell} ({_rel(net.path)}), corners {', '.join(corners)}, "
          f"states {', '.join(lab for lab, _, _ in chosen)}")
    print(f"# strike: double exponential, tau_r {m['tau_r_ps']:g} ps, tau_f {m['tau_f_ps']:g} ps at "
          f"{m['strike_time_ns']:g} ns after a write (GATE=1 with D) and hold (GATE=0); Q sampled at "
          f"{m['q_sample_ns']:g} ns; 5 fF on Q")
    print(f"# critical charge per node by grid + section; pairs / same-well triples at {PAIR_FACTOR:g} x "
          f"the largest single-node critical charge; paper: {(PAPER.get(cell) or {}).get('table', '-')}")
    print(table(report))
    print(details(report))
    print(f"# wall {wall:.1f} s on {study.bench.jobs} processes; wrote " +
          ", ".join(_rel(p) for p in texts))
