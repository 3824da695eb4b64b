"""Verilog views of a template's cells: lib/<t>/whr_<t>.v and lib/<t>/whr_<t>__blackbox.v.

whr_<t>.v holds one functional model per cell, written from the cell source's KIND and
FUNCTION (Liberty syntax) and the built model's pins:
  * comb   `assign out = <expr>;`
  * tie    `assign HI = 1'b1;` / `assign LO = 1'b0;` (outputs whose FUNCTION is 1 / 0);
  * latch  a state reg IQ written while the enable is open (per bit for multi-bit latches);
  * celem  a state reg IQ set when the inputs agree, held otherwise;
  * tap, fill: empty modules, power pins only.
and a specify block written from the template's Liberty (lib/<t>/whr_<t>__tt_025C_1v80.lib,
read with whr.libread) at the datasheets' point (whr.kitlib.SLEW_NS input slew, LOAD_FF
load; bilinear in the tables): one path per timing group of the Liberty, in ns (the file's
timescale 1ns / 1ps):
  * combinational      `[if (when)] (A +=> Y) = (cell_rise, cell_fall);` (+ positive_unate,
                       - negative_unate, none non_unate; `when` made a state-dependent path);
  * rising/falling_edge `(posedge GATE => (Q +: D)) = (cell_rise, cell_fall);` (D: the
                       output's one other related pin, its combinational arc's sense);
  * setup/hold_<edge>  `$setuphold (negedge GATE, posedge D, setup, hold, notifier);` per data
                       edge (rise_constraint: posedge D, fall_constraint: negedge D), the
                       constraint tables at the point's slew on both pins.
A cell the Liberty lacks, an arc the model needs that it lacks (required_arcs: every input of
a logic function or a C-element, each latch bit's data and enable), an arc from or to a pin
the model does not have, or a timing_type not listed here is an error naming the Liberty: no
arc is left out or written as zero.
Power pins (VPWR VGND VPB VNB) appear under `ifdef USE_POWER_PINS`, as in the kit models.
whr_<t>__blackbox.v holds (* blackbox *) modules with the signal ports and VPWR VGND VPB
VNB, for yosys and openroad.
"""
from __future__ import annotations

import itertools
import re
import textwrap
from pathlib import Path

from . import libread, library
from .errors import WhrError
from .kitlib import CORNER, LOAD_FF, SLEW_NS      # the datasheets' point (whr.datasheet)

POWER = ("VPWR", "VGND", "VPB", "VNB")
ROOT = Path(__file__).resolve().parents[2]


def liberty_path(tname: str) -> Path:
    """The Liberty the models' delays come from: the template's committed tt corner."""
    return ROOT / "lib" / tname / f"whr_{tname}__{CORNER}.lib"

# ------------------------------------------------------------ Liberty expr ---
# Liberty precedence (highest first): ! and ', ^, AND (& * juxtaposition), OR (| +).
_TOK = re.compile(r"\s*(?:(?P<id>[A-Za-z_][A-Za-z0-9_]*)|(?P<c>[01])|(?P<op>[!'&*|+^()]))")


def _tokens(text: str) -> list:
    out, pos, text = [], 0, text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise WhrError(f"function '{text}': cannot parse at '{text[pos:]}'")
        pos = m.end()
        kind = m.lastgroup
        out.append((kind, m[kind]))
    return out


class _Parser:
    def __init__(self, text):
        self.text, self.t, self.i = text, _tokens(text), 0

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else (None, None)

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self):
        e = self.or_()
        if self.i != len(self.t):
            raise WhrError(f"function '{self.text}': trailing '{self.peek()[1]}'")
        return e

    def or_(self):
        e = self.and_()
        while self.peek()[1] in ("|", "+"):
            self.take()
            e = ("or", e, self.and_())
        return e

    def and_(self):
        e = self.xor()
        while True:
            k, v = self.peek()
            if v in ("&", "*"):
                self.take()
            elif not (k in ("id", "c") or v in ("!", "(")):
                return e            # juxtaposition is AND only before an operand
            e = ("and", e, self.xor())

    def xor(self):
        e = self.unary()
        while self.peek()[1] == "^":
            self.take()
            e = ("xor", e, self.unary())
        return e

    def unary(self):
        k, v = self.take()
        if v == "!":
            e = ("not", self.unary())
        elif v == "(":
            e = self.or_()
            if self.take()[1] != ")":
                raise WhrError(f"function '{self.text}': missing ')'")
        elif k == "id":
            e = ("var", v)
        elif k == "c":
            e = ("const", int(v))
        else:
            raise WhrError(f"function '{self.text}': unexpected '{v}'")
        while self.peek()[1] == "'":
            self.take()
            e = ("not", e)
        return e


def parse(text: str):
    return _Parser(str(text)).parse()


def support(ast) -> list:
    """Variables of the expression, in first-appearance order."""
    out = []

    def walk(e):
        if e[0] == "var":
            if e[1] not in out:
                out.append(e[1])
        elif e[0] != "const":
            for s in e[1:]:
                walk(s)
    walk(ast)
    return out


def evaluate(ast, env: dict) -> int:
    op = ast[0]
    if op == "var":
        return int(env[ast[1]])
    if op == "const":
        return ast[1]
    if op == "not":
        return 1 - evaluate(ast[1], env)
    a, b = evaluate(ast[1], env), evaluate(ast[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def to_verilog(ast) -> str:
    op = ast[0]
    if op == "var":
        return ast[1]
    if op == "const":
        return f"1'b{ast[1]}"
    if op == "not":
        return f"~{to_verilog(ast[1])}"
    sym = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({to_verilog(ast[1])} {sym} {to_verilog(ast[2])})"


def truth_table(function: str, inputs: list) -> list:
    """[(input values tuple, output)] over every combination of `inputs` (MSB first)."""
    ast = parse(function)
    return [(vals, evaluate(ast, dict(zip(inputs, vals))))
            for vals in itertools.product((0, 1), repeat=len(inputs))]


# ------------------------------------------------------------ cell info ------
class CellInfo:
    """What the Verilog writer needs of one cell: kind, function, signal pins."""

    def __init__(self, name: str, kind: str, function: dict, inputs: list, outputs: list,
                 doc: str = ""):
        self.name, self.kind, self.function = name, kind, dict(function)
        self.inputs, self.outputs, self.doc = inputs, outputs, doc
        self.power = list(POWER)     # a cell that ties its own wells has VPWR and VGND only

    @property
    def signals(self) -> list:
        return self.outputs + self.inputs


def cell_info(name: str, template, cell=None) -> CellInfo:
    mod = library.load_source(name)
    for attr in ("KIND", "FUNCTION"):
        if not hasattr(mod, attr):
            raise WhrError(f"{library.source_path(name)}: cell source has no {attr}")
    cell = cell or library.build(name, template)
    sig = [p for p in cell.pins if p.use == "signal"]
    inputs = [p.name for p in sig if p.direction == "input"]
    outputs = [p.name for p in sig if p.direction == "output"]
    info = CellInfo(name, mod.KIND, mod.FUNCTION, inputs, outputs, (mod.__doc__ or "").strip())
    have = {p.name for p in cell.pins}
    info.power = [p for p in POWER if p in have]
    _check(info)
    return info


def _check(c: CellInfo):
    src = library.source_path(c.name).name
    if c.kind in ("tap", "fill"):
        if c.signals or c.function:
            raise WhrError(f"{src}: KIND {c.kind} must have no signal pins and no FUNCTION")
        return
    if c.kind in ("comb", "tie"):
        if set(c.function) != set(c.outputs):
            raise WhrError(f"{src}: FUNCTION outputs {sorted(c.function)} != output pins "
                           f"{sorted(c.outputs)}")
        for out, f in c.function.items():
            extra = set(support(parse(f))) - set(c.inputs)
            if extra:
                raise WhrError(f"{src}: FUNCTION of {out} uses {sorted(extra)}, not input pins")
            if c.kind == "tie" and str(f).strip() not in ("0", "1"):
                raise WhrError(f"{src}: tie output {out} must be 0 or 1, not '{f}'")
        return
    if c.kind in ("latch", "mlatch"):
        return
    if c.kind == "celem":
        celem_pins(c)
        return
    raise WhrError(f"{src}: unknown KIND '{c.kind}'")


# ------------------------------------------------------------ writers --------
def _header(ports: list, name: str, blackbox: bool, power=POWER) -> list:
    L = []
    if blackbox:
        L.append("(* blackbox *)")
        L.append(f"module {name} ({', '.join(ports + list(power))});")
        return L
    if ports:
        L.append(f"module {name} (")
        L.append("    " + ",\n    ".join(ports))
        L.append("`ifdef USE_POWER_PINS")
        L.append("    , " + ", ".join(power))
        L.append("`endif")
        L.append(");")
    else:
        L.append(f"module {name} (")
        L.append("`ifdef USE_POWER_PINS")
        L.append("    " + ", ".join(power))
        L.append("`endif")
        L.append(");")
    return L


def _decls(c: CellInfo, blackbox: bool) -> list:
    L = [f"    output {p};" for p in c.outputs] + [f"    input {p};" for p in c.inputs]
    if blackbox:
        L += [f"    inout {p};" for p in c.power]
    else:
        L += ["`ifdef USE_POWER_PINS"] + [f"    inout {p};" for p in c.power] + ["`endif"]
    return L


def latch_pins(c: CellInfo) -> tuple:
    """(data, gate, q) of a latch: FUNCTION {'Q': 'IQ'}-style is not enough for a model,
    so a latch source states LATCH = {'enable': 'GATE', 'data_in': 'D'} (Liberty latch
    group attributes); inverted enables are written '!GATE_N'."""
    mod = library.load_source(c.name)
    lat = getattr(mod, "LATCH", None)
    if not lat or "enable" not in lat or "data_in" not in lat:
        raise WhrError(f"{library.source_path(c.name).name}: KIND {c.kind} needs "
                       "LATCH = {'enable': ..., 'data_in': ...}")
    if c.kind == "mlatch" and not isinstance(lat["data_in"], (list, tuple)):
        raise WhrError(f"{library.source_path(c.name).name}: KIND mlatch needs a list of data_in pins")
    return lat["data_in"], lat["enable"], c.outputs


def clock_pins(name: str) -> list:
    """The clock pins of a cell: the pin of its source's LATCH enable ('GATE', '!GATE_N'),
    which its Liberty marks `clock : true` and its LEF writes USE CLOCK (as the kit's
    sky130_fd_sc_hd and sky130_fd_sc_hs write a latch's GATE); none without a LATCH."""
    lat = getattr(library.load_source(name), "LATCH", None)
    return support(parse(lat["enable"])) if lat and "enable" in lat else []


def celem_pins(c: CellInfo) -> tuple:
    """(inputs, inverting, q) of a Muller C-element: the source states
    CELEM = {'inputs': [...], 'inverting': bool}; the output follows the (inverted) inputs
    when they all agree and holds otherwise."""
    mod = library.load_source(c.name)
    ce = getattr(mod, "CELEM", None)
    src = library.source_path(c.name).name
    if not ce or "inputs" not in ce or len(c.outputs) != 1:
        raise WhrError(f"{src}: KIND celem needs CELEM = {{'inputs': [...], 'inverting': ...}} "
                       "and one output pin")
    if sorted(ce["inputs"]) != sorted(c.inputs):
        raise WhrError(f"{src}: CELEM inputs {ce['inputs']} != input pins {c.inputs}")
    return list(ce["inputs"]), bool(ce.get("inverting", False)), c.outputs[0]


def celem_next(c: CellInfo, env: dict, q):
    ins, inv, _ = celem_pins(c)
    vals = {1 - env[i] if inv else env[i] for i in ins}
    return vals.pop() if len(vals) == 1 else q


def _ns(v: float) -> str:
    """A delay or limit in ns, to 0.1 ps (the file's precision is 1 ps)."""
    return f"{v:.4f}".replace("-0.0000", "0.0000")


_POL = {"positive_unate": "+", "negative_unate": "-"}
_CHECK = re.compile(r"(setup|hold)_(rising|falling)")


def specify_lines(c: CellInfo, lib: libread.Group, src: str = "Liberty") -> list:
    """The specify block body of cell c from its Liberty cell group (see the module
    docstring); `src` names the Liberty in errors.  [] for a cell without timing groups."""
    cells = lib.find("cell", c.name)
    if not cells:
        raise WhrError(f"{src}: no cell {c.name} (characterise it: python -m whr.char)")
    cell = cells[0]
    tu, cu = libread.units(lib)
    tpl = libread.templates(lib)
    slew, load = SLEW_NS / tu, LOAD_FF * 1e-3 / cu

    def table(tg, pin, key, a, b):
        t = tg.find(key)
        if not t:
            raise WhrError(f"{src}: {c.name} pin {pin} arc from {tg.attrs.get('related_pin')} "
                           f"({tg.attrs.get('timing_type', 'combinational')}) has no {key}")
        return libread.Table(t[0], tpl).at(a, b) * tu

    def known(pin, rel):
        for p in (pin, rel):
            if p not in c.signals:
                raise WhrError(f"{src}: {c.name} arc {rel}->{pin}: pin {p} not in the model")

    groups = [(p.args[0], tg) for p in cell.find("pin") for tg in p.find("timing")]
    comb = {}                              # output -> {related pin: timing_sense}
    for pin, tg in groups:
        if tg.attrs.get("timing_type", "combinational") == "combinational":
            comb.setdefault(pin, {})[tg.attrs.get("related_pin")] = tg.attrs.get("timing_sense")
    paths, checks = [], {}
    for pin, tg in groups:
        rel, tt = tg.attrs.get("related_pin"), tg.attrs.get("timing_type", "combinational")
        known(pin, rel)
        when = tg.attrs.get("when")
        cond = f"if ({to_verilog(parse(when))}) " if when else ""
        if tt in ("combinational", "rising_edge", "falling_edge"):
            rf = ", ".join(_ns(table(tg, pin, k, slew, load)) for k in ("cell_rise", "cell_fall"))
            if tt == "combinational":
                pol = _POL.get(tg.attrs.get("timing_sense"), "")
                paths.append(f"        {cond}({rel} {pol}=> {pin}) = ({rf});")
                continue
            data = sorted(set(comb.get(pin, {})) - {rel})
            if len(data) != 1:
                raise WhrError(f"{src}: {c.name} edge arc {rel}->{pin}: the output has "
                               f"{len(data)} data arcs, not 1")
            pol = _POL.get(comb[pin][data[0]], "")
            edge = "posedge" if tt == "rising_edge" else "negedge"
            paths.append(f"        {cond}({edge} {rel} => ({pin} {pol}: {data[0]})) = ({rf});")
            continue
        m = _CHECK.fullmatch(tt)
        if not m or when:
            raise WhrError(f"{src}: {c.name} pin {pin}: timing_type {tt}"
                           f"{' with when' if when else ''} is not written to Verilog")
        ref = f"{'posedge' if m[2] == 'rising' else 'negedge'} {rel}"
        for key, dedge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            if tg.find(key):   # constraint tables: both indices are transitions, at one slew
                checks.setdefault((ref, f"{dedge} {pin}"), {})[m[1]] = _ns(table(tg, pin, key, slew, slew))
    have = {(tg.attrs.get("related_pin"), pin) for pin, tg in groups}
    missing = [f"{i}->{o}" for i, o in required_arcs(c) if (i, o) not in have]
    if missing:
        raise WhrError(f"{src}: {c.name} has no arc {', '.join(missing)}")
    for (ref, data), lim in checks.items():
        if "setup" in lim and "hold" in lim:
            paths.append(f"        $setuphold ({ref}, {data}, {lim['setup']}, {lim['hold']}, notifier);")
        elif "setup" in lim:
            paths.append(f"        $setup ({data}, {ref}, {lim['setup']}, notifier);")
        else:
            paths.append(f"        $hold ({ref}, {data}, {lim['hold']}, notifier);")
    return paths


def required_arcs(c: CellInfo) -> list:
    """[(input, output)] the Liberty must time for the model of c: every input of a logic
    function, every input of a C-element, each latch bit's data and enable."""
    if c.kind == "comb":
        return [(i, o) for o, f in c.function.items() for i in support(parse(f))]
    if c.kind == "celem":
        ins, _, q = celem_pins(c)
        return [(i, q) for i in ins]
    if c.kind in ("latch", "mlatch"):
        ds, en, outs = latch_pins(c)
        gate = support(parse(en))[0]
        ds = [ds] if c.kind == "latch" else list(ds)
        res = []
        for k, d in enumerate(ds):
            state = "IQ" if c.kind == "latch" else f"IQ{k}"
            for o in outs:
                if state in support(parse(c.function[o])):
                    res += [(i, o) for i in support(parse(d))] + [(gate, o)]
        return res
    return []


def model_text(c: CellInfo, lib: libread.Group, src: str = "Liberty") -> str:
    """The model of cell c, its specify block from the Liberty `lib` (named `src`)."""
    spec = specify_lines(c, lib, src)
    L = ["`celldefine"] + _header(c.signals, c.name, False, c.power) + _decls(c, False)
    if c.kind in ("comb", "tie"):
        for out in c.outputs:
            L.append(f"    assign {out} = {to_verilog(parse(c.function[out]))};")
    elif c.kind == "latch":
        d, en, outs = latch_pins(c)
        en_ast = parse(en)
        L.append("    reg IQ;")
        L.append(f"    always @* if ({to_verilog(en_ast)}) IQ = {to_verilog(parse(d))};")
        for out in outs:
            L.append(f"    assign {out} = {to_verilog(parse(c.function[out]))};")
    elif c.kind == "mlatch":
        ds, en, outs = latch_pins(c)
        en_ast = parse(en)
        L += [f"    reg IQ{k};" for k in range(len(ds))]
        L.append(f"    always @* if ({to_verilog(en_ast)}) begin")
        L += [f"        IQ{k} = {to_verilog(parse(d))};" for k, d in enumerate(ds)]
        L.append("    end")
        for out in outs:
            L.append(f"    assign {out} = {to_verilog(parse(c.function[out]))};")
    elif c.kind == "celem":
        ins, inv, q = celem_pins(c)
        lit = [f"~{i}" if inv else i for i in ins]
        L.append("    reg IQ;")
        L.append(f"    always @* if ({' & '.join(lit)}) IQ = 1'b1;")
        L.append(f"        else if (~({' | '.join(lit)})) IQ = 1'b0;")
        L.append(f"    assign {q} = IQ;")
    if any(s.lstrip().startswith("$") for s in spec):
        L.append("    reg notifier;")
    if spec:
        L += ["    specify"] + spec + ["    endspecify"]
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def blackbox_text(c: CellInfo) -> str:
    L = _header(c.signals, c.name, True, c.power) + _decls(c, True) + ["endmodule", ""]
    return "\n".join(L)


def _banner(tname: str, what: str) -> str:
    return (f"// whr_{tname}: {what}\n"
            f"// written by python -m whr.views {tname} from cells/whr__*.py (KIND, FUNCTION, pins)\n")


def point_text(tname: str, liberty: Path | None = None) -> str:
    """Where the models' delays come from, as the banner and the README state it."""
    path = Path(liberty) if liberty else liberty_path(tname)
    shown = path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path
    return (f"specify paths (rise, fall) and $setuphold limits (setup, hold) in ns from "
            f"{shown} at {SLEW_NS} ns input slew, {LOAD_FF:g} fF load (the datasheets' "
            f"point), bilinear in the tables; constraint tables at {SLEW_NS} ns on both pins")


def library_texts(infos: list, tname: str, lib: libread.Group, liberty: Path) -> tuple:
    """(model text, blackbox text); the models' delays from `lib`, read from `liberty`."""
    model = [_banner(tname, "functional models; the specify blocks carry the Liberty's timing arcs")
             + textwrap.fill(point_text(tname, liberty), 96, initial_indent="// ", subsequent_indent="// ",
                             break_on_hyphens=False, break_long_words=False) + "\n",
             "`timescale 1ns / 1ps", ""]
    model += [model_text(c, lib, str(liberty)) for c in infos]
    bb = [_banner(tname, "blackbox modules with power pins (yosys, openroad)"), ""]
    bb += [blackbox_text(c) for c in infos]
    return "\n".join(model), "\n".join(bb)


def read_liberty(tname: str, path: Path | None = None) -> tuple:
    """(library group, path) of the Liberty the models are written from (default the
    template's committed tt corner)."""
    path = Path(path) if path else liberty_path(tname)
    if not path.exists():
        raise WhrError(f"{path}: not found (characterise the library: python -m whr.char {tname})")
    return libread.read(path), path


def write_verilog(tname: str, infos: list, out_dir, liberty: Path | None = None) -> list:
    """Write whr_<t>.v and whr_<t>__blackbox.v into out_dir (the delays from `liberty`,
    default the template's committed tt Liberty); returns the paths."""
    from .atomic import atomic_write
    lib, path = read_liberty(tname, liberty)
    model, bb = library_texts(infos, tname, lib, path)
    out_dir = Path(out_dir)
    p1, p2 = out_dir / f"whr_{tname}.v", out_dir / f"whr_{tname}__blackbox.v"
    atomic_write(p1, model)
    atomic_write(p2, bb)
    return [p1, p2]


# ------------------------------------------------------------ reader ---------
DIRECTIONS = ("input", "output", "inout")
_MODULE = re.compile(r"\bmodule\s+(\w+)\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", re.S)
_DECL = re.compile(r"(?<![\w$])(input|output|inout)\b((?:\s+(?:wire|reg|signed)\b)*)\s*(?:\[[^\]]*\]\s*)?([^;]*);")


def module_ports(text: str, where: str = "verilog") -> dict:
    """{module: {port: 'input' | 'output' | 'inout'}} of a Verilog file of cell modules
    (the models and the blackbox whr writes, or modules in ANSI style): every port of the
    module's port list with its declared direction; the power pins under `ifdef
    USE_POWER_PINS` count as ports.  A port listed but not declared, declared twice or
    declared but not listed is a one-line WhrError naming the file (where) and module."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"^\s*`(?:ifdef|ifndef|else|endif|celldefine|endcelldefine)\b[^\n]*", "", text, flags=re.M)
    out = {}
    for m in _MODULE.finditer(text):
        name, head, body = m[1], m[2] or "", m[3]
        items = [i.split() for i in head.split(",") if i.strip()]
        ansi = any(i[0] in DIRECTIONS for i in items)
        listed, ports, cur = [], {}, None
        for i in items:
            if i[0] in DIRECTIONS:
                cur = i[0]
            listed.append(i[-1])
            if ansi:
                ports[i[-1]] = cur
        for d in _DECL.finditer(body):
            for n in (x.strip() for x in d[3].split(",")):
                if n in ports:
                    raise WhrError(f"{where}: module {name}: port {n} declared twice")
                ports[n] = d[1]
        if ansi and _DECL.search(body):
            raise WhrError(f"{where}: module {name}: ports declared in both the list and the body")
        undeclared = [n for n in listed if n not in ports]
        unlisted = [n for n in ports if n not in listed]
        if undeclared or unlisted:
            what = ([f"listed, not declared: {' '.join(undeclared)}"] if undeclared else []) + \
                   ([f"declared, not listed: {' '.join(unlisted)}"] if unlisted else [])
            raise WhrError(f"{where}: module {name}: ports {'; '.join(what)}")
        if name in out:
            raise WhrError(f"{where}: module {name} written twice")
        out[name] = {n: ports[n] for n in listed}
    return out


# ------------------------------------------------------------ checks ---------
def testbench_text(infos: list) -> str:
    """A testbench that drives every comb/tie cell through all input combinations and
    prints one line per vector: `CHK <cell> <index> <out>=<value> ...`."""
    L = ["`timescale 1ns / 1ps", "module whr_tb;"]
    body = []
    for k, c in enumerate(infos):
        if c.kind not in ("comb", "tie"):
            continue
        n = len(c.inputs)
        if n:
            L.append(f"    reg [{n - 1}:0] i{k};")
        for o in c.outputs:
            L.append(f"    wire o{k}_{o};")
        conns = [f".{p}(i{k}[{n - 1 - j}])" for j, p in enumerate(c.inputs)]
        conns += [f".{o}(o{k}_{o})" for o in c.outputs]
        L.append(f"    {c.name} u{k} ({', '.join(conns)});")
        outs = " ".join(f"{o}=%b" for o in c.outputs)
        args = ", ".join(f"o{k}_{o}" for o in c.outputs)
        if n:
            body += [f"        for (v = 0; v < {1 << n}; v = v + 1) begin",
                     f"            i{k} = v; #1;",
                     f'            $display("CHK {c.name} %0d {outs}", v, {args});',
                     "        end"]
        else:
            body += ["        #1;", f'        $display("CHK {c.name} 0 {outs}", {args});']
    # sequential cells (latches, then C-elements): one instance each, driven through the
    # input sequence of its kind
    for kind, sequence in (("latch", latch_sequence), ("mlatch", mlatch_sequence),
                           ("celem", celem_sequence)):
        for k, c in enumerate(infos):
            if c.kind != kind:
                continue
            L += [f"    reg {p}_{k};" for p in c.inputs]
            L += [f"    wire o{k}_{o};" for o in c.outputs]
            conns = [f".{p}({p}_{k})" for p in c.inputs] + [f".{o}(o{k}_{o})" for o in c.outputs]
            L.append(f"    {c.name} u{k} ({', '.join(conns)});")
            outs = " ".join(f"{o}=%b" for o in c.outputs)
            args = ", ".join(f"o{k}_{o}" for o in c.outputs)
            for idx, env in enumerate(sequence(c)):
                sets = " ".join(f"{p}_{k} = {v};" for p, v in env.items())
                body += [f"        {sets} #1;", f'        $display("CHK {c.name} {idx} {outs}", {args});']
    L += ["    integer v;", "    initial begin"] + body + ['        $display("TB_DONE");',
                                                         "        $finish;", "    end",
                                                         "endmodule", ""]
    return "\n".join(L)


def latch_sequence(c: CellInfo) -> list:
    """Input vectors for a latch: transparent 0, 1; opaque with D toggling (hold 1);
    transparent again (0); opaque (hold 0) with D toggling.  Other inputs stay 0."""
    d, en, _ = latch_pins(c)
    en_ast = parse(en)
    g = support(en_ast)[0]
    on = next(v for v in (0, 1) if evaluate(en_ast, {g: v}))
    seq = [(1, 0), (1, 1), (0, 0), (0, 1), (0, 0), (1, 0), (0, 1), (0, 0)]
    base = {p: 0 for p in c.inputs}
    return [{**base, g: on if e else 1 - on, d: dv} for e, dv in seq]


def mlatch_sequence(c: CellInfo) -> list:
    """Input vectors for a multi-bit latch: transparent writes of alternating words, the
    data changing while it is opaque (every bit holds), open again (every bit captures),
    and each bit alone toggled while transparent (the others keep theirs)."""
    ds, en, _ = latch_pins(c)
    en_ast = parse(en)
    g = support(en_ast)[0]
    on = next(v for v in (0, 1) if evaluate(en_ast, {g: v}))
    n = len(ds)
    alt = [k % 2 for k in range(n)]
    words = [(1, alt), (0, alt), (0, [1 - v for v in alt]), (1, [1 - v for v in alt]), (0, [0] * n),
             (0, [1] * n), (1, [1] * n), (1, [0] * n)]
    for k in range(n):
        words.append((1, [1 if j == k else 0 for j in range(n)]))
    words.append((0, [1] * n))
    seq = []
    for e, word in words:
        # the data settle before the gate moves: one change per step (no races)
        seq.append({g: seq[-1][g] if seq else on, **dict(zip(ds, word))})
        seq.append({g: on if e else 1 - on, **dict(zip(ds, word))})
    return seq


def celem_sequence(c: CellInfo) -> list:
    """Input vectors for a C-element: all inputs to one value (set), then every other input
    vector in Gray order (hold), all to the other value (set), every other vector (hold)."""
    ins, _, _ = celem_pins(c)
    n = len(ins)
    gray = [v ^ (v >> 1) for v in range(1 << n)]
    seq = []
    for first in (0, (1 << n) - 1):
        seq.append(first)
        seq += [g for g in gray if g not in (0, (1 << n) - 1)]
    seq.append(0)
    return [{p: (v >> (n - 1 - j)) & 1 for j, p in enumerate(ins)} for v in seq]


def celem_expected(c: CellInfo) -> list:
    _, _, q = celem_pins(c)
    iq, out = None, []
    for env in celem_sequence(c):
        iq = celem_next(c, env, iq)
        out.append({q: str(iq)})
    return out


def mlatch_expected(c: CellInfo) -> list:
    ds, en, _ = latch_pins(c)
    en_ast = parse(en)
    iq, out = {}, []
    for env in mlatch_sequence(c):
        if evaluate(en_ast, env):
            iq = {f"IQ{k}": evaluate(parse(d), env) for k, d in enumerate(ds)}
        out.append({o: str(evaluate(parse(c.function[o]), {**env, **iq})) if iq else "x"
                    for o in c.outputs})
    return out


def latch_expected(c: CellInfo) -> list:
    d, en, _ = latch_pins(c)
    en_ast, d_ast = parse(en), parse(d)
    iq, out = None, []
    for env in latch_sequence(c):
        if evaluate(en_ast, env):
            iq = evaluate(d_ast, env)
        out.append({o: str(evaluate(parse(c.function[o]), {**env, "IQ": iq}))
                    for o in c.outputs})
    return out


def expected_lines(infos: list) -> dict:
    """{(cell, index): {out: value}} from FUNCTION (and LATCH) evaluated in Python."""
    exp = {}
    for c in infos:
        if c.kind == "latch":
            for idx, v in enumerate(latch_expected(c)):
                exp[(c.name, idx)] = v
        if c.kind == "mlatch":
            for idx, v in enumerate(mlatch_expected(c)):
                exp[(c.name, idx)] = v
        if c.kind == "celem":
            for idx, v in enumerate(celem_expected(c)):
                exp[(c.name, idx)] = v
        if c.kind not in ("comb", "tie"):
            continue
        outs = {o: truth_table(c.function[o], c.inputs) for o in c.outputs}
        for idx in range(1 << len(c.inputs)):
            exp[(c.name, idx)] = {o: str(outs[o][idx][1]) for o in c.outputs}
    return exp


def simulate(model: Path, infos: list, work: Path, defines=()) -> dict:
    """Compile the models and the testbench with iverilog, run vvp; returns the
    simulated {(cell, index): {out: value}}."""
    from .tools import run
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "whr_tb.v"
    tb.write_text(testbench_text(infos))
    exe = work / "whr_tb.vvp"
    run(["iverilog", "-g2005", *[f"-D{d}" for d in defines], "-o", str(exe), str(model), str(tb)],
        work, work / "iverilog.log")
    out = run(["vvp", "-n", str(exe)], work, work / "vvp.log")
    if "TB_DONE" not in out:
        raise WhrError(f"vvp: testbench did not finish (log {work / 'vvp.log'})")
    got = {}
    for m in re.finditer(r"^CHK (\S+) (\d+) (.*)$", out, re.M):
        got[(m[1], int(m[2]))] = dict(kv.split("=") for kv in m[3].split())
    return got


def model_mismatches(model: Path, infos: list, work: Path, defines=()) -> list:
    exp = expected_lines(infos)
    got = simulate(model, infos, work, defines)
    bad = [f"{k[0]} vector {k[1]}: model {got.get(k)} != FUNCTION {v}"
           for k, v in sorted(exp.items()) if got.get(k) != v]
    bad += [f"{k[0]} vector {k[1]}: not in FUNCTION" for k in sorted(set(got) - set(exp))]
    return bad


# ---- switch-level evaluation of the hand CDL (static CMOS) -----------------
def cdl_devices(text: str, name: str) -> tuple:
    """(pins, [(kind, d, g, s)]) of .SUBCKT name in a CDL (X or M device lines)."""
    lines, cur, pins, devs = [], None, None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            cur = tok[1]
            if cur == name:
                pins = [t for t in tok[2:] if "=" not in t]
            continue
        if tok[0].upper() == ".ENDS":
            cur = None
            continue
        if cur == name and tok[0][0] in "XxMm":
            pos = [t for t in tok[1:] if "=" not in t]
            model = pos[4] if len(pos) > 4 else ""
            kind = "pmos" if "pfet" in model or model.lower().startswith("p") else "nmos"
            devs.append((kind, pos[0], pos[1], pos[2]))
    if pins is None:
        raise WhrError(f"no .SUBCKT {name} in its CDL")
    return pins, devs


def switch_eval(devs: list, inputs: dict, power="VPWR", ground="VGND") -> dict:
    """Net values of a static CMOS netlist for one input vector: a net is 1 if it
    conducts to VPWR and not to VGND, 0 for the reverse, None otherwise.  Gate values
    are iterated to a fixpoint (gates driven by internal nets)."""
    val = dict(inputs)
    val[power], val[ground] = 1, 0
    nets = {n for _, d, g, s in devs for n in (d, g, s)}
    for _ in range(len(nets) + 2):
        parent = {n: n for n in nets | {power, ground}}

        def find(a):
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a
        for kind, d, g, s in devs:
            gv = val.get(g)
            if (kind == "nmos" and gv == 1) or (kind == "pmos" and gv == 0):
                parent[find(d)] = find(s)
        up, dn = find(power), find(ground)
        new = dict(inputs)
        new[power], new[ground] = 1, 0
        for n in nets:
            if n in new:
                continue
            r = find(n)
            new[n] = 1 if r == up and r != dn else 0 if r == dn and r != up else None
        if new == val:
            break
        val = new
    return val


def cdl_mismatches(c: CellInfo, cdl_text: str) -> list:
    """Vectors where the hand CDL, evaluated at switch level, differs from FUNCTION."""
    _, devs = cdl_devices(cdl_text, c.name)
    bad = []
    for o in c.outputs:
        for vals, want in truth_table(c.function[o], c.inputs):
            got = switch_eval(devs, dict(zip(c.inputs, vals))).get(o)
            if got != want:
                bad.append(f"{c.name} {dict(zip(c.inputs, vals))}: CDL {o}={got}, FUNCTION {want}")
    return bad
