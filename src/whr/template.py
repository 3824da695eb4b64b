"""Row templates (hd272, hs333): site, rails, grids and the vertical plan of a row.

The placement grid and the li1/met1 routing grids are laygo2 OneDimGrid/PlacementGrid
objects (integer nm), so a cell source places and routes by grid index (mn), never by
raw coordinates.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml
from laygo2.object.grid import OneDimGrid, PlacementGrid

from .errors import WhrError
from .units import nm

ROOT = Path(__file__).resolve().parents[2]
REQUIRED = {
    "name": str, "row": dict, "rails": dict, "grids": dict, "devices": dict,
    "diffusion": dict, "polycont": dict, "wells": dict, "implants": dict, "tapcell": dict,
}


@dataclass
class Template:
    name: str
    path: Path
    data: dict = field(repr=False)

    # ---- loading -----------------------------------------------------------
    @classmethod
    def load(cls, path) -> "Template":
        path = Path(path)
        if not path.exists() and (ROOT / "templates" / f"{path}.yaml").exists():
            path = ROOT / "templates" / f"{path}.yaml"
        try:
            data = yaml.safe_load(path.read_text())
        except FileNotFoundError:
            raise WhrError(f"{path}: template file not found") from None
        except yaml.YAMLError as e:
            mark = getattr(e, "problem_mark", None)
            where = f" line {mark.line + 1}" if mark else ""
            raise WhrError(f"{path}:{where} malformed YAML ({getattr(e, 'problem', e)})") from None
        if not isinstance(data, dict):
            raise WhrError(f"{path}: template must be a YAML mapping")
        for key, typ in REQUIRED.items():
            if key not in data:
                raise WhrError(f"{path}: missing key '{key}'")
            if not isinstance(data[key], typ):
                raise WhrError(f"{path}: key '{key}' must be a {typ.__name__}")
        t = cls(data["name"], path, data)
        try:
            t._build_grids()
        except (KeyError, TypeError, ValueError) as e:
            raise WhrError(f"{path}: bad grid/row definition ({e})") from None
        return t

    def _build_grids(self):
        d = self.data
        self.height = nm(d["row"]["height"])
        self.site_width = nm(d["row"]["site_width"])
        self.site = d["row"]["site"]
        g = d["grids"]
        if g["li1"]["direction"] != "vertical" or g["met1"]["direction"] != "horizontal":
            raise ValueError("li1 must be vertical and met1 horizontal")
        if self.height <= 0 or self.site_width <= 0:
            raise ValueError("row height and site width must be positive")
        self.placement = PlacementGrid(
            name="placement",
            vgrid=OneDimGrid(name="px", scope=[0, nm(g["placement"]["x_pitch"])], elements=[0]),
            hgrid=OneDimGrid(name="py", scope=[0, nm(g["placement"]["y_pitch"])], elements=[0]),
        )
        self.li1 = OneDimGrid(name="li1_x", scope=[0, nm(g["li1"]["pitch"])],
                              elements=[nm(g["li1"]["offset"])])
        self.met1 = OneDimGrid(name="met1_y", scope=[0, nm(g["met1"]["pitch"])],
                               elements=[nm(g["met1"]["offset"])])

    # ---- convenient accessors (nm) ------------------------------------------
    @property
    def rails(self) -> dict:
        r = self.data["rails"]
        return {"VGND": (0, nm(r["met1_width"])), "VPWR": (self.height, nm(r["met1_width"]))}

    @property
    def grids(self) -> dict:
        return {"placement": self.placement, "li1": self.li1, "met1": self.met1}

    def x_of(self, col: int) -> int:
        """x (nm) of li1 track / placement column `col` (laygo2 grid lookups, memoised:
        the router asks millions of times)."""
        cache = self.__dict__.setdefault("_xc", {})
        if col not in cache:
            v = self.li1[col]
            cache[col] = int(v[0]) if hasattr(v, "__len__") else int(v)
        return cache[col]

    def y_of(self, track: int) -> int:
        """y (nm) of met1 track `track` (memoised laygo2 lookup)."""
        cache = self.__dict__.setdefault("_yc", {})
        if track not in cache:
            v = self.met1[track]
            cache[track] = int(v[0]) if hasattr(v, "__len__") else int(v)
        return cache[track]

    def model(self, kind: str) -> str:
        return self.data["devices"][kind]["model"]

    def magic_type(self, kind: str) -> str:
        return self.data["devices"][kind]["magic"]

    def __getitem__(self, key):
        return self.data[key]
