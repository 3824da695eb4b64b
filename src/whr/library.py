"""Finding and building cell sources: cells/whr__<name>_<drive>.py, each with build(t) -> Cell."""
from __future__ import annotations

import hashlib
import importlib.util
import pickle
from pathlib import Path

from .errors import WhrError
from .layout import Cell

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"


def cell_names() -> list:
    return sorted(p.stem for p in CELLS.glob("whr__*.py"))


def source_path(name: str) -> Path:
    p = Path(name)
    if p.suffix == ".py" and p.exists():
        return p
    p = CELLS / f"{Path(name).stem}.py"
    if not p.exists():
        known = ", ".join(cell_names())
        raise WhrError(f"{name}: unknown cell (no {p.relative_to(ROOT)}; known: {known})")
    return p


def load_source(name: str):
    path = source_path(name)
    spec = importlib.util.spec_from_file_location(f"whr_cells.{path.stem}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not hasattr(mod, "build"):
        raise WhrError(f"{path}: cell source has no build(template) function")
    return mod


def _fingerprint(name: str, template) -> str:
    """Hash of everything a built model depends on: the cell source, the generator
    package, the template and the rule table."""
    h = hashlib.sha256()
    files = [source_path(name), Path(template.path)] + sorted((ROOT / "src" / "whr").glob("*.py")) \
        + sorted((ROOT / "rules").glob("*.yaml")) + sorted(CELLS.glob("*.py"))
    for f in files:
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def build(name: str, template) -> Cell:
    """Build a cell's model on a template; routed cells take seconds, so a model is cached
    under build/<template>/models/ keyed by a hash of its inputs."""
    cache = ROOT / "build" / template.name / "models" / f"{Path(name).stem}.pkl"
    key = _fingerprint(name, template)
    if cache.exists():
        try:
            stored_key, cell = pickle.loads(cache.read_bytes())
            if stored_key == key:
                cell.template = template
                return cell
        except Exception:
            pass
    mod = load_source(name)
    cell = mod.build(template)
    if cell.width % template.site_width:
        raise WhrError(f"{source_path(name)}: width {cell.width} nm is not a whole number of sites")
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(".tmp")
    t = cell.template
    cell.template = None
    tmp.write_bytes(pickle.dumps((key, cell)))
    cell.template = t
    tmp.replace(cache)
    return cell


def cdl_path(name: str) -> Path:
    return CELLS / f"{Path(name).stem}.cdl"
