"""Our own transistor templates and the row furniture (rails, wells, implants).

`Mos` is a parameterised template in the laygo2 sense (a UserDefinedTemplate: bbox, pins
and geometry are functions of W, L, nf): fingers sit on the placement grid with the
source/drain contact columns on site edges and the gates at site centres, so shared
diffusion between neighbouring fingers comes for free.  Each finger is a separate gate
in the layout; the device name is written as a poly label on the first gate, which
Magic keeps as the device name in the extracted netlist.
"""
from __future__ import annotations

from dataclasses import dataclass

from .errors import WhrError
from .layout import Cell, Device
from .rules import rules
from .units import nm


@dataclass
class Mos:
    """A row of nf gate fingers on one diffusion.  sd[k] is the net of S/D column k
    (nf+1 columns, None = shared diffusion without a contact); gates[k] the net of
    finger k.  w is the total W (split equally) or a list of per-finger W; names the
    device name of each finger (default: `name` on the first finger only).  A finger
    whose neighbour has another W meets it in a diffusion step at the shared column."""
    name: str
    kind: str            # 'nmos' | 'pmos'
    w: float | list      # um
    col: int             # placement column of the first S/D column
    gates: list
    sd: list
    l: float | None = None
    names: list | None = None

    @property
    def nf(self) -> int:
        return len(self.gates)

    def widths(self) -> list:
        if isinstance(self.w, (list, tuple)):
            return [nm(v) for v in self.w]
        return [nm(self.w / self.nf)] * self.nf

    def place(self, cell: Cell) -> dict:
        """Draw the device into `cell`; return terminal geometry for routing:
        {'sd': [(x, ybot, ytop, net)], 'gate': [(x, ybot, ytop, net)]}."""
        t, r = cell.template, rules()
        if len(self.sd) != self.nf + 1:
            raise WhrError(f"{cell.name}: device {self.name} needs {self.nf + 1} S/D nets, got {len(self.sd)}")
        if self.sd[0] is None or self.sd[-1] is None:
            raise WhrError(f"{cell.name}: device {self.name}: both diffusion ends need a contact")
        ws = self.widths()
        if len(ws) != self.nf:
            raise WhrError(f"{cell.name}: device {self.name}: {len(ws)} widths for {self.nf} fingers")
        names = self.names or [self.name] + [None] * (self.nf - 1)
        site = t.site_width
        lg = nm(self.l if self.l is not None else t["devices"]["l"])
        dif = t["diffusion"]
        lim = t["band2"] if cell.band == 2 else dif

        def span(wf):
            if self.kind == "nmos":
                yb = nm(dif["n_bottom"])
                if wf < nm(dif["nmos_w_min"]) or yb + wf > nm(lim["n_top_max"]):
                    raise WhrError(f"{cell.name}: {self.name} finger W {wf/1000:.3f} um does not fit the n diffusion band")
                return yb, yb + wf
            if self.kind == "pmos":
                yt = nm(dif["p_top"])
                if yt - wf < nm(lim["p_bottom_min"]) or wf < r("diff.width"):
                    raise WhrError(f"{cell.name}: {self.name} finger W {wf/1000:.3f} um does not fit the p diffusion band")
                return yt - wf, yt
            raise WhrError(f"{cell.name}: device {self.name}: unknown kind {self.kind}")

        spans = [span(wf) for wf in ws]
        for k in range(1, self.nf):
            if ws[k] != ws[k - 1] and self.gates[k] is not None and self.gates[k - 1] is not None:
                # a W step at a shared S/D column sits closer to the narrower gate than
                # poly.7 allows: give such fingers their own diffusion
                raise WhrError(f"{cell.name}: {self.name}: fingers {k - 1} and {k} differ in W on one "
                               f"diffusion (poly.7); split the island there")
        ext = r("licon.size") // 2 + r("licon.diff_enclose_1dir")
        for k, (yb, yt) in enumerate(spans):
            x0 = t.x_of(self.col + k) - (ext if k == 0 else 0)
            x1 = t.x_of(self.col + k + 1) + (ext if k == self.nf - 1 else 0)
            cell.add("diff", x0, yb, x1, yt)
        out = {"sd": [], "gate": []}
        for k, net in enumerate(self.sd):
            x = t.x_of(self.col + k)
            near = [spans[i] for i in (k - 1, k) if 0 <= i < self.nf]
            yb, yt = max(s_[0] for s_ in near), min(s_[1] for s_ in near)
            if net is not None:
                align = "centre" if cell.band != 2 else ("bottom" if self.kind == "nmos" else "top")
                ys = diff_contacts(cell, x, yb, yt, net, align=align)
                out["sd"].append((x, ys[0], ys[1], net))
            else:
                out["sd"].append((x, yb, yt, None))
        ec = r("poly.endcap")
        for k, net in enumerate(self.gates):
            if net is None:          # no gate: the diffusion just continues (a spacer)
                continue
            xg = t.x_of(self.col + k) + site // 2
            yb, yt = spans[k]
            cell.add("poly", xg - lg // 2, yb - ec, xg + lg // 2, yt + ec, net)
            out["gate"].append((xg, yb - ec, yt + ec, net))
            if names[k]:
                # a gate attribute label: Magic names the extracted device after it
                cell.label("poly", names[k] + "^", xg, (yb + yt) // 2)
                cell.devices.append(Device(names[k], self.kind, t.model(self.kind), ws[k], lg, 1,
                                           {"g": net, "sd": (self.sd[k], self.sd[k + 1])}))
            else:                    # a further finger of the device named last before it
                owner = next((names[j] for j in range(k, -1, -1) if names[j]), self.name)
                dev = next((d for d in reversed(cell.devices) if d.name == owner), None)
                if dev is not None:
                    dev.nf += 1
        return out


def contact_column(y0: int, y1: int, enclose: int) -> list:
    """Centred licon/mcon squares between y0 and y1 with `enclose` at both ends."""
    r = rules()
    size, space = r("licon.size"), r("licon.space")
    n = max(1, (y1 - y0 - 2 * enclose + space) // (size + space))
    span = n * size + (n - 1) * space
    start = y0 + ((y1 - y0 - span) // 2 // 5) * 5
    return [start + i * (size + space) for i in range(n)]


def diff_contacts(cell: Cell, x: int, yb: int, yt: int, net: str, enclose: int | None = None,
                  align: str = "centre"):
    """licon1 column on diffusion (or tap) at x, with its li1 strip; returns the li1 y range.
    A strip that is not a rail net keeps li.3 from the li1 rails, so its contacts are
    pulled inside [rail + li.3 + li.5, height - that].  align 'bottom'/'top' packs the
    contacts towards that end (two-level-band cells keep the strips out of the band)."""
    r = rules()
    size = r("licon.size")
    if enclose is None:
        enclose = r("licon.diff_enclose_1dir") if yt - yb >= size + 2 * r("licon.diff_enclose_1dir") \
            else r("licon.diff_enclose")
    lo, hi = yb + enclose, yt - enclose
    if net not in ("VGND", "VPWR"):
        keep = nm(cell.template["rails"]["li1_width"]) // 2 + r("li.space") + r("li.enclose_licon_1dir")
        lo, hi = max(lo, keep), min(hi, cell.template.height - keep)
    if hi - lo < size:
        raise WhrError(f"{cell.name}: no room for a contact at x={x/1000:.3f} um between y={yb/1000:.3f} and {yt/1000:.3f}")
    ys = contact_column(lo, hi, 0)
    if align == "bottom":
        ys = [y - (ys[0] - lo) for y in ys]
    elif align == "top":
        ys = [y + (hi - ys[-1] - size) for y in ys]
    for y in ys:
        cell.add("licon1", x - size // 2, y, x + size // 2, y + size)
    e = r("li.enclose_licon_1dir")
    y0, y1 = ys[0] - e, ys[-1] + size + e
    cell.add("li1", x - r("li.width") // 2, y0, x + r("li.width") // 2, y1, net)
    return (y0, y1)


def row_furniture(cell: Cell, *, tap: bool = False, npc: bool = True):
    """Rails (met1 + li1 + mcon), nwell, implant strips, hvtp, areaid.sc and the power pins."""
    t, r = cell.template, rules()
    W, H = cell.width, t.height
    rails = t["rails"]
    hw = nm(rails["met1_width"]) // 2
    lw = nm(rails["li1_width"]) // 2
    mc = r("mcon.size")
    for net, y in (("VGND", 0), ("VPWR", H)):
        cell.add("met1", 0, y - hw, W, y + hw, net)
        cell.add("li1", 0, y - lw, W, y + lw, net)
        for k in range(cell.sites):
            x = nm(rails["mcon_x0"]) + k * t.site_width
            cell.add("mcon", x, y - mc // 2, x + mc, y + mc // 2)
        cell.pin(net, "met1", (0, y - hw, W, y + hw), "power" if net == "VPWR" else "ground", "inout")
    nw = t["wells"]["nwell"]
    ov = nm(t["wells"]["nwell_x_overhang"])
    cell.add("nwell", -ov, nm(nw[0]), W + ov, nm(nw[1]), "VPB")
    imp = t["implants"]
    if tap:
        for lay in ("nsdm", "psdm"):
            for y0, y1 in t["tapcell"][lay]:
                cell.add(lay, 0, nm(y0), W, nm(y1))
    else:
        b2 = t["band2"] if cell.band == 2 else {}
        cell.add("nsdm", 0, nm(imp["nsdm"][0]), W, nm(imp["nsdm"][1]))
        cell.add("psdm", 0, nm(b2.get("psdm_bottom", imp["psdm"][0])), W, nm(imp["psdm"][1]))
        npc_y = b2.get("npc", imp.get("npc"))
        if npc and npc_y:
            cell.add("npc", 0, nm(npc_y[0]), W, nm(npc_y[1]))
    if imp.get("hvtp"):
        hb = t["band2"]["hvtp_bottom"] if cell.band == 2 else imp["hvtp"][0]
        cell.add("hvtp", 0, nm(hb), W, nm(imp["hvtp"][1]))
    cell.add("areaid.sc", 0, 0, W, H)
    cell.add("prBoundary", 0, 0, W, H)
    # body pins: VPB on the nwell, VNB on the substrate (pwell pin/label), as the kit does
    xm = t.x_of(0) + nm(rails["mcon_x0"])
    cell.pin("VPB", "nwell", (xm, H - lw, xm + mc, H + lw), "power", "inout")
    cell.pin("VNB", "pwell", (xm, -lw, xm + mc, lw), "ground", "inout")


TAP_HALF_WIDTH = 0.095  # 0.19 wide: tap|tap abutment keeps difftap.3 (0.27); licon.7 enclosure taken vertically


def well_tap(cell: Cell, x: int):
    """A tap column at x: VGND to the substrate through a p+ tap, VPWR to the nwell through
    an n+ tap, each contacted and joined to its rail on li1 (the whr__tap_1 column)."""
    from .route import to_rail
    t = cell.template
    hw = nm(TAP_HALF_WIDTH)
    enc = rules()("licon.tap_enclose_1dir")
    for net, key in (("VGND", "ptap"), ("VPWR", "ntap")):
        y0, y1 = (nm(v) for v in t["tapcell"][key])
        cell.add("tap", x - hw, y0, x + hw, y1, net)
        li = diff_contacts(cell, x, y0, y1, net, enclose=enc)
        to_rail(cell, (x, li[0], li[1], net), net)


def _cut(cell: Cell, layer: str, x0: int, x1: int):
    """Remove the part x0..x1 of every `layer` rectangle (full-width strips)."""
    keep = []
    for r in cell.rects:
        if r.layer != layer or r.x1 <= x0 or r.x0 >= x1:
            keep.append(r)
            continue
        if r.x0 < x0:
            keep.append(type(r)(layer, r.x0, r.y0, x0, r.y1, r.net))
        if r.x1 > x1:
            keep.append(type(r)(layer, x1, r.y0, r.x1, r.y1, r.net))
    cell.rects = keep


def slit_wells(cell: Cell, taps: list, spans: list):
    """Well-slit plan of a one-row cell (whr__mbl4_slit): one nwell island per module,
    each with its own tap column, neighbouring islands a slit apart.
    taps[k] is the x of module k's tap column, spans[k] = (x0, x1) the x extent of its
    diffusion.  An island encloses its pdiff and ntap by difftap.8 / difftap.10, the slit
    keeps nwell.2a (else WhrError: the module gap is too small); hvtp follows the islands;
    at each tap column a tap (tap_columns)."""
    t, r = cell.template, rules()
    W = cell.width
    hw = nm(TAP_HALF_WIDTH)
    enc = max(r("diff.nwell_enclose_pdiff"), r("tap.nwell_enclose_ntap"))
    ov = nm(t["wells"]["nwell_x_overhang"])
    nw = [nm(v) for v in t["wells"]["nwell"]]
    ext = r("licon.size") // 2 + r("licon.diff_enclose_1dir")     # diffusion past its last column
    isl = []
    for k, (tx, (_, x1)) in enumerate(zip(taps, spans)):
        a = -ov if k == 0 else tx - hw - enc
        b = W + ov if k == len(taps) - 1 else x1 + ext + enc
        isl.append((a, b))
    for (_, b), (a, _) in zip(isl, isl[1:]):
        if a - b < r("nwell.space"):
            raise WhrError(f"{cell.name}: well slit {(a - b)/1000:.3f} um < nwell.2a {r('nwell.space')/1000:.3f} um")
    hv = [rc for rc in cell.rects if rc.layer == "hvtp"]
    cell.rects = [rc for rc in cell.rects if rc.layer not in ("nwell", "hvtp")]
    for a, b in isl:
        cell.add("nwell", a, nw[0], b, nw[1], "VPB")
        for h in hv:
            cell.add("hvtp", max(a, 0), h.y0, min(b, W), h.y1)
    tap_columns(cell, taps)


def tap_columns(cell: Cell, taps: list):
    """Tap columns inside a cell (well-slit islands, or a wide cell's own taps): at each x
    the implant strips give way, over one site, to the tap cell's implant plan (a window
    that would leave a strip narrower than nsd.1 / psd.1 at the cell edge reaches the
    edge), and a well_tap is drawn.  The cell then ties its own wells (VPB = VPWR,
    VNB = VGND inside it), so it has only VPWR and VGND, as a tap cell."""
    t, r = cell.template, rules()
    half, W = t.site_width // 2, cell.width
    for tx in taps:
        x0, x1 = tx - half, tx + half
        x0 = 0 if x0 < r("implant.width") else x0
        x1 = W if W - x1 < r("implant.width") else x1
        for lay in ("nsdm", "psdm", "npc"):
            _cut(cell, lay, x0, x1)
        for lay in ("nsdm", "psdm"):
            for y0, y1 in t["tapcell"][lay]:
                cell.add(lay, x0, nm(y0), x1, nm(y1))
        well_tap(cell, tx)
    cell.pins = [p for p in cell.pins if p.name not in ("VPB", "VNB")]
