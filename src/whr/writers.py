"""GDS + .mag of a list of model cells: gdstk writes the GDS, Magic reads it and saves .mag."""
from __future__ import annotations

from pathlib import Path

from .gds import write_library
from .signoff import magic_cells_script
from .tools import magic


def write_cells(cells, t, out: Path) -> Path:
    out = Path(out).resolve()
    gds = write_library(cells, out / "gds" / f"whr_{t.name}.gds")
    script = out / "write_mag.tcl"
    script.write_text(magic_cells_script(cells, t, gds) + "quit -noprompt\n")
    magic(script, out, out / "write_mag.log")
    return out
