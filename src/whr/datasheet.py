"""Datasheets: lib/<t>/datasheets/<cell>.md and .png, and lib/<t>/README.md.

Each datasheet gives the function, the pins, area, the transistors of the built model
(name, kind, W per finger, nf) and of the hand CDL, the sizing choice (the cell source's
module docstring), a layout picture, and - when lib/<t>/whr_<t>__tt_025C_1v80.lib
exists - delay, transition and internal energy at 0.05 ns input slew / 5 fF load next to
the kit cell's, read from the kit's own Liberty and LEF by whr.kitlib (kit cell = our name
without the whr__ prefix, or the cell source's KIT name).
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from . import hardness, kitlib, libread, library
from .atomic import atomic_write, staged
from .errors import WhrError
from .rules import layers
from .verilog import CellInfo, celem_pins, clock_pins, latch_pins, parse, point_text, support

SLEW_NS, LOAD_FF = kitlib.SLEW_NS, kitlib.LOAD_FF

# layer, face colour, alpha, z order (drawing order)
STYLE = [("nwell", "#f2e394", 0.35), ("diff", "#3c9d3c", 0.55), ("tap", "#1f5f1f", 0.6),
         ("poly", "#d62728", 0.65), ("licon1", "#111111", 0.9), ("li1", "#4a74c9", 0.45),
         ("mcon", "#222266", 0.9), ("met1", "#9467bd", 0.35)]


# ------------------------------------------------------------ kit cells ------
def kit_name(name: str) -> str:
    mod = library.load_source(name)
    return getattr(mod, "KIT", name[len("whr__"):] if name.startswith("whr__") else name)


# ------------------------------------------------------------ picture --------
def render_png(gcell: gdstk.Cell, width_um: float, height_um: float, path: Path, pins: list,
               marks: list = ()):
    """marks = [(x0, y0, x1, y1, text)] (um): a line between two devices' drains, labelled
    (the sensitive pairs the placement keeps apart, whr.hardness)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon as MplPoly
    lmap = layers()
    scale = 0.8                                        # inch per um
    fig = plt.figure(figsize=(max(1.2, (width_um + 0.5) * scale), (height_um + 0.6) * scale), dpi=100)
    ax = fig.add_axes([0, 0, 1, 1])
    for z, (lay, color, alpha) in enumerate(STYLE):
        ld = lmap[lay]["drawing"]
        for p in gcell.get_polygons(depth=None, layer=ld[0], datatype=ld[1]):
            ax.add_patch(MplPoly(p.points, closed=True, facecolor=color, edgecolor=color,
                                 alpha=alpha, linewidth=0.4, zorder=z))
    ax.add_patch(MplPoly([(0, 0), (width_um, 0), (width_um, height_um), (0, height_um)],
                         closed=True, fill=False, edgecolor="black", linewidth=0.8, zorder=20))
    textld = {tuple(v["label"]) for v in lmap.values() if "label" in v and "pin" in v}
    for lb in sorted(gcell.get_labels(depth=None), key=lambda lb: (lb.text, lb.origin)):
        if (lb.layer, lb.texttype) in textld and lb.text in pins and lb.text not in ("VPB", "VNB"):
            ax.text(lb.origin[0], lb.origin[1], lb.text, fontsize=8, ha="center", va="center",
                    zorder=30, color="black", fontweight="bold")
    for i, (x0, y0, x1, y1, text) in enumerate(marks):
        ax.plot([x0, x1], [y0, y1], color="#e6550d", linewidth=1.6, zorder=40, marker="o", markersize=5)
        f = 0.3 + 0.4 * (i % 2)          # labels of crossing lines at different points
        ax.text(x0 + (x1 - x0) * f, y0 + (y1 - y0) * f, text, fontsize=7, ha="center", va="bottom", zorder=41,
                color="#a63603", fontweight="bold",
                bbox=dict(boxstyle="round,pad=0.1", facecolor="white", edgecolor="none", alpha=0.8))
    ax.set_xlim(-0.25, width_um + 0.25)
    ax.set_ylim(-0.3, height_um + 0.3)
    ax.set_aspect("equal")
    ax.axis("off")
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        with staged(path) as tmp:
            fig.savefig(str(tmp), format="png", metadata={"Software": None})
    finally:
        plt.close(fig)


# ------------------------------------------------------------ tables ---------
def arcs(info: CellInfo) -> list:
    if info.kind == "comb":
        return [(i, o) for o in info.outputs for i in support(parse(info.function[o]))]
    if info.kind == "latch":
        d, en, outs = latch_pins(info)
        g = support(parse(en))[0]
        return [(x, o) for o in outs for x in (d, g)]
    if info.kind == "mlatch":
        ds, en, outs = latch_pins(info)
        g = support(parse(en))[0]
        return [(x, o) for k, d in enumerate(ds) for o in outs if f"IQ{k}" in info.function[o]
                for x in (d, g)]
    if info.kind == "celem":
        ins, _, q = celem_pins(info)
        return [(i, q) for i in ins]
    return []


def _f(v, nd=4):
    try:
        x = float(v)
    except (TypeError, ValueError):
        return "-"
    return "-" if x != x else f"{x:.{nd}f}"


def pin_rows(cell) -> dict:
    """{pin: (direction, use, [layers])}, each pin once in first-seen order (cell.pins has
    one entry per pin shape: a double-height cell draws VGND and VNB in both rows); a clock
    pin (whr.verilog.clock_pins) has the use its LEF and Liberty give it, clock."""
    clocks = set(clock_pins(cell.name))
    out = {}
    for p in cell.pins:
        use = "clock" if p.name in clocks else p.use
        d, u, lays = out.setdefault(p.name, (p.direction, use, []))
        if (p.direction, use) != (d, u):
            raise WhrError(f"{cell.name}: pin {p.name} is both {d}/{u} and {p.direction}/{use}")
        if p.layer not in lays:
            lays.append(p.layer)
    return out


def cell_height(cell) -> int:
    """Height (nm) of a cell of one or more rows (a double-height cell spans two)."""
    return cell.template.height * getattr(cell, "rows", 1)


def datasheet_md(info: CellInfo, cell, tname: str, kit_lib: str, kit: dict, lib, hard: dict) -> str:
    t = cell.template
    w, h = cell.width / 1000, cell_height(cell) / 1000
    kn = kit_name(info.name)
    krow = kit.get(kn)
    L = [f"# {info.name}", ""]
    L.append(f"Template **{tname}**, kind **{info.kind}**, LEF class `{cell.cls}`.")
    L.append("")
    L.append("## Function")
    L.append("")
    if info.function:
        for o, f in info.function.items():
            if info.kind == "celem":
                L.append(f"- `{o} = {f}` (C-element; in the Liberty a statetable on `IQ`: set when every "
                         f"input agrees, held otherwise; `{o}` = state_function `IQ`)")
            else:
                L.append(f"- `{o} = {f}` (Liberty syntax)")
        if info.kind == "latch":
            d, en, _ = latch_pins(info)
            L.append(f"- latch: `IQ` follows `{d}` while `{en}` is true, holds otherwise")
        if info.kind == "mlatch":
            ds, en, _ = latch_pins(info)
            L.append(f"- {len(ds)}-bit latch: `IQk` follows `{ds[0][:-1]}k` while `{en}` is true, holds "
                     f"otherwise (one `latch` group per bit in the Liberty)")
    else:
        L.append(f"- none ({info.kind} cell: power and body pins only)")
    L += ["", "## Pins", "", "| pin | direction | use | layer |", "|---|---|---|---|"]
    for name, (direction, use, lays) in pin_rows(cell).items():
        L.append(f"| {name} | {direction} | {use} | {', '.join(lays)} |")
    L += ["", "## Area", "",
          f"{w:.2f} um x {h:.2f} um = **{w * h:.4f} um2** ({cell.sites} sites)."]
    if krow:
        ka = krow["area_um2"]
        L.append(f"Kit `sky130_fd_sc_{kit_lib}__{kn}`: {krow['width_um']:.2f} um wide, "
                 f"{ka:.4f} um2 (ours / kit = {w * h / ka:.3f}).")
    L += wells_md(info, cell)
    L += hardness_md(info, cell, hard)
    L += ["", "## Transistors", ""]
    nf = sum(d.nf for d in cell.devices)
    cdl = library.hand_devices(info.name)
    L.append(f"Built model: {len(cell.devices)} device(s), {nf} finger(s); hand CDL: "
             f"{len(cdl)} transistor(s)" + (f"; kit {kn}: {krow['transistor_count']}"
                                            if krow and krow["transistor_count"] is not None else "") + ".")
    if cell.devices:
        L += ["", "Built model (layout):", "",
              "| name | kind | model | W per finger (um) | L (um) | nf | W total (um) |",
              "|---|---|---|---|---|---|---|"]
        for d in cell.devices:
            L.append(f"| {d.name} | {d.kind} | {d.model} | {d.w / 1000:.3f} | {d.l / 1000:.3f} | "
                     f"{d.nf} | {d.w * d.nf / 1000:.3f} |")
    if cdl:
        L += ["", f"Hand schematic (`cells/{info.name}.cdl`):", "",
              "| name | d | g | s | b | model | W (um) | L (um) |", "|---|---|---|---|---|---|---|---|"]
        for row in cdl:
            L.append("| " + " | ".join(row) + " |")
    L += ["", "## Sizing choice", ""]
    doc = info.doc.strip() or "(the cell source has no docstring)"
    L += ["> " + ln if ln.strip() else ">" for ln in doc.splitlines()]
    L += ["", "## Layout", "", f"![{info.name}]({info.name}.png)", "",
          "Layers: nwell (yellow), diff (green), tap (dark green), poly (red), licon (black), "
          "li1 (blue), mcon (dark blue), met1 (violet)."]
    ar = arcs(info)
    if ar:
        L += ["", f"## Timing and energy at {SLEW_NS} ns input slew, {LOAD_FF:g} fF load (tt, 25 C, 1.80 V)", ""]
        if lib is None:
            L.append(f"No `whr_{tname}__tt_025C_1v80.lib` yet: characterize the library to fill this table.")
        else:
            L += ["| arc | | cell rise (ns) | cell fall (ns) | rise tran (ns) | fall tran (ns) | "
                  "int. energy avg (fJ) |", "|---|---|---|---|---|---|---|"]
            for i, o in ar:
                n = libread.arc_numbers(lib, info.name, i, o, SLEW_NS, LOAD_FF) or {}
                L.append(f"| {i}->{o} | whr | {_f(n.get('cell_rise_ns'))} | {_f(n.get('cell_fall_ns'))} | "
                         f"{_f(n.get('rise_transition_ns'))} | {_f(n.get('fall_transition_ns'))} | "
                         f"{_f(n.get('avg_int_energy_fJ'), 3)} |")
                if krow and krow.get("arc") == f"{i}->{o}":
                    L.append(f"| {i}->{o} | kit {kn} | {_f(krow['cell_rise_ns'])} | {_f(krow['cell_fall_ns'])} | "
                             f"{_f(krow['rise_transition_ns'])} | {_f(krow['fall_transition_ns'])} | "
                             f"{_f(krow['avg_int_energy_fJ'], 3)} |")
            L.append("")
            L.append(f"Kit numbers: the kit's `sky130_fd_sc_{kit_lib}__{kitlib.CORNER}.lib` "
                     "(bilinear at the same point).")
            if info.kind == "mlatch":
                L.append("The bits are one module drawn four times: `make char-<t>` characterises bit 0 "
                         "(the other data inputs low) and gives every bit its tables "
                         "(`python -m whr.char <t> --multibit=full` characterises each bit); CI checks "
                         "every bit's function on the extracted netlist at tt and ss.")
    return "\n".join(L) + "\n"


def readme_md(rows: list, tname: str, kit_lib: str) -> str:
    L = [f"# whr_{tname}", "",
         f"Cells of the **{tname}** template.  Views: `whr_{tname}.lef`, `whr_{tname}.cdl`, "
         f"`whr_{tname}.v` (functional models), `whr_{tname}__blackbox.v`, `datasheets/`.",
         f"The models' {point_text(tname)}.",
         f"Written by `python -m whr.views {tname}`.", "",
         f"## Area against the kit (sky130_fd_sc_{kit_lib})", "",
         "| cell | W (um) | area (um2) | kit cell | kit W (um) | kit area (um2) | ours / kit |",
         "|---|---|---|---|---|---|---|"]
    for name, w, a, kn, kw, ka in rows:
        ratio = f"{a / ka:.3f}" if ka else "-"
        L.append(f"| [{name}](datasheets/{name}.md) | {w:.2f} | {a:.4f} | {kn if ka else kn + ' (none)'} | "
                 f"{_f(kw, 2) if ka else '-'} | {_f(ka) if ka else '-'} | {ratio} |")
    return "\n".join(L) + "\n"


def wells_md(info, cell) -> list:
    """The well plan of a cell with tap columns of its own (the multi-bit latches): nwell
    islands and slit widths measured on the built geometry; for a well-slit cell
    (SHARED_VARIANT in its source) the area against the shared-well cell of the same
    circuit on the same template."""
    from . import library
    from .audit import _components
    chain = getattr(cell, "chain", None) or {}
    if not chain.get("taps"):
        return []
    isl = sorted((min(r.x0 for r in g), max(r.x1 for r in g)) for g in _components(cell.layer_rects("nwell")))
    slits = [b[0] - a[1] for a, b in zip(isl, isl[1:])]
    L = ["", "## Wells", "",
         f"{len(isl)} nwell island(s) (measured on the layout), {len(chain['taps'])} tap column(s) "
         f"of the cell's own (n+ tap to VPWR in the nwell, p+ tap to VGND); the cell ties its own "
         f"wells, so it has no VPB/VNB pins."]
    if slits:
        L.append(f"Slits (nwell to nwell): {', '.join(f'{g / 1000:.3f}' for g in slits)} um; rules: nwell.2a "
                 f"1.27 um spacing, difftap.8 / difftap.10 0.18 um nwell enclosure of pdiff / n+ tap, "
                 f"LU.2 / LU.3 latch-up tap distance (a tap in every island).")
    shared = getattr(library.load_source(info.name), "SHARED_VARIANT", None)
    if shared:
        other = library.build(shared, cell.template)
        a, b = cell.width * cell.height / 1e6, other.width * other.height / 1e6
        L += ["", f"Area overhead against `{shared}` (same circuit, one nwell) on {cell.template.name}: "
                  f"{a:.2f} um2 vs {b:.2f} um2 = **{100 * (a / b - 1):+.1f}%** "
                  f"({cell.sites - other.sites:+d} sites; the paper: 5.4% for a whole 28 nm macro with "
                  f"clock buffer and checker, 0.22 um slits)."]
        L += ["", "What the slit isolates in SKY130: each bit's pfets sit in an nwell island of their own "
              "(tied by the island's own tap), so charge collected by one island's junctions, and the "
              "island's potential bump, stay out of the neighbours' nwell (the paper's Pwell-slit role). "
              "What it cannot isolate: the nfets of all bits share the p-type substrate (there is no "
              "pwell layer to cut; only a deep nwell (dnwell) around each bit would give separate "
              "p-wells, at a large area cost), so a strike in the p-region can still reach "
              "neighbouring bits' n-diffusions by diffusion and a substrate potential rise; the p+ tap "
              "in every slit region only shortens that path."]
    return L


def _hardness(info, cell) -> dict:
    """The hardness figures of a cell (whr.hardness.report, as whr audit --pairs gives them)."""
    from .audit import load_pairs, pairs_path
    p = pairs_path(info.name)
    pairs = load_pairs(p, cell=info.name) if p.exists() else None
    return hardness.report(info.name, cell, pairs)


def hardness_md(info, cell, e: dict) -> list:
    """Hardness by layout: the distances whr audit --pairs measures (e = _hardness)."""
    from .audit import pairs_path
    if not e:
        return []
    L = ["", "## Hardness by layout", "",
         "Distances from drain diffusion to drain diffusion (the non-rail S/D diffusion of each "
         f"device between its gate edges), measured on this layout by `whr audit {cell.template.name} --pairs`."]
    if e.get("smallest"):
        s = e["smallest"]
        txt = (f"Smallest distance of a sensitive pair of `tests/cases/{pairs_path(info.name).name}` (the strike "
               f"sweep's pairs and triples): {s['um']:.3f} um ({s['a']}, {s['b']})")
        if s["shared"]:
            txt += f"; {s['shared']} pair(s) share a drain node (one diffusion, 0 apart)"
            if s["apart"]:
                txt += (f"; the closest pair on separate diffusions is {s['apart']['a']}, {s['apart']['b']}, "
                        f"{s['apart']['um']:.3f} um")
        L.append(txt + ".")
    if e.get("hard"):
        L += ["", "| target | pair | distance (um) | at least (um) | |", "|---|---|---|---|---|"]
        for h in e["hard"]:
            L.append(f"| {h['target']} | {h['a']}, {h['b']} | {h['um']:.3f} | {h['min_um']:.3f} ({h['rule']}) | "
                     f"{h['status']} |")
    if e.get("copies"):
        c = e["copies"]
        L += ["", f"Redundant copies: the closest two sensitive devices of different copies are "
                  f"{c['a']} and {c['b']}, {c['um']:.3f} um apart ({c['devices']} sensitive devices)."]
    L += ["", "The picture marks " + (f"the pairs of the target {e['hard'][0]['target']}" if e.get("hard") else
                                      "the closest devices of two copies") + " (orange)."]
    return L


def hardness_marks(cell, e: dict) -> list:
    """[(x0, y0, x1, y1, text)] um: the first HARD target's pairs (the paper's pairs of
    whr__hdlat_1, Table I of the DICE), else the closest devices of two copies (e = _hardness)."""
    from .audit import drains, rect_dist
    if e.get("hard"):
        first = e["hard"][0]["target"]
        pairs = [(h["a"], h["b"], h["um"]) for h in e["hard"] if h["target"] == first]
    elif e.get("copies"):
        pairs = [(e["copies"]["a"], e["copies"]["b"], e["copies"]["um"])]
    else:
        return []
    dm = drains(cell)
    out = []
    for a, b, um in pairs:
        ra, rb = min(((x, y) for x in dm[a] for y in dm[b]), key=lambda xy: rect_dist(*xy))
        ca = ((ra[0] + ra[2]) / 2000, (ra[1] + ra[3]) / 2000)
        cb = ((rb[0] + rb[2]) / 2000, (rb[1] + rb[3]) / 2000)
        out.append((*ca, *cb, f"{a}-{b} {um:.2f}"))
    return out


def write_datasheets(tname: str, infos: list, cells: dict, gds: Path, out_dir: Path,
                     kit_lib: str, png: bool = True) -> list:
    gds = Path(gds)
    if not gds.exists():
        raise WhrError(f"{gds}: not found (run python -m whr.signoff {tname} first)")
    glib = {c.name: c for c in gdstk.read_gds(str(gds), unit=1e-6).cells}
    # the Liberty is an input of the datasheets (whr.char writes it into lib/<t>/), wherever
    # the views themselves are written
    libp = Path(__file__).resolve().parents[2] / "lib" / tname / f"whr_{tname}__tt_025C_1v80.lib"
    lib = libread.read(libp) if libp.exists() else None
    kit = kitlib.cells(kit_lib, [kit_name(i.name) for i in infos])
    written, rows = [], []
    for info in infos:
        cell = cells[info.name]
        if info.name not in glib:
            raise WhrError(f"{gds}: no cell {info.name} (sign-off is stale)")
        md = out_dir / f"{info.name}.md"
        hard = _hardness(info, cell)
        atomic_write(md, datasheet_md(info, cell, tname, kit_lib, kit, lib, hard))
        written.append(md)
        if png:
            p = out_dir / f"{info.name}.png"
            render_png(glib[info.name], cell.width / 1000, cell_height(cell) / 1000, p,
                       [x.name for x in cell.pins], hardness_marks(cell, hard))
            written.append(p)
        kn = kit_name(info.name)
        w, a = cell.width / 1000, cell.width * cell_height(cell) / 1e6
        kw, ka = (kit[kn]["width_um"], kit[kn]["area_um2"]) if kn in kit else (None, None)
        rows.append((info.name, w, a, kn, kw, ka))
    readme = out_dir.parent / "README.md"
    atomic_write(readme, readme_md(rows, tname, kit_lib))
    written.append(readme)
    return written
