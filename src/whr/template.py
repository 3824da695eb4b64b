"""Row templates (hd272, hs333): site, rails, grids and the vertical plan of a row.

The placement grid and the li1/met1 routing grids are laygo2 OneDimGrid/PlacementGrid
objects (integer nm), so a cell source places and routes by grid index (mn), never by
raw coordinates.

A template is checked against SCHEMA when it is loaded (every key the code reads, its
type, lengths > 0 and on the 5 nm grid, ordered pairs ordered, ORDER between keys);
each failure is one WhrError "<file>: <key.path>: <cause>".  A template is named by a
path (absolute, or relative to the working folder or to the repository) or by its name
(templates/<name>.yaml of the repository), so it loads from any working folder.
"""
from __future__ import annotations

import copy
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from laygo2.object.grid import OneDimGrid, PlacementGrid

from . import yamlfile
from .errors import WhrError
from .units import nm

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "templates"
GRID_NM = 5             # the manufacturing grid

# ---- the schema: key path -> kind (+ "?" optional: may be absent, "|null": may be null) --
# kinds: ident   a name (letters, digits, _): template, site, model and Magic type names
#        sym     LEF SYMMETRY tokens (X, Y, R90)
#        =word   exactly that word (=a/b: one of the words)
#        file    a file name (letters, digits, _, -, .)
#        len     a length in um: a number > 0 on the 5 nm grid
#        coord   a coordinate in um: a number on the 5 nm grid (any sign)
#        span    [low, high] coordinates, low < high
#        spans   a list of spans, each ordered, in ascending order without overlap
#        tracks  [first, last] met1 track indices, integers 0 <= first < last
#        count   an integer > 0 (index: an integer >= 0)
SCHEMA = {
    "name": "ident",
    "row.height": "len",
    "row.site": "ident",
    "row.site_double": "ident",
    "row.site_width": "len",
    "row.symmetry": "sym",
    "rails.met1_width": "len",
    "rails.li1_width": "len",
    "rails.mcon_x0": "len",
    "grids.placement.x_pitch": "len",
    "grids.placement.y_pitch": "len",
    "grids.li1.direction": "=vertical",
    "grids.li1.pitch": "len",
    "grids.li1.offset": "coord",
    "grids.met1.direction": "=horizontal",
    "grids.met1.pitch": "len",
    "grids.met1.offset": "coord",
    "grids.met2.direction": "=vertical",
    "grids.met2.pitch": "len",
    "grids.met2.offset": "coord",
    "pins.li1_x_tracks.pitch": "len?",
    "pins.li1_x_tracks.offset": "coord?",
    "pins.met1_tracks": "tracks?",
    "devices.nmos.model": "ident",
    "devices.nmos.magic": "ident",
    "devices.pmos.model": "ident",
    "devices.pmos.magic": "ident",
    "devices.l": "len",
    "diffusion.n_bottom": "coord",
    "diffusion.n_top_max": "coord",
    "diffusion.p_top": "coord",
    "diffusion.p_bottom_min": "coord",
    "diffusion.nmos_w_min": "len",
    "polycont.y": "coord",
    "band2.n_top_max": "coord",
    "band2.p_bottom_min": "coord",
    "band2.levels": "span",
    "band2.npc": "span",
    "band2.psdm_bottom": "coord",
    "band2.hvtp_bottom": "coord|null",
    "band2.tracks": "tracks",
    "wells.nwell": "span",
    "wells.nwell_x_overhang": "len",
    "implants.nsdm": "span",
    "implants.psdm": "span",
    "implants.npc": "span?|null",
    "implants.hvtp": "span?|null",
    "tapcell.nsdm": "spans",
    "tapcell.psdm": "spans",
    "tapcell.ptap": "span",
    "tapcell.ntap": "span",
    "tapcell.distance": "count?",
    "lef.platform": "ident",
    "lef.tech_lef": "file",
    "lef.body_pins": "=well/none",
}
# (a, b): a < b, between keys (a row's vertical plan; an offset inside its pitch)
ORDER = [
    ("diffusion.n_bottom", "diffusion.n_top_max"),
    ("diffusion.n_bottom", "band2.n_top_max"),
    ("diffusion.n_top_max", "diffusion.p_bottom_min"),
    ("band2.n_top_max", "band2.p_bottom_min"),
    ("diffusion.p_bottom_min", "diffusion.p_top"),
    ("band2.p_bottom_min", "diffusion.p_top"),
    ("diffusion.p_top", "row.height"),
    ("rails.mcon_x0", "row.site_width"),
    ("grids.li1.offset", "grids.li1.pitch"),
    ("grids.met1.offset", "grids.met1.pitch"),
    ("grids.met2.offset", "grids.met2.pitch"),
]
SYMMETRY = {"X", "Y", "R90"}
_MISSING = object()


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _on_grid(v) -> bool:
    q = v * 1000 / GRID_NM
    return abs(q - round(q)) < 1e-6


def _check(kind: str, v):
    """None if v is a valid `kind`, else the cause (one phrase)."""
    if kind == "ident":
        if not isinstance(v, str) or not re.fullmatch(r"[A-Za-z0-9_]+", v):
            return f"{v!r} must be a name (letters, digits, _)"
    elif kind == "sym":
        if not isinstance(v, str) or not v.split() or set(v.split()) - SYMMETRY:
            return f"{v!r} must be LEF SYMMETRY tokens ({', '.join(sorted(SYMMETRY))})"
    elif kind.startswith("="):
        words = kind[1:].split("/")
        if v not in words:
            return f"{v!r} must be " + " or ".join(repr(w) for w in words)
    elif kind == "file":
        if not isinstance(v, str) or not re.fullmatch(r"[A-Za-z0-9_.-]+", v):
            return f"{v!r} must be a file name (letters, digits, _, -, .)"
    elif kind in ("len", "coord"):
        if not _num(v):
            return f"{v!r} must be a number (um), not {type(v).__name__}"
        if kind == "len" and v <= 0:
            return f"{v} must be a length > 0 (um)"
        if not _on_grid(v):
            return f"{v} is not on the {GRID_NM} nm grid"
    elif kind in ("span", "tracks"):
        if not isinstance(v, list) or len(v) != 2:
            return f"{v!r} must be a pair [low, high]"
        for x in v:
            bad = _check("coord" if kind == "span" else "index", x)
            if bad:
                return f"{v}: {bad}"
        if not v[0] < v[1]:
            return f"{v} is not ordered (low < high)"
    elif kind == "spans":
        if not isinstance(v, list) or not v:
            return f"{v!r} must be a non-empty list of [low, high] pairs"
        for k, s in enumerate(v):
            bad = _check("span", s)
            if bad:
                return f"[{k}] {bad}"
            if k and s[0] < v[k - 1][1]:
                return f"{v}: [{k}] starts below [{k - 1}] ends (not ascending)"
    elif kind in ("count", "index"):
        low = 1 if kind == "count" else 0
        if not isinstance(v, int) or isinstance(v, bool) or v < low:
            return f"{v!r} must be an integer >= {low}"
    else:
        raise ValueError(f"schema kind {kind}")
    return None


def _get(data: dict, key: str, where: str):
    """The value at dotted `key` (_MISSING if absent); a non-mapping on the way is an error."""
    v, path = data, []
    for part in key.split("."):
        if not isinstance(v, dict):
            raise WhrError(f"{where}: {'.'.join(path)}: must be a mapping, not {type(v).__name__}")
        path.append(part)
        v = v.get(part, _MISSING)
        if v is _MISSING:
            return _MISSING
    return v


def validate(data, where: str):
    """Check a loaded template mapping against SCHEMA and ORDER; `where` names the file."""
    if not isinstance(data, dict):
        raise WhrError(f"{where}: template must be a YAML mapping")
    for key, spec in SCHEMA.items():
        kind, _, null = spec.partition("|")
        optional = kind.endswith("?")
        kind = kind.rstrip("?")
        v = _get(data, key, where)
        if v is _MISSING:
            if optional:
                continue
            head = next((p for p in _prefixes(key) if _get(data, p, where) is _MISSING), key)
            raise WhrError(f"{where}: {head}: missing key")
        if v is None and null:
            continue
        bad = _check(kind, v)
        if bad:
            raise WhrError(f"{where}: {key}: {bad}")
    _unknown(data, "", where)
    for a, b in ORDER:
        va, vb = _get(data, a, where), _get(data, b, where)
        if _num(va) and _num(vb) and not va < vb:
            raise WhrError(f"{where}: {a}: {va} must be below {b} ({vb})")


def _prefixes(key: str):
    parts = key.split(".")
    return [".".join(parts[:i]) for i in range(1, len(parts) + 1)]


def _unknown(d: dict, prefix: str, where: str):
    """A key the schema does not know (a typo would silently drop what it sets)."""
    for k, v in d.items():
        key = f"{prefix}{k}"
        if key in SCHEMA:
            continue
        if not any(s.startswith(key + ".") for s in SCHEMA):
            raise WhrError(f"{where}: {key}: unknown key")
        _unknown(v, key + ".", where)


def resolve(name_or_path) -> Path:
    """The template file: an existing path as given (absolute or relative to the working
    folder), else the same path under the repository, else templates/<name>.yaml."""
    p = Path(name_or_path)
    for c in (p, ROOT / p, TEMPLATES / f"{p}.yaml"):
        if c.is_file():
            return c
    if p.suffix in (".yaml", ".yml") or len(p.parts) > 1:
        raise WhrError(f"{p}: template file not found")
    known = ", ".join(sorted(q.stem for q in TEMPLATES.glob("*.yaml")))
    raise WhrError(f"{p}: unknown template (no templates/{p}.yaml; known: {known})")


@dataclass(frozen=True)
class BuildMode:
    """How a cell source evaluated on a template builds its chain cells (whr.chains); the
    callers that need another mode pass it in with the template (Template.with_mode):
      refold   re-fold every island for the template (whr.refold): the source is drawn on
               another template and is being retargeted (whr.retarget);
      islands  (rows, widths) placed instead of the source's islands, as they stand
               (whr.compact: the islands moved, already re-folded);
      route    False: the islands are placed, not routed (whr.library.placement)."""
    refold: bool = False
    islands: tuple | None = None
    route: bool = True


@dataclass
class Template:
    name: str
    path: Path
    data: dict = field(repr=False)
    mode: BuildMode = field(default_factory=BuildMode, repr=False, compare=False)

    # ---- loading -----------------------------------------------------------
    @classmethod
    def load(cls, path) -> "Template":
        """Load and check a template: a name (hd272) or a YAML path (see resolve())."""
        path = resolve(path)
        where = str(path)
        data = yamlfile.load(path, "template")
        validate(data, where)
        t = cls(data["name"], path.resolve(), data)
        try:
            t._build_grids()
        except (KeyError, TypeError, ValueError) as e:
            raise WhrError(f"{where}: bad grid/row definition ({e})") from None
        return t

    def _build_grids(self):
        d = self.data
        self.height = nm(d["row"]["height"])
        self.site_width = nm(d["row"]["site_width"])
        self.site = d["row"]["site"]
        g = d["grids"]          # directions, pitches and signs: checked by SCHEMA
        self.placement = PlacementGrid(
            name="placement",
            vgrid=OneDimGrid(name="px", scope=[0, nm(g["placement"]["x_pitch"])], elements=[0]),
            hgrid=OneDimGrid(name="py", scope=[0, nm(g["placement"]["y_pitch"])], elements=[0]),
        )
        self.li1 = OneDimGrid(name="li1_x", scope=[0, nm(g["li1"]["pitch"])],
                              elements=[nm(g["li1"]["offset"])])
        self.met1 = OneDimGrid(name="met1_y", scope=[0, nm(g["met1"]["pitch"])],
                               elements=[nm(g["met1"]["offset"])])

    def with_mode(self, **how) -> "Template":
        """A copy of this template whose cell builds follow `how` (BuildMode fields); this
        template is unchanged (the copy shares its memoised grid lookups)."""
        self.__dict__.setdefault("_xc", {})
        self.__dict__.setdefault("_yc", {})
        t = copy.copy(self)
        t.mode = replace(self.mode, **how)
        return t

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
