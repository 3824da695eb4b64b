"""Finding and building cell sources: cells/whr__<name>_<drive>.py, each with build(t) -> Cell."""
from __future__ import annotations

import importlib.util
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


def build(name: str, template) -> Cell:
    mod = load_source(name)
    cell = mod.build(template)
    if cell.width % template.site_width:
        raise WhrError(f"{source_path(name)}: width {cell.width} nm is not a whole number of sites")
    return cell


def cdl_path(name: str) -> Path:
    return CELLS / f"{Path(name).stem}.cdl"
