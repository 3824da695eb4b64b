"""LEF: the one reader and writer of the format in whr.

parse_lef(text) -> {macro name: LefMacro}: per MACRO its CLASS, FOREIGN, ORIGIN, SIZE,
SYMMETRY, SITE, every PIN (DIRECTION, USE, SHAPE, the other pin statements such as
ANTENNAGATEAREA kept as written, PORT RECTs by layer) and the OBS RECTs by layer.  All
coordinates are integer nm.  macro_text(m) writes one MACRO back in a fixed order, so
that a macro read and written again is the same text.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from .errors import WhrError

GRID_NM = 5      # the kit's manufacturing grid (tech LEF MANUFACTURINGGRID 0.005)
RAILS = ("VPWR", "VGND")                      # the supply pins on the met1 rails
BODY = {"VPB": "nwell", "VNB": "pwell"}       # the body pins and their wells
PIN_FIELDS = {"DIRECTION": "direction", "USE": "use", "SHAPE": "shape"}   # in the kit's order


def port_order(names) -> list:
    """A cell's ports in the library's order, the one its LEF PINs and its schematic's
    .SUBCKT line list them in: the signal pins in the order the cell declares them (its
    source; the layout's ports follow it), then the supply pins (rails and body) by name,
    VGND VNB VPB VPWR, as the kit's views list them.  names: pin names in the cell's
    order (repeats ignored)."""
    names = list(dict.fromkeys(names))
    sig = [n for n in names if n not in RAILS and n not in BODY]
    return sig + sorted(n for n in names if n not in sig)


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    attrs: list = field(default_factory=list)     # other statements, e.g. "ANTENNAGATEAREA 0.247500"
    rects: list = field(default_factory=list)     # (layer, x0, y0, x1, y1) in nm


@dataclass
class LefMacro:
    name: str
    size: tuple = (0, 0)
    cls: str = ""
    foreign: str = ""
    origin: tuple = (0, 0)
    symmetry: str = ""
    site: str = ""
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)       # (layer, x0, y0, x1, y1) in nm


def _nm(v: str) -> int:
    return int(round(float(v) * 1000))


def parse_lef(text: str) -> dict:
    """{macro name: LefMacro}.  A RECT that is not four numbers or a POLYGON is an error
    naming the macro and pin (whr writes and reads rectangles only)."""
    macros, mac, pin, layer, where = {}, None, None, None, None
    for raw in text.splitlines():
        line = raw.split("#", 1)[0]
        tok = line.replace(";", " ; ").split()
        if not tok:
            continue
        k = tok[0]
        if k == "MACRO":
            mac, pin, where = LefMacro(tok[1]), None, None
            macros[tok[1]] = mac
            continue
        if mac is None:
            continue
        args = [t for t in tok[1:] if t != ";"]
        if k == "END":
            if where == "port":
                where = None
            elif where == "obs":
                where = None
            elif pin is not None and args and args[0] == pin.name:
                pin = None
            elif args and args[0] == mac.name:
                mac, pin = None, None
            continue
        if k in ("RECT", "POLYGON") and where in ("port", "obs"):
            owner = f"MACRO {mac.name} " + (f"PIN {pin.name}" if where == "port" else "OBS")
            nums = [t for t in args if t != "MASK"]
            if k == "POLYGON" or len(nums) != 4:
                raise WhrError(f"LEF {owner}: '{raw.strip()}' is not a RECT of four numbers")
            rect = (layer, *(_nm(v) for v in nums))
            (pin.rects if where == "port" else mac.obs).append(rect)
        elif k == "LAYER" and where in ("port", "obs"):
            layer = args[0]
        elif k == "PORT" and pin is not None:
            where = "port"
        elif k == "OBS":
            where, pin = "obs", None
        elif k == "PIN":
            pin = mac.pins[args[0]] = LefPin(args[0])
        elif pin is not None:
            if k in PIN_FIELDS:
                setattr(pin, PIN_FIELDS[k], args[0])
            else:
                pin.attrs.append(" ".join(tok[:-1] if tok[-1] == ";" else tok))
        elif k == "SIZE":
            mac.size = (_nm(args[0]), _nm(args[2]))
        elif k == "CLASS":
            mac.cls = " ".join(args)
        elif k == "FOREIGN":
            mac.foreign = args[0]
        elif k == "ORIGIN":
            mac.origin = (_nm(args[0]), _nm(args[1]))
        elif k == "SYMMETRY":
            mac.symmetry = " ".join(args)
        elif k == "SITE":
            mac.site = args[0]
    return macros


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _layers(rects: list, ind: str) -> list:
    out, cur = [], None
    for r in rects:
        if r[0] != cur:
            cur = r[0]
            out.append(f"{ind}LAYER {cur} ;")
        out.append(f"{ind}  RECT {' '.join(_um(v) for v in r[1:])} ;")
    return out


def off_grid(mac: LefMacro) -> list:
    """The RECTs of a macro (pins and OBS) with a coordinate off the manufacturing grid."""
    rects = [r for p in mac.pins.values() for r in p.rects] + mac.obs
    return [r for r in rects if any(v % GRID_NM for v in r[1:])]


def macro_text(mac: LefMacro) -> str:
    """One MACRO in the order the kit's LEF uses (header, PINs, OBS)."""
    L = [f"MACRO {mac.name}", f"  CLASS {mac.cls} ;"]
    if mac.foreign:
        L.append(f"  FOREIGN {mac.foreign} ;")
    L += [f"  ORIGIN {_um(mac.origin[0])} {_um(mac.origin[1])} ;",
          f"  SIZE {_um(mac.size[0])} BY {_um(mac.size[1])} ;"]
    if mac.symmetry:
        L.append(f"  SYMMETRY {mac.symmetry} ;")
    if mac.site:
        L.append(f"  SITE {mac.site} ;")
    for p in mac.pins.values():
        L.append(f"  PIN {p.name}")
        L += [f"    {a} ;" for a in p.attrs]
        L += [f"    {k} {getattr(p, f)} ;" for k, f in PIN_FIELDS.items() if getattr(p, f)]
        if p.rects:
            L += ["    PORT"] + _layers(p.rects, "      ") + ["    END"]
        L.append(f"  END {p.name}")
    if mac.obs:
        L += ["  OBS"] + _layers(mac.obs, "    ") + ["  END"]
    L.append(f"END {mac.name}")
    return "\n".join(L) + "\n"


def macro_names(text: str) -> list:
    return re.findall(r"^MACRO (\S+)", text, re.M)


def replace_macro(text: str, mac: LefMacro) -> str:
    """The LEF text with the MACRO of mac's name written anew from mac."""
    head, found, rest = text.partition(f"MACRO {mac.name}\n")
    if not found or f"END {mac.name}\n" not in rest:
        raise WhrError(f"LEF: no MACRO {mac.name}")
    return head + macro_text(mac) + rest.split(f"END {mac.name}\n", 1)[1]
