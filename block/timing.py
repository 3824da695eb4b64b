"""The blocks' timing specification (block/timing.yaml) against what their sign-off STA applies.

    python block/timing.py <template> <design>      # the STA scripts block/flow.py wrote

For every corner of the specification, the STA script block/flow.py wrote
(build/block/<t>/<design>/signoff/sta*/sta.tcl) is read as OpenSTA reads it: its Liberty
files, netlist, SDC and derates are loaded by `sta` itself and written back with write_sdc
(every port and option spelled out), and that is compared with the specification: clocks
(period, waveform, source ports, propagated), input and output delays per port (clock,
clock edge, value), input transition, output load, derates, the max-transition and
max-capacitance limits, and no constraint the specification does not name.  The same is
done for block/<design>/constraint.sdc (the SDC the flow starts from) in the first
corner's script in place of the one it reads.  Each corner's Liberty files must be of its
Liberty corner (name, temperature, voltage) and its SPEF the extraction of the routed
block with its RC corner's rules file (the extraction script beside the SPEF: the layout
the STA reads, the rules, the SPEF written).  Exit 0 when nothing differs, 1 otherwise
(each difference on a line), 2 when the check could not run.
"""
from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

SPEC = ROOT / "block" / "timing.yaml"
RCX_SCRIPT = "rcx.tcl"          # beside each SPEF: the extraction that wrote it


class SpecError(Exception):
    pass


# ------------------------------------------------------------ specification --
def load(path: Path = SPEC) -> dict:
    """The specification, its shape checked (a one-line SpecError naming the file)."""
    import yaml
    try:
        spec = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SpecError(f"{path}: cannot read ({str(e).splitlines()[0]})") from None

    def need(cond, what):
        if not cond:
            raise SpecError(f"{path}: {what}")
    need(isinstance(spec, dict), "not a mapping")
    for k in ("tolerance", "rc", "corners", "limits", "designs"):
        need(isinstance(spec.get(k), dict), f"no '{k}' mapping")
    from whr.corners import CORNERS
    for c, v in spec["corners"].items():
        need(isinstance(v, dict) and v.get("liberty") in CORNERS,
             f"corner {c}: liberty must be one of {', '.join(CORNERS)}")
        need(v.get("rc") in spec["rc"], f"corner {c}: rc must be one of {', '.join(spec['rc'])}")
        d = v.get("derate")
        need(isinstance(d, dict) and set(d) == {"early", "late"}, f"corner {c}: derate needs early and late")
    need(set(spec["limits"]) == {"max_transition", "max_capacitance"},
         "limits: max_transition and max_capacitance")
    for name, d in spec["designs"].items():
        need(isinstance(d, dict) and isinstance(d.get("clocks"), dict) and d["clocks"], f"{name}: no clocks")
        for c, v in d["clocks"].items():
            need(isinstance(v, dict) and {"ports", "period", "waveform"} <= set(v), f"{name}: clock {c}")
        for k in ("input_delay", "output_delay"):
            for g in d.get(k) or []:
                need({"ports", "clock", "clock_edge", "delay"} <= set(g) and g["clock_edge"] in ("rise", "fall"),
                     f"{name}: {k} group {g}")
        need(isinstance(d.get("input_transition"), (int, float)) and isinstance(d.get("output_load"), (int, float)),
             f"{name}: input_transition and output_load")
    return spec


def step(corner: str) -> str:
    """The sign-off step (report key, folder) of a corner: 'sta' for tt, 'sta_<c>' else."""
    return "sta" if corner == "tt" else f"sta_{corner}"


def pdk_dir() -> Path:
    """The kit folder $PDK_ROOT/$PDK (whr.tools.pdk_root)."""
    from whr import WhrError, tools
    try:
        return tools.pdk_root()
    except WhrError as e:
        raise SpecError(str(e)) from None


def rules_file(spec: dict, rc: str) -> Path:
    """The kit's OpenRCX rules file of an RC corner."""
    kit = pdk_dir()
    return kit / spec["rc"][rc].format(pdk=kit.name)


# ---------------------------------------------------------------- Tcl words --
class Cmd(list):
    """A bracketed command substitution [name args...]: its words."""


def _words(text: str, i: int, close: str | None):
    """Commands of a Tcl script from text[i:] up to `close` (']' for a substitution):
    (commands, end index).  Braces are literal words, brackets nested commands."""
    cmds, words, n = [], [], len(text)
    while i < n:
        ch = text[i]
        if close and ch == close:
            if words:
                cmds.append(words)
            return cmds, i + 1
        if ch in "\n;":
            if words:
                cmds.append(words)
            words = []
            i += 1
        elif ch in " \t\r":
            i += 1
        elif ch == "#" and not words:
            while i < n and text[i] != "\n":
                i += 1
        elif ch == "{":
            depth, j = 1, i + 1
            while j < n and depth:
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            if depth:
                raise SpecError("unbalanced braces")
            words.append(text[i + 1:j - 1])
            i = j
        elif ch == "[":
            sub, i = _words(text, i + 1, "]")
            words.append(Cmd(sub[0] if sub else []))
        elif ch == '"':
            j = text.index('"', i + 1)
            words.append(text[i + 1:j])
            i = j + 1
        else:
            j = i
            while j < n and text[j] not in " \t\r\n;" and not (close and text[j] == close):
                j += 1
            words.append(text[i:j])
            i = j
    if close:
        raise SpecError("unbalanced brackets")
    if words:
        cmds.append(words)
    return cmds, i


def commands(text: str) -> list:
    """The commands of a Tcl script (SDC, an STA or extraction script), each a list of
    words: str, or Cmd for a [..] substitution."""
    return _words(text.replace("\\\n", " "), 0, None)[0]


def tcl(word) -> str:
    if isinstance(word, Cmd):
        return "[" + " ".join(tcl(w) for w in word) + "]"
    return "{" + word + "}" if (not word or re.search(r"[\s\[\]]", word)) else word


def _glob(pattern: str) -> re.Pattern:
    return re.compile("".join(".*" if c == "*" else "." if c == "?" else re.escape(c) for c in pattern) + r"\Z")


def match_ports(patterns: str, ports) -> set:
    """The ports a get_ports pattern list matches (* and ?; brackets are literal)."""
    res = set()
    for p in patterns.split():
        rx = _glob(p)
        res |= {q for q in ports if rx.match(q)}
    return res


def objects(word, ports: dict, clocks) -> tuple:
    """(kind, names) of an object word: get_ports / get_clocks / all_inputs / all_outputs /
    all_clocks / current_design / list; kind 'port', 'clock', 'design' or 'other'."""
    if not isinstance(word, Cmd):
        return "other", {word}
    name, args = (word[0], [a for a in word[1:] if not (isinstance(a, str) and a.startswith("-"))]) if word else ("", [])
    if name == "get_ports":
        return "port", set().union(*(match_ports(a, ports) for a in args)) if args else set()
    if name == "get_clocks":
        return "clock", set().union(*(match_ports(a, clocks) for a in args)) if args else set()
    if name == "all_inputs":
        return "port", {p for p, d in ports.items() if d == "input"}
    if name == "all_outputs":
        return "port", {p for p, d in ports.items() if d == "output"}
    if name == "all_clocks":
        return "clock", set(clocks)
    if name == "current_design":
        return "design", {"*"}
    if name == "list":
        kinds, names = set(), set()
        for a in args:
            k, n = objects(a, ports, clocks)
            kinds.add(k)
            names |= n
        return (kinds.pop() if len(kinds) == 1 else "other"), names
    return "other", {tcl(word)}


def options(words: list, flags: set, valued: set):
    """(options {flag: True or value}, positional words, unknown options)."""
    opts, pos, unknown, i = {}, [], [], 0
    while i < len(words):
        w = words[i]
        if isinstance(w, str) and re.fullmatch(r"-[a-z_]+", w):
            if w in valued and i + 1 < len(words):
                opts[w] = words[i + 1]
                i += 2
                continue
            if w in flags:
                opts[w] = True
            else:
                unknown.append(w)
        else:
            pos.append(w)
        i += 1
    return opts, pos, unknown


def _either(opts: dict, a: str, b: str) -> tuple:
    """('min', 'max') style: the ones named, both when neither is."""
    got = tuple(x for x in (a, b) if opts.get(f"-{x}"))
    return got or (a, b)


# ------------------------------------------------ constraints as STA applies --
def applied_constraints(cmds: list, ports: dict) -> dict:
    """The constraints an SDC (as OpenSTA's write_sdc writes them) sets, per port and kind;
    'other': every command, option or object the specification has no word for."""
    res = {"design": None, "clocks": {}, "propagated": set(), "input_delay": {}, "output_delay": {},
           "input_transition": {}, "load": {}, "derate": {}, "limits": {}, "other": []}
    for k in ("early", "late"):
        for cd in ("clock", "data"):
            for kind in ("cell_delay", "net_delay", "cell_check"):
                for rf in ("rise", "fall"):
                    res["derate"][k, cd, kind, rf] = 1.0

    def other(words, why=""):
        res["other"].append(" ".join(tcl(w) for w in words) + (f" ({why})" if why else ""))

    def num(w):
        try:
            return float(w)
        except (TypeError, ValueError):
            return None

    for words in cmds:
        name, args = words[0], words[1:]
        if name == "current_design":
            res["design"] = args[0] if args else None
        elif name == "create_clock":
            o, pos, bad = options(args, {"-add"}, {"-name", "-period", "-waveform", "-comment"})
            kind, srcs = objects(pos[0], ports, ()) if len(pos) == 1 else ("other", set())
            period = num(o.get("-period"))
            if bad or kind != "port" or period is None or "-name" not in o:
                other(words, "a clock needs -name, -period and source ports")
                continue
            wave = [float(x) for x in o["-waveform"].split()] if "-waveform" in o else [0.0, period / 2]
            res["clocks"][o["-name"]] = {"period": period, "waveform": wave, "ports": srcs}
        elif name == "set_propagated_clock":
            for w in args:
                kind, names = objects(w, ports, res["clocks"])
                if kind != "clock":
                    other(words, "propagated on other than clocks")
                res["propagated"] |= names if kind == "clock" else set()
        elif name in ("set_input_delay", "set_output_delay"):
            o, pos, bad = options(args, {"-clock_fall", "-rise", "-fall", "-min", "-max", "-add_delay"},
                                  {"-clock"})
            v = num(pos[0]) if pos else None
            kind, names = objects(pos[1], ports, res["clocks"]) if len(pos) == 2 else ("other", set())
            ck = objects(o["-clock"], ports, res["clocks"])[1] if "-clock" in o else {None}
            if bad or v is None or kind != "port" or len(ck) != 1:
                other(words, f"options {' '.join(bad)}" if bad else "")
                continue
            ck = ck.pop()
            edge = "fall" if o.get("-clock_fall") else "rise"
            table = res["input_delay" if name == "set_input_delay" else "output_delay"]
            for p in names:
                d = table.setdefault(p, {})
                for mm in _either(o, "min", "max"):
                    for rf in _either(o, "rise", "fall"):
                        if not o.get("-add_delay"):
                            for key in [k for k in d if k[2:] == (mm, rf)]:
                                del d[key]
                        d[ck, edge, mm, rf] = v
        elif name in ("set_input_transition", "set_load"):
            o, pos, bad = options(args, {"-min", "-max", "-rise", "-fall"} | ({"-pin_load"} if name == "set_load" else set()),
                                  set())
            v = num(pos[0]) if pos else None
            kind, names = objects(pos[1], ports, res["clocks"]) if len(pos) == 2 else ("other", set())
            if bad or v is None or kind != "port":
                other(words, f"options {' '.join(bad)}" if bad else "")
                continue
            table = res["input_transition" if name == "set_input_transition" else "load"]
            for p in names:
                for mm in _either(o, "min", "max"):
                    for rf in _either(o, "rise", "fall"):
                        table.setdefault(p, {})[mm, rf] = v
        elif name == "set_timing_derate":
            o, pos, bad = options(args, {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay",
                                         "-net_delay", "-cell_check"}, set())
            v = num(pos[0]) if pos else None
            if bad or v is None or len(pos) != 1:
                other(words, "derate on objects" if len(pos) > 1 else "")
                continue
            kinds = ("cell_check",) if o.get("-cell_check") else \
                tuple(k for k in ("cell_delay", "net_delay") if o.get(f"-{k}")) or ("cell_delay", "net_delay")
            for el in _either(o, "early", "late"):
                for cd in _either(o, "clock", "data"):
                    for kind in kinds:
                        for rf in _either(o, "rise", "fall"):
                            res["derate"][el, cd, kind, rf] = v
        elif name in ("set_max_transition", "set_max_capacitance"):
            o, pos, bad = options(args, set(), set())
            v = num(pos[0]) if pos else None
            kind = objects(pos[1], ports, res["clocks"])[0] if len(pos) == 2 else "other"
            if bad or v is None or kind != "design":
                other(words, "a limit on other than the whole design")
                continue
            res["limits"][name[len("set_"):]] = v
        else:
            other(words)
    return res


def _fmt(x: float) -> str:
    return f"{x:g}"


def _same(a, b, tol) -> bool:
    return a is not None and b is not None and abs(a - b) <= tol + 1e-12


def _delays(d: dict) -> str:
    """{(clock, edge, min/max, rise/fall): v} in words."""
    if not d:
        return "none"
    by = {}
    for (ck, edge, mm, rf), v in sorted(d.items(), key=str):
        by.setdefault((ck, edge), {})[mm, rf] = v
    out = []
    for (ck, edge), vals in by.items():
        if len(vals) == 4 and len(set(vals.values())) == 1:
            out.append(f"{_fmt(next(iter(vals.values())))} after the {edge} of {ck}")
        else:
            out.append(f"{', '.join(f'{mm} {rf} {_fmt(v)}' for (mm, rf), v in vals.items())} after the {edge} of {ck}")
    return "; ".join(out)


def compare(spec: dict, design: str, corner: str, a: dict, ports: dict) -> list:
    """Differences between the constraints applied (applied_constraints) and the
    specification of `design` at `corner`, one line each."""
    d = spec["designs"][design]
    tol = spec["tolerance"]
    tt, tc, td = tol["time"], tol["capacitance"], tol["derate"]
    out = []
    inputs = {p for p, x in ports.items() if x == "input"}
    outputs = {p for p, x in ports.items() if x == "output"}
    if a["design"] != design:
        out.append(f"current design {a['design']}, not {design}")

    def group_ports(pat, where):
        got = match_ports(str(pat), ports)
        if not got:
            out.append(f"specification: {where} ports '{pat}' match no port of {design}")
        return got

    # clocks
    clock_ports = set()
    for c, s in d["clocks"].items():
        want = group_ports(s["ports"], f"clock {c}")
        clock_ports |= want
        g = a["clocks"].get(c)
        if g is None:
            out.append(f"clock {c}: missing (specified period {_fmt(s['period'])} on {s['ports']})")
            continue
        if not _same(g["period"], float(s["period"]), tt):
            out.append(f"clock {c}: period {_fmt(g['period'])}, specified {_fmt(s['period'])}")
        ws = [float(x) for x in s["waveform"]]
        if len(g["waveform"]) != len(ws) or not all(_same(x, y, tt) for x, y in zip(g["waveform"], ws)):
            out.append(f"clock {c}: waveform {{{' '.join(map(_fmt, g['waveform']))}}}, "
                       f"specified {{{' '.join(map(_fmt, ws))}}}")
        if g["ports"] != want:
            out.append(f"clock {c}: on ports {sorted(g['ports'])}, specified {sorted(want)}")
        if c not in a["propagated"]:
            out.append(f"clock {c}: not propagated")
    for c in sorted(set(a["clocks"]) - set(d["clocks"])):
        out.append(f"clock {c}: not in the specification")

    # input / output delays: every data input and every output, per port
    for kind, group_key, own in (("input delay", "input_delay", inputs - clock_ports),
                                 ("output delay", "output_delay", outputs)):
        want = {}
        for g in d.get(group_key) or []:
            for p in group_ports(g["ports"], kind):
                for mm in ("min", "max"):
                    for rf in ("rise", "fall"):
                        want.setdefault(p, {})[g["clock"], g["clock_edge"], mm, rf] = float(g["delay"])
        for p in sorted(own - set(want)):
            out.append(f"specification: {kind} of {p} not given (every data input and output has one)")
        got = a[group_key]
        for p in sorted(set(want) | set(got)):
            w, g = want.get(p, {}), got.get(p, {})
            if set(w) != set(g) or not all(_same(g[k], w[k], tt) for k in w):
                out.append(f"{kind} of {p}: {_delays(g)}; specified {_delays(w)}")

    # input transition on every input, load on every output
    for kind, key, own, value, t in (("input transition", "input_transition", inputs, d["input_transition"], tt),
                                     ("load", "load", outputs, d["output_load"], tc)):
        got = a[key]
        for p in sorted(own | set(got)):
            g = got.get(p, {})
            if p not in own:
                out.append(f"{kind} on {p}: not an {'input' if key == 'input_transition' else 'output'}")
            elif len(g) != 4 or not all(_same(v, float(value), t) for v in g.values()):
                vals = sorted(set(g.values()))
                out.append(f"{kind} of {p}: {', '.join(map(_fmt, vals)) or 'none'}"
                           f"{'' if len(g) in (0, 4) else ' (not on every min/max, rise/fall)'}; "
                           f"specified {_fmt(value)}")

    # derates: early / late on cell and net delays of clock and data paths; checks underated
    der = spec["corners"][corner]["derate"]
    bad = {}
    for (el, cd, kind, rf), v in a["derate"].items():
        w = 1.0 if kind == "cell_check" else float(der[el])
        if not _same(v, w, td):
            bad.setdefault((el, kind, v, w), []).append(f"{cd} {rf}")
    for (el, kind, v, w), where in sorted(bad.items()):
        out.append(f"derate {el} {kind.replace('_', ' ')} ({', '.join(where)}): {_fmt(v)}, specified {_fmt(w)}")

    for k, w in spec["limits"].items():
        g = a["limits"].get(k)
        if not _same(g, float(w), tt if k == "max_transition" else tc):
            out.append(f"{k.replace('_', ' ')}: {'none' if g is None else _fmt(g)}, specified {_fmt(w)}")
    for o in a["other"]:
        out.append(f"not in the specification: {o}")
    return out


# ---------------------------------------------------------------- OpenSTA ----
STOP = re.compile(r"^(puts|report_|check_setup)\b")     # reports: left out of the probe


def probe(script: Path, work: Path, sdc: Path | None = None, tag: str = "") -> dict:
    """Run `script` without its reports and output (puts, report_*, check_setup) and its
    read_spef (the RC is judged on its own): its Liberty, netlist, SDC (`sdc` in its place
    if given), derates and any other constraint, in OpenSTA; write the constraints back (write_sdc) and list the
    ports and Liberty libraries.  {'sdc': commands, 'ports': {port: direction},
    'libs': [(name, temperature, voltage, file)], 'errors': [...], 'reads_sdc': path}."""
    work.mkdir(parents=True, exist_ok=True)
    text = script.read_text().replace("\\\n", " ")
    keep, reads_sdc = [], None
    for line in text.splitlines():
        w = line.strip()
        if STOP.match(w) or w.startswith("read_spef"):
            continue
        if w.startswith("read_sdc"):
            reads_sdc = commands(w)[0][-1]
            if sdc is not None:
                line = f"read_sdc {tcl(str(sdc))}"
        keep.append(line)
    out = work / f"applied{tag}.sdc"
    out.unlink(missing_ok=True)
    p = work / f"probe{tag}.tcl"
    p.write_text("\n".join(keep) + f"""
write_sdc -digits 6 {tcl(str(out))}
foreach p [get_ports *] {{ puts "WHR_PORT [get_full_name $p] [get_property $p direction]" }}
foreach l [get_libs *] {{
  set oc [$l default_operating_conditions]
  if {{$oc eq "NULL"}} {{ puts "WHR_LIB [get_name $l] - - [get_property $l filename]" }} else {{
  puts "WHR_LIB [get_name $l] [$oc temperature] [$oc voltage] [get_property $l filename]" }}
}}
""")
    from whr.procs import die_with_parent
    r = subprocess.run(["sta", "-no_init", "-exit", str(p)], cwd=work, capture_output=True, text=True,
                       preexec_fn=die_with_parent)
    log = r.stdout + r.stderr
    (work / f"probe{tag}.log").write_text(log)
    errors = [ln for ln in log.splitlines() if ln.startswith("Error")]
    if r.returncode or not out.exists():
        errors.append(f"sta exited {r.returncode} on {p}" + ("" if out.exists() else ", no SDC written"))
    ports = dict(re.findall(r"^WHR_PORT (\S+) (\w+)", log, re.M))
    libs = [(n, float(tc) if tc != "-" else None, float(v) if v != "-" else None, f)
            for n, tc, v, f in re.findall(r"^WHR_LIB (\S+) (\S+) (\S+) (.*)$", log, re.M)]
    return {"sdc": commands(out.read_text()) if out.exists() else [], "ports": ports, "libs": libs,
            "errors": errors, "reads_sdc": reads_sdc}


def script_commands(script: Path) -> list:
    return commands(script.read_text())


def liberty_check(spec: dict, corner: str, libs: list) -> list:
    """Every Liberty the corner's STA reads is of its Liberty corner (name, temperature,
    voltage: whr.corners)."""
    from whr.corners import CORNERS
    want = CORNERS[spec["corners"][corner]["liberty"]]
    out = []
    if not libs:
        out.append("no Liberty read")
    for name, temp, volt, f in libs:
        if not name.endswith(f"__{want.name}") or temp is None or abs(temp - want.temp) > 1e-3 \
                or abs(volt - want.vdd) > 1e-3:
            at = "no operating conditions" if temp is None else f"{temp:.4g} C, {volt:.4g} V"
            out.append(f"Liberty {name} ({Path(f).name}: {at}) is not of corner "
                       f"{want.name} ({want.temp:g} C, {want.vdd:g} V)")
    return out


def rc_check(spec: dict, design: str, corner: str, script: Path) -> tuple:
    """(differences, {'rc', 'rules', 'spef'}): the SPEF the corner's script reads was
    written by the extraction script beside it, of the layout the script's netlist comes
    from, with the corner's RC rules file, after that layout."""
    cmds = script_commands(script)
    spefs = [c[-1] for c in cmds if c[0] == "read_spef"]
    vlog = [c[-1] for c in cmds if c[0] == "read_verilog"]
    want_rc = spec["corners"][corner]["rc"]
    want = rules_file(spec, want_rc)
    info = {"rc": None, "rules": None, "spef": spefs[0] if len(spefs) == 1 else spefs}
    if len(spefs) != 1:
        return [f"reads {len(spefs)} SPEF files, not one"], info
    spef = Path(spefs[0])
    rcx = spef.parent / RCX_SCRIPT
    if not spef.exists() or not rcx.exists():
        return [f"SPEF {spef}: {'missing' if not spef.exists() else f'no {RCX_SCRIPT} beside it (not extracted by the flow)'}"], info
    x = script_commands(rcx)
    rules = [c[c.index("-ext_model_file") + 1] for c in x if c[0] == "extract_parasitics" and "-ext_model_file" in c]
    writes = [c[-1] for c in x if c[0] == "write_spef"]
    dbs = [c[-1] for c in x if c[0] == "read_db"]
    out = []
    if len(rules) != 1 or len(writes) != 1 or len(dbs) != 1:
        return [f"{rcx}: not one read_db, extract_parasitics -ext_model_file and write_spef"], info
    if Path(writes[0]).resolve() != spef.resolve():
        out.append(f"{rcx} writes {writes[0]}, not the SPEF read ({spef})")
    odb = Path(dbs[0])
    if len(vlog) != 1 or odb.parent.resolve() != Path(vlog[0]).parent.resolve():
        out.append(f"SPEF extracted from {odb}, not the layout of the netlist read ({vlog})")
    elif not odb.exists() or spef.stat().st_mtime < odb.stat().st_mtime:
        out.append(f"SPEF {spef} older than the layout {odb}")
    named = {rules_file(spec, rc).resolve(): rc for rc in spec["rc"]}
    got = Path(rules[0]).resolve()
    info["rc"] = named.get(got, str(got))
    try:
        info["rules"] = str(got.relative_to(pdk_dir().resolve().parent))
    except ValueError:
        info["rules"] = str(got)
    if got != want.resolve():
        out.append(f"RC {info['rc']} ({got.name}), specified {want_rc} ({want.name})")
    head = spef.read_text(errors="replace")[:2000]
    m = re.search(r'^\*DESIGN\s+"?([^"\n]+)"?', head, re.M)
    if not m or m[1].strip() != design:
        out.append(f"SPEF {spef} is of design {m[1] if m else '?'}, not {design}")
    return out, info


def _rel(p):
    """A path under the repository as its relative path (reports name no absolute path)."""
    if not isinstance(p, str):
        return p
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return p


def spef_totals(spef: Path) -> dict:
    """Nets, total capacitance (pF, coupling included) and total resistance (ohm) of a SPEF."""
    text = Path(spef).read_text(errors="replace")
    cu = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    ru = re.search(r"^\*R_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    cscale = float(cu[1]) * {"PF": 1.0, "FF": 1e-3}.get(cu[2].upper(), math.nan) if cu else math.nan
    rscale = float(ru[1]) * {"OHM": 1.0, "KOHM": 1e3}.get(ru[2].upper(), math.nan) if ru else math.nan
    caps = [float(x) for x in re.findall(r"^\*D_NET\s+\S+\s+(\S+)", text, re.M)]
    res = 0.0
    for sec in re.findall(r"^\*RES\s*$(.*?)^\*END", text, re.M | re.S):
        for ln in sec.strip().splitlines():
            f = ln.split()
            if len(f) >= 4:
                res += float(f[3])
    return {"nets": len(caps), "total_cap_pf": round(sum(caps) * cscale, 6), "total_res_ohm": round(res * rscale, 1)}


def check(design: str, scripts: dict, source_sdc: Path | None, work: Path, spec: dict | None = None) -> dict:
    """Every corner's STA script (scripts: {corner: sta.tcl}) and the source SDC against the
    specification: {'corners': {corner: {liberty, rc, rules, spef, sdc}}, 'mismatches': [...]}."""
    spec = spec or load()
    if design not in spec["designs"]:
        raise SpecError(f"{SPEC}: no design {design}")
    res = {"spec": str(SPEC.relative_to(ROOT)), "corners": {}, "mismatches": []}
    miss = res["mismatches"]
    for c in sorted(set(scripts) - set(spec["corners"])):
        miss.append(f"{c}: a corner the specification does not name")
    first = None
    for c in spec["corners"]:
        s = scripts.get(c)
        if s is None or not Path(s).exists():
            miss.append(f"{c}: no STA script ({s})")
            continue
        s = Path(s)
        if first is None:
            first, first_corner = s, c
        a = probe(s, work / c)
        label = f"{c} ({Path(a['reads_sdc']).name if a['reads_sdc'] else 'no SDC'})"
        miss += [f"{label}: {e}" for e in a["errors"]]
        miss += [f"{label}: {e}" for e in compare(spec, design, c, applied_constraints(a["sdc"], a["ports"]),
                                                  a["ports"])]
        miss += [f"{c}: {e}" for e in liberty_check(spec, c, a["libs"])]
        rc_miss, info = rc_check(spec, design, c, s)
        miss += [f"{c}: {e}" for e in rc_miss]
        info["spef"] = _rel(info["spef"])
        res["corners"][c] = {"liberty": [n for n, *_ in a["libs"]], "sdc": _rel(a["reads_sdc"]), **info}
    if source_sdc is not None and first is not None:
        a = probe(first, work / "source", Path(source_sdc))
        label = f"{Path(source_sdc).name} (in {first_corner}'s script)"
        miss += [f"{label}: {e}" for e in a["errors"]]
        miss += [f"{label}: {e}" for e in compare(spec, design, next(iter(spec["corners"])),
                                                  applied_constraints(a["sdc"], a["ports"]), a["ports"])]
    return res


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("template")
    ap.add_argument("design")
    a = ap.parse_args(argv)
    try:
        spec = load()
        w = ROOT / "build" / "block" / a.template / a.design / "signoff"
        r = check(a.design, {c: w / step(c) / "sta.tcl" for c in spec["corners"]},
                  ROOT / "block" / a.design / "constraint.sdc", w / "spec", spec)
    except SpecError as e:
        print(f"timing: {e}", file=sys.stderr)
        return 2
    for c, info in r["corners"].items():
        print(f"{c}: Liberty {', '.join(info['liberty'])}; RC {info['rc']} ({info['rules']})")
    for m in r["mismatches"]:
        print(m)
    n = len(r["mismatches"])
    print(f"{a.template} {a.design}: {f'{n} differences' if n else 'as specified'} ({r['spec']})")
    return 1 if r["mismatches"] else 0


if __name__ == "__main__":
    sys.exit(main())
