"""The cell model: rectangles on kit layers, labels, pins and devices, in integer nm.

A cell source (cells/whr__*.py) builds one `Cell` from a `Template`: it places device
templates (devices.py) on the placement grid and routes on the li1/met1 grids (route.py).
Writers (gds.py, magic.py) turn the model into GDS and .mag.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.x0 > self.x1:
            self.x0, self.x1 = self.x1, self.x0
        if self.y0 > self.y1:
            self.y0, self.y1 = self.y1, self.y0

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass
class Pin:
    name: str
    layer: str
    rect: tuple
    use: str = "signal"         # signal | power | ground
    direction: str = "input"    # input | output | inout


@dataclass
class Label:
    layer: str                  # layer whose 'label' purpose carries the text
    text: str
    x: int
    y: int


@dataclass
class Device:
    name: str                   # P1, N3, MN0 ... kept as a poly label on the gate
    kind: str                   # nmos | pmos
    model: str
    w: int                      # per finger, nm
    l: int
    nf: int
    nets: dict                  # {'d': , 'g': , 's': }


@dataclass
class Cell:
    name: str
    template: object
    width: int = 0              # nm, whole sites
    cls: str = "CORE"           # LEF CLASS
    band: int = 1               # 1: one poly-contact level (hand-routed); 2: two levels, auto-routed
    rows: int = 1               # 2: a double-height cell (row 1 mirrored above row 0, sharing VPWR)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None) -> Rect:
        r = Rect(layer, int(x0), int(y0), int(x1), int(y1), net)
        self.rects.append(r)
        return r

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, int(x), int(y)))

    def pin(self, name, layer, rect, use="signal", direction="input"):
        self.pins.append(Pin(name, layer, tuple(int(v) for v in rect), use, direction))

    @property
    def template_l(self) -> int:
        """Drawn gate length of the template (nm)."""
        return int(round(self.template["devices"]["l"] * 1000))

    @property
    def height(self) -> int:
        return self.rows * self.template.height

    def merge(self, other: "Cell", mirror_about: int | None = None):
        """Add another cell's geometry (a row built on its own); mirror_about = y of the
        mirror line for a flipped row (y -> 2 * mirror_about - y)."""
        f = (lambda y: y) if mirror_about is None else (lambda y: 2 * mirror_about - y)
        for r in other.rects:
            self.add(r.layer, r.x0, f(r.y0), r.x1, f(r.y1), r.net)
        for lab in other.labels:
            self.label(lab.layer, lab.text, lab.x, f(lab.y))
        have = {(p.name, p.rect) for p in self.pins}
        for p in other.pins:
            x0, y0, x1, y1 = p.rect
            rect = (x0, min(f(y0), f(y1)), x1, max(f(y0), f(y1)))
            if (p.name, rect) not in have:
                self.pin(p.name, p.layer, rect, p.use, p.direction)
        self.devices += other.devices

    @property
    def sites(self) -> int:
        return self.width // self.template.site_width

    def layer_rects(self, layer):
        return [r for r in self.rects if r.layer == layer]
