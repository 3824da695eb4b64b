"""The kit's own figures of the kit cells we compare with (datasheets, lib/<t>/area.md,
lib/hd272/latches.md), read from the kit's files on this machine:

  hd: $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, lef/
  hs: $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib, lef/

with the conventions of ../shared/anchors/kit_tech.md ("How kit_cells.csv was computed"):
area = Liberty `area` (a physical-only cell: LEF width x height), width/height = LEF SIZE,
the compared arc = the cell's first output (by name) from its first input (by name) with a
combinational arc to it (else with any arc): A->Y, A->X, D->Q, CLK->GCLK, CLK->Q; delays
and transitions bilinear at 0.05 ns / 5 fF, the max over the arc's timing groups;
internal energy (whr.libread) per output transition, (rise+fall)/2; input capacitance of
the arc input in fF; leakage = cell_leakage_power (nW).

The one figure the kit files here cannot give is the transistor count (the hs netlists
are not on this machine): it comes from the anchors CSV ../shared/anchors/kit_cells.csv
(next to the repository), which is otherwise only a cross-check of these numbers
(tests/test_portable.py: every row equals what is read here, to the CSV's precision).
"""
from __future__ import annotations

import csv
from functools import lru_cache
from pathlib import Path

from . import libread
from .errors import WhrError
from .tools import flow_home, pdk_root

ROOT = Path(__file__).resolve().parents[2]
ANCHORS = ROOT.parent / "shared" / "anchors" / "kit_cells.csv"
KIT_LIB = {"unit": "hs", "unithd": "hd"}          # the kit library whose rows a site abuts
SLEW_NS, LOAD_FF = 0.05, 5.0
CORNER = "tt_025C_1v80"


def files(lib_short: str) -> dict:
    """{name, lib, lef, gds} of the kit library 'hd' (sky130_fd_sc_hd, in the process kit)
    or 'hs' (sky130_fd_sc_hs, in the ORFS sky130hs platform)."""
    if lib_short == "hd":
        name = "sky130_fd_sc_hd"
        base = pdk_root() / "libs.ref" / name
        f = {"lib": base / "lib" / f"{name}__{CORNER}.lib", "lef": base / "lef" / f"{name}.lef",
             "gds": base / "gds" / f"{name}.gds"}
    elif lib_short == "hs":
        name = "sky130_fd_sc_hs"
        base = flow_home() / "platforms" / "sky130hs"
        f = {"lib": base / "lib" / f"{name}__{CORNER}.lib", "lef": base / "lef" / f"{name}_merged.lef",
             "gds": base / "gds" / f"{name}.gds"}
    else:
        raise WhrError(f"kit library '{lib_short}': unknown (hd or hs)")
    for k, p in f.items():
        if not p.is_file():
            raise WhrError(f"{p}: kit {k.upper()} not found")
    return {"name": name, **f}


def anchors(lib_short: str | None = None) -> list:
    """The rows of ../shared/anchors/kit_cells.csv (of one kit library if lib_short)."""
    if not ANCHORS.is_file():
        raise WhrError(f"{ANCHORS}: anchors CSV not found (the shared folder next to the repository)")
    with ANCHORS.open() as f:
        return [r for r in csv.DictReader(f) if lib_short is None or r["lib"] == lib_short]


def compared_arc(cell: libread.Group) -> tuple | None:
    """(input, output, timing_type) of the kit cell's compared arc, None without timing."""
    outs = sorted(p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "output")
    for o in outs:
        tgs = [t for t in cell.find("pin", o)[0].find("timing") if t.attrs.get("related_pin")]
        for want in ("combinational", None):
            ins = sorted({t.attrs["related_pin"] for t in tgs
                          if want is None or t.attrs.get("timing_type", "combinational") == want})
            if ins:
                tt = sorted({t.attrs.get("timing_type", "combinational") for t in tgs
                             if t.attrs["related_pin"] == ins[0]})
                return ins[0], o, tt[0]
    return None


def _nearest(axis: list, x: float) -> int:
    return min(range(len(axis)), key=lambda k: abs(axis[k] - x))


def _grid(lib, cell, i, o, key) -> str:
    """'value@(slew ns,load fF)' at the grid point nearest (0.05 ns, 5 fF), of the arc's
    first timing group (as the anchors CSV's *_grid_ns columns; for reference only)."""
    templates = libread.templates(lib)
    tu, cu = libread.units(lib)
    best = None
    for tg in cell.find("pin", o)[0].find("timing"):
        if tg.attrs.get("related_pin") != i:
            continue
        for g in tg.find(key):
            t = libread.Table(g, templates)
            sl, ld = (t.i1, t.i2) if t.slew_first else (t.i2, t.i1)
            a, b = _nearest(sl, SLEW_NS / tu), _nearest(ld, LOAD_FF * 1e-3 / cu)
            v = (t.v[a][b] if t.slew_first else t.v[b][a]) * tu
            if best is None:
                best = (v, sl[a] * tu, ld[b] * cu * 1000)
    return f"{best[0]:.5f}@({best[1]:.4f}ns,{best[2]:.3f}fF)" if best else ""


def cell_figures(lib: libread.Group, lib_short: str, short: str, size_nm: tuple) -> dict:
    """The kit cell's figures (the anchors CSV's columns, numbers as floats)."""
    full = f"sky130_fd_sc_{lib_short}__{short}"
    w, h = size_nm[0] / 1000, size_nm[1] / 1000
    r = {"lib": lib_short, "cell": short, "width_um": w, "height_um": h, "area_um2": w * h,
         "in_liberty": False}
    cells = lib.find("cell", full)
    if not cells:
        return r
    c = cells[0]
    tu, cu = libread.units(lib)
    r.update(in_liberty=True, area_um2=float(c.attrs["area"]),
             leakage_nW=float(c.attrs["cell_leakage_power"]) * libread.leakage_unit_nw(lib))
    arc = compared_arc(c)
    if not arc:
        return r
    i, o, tt = arc
    pin = c.find("pin", i)[0]
    cap = lambda k: float(pin.attrs[k]) * cu * 1000 if k in pin.attrs else float("nan")
    r.update(main_input=i, arc=f"{i}->{o}", timing_type=tt, input_cap_fF=cap("capacitance"),
             in_rise_cap_fF=cap("rise_capacitance"), in_fall_cap_fF=cap("fall_capacitance"),
             n_timing_groups=sum(t.attrs.get("related_pin") == i for t in c.find("pin", o)[0].find("timing")),
             n_power_groups=sum(p.attrs.get("related_pin") == i
                                for p in c.find("pin", o)[0].find("internal_power")))
    r.update(libread.arc_numbers(lib, full, i, o, SLEW_NS, LOAD_FF) or {})
    r["cell_rise_grid_ns"] = _grid(lib, c, i, o, "cell_rise")
    r["cell_fall_grid_ns"] = _grid(lib, c, i, o, "cell_fall")
    return r


@lru_cache(maxsize=None)
def _read(lib_short: str, names: tuple) -> dict:
    from .lef import parse_lef
    f = files(lib_short)
    macros = parse_lef(f["lef"].read_text())
    lib = libread.read(f["lib"], cells=[f"{f['name']}__{n}" for n in names])
    count = {r["cell"]: int(r["transistor_count"]) for r in anchors(lib_short) if r["transistor_count"]}
    out = {}
    for n in names:
        m = macros.get(f"{f['name']}__{n}")
        if m is None:
            continue
        r = cell_figures(lib, lib_short, n, m.size)
        r["transistor_count"] = count.get(n)     # the anchors CSV's (no kit netlist here for hs)
        out[n] = r
    return out


def cells(lib_short: str, names) -> dict:
    """{short name: figures} of the kit cells `names` (without the library prefix) that the
    kit library has (its LEF); a name the kit lacks is left out."""
    return dict(_read(lib_short, tuple(sorted(set(names)))))
