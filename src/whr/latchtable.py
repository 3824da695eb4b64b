"""lib/<t>/latches.md, section "Cost": each latch of the library beside the kit's
sky130_fd_sc_hd__dlxtp_1 and beside the paper's Table III (65 nm, ratios to the plain
latch).  Numbers come from our Liberty (tt_025C_1v80, D->Q transparent at 0.05 ns input
slew and 5 fF load; energy = the average of the rise and fall internal energy per output
transition, which cancels the 1/2 C V^2 the tables fold in; leakage = cell_leakage_power)
and from the models (transistor count from the hand CDL, area = width x height); the kit's
dlxtp_1 from the kit's own Liberty and LEF (whr.kitlib; its transistor count from the
anchors CSV ../shared/anchors/kit_cells.csv: no kit netlist of hs on this machine).
Usage: python -m whr.latchtable hd272  (rewrites only its own section of latches.md)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from . import kitlib, library
from .atomic import write_section
from .errors import WhrError
from .libread import arc_numbers, read
from .template import Template

ROOT = Path(__file__).resolve().parents[2]
# the paper's Table III (transistors, D->Q ps, power W).  Our text copy lost the row labels;
# they follow the order the text names the latches (DICE, DMR, TMR, double DICE, proposed),
# which the text confirms: the proposed latch is the slowest (43 ps, "the C-element makes
# the delay larger") and uses less power than the TMR and double-DICE latches.
PAPER = {"DICE": (20, 38, 4.77e-6), "DMR": (24, 36, 1.18e-6), "TMR": (38, 37, 8.71e-6),
         "double DICE": (38, 39, 8.87e-6), "proposed (hdlat)": (32, 43, 6.92e-6)}
BEGIN, END = "<!-- cost: begin (whr.latchtable) -->", "<!-- cost: end -->"


def transistors(name: str) -> int:
    n = 0
    for line in library.cdl_path(name).read_text().splitlines():
        if re.match(r"^X\S+\s", line, re.I) and "sky130_fd_pr__" in line:
            m = re.search(r"\bm=(\d+)", line)
            n += int(m[1]) if m else 1
    return n


def kit_row(lib_short: str, cell: str) -> dict | None:
    """The kit cell's figures (whr.kitlib), None if the kit has no such cell."""
    return kitlib.cells(lib_short, [cell]).get(cell)


def section(tname: str) -> str:
    t = Template.load(tname)
    k = kit_row(kitlib.KIT_LIB[t.site], "dlxtp_1")      # the kit first: a missing kit fails fast
    libf = ROOT / "lib" / tname / f"whr_{tname}__tt_025C_1v80.lib"
    lib = read(libf) if libf.exists() else None
    rows = []
    for name in library.cell_names():
        mod = library.load_source(name)
        if getattr(mod, "KIND", "") != "latch":
            continue
        c = library.build(name, t)
        arc = arc_numbers(lib, name, "D", "Q") if lib else None
        leak = None
        if lib:
            cells = lib.find("cell", name)
            leak = float(cells[0].attrs.get("cell_leakage_power", "nan")) if cells else None
        rows.append((name, transistors(name), c.width * c.height / 1e6, c.rows, arc, leak))
    out = [BEGIN, "## Cost (tt, 25 C, 1.80 V; D->Q transparent, 0.05 ns slew, 5 fF load)", "",
           "| latch | transistors | area um^2 | rows | D->Q rise / fall ns | energy fJ/transition | leakage nW |",
           "|---|---|---|---|---|---|---|"]
    base = None
    for name, nt, area, nrows, arc, leak in rows:
        d = f"{arc['cell_rise_ns']:.4f} / {arc['cell_fall_ns']:.4f}" if arc and "cell_rise_ns" in arc else "not characterised"
        e = f"{arc['avg_int_energy_fJ']:.2f}" if arc and "avg_int_energy_fJ" in arc else "-"
        lk = f"{leak:.4f}" if leak is not None else "-"
        out.append(f"| {name} | {nt} | {area:.2f} | {nrows} | {d} | {e} | {lk} |")
        if name == "whr__dlat_1":
            base = (nt, area, arc)
    if k:
        out.append(f"| kit dlxtp_1 | {k['transistor_count']} | {k['area_um2']:.2f} | 1 | "
                   f"{k['cell_rise_ns']:.4f} / {k['cell_fall_ns']:.4f} | "
                   f"{k['avg_int_energy_fJ']:.2f} | {k['leakage_nW']:.4f} |")
    out += ["", "Ratios to our plain latch (whr__dlat_1), and the paper's Table III (65 nm, 1.0 V) as",
            "ratios to its DICE row (it has no plain-latch row):", "",
            "| latch | ours: transistors / dlat | area / dlat | D->Q / dlat | paper: transistors / DICE | D->Q / DICE |",
            "|---|---|---|---|---|---|"]
    pd = PAPER["DICE"]
    for name, nt, area, nrows, arc, leak in rows:
        if not base:
            break
        dq = (max(arc["cell_rise_ns"], arc["cell_fall_ns"]) / max(base[2]["cell_rise_ns"], base[2]["cell_fall_ns"])
              if arc and base[2] and "cell_rise_ns" in arc else float("nan"))
        key = {"whr__dice_1": "DICE", "whr__dmr_1": "DMR", "whr__tmr_1": "TMR", "whr__hdlat_1": "proposed (hdlat)"}.get(name)
        pt = PAPER.get(key)
        pr = f"{pt[0] / pd[0]:.2f} | {pt[1] / pd[1]:.2f}" if pt else "- | -"
        out.append(f"| {name} | {nt / base[0]:.2f} | {area / base[1]:.2f} | {dq:.2f} | {pr} |")
    for key in ("DMR", "TMR", "double DICE", "proposed (hdlat)"):
        if not any({"DMR": "whr__dmr_1", "TMR": "whr__tmr_1", "proposed (hdlat)": "whr__hdlat_1"}.get(key) == r[0] for r in rows):
            pt = PAPER[key]
            out.append(f"| (paper only) {key} | - | - | - | {pt[0] / pd[0]:.2f} | {pt[1] / pd[1]:.2f} |")
    by = {r[0]: r for r in rows}
    if "whr__hdlat_1" in by and "whr__dice_1" in by and by["whr__hdlat_1"][4] and by["whr__dice_1"][4]:
        h, d = by["whr__hdlat_1"], by["whr__dice_1"]
        dq = lambda r: max(r[4]["cell_rise_ns"], r[4]["cell_fall_ns"])
        out += ["", f"Reading: the paper's hardened latch costs {PAPER['proposed (hdlat)'][0] / pd[0]:.2f}x a DICE in "
                f"transistors and {PAPER['proposed (hdlat)'][1] / pd[1]:.2f}x in delay; ours costs "
                f"{h[1] / d[1]:.2f}x our DICE in transistors",
                f"({h[1]} against the paper's {PAPER['proposed (hdlat)'][0]}: its Fig. 2 is not in our copy; our devices "
                "are listed in the",
                f"CDL header) and {dq(h) / dq(d):.2f}x in D->Q: D -> D latch -> C-element -> output inverter "
                "is two stages",
                "longer than the DICE's path, on 1x routed devices (0.42 / 0.63 um fingers)."]
    out += ["", "A latch of cells/ without a Liberty (not yet characterised) has no row here.", END]
    return "\n".join(out) + "\n"


def write(tname: str) -> Path:
    return write_section(ROOT / "lib" / tname / "latches.md", section(tname), BEGIN, END,
                         f"# Latches in {tname}\n\n")


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    try:
        print(write(argv[0] if argv else "hd272"))
    except WhrError as e:
        print(f"whr latchtable: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
