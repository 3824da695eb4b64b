"""The Verilog models' delays and timing-check limits against the Liberty (SPEC.md 1, views).

lib/<t>/whr_<t>.v states in its banner the point its specify blocks are read at (the
datasheets' point, whr.kitlib.SLEW_NS / LOAD_FF, of lib/<t>/whr_<t>__tt_025C_1v80.lib).
Here the expected figures come from the Liberty (whr.libread, the one parser) through an
interpolation of this file's own, never the writer's:

* the shared case c-verilog-delay (tests/fixtures/c-verilog-delay/tb_delay.v) run in Icarus
  with -gspecify against each committed model;
* every timing group of every cell, each output edge: a bench generated here from the
  Liberty alone (functions, `when`, latch groups, the C-element's statetable) drives the
  model into the group's state, moves the related pin and measures when the output moves,
  in Icarus with -gspecify; every $setuphold limit (Icarus does not run timing checks) is
  read from the model and compared with the constraint tables at the point's slew;
* must-fail copies: one path's rise and fall exchanged, one path's delay doubled (the first
  path of each kind of cell), one $setuphold's setup and hold exchanged and one limit
  doubled; each fails alone, naming that cell and arc, and the unedited copy passes;
* a Liberty copy with one delay table halved: the model regenerated from it (whr.verilog)
  changes that path alone, and the committed model fails against the copy at that arc.
"""
import itertools
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

import libedit
from conftest import ROOT, record_check, record_damage
from whr import Template, kitlib, library, libread, verilog

FIXTURE = ROOT / "tests" / "fixtures" / "c-verilog-delay"
TOL_NS = 0.001                     # 1 ps: the models' timescale precision
STEP = 10                          # ns between the bench's moves (every arc settles well within)


def model_path(t: str) -> Path:
    return ROOT / "lib" / t / f"whr_{t}.v"


def liberty_path(t: str) -> Path:
    return ROOT / "lib" / t / f"whr_{t}__{kitlib.CORNER}.lib"


# ------------------------------------------------------- the Liberty, our own reading ---
def _nums(v) -> list:
    if isinstance(v, list):
        return [x for s in v for x in _nums(s)]
    return [float(x) for x in str(v).replace(",", " ").split()]


def _interp(axis: list, x: float) -> tuple:
    """(lower index, weight of the upper) on an ascending axis, extrapolating from the end
    segments outside it."""
    if len(axis) == 1:
        return 0, 0.0
    k = 0
    while k < len(axis) - 2 and x > axis[k + 1]:
        k += 1
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])


def table_at(lib, tab, var: dict) -> float:
    """Bilinear value of one NLDM table at {variable name: value} (the template names which
    index is which)."""
    tpl = next((g for g in lib.groups if g.kind == "lu_table_template" and g.args == tab.args), None)
    names = [tpl.attrs.get(f"variable_{n}") if tpl else None for n in (1, 2)]
    axes = [_nums(tab.attrs.get(f"index_{n}") or (tpl.attrs.get(f"index_{n}") if tpl else []))
            for n in (1, 2)]
    vals = _nums(tab.attrs["values"])
    x, y = var[names[0]], var[names[1]]
    i, fi = _interp(axes[0], x)
    j, fj = _interp(axes[1], y)
    n2 = len(axes[1])
    v = lambda a, b: vals[a * n2 + b]          # noqa: E731
    j1 = min(j + 1, n2 - 1)
    i1 = min(i + 1, len(axes[0]) - 1)
    lo = v(i, j) + (v(i, j1) - v(i, j)) * fj
    hi = v(i1, j) + (v(i1, j1) - v(i1, j)) * fj
    return lo + (hi - lo) * fi


def liberty_units_ok(lib):
    assert str(lib.attrs.get("time_unit")).strip('"') == "1ns", lib.attrs.get("time_unit")
    assert lib.attrs.get("capacitive_load_unit") == ["1.000000", "pf"], lib.attrs.get("capacitive_load_unit")


def delay_at(lib, tab) -> float:
    """A delay table at the datasheets' point (ns; the Liberty's units are ns and pF)."""
    return table_at(lib, tab, {"input_net_transition": kitlib.SLEW_NS,
                               "total_output_net_capacitance": kitlib.LOAD_FF * 1e-3})


def constraint_at(lib, tab) -> float:
    return table_at(lib, tab, {"related_pin_transition": kitlib.SLEW_NS,
                               "constrained_pin_transition": kitlib.SLEW_NS})


def arc_name(cell: str, rel: str, out: str, when) -> str:
    return f"{cell} {rel}->{out}" + (f" when {when}" if when else "")


def expected(lib) -> tuple:
    """({(cell, rel, out, when, 'rise'|'fall'): ns}, {(cell, ref edge, data pin, data
    edge): {'setup': ns, 'hold': ns}}) of every timing group of the Liberty."""
    liberty_units_ok(lib)
    paths, checks = {}, {}
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            for tg in pin.find("timing"):
                rel, tt = tg.attrs["related_pin"], tg.attrs.get("timing_type", "combinational")
                when = tg.attrs.get("when")
                m = re.fullmatch(r"(setup|hold)_(rising|falling)", tt)
                if m:
                    ref = ("posedge" if m[2] == "rising" else "negedge") + " " + rel
                    for key, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                        for tab in tg.find(key):
                            checks.setdefault((cell.args[0], ref, pin.args[0], edge), {})[m[1]] = \
                                constraint_at(lib, tab)
                    continue
                for key, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                    tab = tg.find(key)[0]
                    paths[(cell.args[0], rel, pin.args[0], when, edge)] = delay_at(lib, tab)
    return paths, checks


# ------------------------------------------------------- the bench, from the Liberty ---
def _f(expr: str, env: dict) -> int:
    return verilog.evaluate(verilog.parse(expr), env)


def cell_moves(cell) -> list:
    """[(arc key, [[(pin, value)...] steps before], (pin, value) the measured move, output)]
    for every timing group of a Liberty cell and each output edge."""
    name = cell.args[0]
    inputs = [p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "input"]
    latches = {g.args[0]: g for g in cell.find("latch")}
    celem = bool(cell.find("statetable"))
    out = []
    for pin in cell.find("pin"):
        o = pin.args[0]
        for tg in pin.find("timing"):
            rel, tt = tg.attrs["related_pin"], tg.attrs.get("timing_type", "combinational")
            when = tg.attrs.get("when")
            if tt not in ("combinational", "rising_edge", "falling_edge"):
                continue
            for edge, new in (("rise", 1), ("fall", 0)):
                key = (name, rel, o, when, edge)
                if latches:
                    lat = latches[pin.attrs["function"].strip()]
                    en, d = lat.attrs["enable"], lat.attrs["data_in"]
                    g = verilog.support(verilog.parse(en))[0]
                    on = next(v for v in (0, 1) if _f(en, {g: v}))
                    base = [(p, 0) for p in inputs if p not in (g, d)] + [(g, on), (d, 1 - new)]
                    if tt == "combinational":           # data -> output, the latch open
                        out.append((key, [base], (d, new), o))
                    else:                               # the enable opens on the new data
                        move = 1 if tt == "rising_edge" else 0
                        assert move == on, (name, rel, tt, en)
                        out.append((key, [base, [(g, 1 - on)], [(d, new)]], (g, on), o))
                elif celem:                             # the related input switches last
                    sense = tg.attrs["timing_sense"]
                    v = new if sense == "positive_unate" else 1 - new
                    out.append((key, [[(p, 1 - v) for p in inputs], [(p, v) for p in inputs if p != rel]],
                                (rel, v), o))
                else:                                   # logic: the first side state of `when`
                    fn = pin.attrs["function"]
                    sides = [p for p in inputs if p != rel]
                    for vals in itertools.product((0, 1), repeat=len(sides)):
                        env = dict(zip(sides, vals))
                        if when and not _f(when, {**env, rel: 0}):
                            continue
                        f0, f1 = _f(fn, {**env, rel: 0}), _f(fn, {**env, rel: 1})
                        if f0 != f1:
                            r = 1 if f1 == new else 0
                            out.append((key, [list(env.items()) + [(rel, 1 - r)]], (rel, r), o))
                            break
                    else:
                        raise AssertionError(f"{arc_name(*key[:4])}: no state moves the output")
    return out


def bench_text(lib, cells: list) -> tuple:
    """(bench text, [arc keys in print order]): one instance per cell, one measurement per
    (timing group, output edge), each `ARC <k> <delay> <output moves> <output value>`."""
    L = ["`timescale 1ns / 1ps", "module tb;", "    real t0;", "    integer n0;"]
    body, keys = [], []
    for ci, cell in enumerate(lib.find("cell", c)[0] for c in cells):
        name = cell.args[0]
        pins = [p for p in cell.find("pin")]
        ins = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
        outs = [p.args[0] for p in pins if p.attrs.get("direction") == "output"]
        L += [f"    reg i{ci}_{p};" for p in ins]
        for o in outs:
            L += [f"    wire o{ci}_{o};", f"    real t{ci}_{o};", f"    integer n{ci}_{o};",
                  f"    initial n{ci}_{o} = 0;",
                  f"    always @(o{ci}_{o}) begin t{ci}_{o} = $realtime; n{ci}_{o} = n{ci}_{o} + 1; end"]
        conns = ", ".join(f".{p}({'i' if p in ins else 'o'}{ci}_{p})" for p in outs + ins)
        L.append(f"    {name} u{ci} ({conns});")
        for key, steps, (mp, mv), o in cell_moves(cell):
            for st in steps:
                body.append("        " + " ".join(f"i{ci}_{p} = {v};" for p, v in st) + f" #{STEP};")
            body += [f"        n0 = n{ci}_{o}; t0 = $realtime; i{ci}_{mp} = {mv}; #{STEP};",
                     f'        $display("ARC {len(keys)} %0.4f %0d %b", t{ci}_{o} - t0, n{ci}_{o} - n0, o{ci}_{o});']
            keys.append(key)
    L += ["    initial begin"] + body + ['        $display("TB_DONE");', "        $finish;", "    end",
                                         "endmodule", ""]
    return "\n".join(L), keys


def simulate(model: Path, lib, work: Path) -> dict:
    """{arc key: (delay ns, output moves, final output)} of the model in Icarus -gspecify."""
    work.mkdir(parents=True, exist_ok=True)
    cells = [c.args[0] for c in lib.find("cell") if any(p.find("timing") for p in c.find("pin"))]
    text, keys = bench_text(lib, cells)
    (work / "tb.v").write_text(text)
    subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(work / "tb.vvp"), str(work / "tb.v"),
                    str(model)], check=True, capture_output=True, text=True, cwd=work)
    p = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], check=True, capture_output=True, text=True, cwd=work)
    assert "TB_DONE" in p.stdout, p.stdout[-2000:]
    got = {}
    for k, d, n, v in re.findall(r"^ARC (\d+) (\S+) (\d+) (\S+)$", p.stdout, re.M):
        got[keys[int(k)]] = (float(d), int(n), v)
    assert len(got) == len(keys)
    return got


def model_checks(text: str) -> dict:
    """{(cell, ref edge, data pin, data edge): {'setup', 'hold'}} read from the model text."""
    res = {}
    for cell, body in re.findall(r"^module (\w+)\s*\((.*?)^endmodule", text, re.M | re.S):
        for ref, edge, pin, s, h in re.findall(r"\$setuphold \(((?:pos|neg)edge \w+), (posedge|negedge) "
                                               r"(\w+), ([-\d.]+), ([-\d.]+), notifier\);", body):
            res[(cell, ref, pin, edge)] = {"setup": float(s), "hold": float(h)}
    return res


def check_name(cell: str, ref: str, pin: str, edge: str) -> str:
    return f"{cell} {ref} -> {edge} {pin}"


def compare(model: Path, lib, work: Path, sim=None) -> list:
    """Every difference between the model and the Liberty at the point, one line each
    naming the cell and arc; [] when the model carries every arc within 1 ps."""
    paths, checks = expected(lib)
    got = sim if sim is not None else simulate(model, lib, work)
    bad = []
    for key, want in paths.items():
        name = f"{arc_name(*key[:4])} {key[4]}"
        if key not in got:
            bad.append(f"{name}: not measured")
            continue
        d, n, v = got[key]
        if n != 1 or v != ("1" if key[4] == "rise" else "0"):
            bad.append(f"{name}: output moved {n} times, ends {v}")
        elif abs(d - want) > TOL_NS:
            bad.append(f"{name}: model {d:.4f} ns, Liberty {want:.4f} ns")
    have = model_checks(model.read_text())
    for key, want in checks.items():
        name = check_name(*key)
        if key not in have:
            bad.append(f"{name}: no $setuphold")
            continue
        for lim in ("setup", "hold"):
            if abs(have[key][lim] - want[lim]) > TOL_NS:
                bad.append(f"{name}: {lim} model {have[key][lim]:.4f} ns, Liberty {want[lim]:.4f} ns")
    bad += [f"{check_name(*k)}: $setuphold not in the Liberty" for k in sorted(set(have) - set(checks))]
    return bad


@lru_cache(maxsize=None)
def committed(t: str):
    return libread.read(liberty_path(t))


# ------------------------------------------------------------------------- tests ---
def test_banner_states_the_point(T):
    head = "".join(model_path(T).read_text().splitlines(keepends=True)[:6])
    flat = " ".join(line[3:] for line in head.splitlines())
    assert f"from lib/{T}/{liberty_path(T).name} at {kitlib.SLEW_NS} ns input slew, " \
           f"{kitlib.LOAD_FF:g} fF load" in flat, head
    assert "`timescale 1ns / 1ps" in model_path(T).read_text()[:2000]


def test_shared_case_delays_are_the_liberty(T, tmp_path):
    """c-verilog-delay: whr__inv_1 A->Y and whr__dlat_1 D->Q (open), both edges."""
    lib = committed(T)
    paths, _ = expected(lib)
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(exe), str(FIXTURE / "tb_delay.v"),
                    str(model_path(T))], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True).stdout
    rows = re.findall(r"^RESULT (\S+) (\w+)->(\w+) (rise|fall) (\S+) ns$", out, re.M)
    assert len(rows) == 4, out
    for cell, i, o, edge, d in rows:
        want = paths[(cell, i, o, None, edge)]
        assert want > 0.01
        assert abs(float(d) - want) <= TOL_NS, (T, cell, i, o, edge, d, want)


def test_every_arc_of_every_cell(T, tmp_path):
    lib = committed(T)
    paths, checks = expected(lib)
    bad = compare(model_path(T), lib, tmp_path)
    assert bad == [], "\n".join(bad)
    # every path and check of the model is one of the Liberty's (no arc the Liberty lacks)
    text = model_path(T).read_text()
    assert len(re.findall(r"=>.*\) = \(", text)) == len(paths) // 2
    assert len(re.findall(r"\$setuphold \(", text)) == len(checks)
    record_check(T, "Verilog delays", f"{len(paths)} path delays (Icarus -gspecify) and "
                 f"{2 * len(checks)} setup/hold limits = Liberty at {kitlib.SLEW_NS} ns / "
                 f"{kitlib.LOAD_FF:g} fF within 1 ps")


# ----------------------------------------------------------------- must-fail copies ---
_PATH = re.compile(r"^(?P<head>\s*(?:if \((?P<cond>.*)\) )?\((?P<edge>(?:pos|neg)edge )?(?P<rel>\w+) [+-]?=> "
                   r"\(?(?P<out>\w+)[^=]*\)? = \()(?P<r>[-\d.]+), (?P<f>[-\d.]+)(?P<tail>\);)$")
_CHK = re.compile(r"^(?P<head>\s*\$setuphold \((?P<ref>\S+ \w+), (?P<edge>\S+) (?P<pin>\w+), )(?P<s>[-\d.]+), "
                  r"(?P<h>[-\d.]+)(?P<tail>, notifier\);)$")


def _lines(text: str, rx) -> list:
    """[(line index, cell, match)] of the specify lines matching rx."""
    res, cell = [], None
    for k, line in enumerate(text.split("\n")):
        m = re.match(r"module (\w+)", line)
        if m:
            cell = m[1]
        m = rx.match(line)
        if m:
            res.append((k, cell, m))
    return res


def _edit(text: str, k: int, new: str) -> str:
    lines = text.split("\n")
    lines[k] = new
    return "\n".join(lines)


def _path_arc(T, cell: str, m) -> str:
    """The arc name (as compare() writes it) of a model path line: its Liberty `when` is the
    one whose Verilog form is the line's condition."""
    whens = {k[3] for k in expected(committed(T))[0] if k[:3] == (cell, m["rel"], m["out"])}
    cond = m["cond"]
    when = next(w for w in whens if (w and verilog.to_verilog(verilog.parse(w)) == cond) or (not w and not cond))
    return arc_name(cell, m["rel"], m["out"], when)


def _fails_alone(T, text, tmp, tag, arc) -> list:
    """The copy's differences, each naming `arc` (cell and arc) and no other."""
    model = tmp / tag / f"whr_{T}.v"
    model.parent.mkdir(parents=True)
    model.write_text(text)
    bad = compare(model, committed(T), tmp / tag)
    assert bad, f"{tag}: {arc} not caught"
    assert all(b.startswith(f"{arc} rise:") or b.startswith(f"{arc} fall:") or b.startswith(f"{arc}: ")
               for b in bad), (tag, arc, bad)
    return bad


def test_unedited_copy_passes(T, tmp_path):
    model = tmp_path / f"whr_{T}.v"
    shutil.copy(model_path(T), model)
    assert compare(model, committed(T), tmp_path) == []


def test_rise_fall_exchanged_is_caught(T, tmp_path):
    """The path whose rise and fall differ most, its two delays exchanged."""
    text = model_path(T).read_text()
    k, cell, m = max(_lines(text, _PATH), key=lambda x: abs(float(x[2]["r"]) - float(x[2]["f"])))
    arc = _path_arc(T, cell, m)
    bad = _fails_alone(T, _edit(text, k, f"{m['head']}{m['f']}, {m['r']}{m['tail']}"), tmp_path, "swap", arc)
    assert any(" rise: " in b for b in bad) and any(" fall: " in b for b in bad), bad
    record_damage("verilog-delay", f"model vs Liberty: {arc} rise/fall exchanged ({T})")


def _kind(lib, cell: str, m) -> str:
    """What kind of path a model line is, from the Liberty cell: a C-element's (statetable),
    a multi-bit latch's (several latch groups), a latch's enable or data path, a conditional
    or plain logic path."""
    c = lib.find("cell", cell)[0]
    if c.find("statetable"):
        return "celem"
    lat = len(c.find("latch"))
    if lat:
        return ("multi-bit " if lat > 1 else "") + ("enable" if m["edge"] else "data")
    return "conditional" if m["cond"] else "logic"


def test_delay_doubled_is_caught(T, tmp_path):
    """The first path of each kind (logic, conditional logic, C-element, latch data and
    enable, multi-bit latch data and enable), its rise delay x2 and, on a copy of its own,
    its fall x2."""
    text, lib = model_path(T).read_text(), committed(T)
    kinds = {}
    for k, cell, m in _lines(text, _PATH):
        kinds.setdefault(_kind(lib, cell, m), (k, cell, m))
    assert len(kinds) == 7, sorted(kinds)
    for kind, (k, cell, m) in kinds.items():
        for which in ("rise", "fall"):
            r, f = float(m["r"]), float(m["f"])
            r, f = (2 * r, f) if which == "rise" else (r, 2 * f)
            bad = _fails_alone(T, _edit(text, k, f"{m['head']}{r:.4f}, {f:.4f}{m['tail']}"), tmp_path,
                               f"x2_{kind.replace(' ', '_')}_{which}", _path_arc(T, cell, m))
            assert all(f" {which}: " in b for b in bad), bad
    record_damage("verilog-delay", f"model vs Liberty: one path's rise or fall x2, each of "
                  f"{len(kinds)} kinds of path ({T})")


def test_setup_hold_exchanged_or_doubled_is_caught(T, tmp_path):
    """The $setuphold whose setup and hold differ most, exchanged; the one with the greatest
    limit, that limit x2."""
    text = model_path(T).read_text()
    found = _lines(text, _CHK)
    k, cell, m = max(found, key=lambda x: abs(float(x[2]["s"]) - float(x[2]["h"])))
    arc = check_name(cell, m["ref"], m["pin"], m["edge"])
    bad = _fails_alone(T, _edit(text, k, f"{m['head']}{m['h']}, {m['s']}{m['tail']}"), tmp_path, "sh", arc)
    assert any(": setup " in b for b in bad) and any(": hold " in b for b in bad), bad
    k, cell, m = max(found, key=lambda x: max(abs(float(x[2]["s"])), abs(float(x[2]["h"]))))
    arc2 = check_name(cell, m["ref"], m["pin"], m["edge"])
    s, h = float(m["s"]), float(m["h"])
    s, h = (2 * s, h) if abs(s) >= abs(h) else (s, 2 * h)
    _fails_alone(T, _edit(text, k, f"{m['head']}{s:.4f}, {h:.4f}{m['tail']}"), tmp_path, "x2", arc2)
    record_damage("verilog-delay", f"model vs Liberty: {arc} setup/hold exchanged, {arc2} limit x2 ({T})")


def test_one_ps_limit_on_each_side(T, tmp_path):
    """The 1 ps limit: the first conditional path's rise moved 1.6 ps either way fails (Icarus
    rounds to its 1 ps precision, so the measured error is then at least 1.05 ps), 0.4 ps
    either way passes (at most 0.95 ps); the $setuphold with the greatest setup, its setup
    and then its hold moved 1.1 ps either way fails, 0.9 ps passes (read, not simulated)."""
    text = model_path(T).read_text()
    k, cell, m = next(x for x in _lines(text, _PATH) if x[2]["cond"])
    arc = _path_arc(T, cell, m)
    for ps, fails in ((1.6, True), (-1.6, True), (0.4, False), (-0.4, False)):
        r = float(m["r"]) + ps * 1e-3
        copy = _edit(text, k, f"{m['head']}{r:.4f}, {m['f']}{m['tail']}")
        tag = f"path{ps:+}"
        if fails:
            bad = _fails_alone(T, copy, tmp_path, tag, arc)
            assert all(" rise: " in b for b in bad), bad
        else:
            (tmp_path / tag).mkdir()
            (tmp_path / tag / "m.v").write_text(copy)
            assert compare(tmp_path / tag / "m.v", committed(T), tmp_path / tag) == [], tag
    sim0 = simulate(model_path(T), committed(T), tmp_path / "sim0")
    k, cell, m = max(_lines(text, _CHK), key=lambda x: float(x[2]["s"]))
    arc = check_name(cell, m["ref"], m["pin"], m["edge"])
    for lim in ("s", "h"):
        for ps, fails in ((1.1, True), (-1.1, True), (0.9, False), (-0.9, False)):
            s, h = float(m["s"]), float(m["h"])
            s, h = (s + ps * 1e-3, h) if lim == "s" else (s, h + ps * 1e-3)
            model = tmp_path / f"chk_{lim}{ps:+}.v"
            model.write_text(_edit(text, k, f"{m['head']}{s:.4f}, {h:.4f}{m['tail']}"))
            bad = compare(model, committed(T), tmp_path, sim=sim0)
            name = "setup" if lim == "s" else "hold"
            assert bad == ([f"{arc}: {name} model {s if lim == 's' else h:.4f} ns, Liberty "
                            f"{expected(committed(T))[1][(cell, m['ref'], m['pin'], m['edge'])][name]:.4f} ns"]
                           if fails else []), (lim, ps, bad)


@pytest.fixture(scope="module")
def infos(T):
    tm = Template.load(T)
    return [verilog.cell_info(n, tm) for n in library.cell_names()]


def _first_group(lib, types: tuple, conditional: bool) -> tuple:
    """(cell, related pin, output, when) of the Liberty's first timing group of one of
    `types`, with or without a `when`."""
    return next((c.args[0], tg.attrs["related_pin"], p.args[0], tg.attrs.get("when"))
                for c in lib.find("cell") for p in c.find("pin") for tg in p.find("timing")
                if tg.attrs.get("timing_type", "combinational") in types
                and bool(tg.attrs.get("when")) == conditional)


def test_halved_liberty_table_reaches_the_model(T, infos, tmp_path):
    """Copies of the committed Liberty with one delay table halved: the cell_fall of the
    first conditional logic arc, the cell_rise of the first latch enable arc.  The model
    written from each copy (whr.verilog.write_verilog) matches the copy, differs from the
    committed Liberty at that arc alone, and the committed model compared with the copy
    fails at that arc alone."""
    lib0 = committed(T)
    text = liberty_path(T).read_text()
    paths, _ = expected(lib0)
    cond = _first_group(lib0, ("combinational",), True) + ("fall",)
    edge = _first_group(lib0, ("rising_edge", "falling_edge"), False) + ("rise",)
    sim0 = simulate(model_path(T), lib0, tmp_path / "committed")
    for tag, key in (("cond", cond), ("edge", edge)):
        cell, rel, out, when, e = key
        copy = tmp_path / tag / liberty_path(T).name
        copy.parent.mkdir()
        copy.write_text(libedit.scale_table(text, cell, f"cell_{e}", 0.5, related_pin=rel, pin=out, when=when))
        half = libread.read(copy)
        assert expected(half)[0][key] == pytest.approx(paths[key] / 2, abs=1e-5)
        model = verilog.write_verilog(T, infos, tmp_path / tag / "v", liberty=copy)[0]
        assert str(copy) in " ".join(line[3:] for line in model.read_text().splitlines()[:6])
        assert compare(model, half, tmp_path / tag / "sim") == [], tag
        name = f"{arc_name(*key[:4])} {e}"
        bad = compare(model, lib0, tmp_path / tag / "sim0")
        assert [b.split(":")[0] for b in bad] == [name], bad
        bad = compare(model_path(T), half, tmp_path / tag / "c", sim=sim0)
        assert [b.split(":")[0] for b in bad] == [name], bad
    record_damage("verilog-delay", f"model vs Liberty: Liberty copies with {arc_name(*cond[:4])} "
                  f"cell_fall and {arc_name(*edge[:4])} cell_rise halved ({T})")


@pytest.mark.parametrize("edit,cause", [
    (lambda s: s.replace('cell ("whr__inv_1")', 'cell ("whr__inv_1x")'), "no cell whr__inv_1 "),
    (lambda s: s.replace("timing_type : setup_falling;", "timing_type : recovery_falling;", 1),
     "timing_type recovery_falling is not written to Verilog"),
    (lambda s: s.replace('related_pin : "B";', 'related_pin : "Z";', 1), "pin Z not in the model"),
    (lambda s: s.replace('related_pin : "C";', 'related_pin : "A";', 1), "has no arc C->"),
    (None, "not found"),
])
def test_bad_liberty_is_one_line_and_writes_nothing(infos, tmp_path, T, edit, cause):
    """A Liberty the models cannot be written from (a cell missing, a timing type the writer
    does not carry, an arc from a pin the model lacks, a logic input without an arc, no
    file): one line naming the file and the cause, and neither model file written."""
    from whr.errors import WhrError
    copy = tmp_path / liberty_path(T).name
    if edit:
        text = liberty_path(T).read_text()
        assert edit(text) != text
        copy.write_text(edit(text))
    with pytest.raises(WhrError) as e:
        verilog.write_verilog(T, infos, tmp_path / "out", liberty=copy)
    msg = str(e.value)
    assert "\n" not in msg and str(copy) in msg and cause in msg, msg
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
