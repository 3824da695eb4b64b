"""Pin DIRECTION and USE held across a cell's views (SPEC.md 1.1).

For every cell of a template, every pin as each of its views states it:
  LEF              lib/<t>/whr_<t>.lef PIN DIRECTION and USE (whr.lef)
  Liberty <corner> each lib/<t>/whr_<t>__<corner>.lib (whr.libread): a pin's direction
                   (input / output / inout; an `internal` pin is not a port) and
                   `clock : true` -> USE CLOCK, else SIGNAL; a pg_pin is INOUT, USE POWER
                   (pg_type primary_power, backup_power, nwell, deepnwell ...) or GROUND
                   (primary_ground, backup_ground, pwell, deeppwell ...)
  Verilog model    lib/<t>/whr_<t>.v and lib/<t>/whr_<t>__blackbox.v (what yosys and
  Verilog blackbox OpenROAD read): port directions (whr.verilog.module_ports), the power
                   pins' under USE_POWER_PINS included; Verilog states no USE
  cell source      cells/whr__<name>.py as built (whr.library.build): each pin's
                   direction and use, the LATCH enable USE CLOCK (whr.verilog.clock_pins)
in LEF's words (INPUT OUTPUT INOUT; SIGNAL CLOCK POWER GROUND), as the kit's
sky130_fd_sc_hd / sky130_fd_sc_hs LEF pins follow their Liberty pins (a latch's GATE and a
flip-flop's CLK: `clock : "true"` and USE CLOCK; the supplies INOUT, POWER / GROUND).
Every view must have the same pins, and each pin the same DIRECTION and USE in every view
that states it.  A difference is one line naming the cell, the pin and the views on each
side, e.g.
  whr__xor2_1/X: DIRECTION INPUT in LEF; OUTPUT in Liberty ss_100C_1v60, ..., cell source
Usage: python -m whr.pinviews hd272 [--lef FILE]   (exit 0 agree, 1 a difference, 2 bad input)
"""
from __future__ import annotations

import sys
from pathlib import Path

from .errors import WhrError
from .lef import parse_lef, port_order

ROOT = Path(__file__).resolve().parents[2]
LEF_VIEW, VERILOG_VIEW, BLACKBOX_VIEW, SOURCE_VIEW = "LEF", "Verilog model", "Verilog blackbox", "cell source"
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
PG_USE = {"primary_power": "POWER", "backup_power": "POWER", "internal_power": "POWER",
          "nwell": "POWER", "deepnwell": "POWER",
          "primary_ground": "GROUND", "backup_ground": "GROUND", "internal_ground": "GROUND",
          "pwell": "GROUND", "deeppwell": "GROUND"}
FIELDS = ("DIRECTION", "USE")


def lef_view(text: str) -> dict:
    """{cell: {pin: (DIRECTION, USE)}} of a LEF text, as written."""
    return {n: {p.name: (p.direction, p.use) for p in m.pins.values()}
            for n, m in parse_lef(text).items()}


def liberty_view(path: Path) -> dict:
    """{cell: {pin: (DIRECTION, USE)}} of a Liberty file in LEF's words."""
    from . import libread
    out = {}
    for c in libread.read(path).find("cell"):
        pins = out[c.args[0]] = {}
        for g in c.groups:
            if g.kind == "pin":
                d = str(g.attrs.get("direction", "")).lower()
                if d == "internal":
                    continue
                if d not in DIRECTION:
                    raise WhrError(f"{path}: cell {c.args[0]} pin {g.args[0]}: direction '{d}'")
                clock = str(g.attrs.get("clock", "false")).lower() == "true"
                pins[g.args[0]] = (DIRECTION[d], "CLOCK" if clock else "SIGNAL")
            elif g.kind == "pg_pin":
                t = str(g.attrs.get("pg_type", ""))
                if t not in PG_USE:
                    raise WhrError(f"{path}: cell {c.args[0]} pg_pin {g.args[0]}: pg_type '{t}'")
                d = str(g.attrs.get("direction", "inout")).lower()
                pins[g.args[0]] = (DIRECTION.get(d, d.upper()), PG_USE[t])
    return out


def verilog_view(path: Path) -> dict:
    """{cell: {pin: (DIRECTION, None)}} of a Verilog file (no USE in Verilog)."""
    from .verilog import module_ports
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise WhrError(f"{path}: cannot read ({e.strerror})") from None
    return {m: {p: (DIRECTION[d], None) for p, d in ports.items()}
            for m, ports in module_ports(text, str(path)).items()}


def source_view(cells: dict) -> dict:
    """{cell: {pin: (DIRECTION, USE)}} of built cell models ({name: Cell}): each pin's
    direction and use (a double-height cell lists a pin once per row; the rows must agree),
    the LATCH enable USE CLOCK."""
    from .verilog import clock_pins
    out = {}
    for name, cell in cells.items():
        clocks = set(clock_pins(name))
        pins = out[name] = {}
        for p in cell.pins:
            v = (p.direction.upper(), "CLOCK" if p.name in clocks else p.use.upper())
            if pins.setdefault(p.name, v) != v:
                raise WhrError(f"cells/{name}.py: pin {p.name} is both {'/'.join(pins[p.name])} "
                               f"and {'/'.join(v)}")
        if clocks - set(pins):
            raise WhrError(f"cells/{name}.py: LATCH enable {' '.join(sorted(clocks - set(pins)))} is not a pin")
    return out


def compare(cell: str, views: dict) -> list:
    """Problems (one line each) of one cell: views {view name: {pin: (DIRECTION, USE)}},
    in the order they are named (a USE of None: the view states none)."""
    names = list(views)
    pins = port_order([p for v in views.values() for p in v])
    out = []
    for pin in pins:
        has = [v for v in names if pin in views[v]]
        lacks = [v for v in names if pin not in views[v]]
        if lacks:
            out.append(f"{cell}/{pin}: a pin in {', '.join(has)}; not in {', '.join(lacks)}")
        for k, what in enumerate(FIELDS):
            said = {}
            for v in has:
                val = views[v][pin][k]
                if val is not None:
                    said.setdefault(val or "(none)", []).append(v)
            if len(said) > 1:
                out.append(f"{cell}/{pin}: {what} " +
                           "; ".join(f"{val} in {', '.join(vs)}" for val, vs in said.items()))
    return out


def gather(tname: str, cells: dict | None = None, lef: Path | None = None, libs: list | None = None,
           model: Path | None = None, blackbox: Path | None = None) -> dict:
    """{view name: {cell: {pin: (DIRECTION, USE)}}} of a template: the LEF, every Liberty
    corner, the Verilog model and blackbox (default: the committed files of lib/<t>/) and the cell
    sources `cells` ({name: built Cell}; default every cell of the library, built after the
    files are read)."""
    from .template import Template
    t = Template.load(tname)
    lib = ROOT / "lib" / t.name
    lef = Path(lef) if lef else lib / f"whr_{t.name}.lef"
    model = Path(model) if model else lib / f"whr_{t.name}.v"
    blackbox = Path(blackbox) if blackbox else lib / f"whr_{t.name}__blackbox.v"
    libs = [Path(p) for p in libs] if libs is not None else sorted(lib.glob(f"whr_{t.name}__*.lib"))
    if not libs:
        raise WhrError(f"{lib}: no Liberty whr_{t.name}__<corner>.lib (make char-{t.name})")
    try:
        lef_text = lef.read_text()
    except OSError as e:
        raise WhrError(f"{lef}: cannot read ({e.strerror})") from None
    views = {LEF_VIEW: lef_view(lef_text)}
    for p in libs:
        views[f"Liberty {p.stem.split('__', 1)[-1]}"] = liberty_view(p)
    views[VERILOG_VIEW] = verilog_view(model)
    views[BLACKBOX_VIEW] = verilog_view(blackbox)
    if cells is None:
        from . import library
        cells = {n: library.build(n, t) for n in library.cell_names()}
    views[SOURCE_VIEW] = source_view(cells)
    return views


def check_views(views: dict, names: list, only: bool = False) -> dict:
    """{cell: [problems]} for the cells `names` and every other cell some view holds (only:
    the cells `names` alone, a subset of the library): a cell missing from a view is one
    problem, its pins are compared in the views that have it."""
    out = {}
    held = set() if only else {c for v in views.values() for c in v}
    for n in sorted(set(names) | held):
        missing = [v for v in views if n not in views[v]]
        probs = [f"{n}: not in {', '.join(missing)}"] if missing else []
        out[n] = probs + compare(n, {v: views[v][n] for v in views if n in views[v]})
    return out


def pin_count(views: dict) -> int:
    """Pins compared: those of the LEF view."""
    return sum(len(p) for p in views[LEF_VIEW].values())


def check(tname: str, cells: dict | None = None, **files) -> dict:
    """{cell: [problems]} of a template (every cell of the library unless `cells`);
    files: lef, libs, model, blackbox as gather()."""
    views = gather(tname, cells, **files)
    return check_views(views, list(views[SOURCE_VIEW]))


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if not argv or argv[0].startswith("-"):
            raise WhrError("usage: python -m whr.pinviews <template> [--lef FILE]")
        files = {}
        if "--lef" in argv:
            k = argv.index("--lef")
            if k + 1 >= len(argv):
                raise WhrError("--lef needs a file")
            files["lef"] = argv[k + 1]
            del argv[k:k + 2]
        res = check(argv[0], **files)
    except WhrError as e:
        print(f"whr pinviews: {e}", file=sys.stderr)
        return 2
    bad = [p for v in res.values() for p in v]
    for p in bad:
        print(p)
    print(f"PIN VIEWS {argv[0]}: {'PASS' if not bad else 'FAIL'} ({len(res)} cells)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
