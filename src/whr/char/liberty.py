"""Liberty (NLDM) writer for the characterised cells, a small Liberty reader and bilinear
interpolation (for the re-simulation check).

Output is deterministic: cells sorted by name, pins in model order, timing groups in arc
order, every number through one fixed format, no dates or host names.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..atomic import atomic_write
from ..errors import WhrError
from .bench import (CELEM_LEAK_HOLD, CONSTRAINT_RES, CONSTRAINT_SLEWS, DEGRADE, FUNC_TOL, LEAK_HOLD,
                    SETTLE_TOL, TIE_LOAD, TIE_TOL, BenchResult, CellSpec, celem_info, celem_out, latch_info)
from ..corners import Corner
from .expr import minterm

PHYSICAL_KINDS = ("tap", "fill")     # cells without logic: area and supply pins only
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def fmt(v: float, digits: int = 6) -> str:
    s = f"{v:.{digits}f}"
    if float(s) == 0.0:
        s = f"{0.0:.{digits}f}"       # no "-0.000000"
    return s


def _index(vals: list) -> str:
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def _values(rows: list, ind: str) -> list:
    out = [f"{ind}values(" + (" \\" if len(rows) > 1 else "")]
    for k, row in enumerate(rows):
        sep = ", \\" if k < len(rows) - 1 else ");"
        out.append(f"{ind}    \"{', '.join(fmt(v) for v in row)}\"{sep}")
    return out


def _table(name: str, template: str, slews: list, loads: list, rows: list, ind: str) -> list:
    return ([f"{ind}{name} (\"{template}\") {{",
             f"{ind}    index_1({_index(slews)});",
             f"{ind}    index_2({_index(loads)});"] + _values(rows, ind + "    ") + [f"{ind}}}"])


def header_comment(tname: str, corner: Corner) -> list:
    return [
        "/*",
        f" * whr_{tname}__{corner.name}: Liberty (NLDM) of the whr {tname} cells, written by",
        f" * `python -m whr.char {tname}` from ngspice runs on Magic R+C extracted netlists",
        f" * (extract do resistance, extresist, ext2spice cthresh 0).",
        f" * Corner: kit models '{corner.process}', {fmt(corner.temp, 1)} C, VDD {fmt(corner.vdd, 2)} V.",
        " * Thresholds: delays at 50 % of VDD (input and output); transitions 20-80 % of VDD,",
        " *   reported as measured (slew_derate_from_library 1.0).  Inputs are linear ramps whose",
        " *   20-80 % time equals index_1 (0-100 % = index_1 / 0.6, the kit's 'ramp' driver).",
        " * Tables: index_1 input transition (ns), index_2 total output load (pF, external, i.e.",
        " *   without the cell's own output capacitance); other outputs carry index_2[0].",
        " * Internal power (energy, pJ = pF*V^2, per output transition), computed the way the kit's",
        " *   tables are: E = VDD * integral of the VPWR(+VPB) supply current over the edge's window,",
        " *   less the DC (leakage) power of the settled state over that window; rise_power = E(output rise) - 1/2 C V^2",
        " *   (= internal + 1/2 C V^2, since the supply delivered C V^2), fall_power = E(output fall)",
        " *   - 1/2 C V^2 (= internal - 1/2 C V^2), C = index_2.  Input-pin (hidden) power is not listed.",
        " * Leakage (nW): VDD times the VPWR(+VPB) supply current of a DC operating point (gmin",
        " *   1e-15 S, abstol 1e-16 A): per input vector for logic cells; for latches per (inputs,",
        " *   stored state): a transient writes the state (latch open with the data, closed, data set,",
        f" *   held {LEAK_HOLD:g} ns), every node voltage at its end seeds (.nodeset) a DC operating point at",
        " *   the state's inputs: the stable state nearest the written one, which must still hold it",
        f" *   (every output, and every gate node the write left within {FUNC_TOL:.0%} of VDD of a rail, within",
        f" *   {FUNC_TOL:.0%} of VDD of that rail; a transient hold is not static: nodes charged through",
        " *   nearly-off devices still draw a 1/t current tail of nA after ns); for C-elements per",
        " *   (inputs, held output) at the end of a transient that wrote the state (every input at the",
        f" *   value that sets it, then one input at a time to the state's level) and held it {CELEM_LEAK_HOLD * 1e-9:g} s,",
        " *   its time steps growing to the hold's length: the stable DC point of the held state (the",
        f" *   output must still be within {FUNC_TOL:.0%} of VDD of its level, or the cell does not hold it).",
        " *   cell_leakage_power is the mean over the states.  A supply current below 1 fA (10 x",
        " *   abstol) is numerical noise and is written as 0.",
        " * Pin capacitance (pF): charge drawn from the input source during the input ramp / VDD, at",
        " *   the middle table point (index_1[mid], index_2[mid]), mean over the pin's arcs;",
        " *   capacitance = mean of rise_capacitance and fall_capacitance.",
        " * Latches: data->output 'combinational' arc with the latch held transparent; enable->output",
        " *   edge arc (data preset behind the closed latch, output switches when the enable opens);",
        f" *   setup/hold of the data against the closing enable edge by bisection to {CONSTRAINT_RES * 1e3:g} ps",
        f" *   (index_1 enable transition, index_2 data transition, ns): setup passes when the output",
        f" *   reaches 50 % no later than {1 + DEGRADE:g} x the nominal data->output delay after the data edge",
        " *   and ends within 10 % of VDD of the new rail; hold passes when the output stays within",
        " *   10 % of VDD of the old rail; the passing end of the final bracket is reported.",
        " * C-elements: statetable on the internal node IQ (the output's value: set when every input",
        " *   agrees, held otherwise), output state_function IQ; one 'combinational' arc per input, the",
        " *   arc of that input switching last: the other inputs are preset to the new value (output",
        " *   holds), then the input switches and the output changes (rise and fall in one arc).",
        " * Area: cell width x row height (um2).",
        " * Tap and fill cells (the kit's decap cells are the model): area, cell_footprint, pg_pins with",
        " *   their bias pins, no signal pin, no timing; cell_leakage_power 0: their extracted netlists",
        " *   hold no device, so no current flows between the supplies (the tap's well ties are shorts).",
        f" * Checked before writing: function at every input vector (outputs within {FUNC_TOL:.0%} of VDD),",
        f" *   tie outputs within {TIE_TOL:.0%} of VDD at {TIE_LOAD * 1e6:g} uA, every table point settled within",
        f" *   {SETTLE_TOL:.0%} of VDD before the next edge.",
        " */",
    ]


def library_head(tname: str, corner: Corner) -> list:
    """The lines of a Liberty file before its templates and cells."""
    lib = f"whr_{tname}__{corner.name}"
    v = fmt(corner.vdd, 4)
    return header_comment(tname, corner) + [
        f"library (\"{lib}\") {{",
        "    technology (\"cmos\");",
        "    delay_model : \"table_lookup\";",
        "    time_unit : \"1ns\";",
        "    voltage_unit : \"1V\";",
        "    current_unit : \"1mA\";",
        "    leakage_power_unit : \"1nW\";",
        "    pulling_resistance_unit : \"1kohm\";",
        "    capacitive_load_unit (1.000000, \"pf\");",
        f"    nom_process : 1.000000;",
        f"    nom_temperature : {fmt(corner.temp)};",
        f"    nom_voltage : {v};",
        f"    operating_conditions (\"{corner.name}\") {{",
        f"        process : 1.000000;",
        f"        temperature : {fmt(corner.temp)};",
        f"        voltage : {v};",
        "        tree_type : \"balanced_tree\";",
        "    }",
        f"    default_operating_conditions : \"{corner.name}\";",
        "    default_max_transition : 1.500000;",
        "    default_cell_leakage_power : 0.000000;",
        "    default_inout_pin_cap : 0.000000;",
        "    default_input_pin_cap : 0.000000;",
        "    default_output_pin_cap : 0.000000;",
        "    default_fanout_load : 1.000000;",
        "    input_threshold_pct_rise : 50.000000;",
        "    input_threshold_pct_fall : 50.000000;",
        "    output_threshold_pct_rise : 50.000000;",
        "    output_threshold_pct_fall : 50.000000;",
        "    slew_lower_threshold_pct_rise : 20.000000;",
        "    slew_lower_threshold_pct_fall : 20.000000;",
        "    slew_upper_threshold_pct_rise : 80.000000;",
        "    slew_upper_threshold_pct_fall : 80.000000;",
        "    slew_derate_from_library : 1.000000;",
        f"    voltage_map (\"VPWR\", {v});",
        f"    voltage_map (\"VPB\", {v});",
        "    voltage_map (\"VGND\", 0.000000);",
        "    voltage_map (\"VNB\", 0.000000);",
    ]


def templates(cell_lines: list) -> list:
    """The table templates the cell groups refer to (delay and power per grid size, sorted,
    then the constraint tables'): derived from the groups, so a file of any set of cells
    declares exactly the templates its cells use."""
    text = "\n".join(cell_lines)
    sizes = sorted({(int(a), int(b)) for a, b in re.findall(r'"whr_delay_(\d+)x(\d+)"', text)})
    L = []
    for n1, n2 in sizes:
        i1 = '"' + ", ".join(str(k + 1) for k in range(n1)) + '"'
        i2 = '"' + ", ".join(str(k + 1) for k in range(n2)) + '"'
        L += [f"    lu_table_template (\"whr_delay_{n1}x{n2}\") {{",
              "        variable_1 : input_net_transition;",
              "        variable_2 : total_output_net_capacitance;",
              f"        index_1 ({i1});", f"        index_2 ({i2});", "    }",
              f"    power_lut_template (\"whr_power_{n1}x{n2}\") {{",
              "        variable_1 : input_transition_time;",
              "        variable_2 : total_output_net_capacitance;",
              f"        index_1 ({i1});", f"        index_2 ({i2});", "    }"]
    for n in sorted({int(a) for a, b in re.findall(r'"whr_constraint_(\d+)x(\d+)"', text) if a == b}):
        ix = '"' + ", ".join(str(k + 1) for k in range(n)) + '"'
        L += [f"    lu_table_template (\"whr_constraint_{n}x{n}\") {{",
              "        variable_1 : related_pin_transition;",
              "        variable_2 : constrained_pin_transition;",
              f"        index_1 ({ix});", f"        index_2 ({ix});", "    }"]
    return L


def _multibit_group(lines: list) -> bool:
    """A multi-bit latch's group (one latch group per bit: "IQ0", ...)."""
    return any(ln.strip().startswith('latch ("IQ0"') for ln in lines)


def assemble(head: list, groups: dict) -> str:
    """One Liberty file: `head` (library_head), the templates the cells use, the cell groups
    (name -> lines, each starting with its blank line) in the order of a full run: the
    one-bit cells by name, then the multi-bit latches by name."""
    order = sorted(groups, key=lambda n: (_multibit_group(groups[n]), n))
    L = list(head) + templates([ln for g in groups.values() for ln in g])
    for n in order:
        L += groups[n]
    L.append("}")
    return "\n".join(L) + "\n"


def liberty_text(tname: str, corner: Corner, specs: list, results: dict) -> str:
    """specs: CellSpec of every cell that belongs in the Liberty (comb, tie, latch, celem,
    tap, fill); results: name -> BenchResult at this corner (logic cells)."""
    groups, views = {}, {}
    for spec in specs:
        if spec.view_of:
            views.setdefault(spec.view_of, []).append(spec)
        elif spec.kind in PHYSICAL_KINDS:
            groups[spec.name] = _physical_cell(spec)
        else:
            groups[spec.name] = _cell(spec, results[spec.name], corner)
    for name, vs in views.items():
        groups[name] = _multibit_cell(name, sorted(vs, key=lambda s: s.name), results, corner)
    return assemble(library_head(tname, corner), groups)


def write_liberty(path: Path, tname: str, corner: Corner, specs: list, results: dict) -> str:
    """liberty_text, also written atomically to path."""
    text = liberty_text(tname, corner, specs, results)
    atomic_write(path, text)
    return text


def arc_when(arc, spec: CellSpec) -> str | None:
    """The 'when' of a timing/power group: the side inputs of a combinational arc (a latch's
    transparent arc has none: the latch group says when it is transparent)."""
    if spec.kind != "comb":
        return None
    side = [p for p in spec.inputs if p in arc.side]
    return minterm(arc.side, side) if side else None


def leak_when(env: dict, spec: CellSpec) -> str:
    """The Liberty `when` of a leakage state (inputs, and for a latch or C-element the held
    output levels)."""
    parts = [minterm(env, spec.inputs)] if spec.inputs else []
    if spec.kind == "celem":
        out = celem_info(spec).out
        parts.append(out if env["IQ"] else f"!{out}")
    if spec.kind == "latch":
        li = latch_info(spec)
        parts += [o if (q1 if env["IQ"] else 1 - q1) else f"!{o}" for o, q1 in li.outputs.items()]
    return "&".join(parts)


def _blocks(lines: list, indent: str) -> list:
    """Split a cell group's body into top-level groups/attributes at `indent`: a list of
    (head line, [lines])."""
    out, depth = [], 0
    for ln in lines:
        if depth == 0:
            out.append((ln.strip(), [ln]))
        else:
            out[-1][1].append(ln)
        depth += ln.count("{") - ln.count("}")
    return out


def _split_cells(text: str, names):
    """(lines outside the cell groups of `names`, [group lines with the blank line before])."""
    out, groups, cur, depth = [], [], None, 0
    for ln in text.split("\n"):
        if cur is None and any(ln.strip() == f'cell ("{n}") {{' for n in names):
            cur, depth = [], 0
            if out and out[-1] == "":
                cur.append(out.pop())
        if cur is not None:
            cur.append(ln)
            depth += ln.count("{") - ln.count("}")
            if depth == 0:
                groups.append(cur)
                cur = None
            continue
        out.append(ln)
    return out, groups


def without_cells(text: str, names) -> str:
    """Liberty text with the cell groups of `names` (and the blank line before each) removed:
    the check-mode characterisation leaves the multi-bit latches out of the file it writes,
    so the committed file is compared with it without them."""
    return "\n".join(_split_cells(text, names)[0])


def cell_names(text: str) -> list:
    """The names of the cell groups of a Liberty text written by this module, in file order."""
    return re.findall(r'^    cell \("([^"]+)"\) \{$', text, re.M)


def _name_of(group: list) -> str:
    return re.search(r'cell \("([^"]+)"\)', "\n".join(group))[1]


def _head_of(outside: list) -> list:
    """The library head of a file's lines outside its cell groups: without the templates
    (assemble writes those the cells use) and without the closing brace."""
    lines = list(outside)
    while lines and lines[-1] == "":
        lines.pop()
    assert lines and lines[-1] == "}", "a Liberty file ends with the library's closing brace"
    lines.pop()
    head, depth = [], 0          # depth: inside a template group
    for ln in lines:
        if depth or ln.startswith(("    lu_table_template (", "    power_lut_template (")):
            depth += ln.count("{") - ln.count("}")
            continue
        head.append(ln)
    return head


def with_cells_of(text: str, donor: str, names) -> str:
    """`text` with the cell groups of `names` taken from `donor` (replacing text's group of a
    name if it has one): check mode keeps the committed tables of the cells it only checks,
    and a run on some cells keeps every other cell of the existing file.  The result is the
    file a full run writes: text's head, the templates its cells use, the groups in full-run
    order (assemble)."""
    outside, mine = _split_cells(text, cell_names(text))
    groups = {_name_of(g): g for g in mine}
    for g in _split_cells(donor, names)[1]:
        groups[_name_of(g)] = g
    return assemble(_head_of(outside), groups)


def _bit(pin: str) -> int:
    m = re.search(r"(\d+)$", pin)
    return int(m[1]) if m else 0


def _multibit_cell(name: str, views: list, results: dict, corner: Corner) -> list:
    """One Liberty cell from the per-bit views of a multi-bit latch (whr.char.run.bit_views):
    area, leakage and the enable pin from bit 0's view (the other data inputs low), then per
    bit k its latch group ("IQk", "IQNk"), its data pin with setup/hold and its output pin
    (function IQk) with the timing and power of view k."""
    I = "        "
    head, latches, pins, pg = [], [], [], []
    v0 = views[0]
    ds = [v0.latch["data_in"]] + sorted(v0.held, key=_bit)
    qs = v0.outputs + sorted(v0.loaded, key=_bit)
    if len(views) == 1 and len(ds) > 1:
        # bit 0 characterised alone (multibit 'first'): every bit gets its tables
        views = [v0] * len(ds)
    for k, v in enumerate(views):
        body = _cell(v, results[v.name], corner)[2:-1]       # inside cell ("...") { ... }
        d0, q0 = v.latch["data_in"], v.outputs[0]

        def ren(ln, k=k, d0=d0, q0=q0):
            ln = ln.replace('"IQ"', f'"IQ{k}"').replace('"IQN"', f'"IQN{k}"')
            if v is v0 and k:     # bit 0's tables under bit k's pins
                ln = re.sub(rf'\b{d0}\b', ds[k], re.sub(rf'\b{q0}\b', qs[k], ln))
            return ln
        for hdr, lines in _blocks(body, I):
            if hdr.startswith("latch ("):
                latches += [ren(x) for x in lines]
            elif hdr.startswith("pin ("):
                pin = hdr.split('"')[1]
                if pin in v.outputs or pin == d0 or (k == 0 and pin == v.latch["enable"]):
                    pins += [ren(x) for x in lines]
            elif hdr.startswith("pg_pin ("):
                if k == 0:
                    pg += lines
            elif k == 0:
                head += [re.sub(r'cell_footprint : ".*";', f'cell_footprint : "{footprint(name)}";', x)
                         for x in lines]
    return ["", f"    cell (\"{name}\") {{"] + head + latches + pg + pins + ["    }"]


def footprint(name: str) -> str:
    """The cell's footprint, as the kit's: its name without the drive suffix, so that only
    drives of one kind share one (whr__inv_1 and whr__inv_4: whr__inv) and a hardened latch
    never shares one with a plain, DMR or TMR latch (a resizer told to match footprints
    cannot swap them)."""
    return re.sub(r"_[0-9]+$", "", name)


def footprint_problems(text: str) -> list:
    """What keeps a Liberty's footprints from telling kinds apart: a cell without a
    cell_footprint, or one whose footprint is not its own kind's (footprint(name)), so
    that it shares one with a cell of another kind."""
    from ..libread import parse
    out = []
    for c in parse(text).find("cell"):
        name, fp = c.args[0], c.attrs.get("cell_footprint")
        if fp is None:
            out.append(f"{name}: no cell_footprint")
        elif fp != footprint(name):
            out.append(f"{name}: cell_footprint {fp!r} is not its kind's {footprint(name)!r}")
    return out


def _physical_cell(spec: CellSpec) -> list:
    """A tap or fill cell as the kit's decap cells are written: area, footprint, leakage
    (0: no device, see the header), the supply pins with their bias pins; no signal pin."""
    I = "        "
    L = ["", f"    cell (\"{spec.name}\") {{",
         f"{I}area : {fmt(spec.area)};",
         f"{I}cell_footprint : \"{footprint(spec.name)}\";",
         f"{I}cell_leakage_power : {fmt(0.0, 10)};"]
    for name, typ, bias in (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
                            ("VPB", "nwell", None), ("VNB", "pwell", None)):
        if spec.ports and name not in spec.ports:
            continue
        L += [f"{I}pg_pin (\"{name}\") {{", f"{I}    pg_type : {typ};"]
        if bias is None:
            L.append(f"{I}    physical_connection : device_layer;")
        elif not spec.ports or bias in spec.ports:
            L.append(f"{I}    related_bias_pin : \"{bias}\";")
        L += [f"{I}    voltage_name : \"{name}\";", f"{I}}}"]
    L.append("    }")
    return L


def _cell(spec: CellSpec, res: BenchResult, corner: Corner) -> list:
    if spec.kind not in ("comb", "tie", "latch", "celem"):
        raise WhrError(f"{spec.name}: no Liberty for KIND '{spec.kind}'")
    I = "        "
    leak = [p for _, p in res.leak]
    L = ["", f"    cell (\"{spec.name}\") {{",
         f"{I}area : {fmt(spec.area)};",
         f"{I}cell_footprint : \"{footprint(spec.name)}\";",
         f"{I}cell_leakage_power : {fmt(sum(leak) / len(leak), 10)};"]
    for env, p in res.leak:
        L += [f"{I}leakage_power () {{", f"{I}    value : {fmt(p, 10)};"]
        if spec.inputs:
            L.append(f"{I}    when : \"{leak_when(env, spec)}\";")
        L.append(f"{I}}}")
    li = latch_info(spec) if spec.kind == "latch" else None
    if li:
        L += [f"{I}latch (\"IQ\", \"IQN\") {{", f"{I}    enable : \"{spec.latch['enable']}\";",
              f"{I}    data_in : \"{spec.latch['data_in']}\";", f"{I}}}"]
    for name, typ in (("VPWR", "primary_power"), ("VGND", "primary_ground"),
                      ("VPB", "nwell"), ("VNB", "pwell")):
        if spec.ports and name not in spec.ports:
            continue            # a cell that ties its own wells has no body pins
        L += [f"{I}pg_pin (\"{name}\") {{", f"{I}    pg_type : {typ};",
              f"{I}    voltage_name : \"{name}\";", f"{I}}}"]
    mid_i, mid_j = len(res.slews) // 2, len(res.loads) // 2
    grids = list(res.grid.values())
    n1, n2 = len(res.slews), len(res.loads)
    for pin in spec.inputs:
        mine = [g["points"][(mid_i, mid_j)] for g in grids if g["arc"].pin == pin]
        if not mine:
            raise WhrError(f"{spec.name}: input {pin} has no timing arc, so no capacitance")
        cr = sum(p["cin_rise"] for p in mine) / len(mine)
        cf = sum(p["cin_fall"] for p in mine) / len(mine)
        L += [f"{I}pin (\"{pin}\") {{", f"{I}    direction : input;"]
        if li and pin == li.enable:
            L.append(f"{I}    clock : true;")
        L += [f"{I}    capacitance : {fmt((cr + cf) / 2)};",
              f"{I}    rise_capacitance : {fmt(cr)};", f"{I}    fall_capacitance : {fmt(cf)};",
              f"{I}    max_transition : {fmt(res.slews[-1])};",
              f"{I}    related_power_pin : \"VPWR\";", f"{I}    related_ground_pin : \"VGND\";"]
        if li and pin == li.data:
            closing = "falling" if li.open_level else "rising"
            J = I + "    "
            for kind in ("setup", "hold"):
                tab = res.constraints.get(kind)
                if not tab:
                    raise WhrError(f"{spec.name}: no {kind} results at {corner.name}")
                L += [f"{J}timing () {{", f"{J}    related_pin : \"{li.enable}\";",
                      f"{J}    timing_type : {kind}_{closing};"]
                ax = list(CONSTRAINT_SLEWS)
                for edge in ("rise", "fall"):
                    rows = [[tab[(edge, i, j)] for j in range(len(ax))] for i in range(len(ax))]
                    L += _table(f"{edge}_constraint", f"whr_constraint_{len(ax)}x{len(ax)}", ax, ax, rows,
                                J + "    ")
                L.append(f"{J}}}")
        L.append(f"{I}}}")
    ci = celem_info(spec) if spec.kind == "celem" else None
    if ci:
        L += [f"{I}pin (\"IQ\") {{", f"{I}    direction : internal;",
              f"{I}    internal_node : \"IQ\";", f"{I}}}"]
    for out in spec.outputs:
        fn = f"state_function : \"IQ\"" if ci else f"function : \"{spec.function[out]}\""
        L += [f"{I}pin (\"{out}\") {{", f"{I}    direction : output;", f"{I}    {fn};",
              f"{I}    related_power_pin : \"VPWR\";", f"{I}    related_ground_pin : \"VGND\";"]
        mine = [g for g in grids if g["arc"].out == out]
        if mine:
            L += [f"{I}    max_capacitance : {fmt(res.loads[-1])};",
                  f"{I}    max_transition : {fmt(res.slews[-1])};"]
        J = I + "    "
        for g in mine:
            a = g["arc"]
            when = arc_when(a, spec)
            L += [f"{J}timing () {{", f"{J}    related_pin : \"{a.pin}\";"]
            if a.kind == "edge":
                L += [f"{J}    timing_sense : non_unate;",
                      f"{J}    timing_type : {'rising' if a.in_first == 'rise' else 'falling'}_edge;"]
            else:
                L += [f"{J}    timing_sense : {a.unate}_unate;", f"{J}    timing_type : combinational;"]
            if when:
                L += [f"{J}    when : \"{when}\";", f"{J}    sdf_cond : \"{when}\";"]
            for t in TABLES:
                rows = [[g["points"][(i, j)][t] for j in range(n2)] for i in range(n1)]
                L += _table(t, f"whr_delay_{n1}x{n2}", res.slews, res.loads, rows, J + "    ")
            L.append(f"{J}}}")
        for g in mine:
            a = g["arc"]
            when = arc_when(a, spec)
            L += [f"{J}internal_power () {{", f"{J}    related_pin : \"{a.pin}\";"]
            if when:
                L.append(f"{J}    when : \"{when}\";")
            for t in POWER:
                rows = [[g["points"][(i, j)][t] for j in range(n2)] for i in range(n1)]
                L += _table(t, f"whr_power_{n1}x{n2}", res.slews, res.loads, rows, J + "    ")
            L.append(f"{J}}}")
        L.append(f"{I}}}")
    if ci:
        L += statetable(ci, I)
    L.append("    }")
    return L


def celem_table(ci) -> list:
    """[(input levels, next IQ or None for 'hold')] of a C-element, every input vector in
    binary order (first input most significant)."""
    rows = []
    for k in range(2 ** len(ci.inputs)):
        lv = [(k >> (len(ci.inputs) - 1 - i)) & 1 for i in range(len(ci.inputs))]
        rows.append((lv, celem_out(ci, lv[0]) if len(set(lv)) == 1 else None))
    return rows


def statetable(ci, I: str) -> list:
    """Liberty statetable of a C-element: IQ (the output's value) is set when every input
    agrees and held (N) otherwise; the output is state_function IQ."""
    rows = [" ".join("HL"[1 - v] for v in lv) + " : - : " + ("N" if nxt is None else "HL"[1 - nxt])
            for lv, nxt in celem_table(ci)]
    L = [f"{I}statetable (\"{' '.join(ci.inputs)}\", \"IQ\") {{"]
    for k, r in enumerate(rows):
        head = f"{I}    table : \"" if k == 0 else f"{I}             "
        tail = "\";" if k == len(rows) - 1 else ", \\"
        L.append(head + r + tail)
    L.append(f"{I}}}")
    return L


# ------------------------------------------------------------------ reader -----
@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple and complex attributes
    groups: list = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _lex(text: str):
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise WhrError(f"Liberty: cannot read near {text[pos:pos + 40]!r}")
            return
        pos = m.end()
        if m[1] or m[3]:
            continue
        if m[2]:
            yield ("str", m[2][1:-1])
        elif m[4]:
            yield ("p", m[4])
        elif m[5]:
            yield ("w", m[5])


def read_liberty(path: Path) -> Group:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise WhrError(f"{path}: cannot read ({e.strerror})") from None
    toks = list(_lex(text))
    pos = 0

    def parse_group_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            k, v = toks[pos]
            if (k, v) == ("p", "}"):
                pos += 1
                return
            name = v
            pos += 1
            k2, v2 = toks[pos]
            if (k2, v2) == ("p", ":"):
                pos += 1
                val = toks[pos][1]
                pos += 1
                if toks[pos] == ("p", ";"):
                    pos += 1
                g.attrs[name] = val
            elif (k2, v2) == ("p", "("):
                pos += 1
                args = []
                while toks[pos] != ("p", ")"):
                    if toks[pos] != ("p", ","):
                        args.append(toks[pos][1])
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == ("p", "{"):
                    pos += 1
                    sub = Group(name, args)
                    g.groups.append(sub)
                    parse_group_body(sub)
                else:
                    if pos < len(toks) and toks[pos] == ("p", ";"):
                        pos += 1
                    g.attrs.setdefault(name, args)
            else:
                raise WhrError(f"{path}: unexpected {v2!r} after {name!r}")
        raise WhrError(f"{path}: unbalanced braces")

    try:
        root = Group("root", [])
        parse_group_body_top = root
        while pos < len(toks):
            name = toks[pos][1]
            pos += 1
            if toks[pos] != ("p", "("):
                raise WhrError(f"{path}: expected '(' after {name!r}")
            pos += 1
            args = []
            while toks[pos] != ("p", ")"):
                if toks[pos] != ("p", ","):
                    args.append(toks[pos][1])
                pos += 1
            pos += 2          # ')' '{'
            g = Group(name, args)
            parse_group_body_top.groups.append(g)
            parse_group_body(g)
    except IndexError:
        raise WhrError(f"{path}: truncated Liberty file") from None
    libs = root.find("library")
    if len(libs) != 1:
        raise WhrError(f"{path}: expected one library group, found {len(libs)}")
    return libs[0]


def table_of(g: Group) -> tuple:
    """(index_1, index_2, rows) of a table group."""
    def nums(s):
        return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]
    i1 = nums(g.attrs["index_1"][0])
    i2 = nums(g.attrs["index_2"][0])
    rows = [nums(r) for r in g.attrs["values"]]
    return i1, i2, rows


def bilinear(i1: list, i2: list, rows: list, x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation outside) as STA tools do."""
    def bracket(ax, v):
        k = 0
        while k < len(ax) - 2 and v > ax[k + 1]:
            k += 1
        return k
    a, b = bracket(i1, x), bracket(i2, y)
    x0, x1, y0, y1 = i1[a], i1[a + 1], i2[b], i2[b + 1]
    tx, ty = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    q00, q01, q10, q11 = rows[a][b], rows[a][b + 1], rows[a + 1][b], rows[a + 1][b + 1]
    return (q00 * (1 - tx) * (1 - ty) + q01 * (1 - tx) * ty + q10 * tx * (1 - ty) + q11 * tx * ty)
