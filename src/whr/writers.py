"""GDS + .mag of a list of model cells: gdstk writes the GDS, Magic reads it and saves .mag.

Outputs under `out`: gds/<gds_name>, mag/<cell>.mag (one per cell), write_mag.tcl and
write_mag.log.  Safe outputs: the tools are checked before anything is written;
everything is staged in a temporary folder inside `out` and moved over the previous
outputs only after Magic succeeded and wrote every .mag, so a missing or failing Magic
deletes nothing and leaves no new or half-written file (.mag files of cells not in the
list are kept)."""
from __future__ import annotations

import shutil
import tempfile
from pathlib import Path

from .atomic import commit_all
from .errors import WhrError
from .gds import write_library
from .signoff import magic_cells_script
from .tools import magic, magicrc, need


def need_tools() -> None:
    """What write_cells runs: Magic and the kit's magicrc (one-line WhrError if missing)."""
    need("magic")
    magicrc()


def _last_line(log: Path) -> str:
    lines = [ln.strip() for ln in log.read_text(errors="replace").splitlines() if ln.strip()] \
        if log.exists() else []
    return lines[-1][:200] if lines else "no output"


def write_cells(cells, t, out: Path, gds_name: str | None = None) -> Path:
    """Write gds/<gds_name> (default whr_<template>.gds) and mag/<cell>.mag of every cell
    into `out`; returns `out`."""
    need_tools()
    out = Path(out).resolve()
    made = [d for d in [out, *out.parents] if not d.exists()]     # removed again on failure
    out.mkdir(parents=True, exist_ok=True)
    gds_rel = Path("gds") / (gds_name or f"whr_{t.name}.gds")
    stage = Path(tempfile.mkdtemp(prefix=".write_mag.", suffix=".tmp", dir=out))
    ok = False
    try:
        write_library(cells, stage / gds_rel)
        script = stage / "write_mag.tcl"
        # paths relative to the folder Magic runs in: the committed script reruns from `out`
        script.write_text(magic_cells_script(cells, t, gds_rel) + "quit -noprompt\n")
        log = stage / "write_mag.log"
        try:
            magic(script, stage, log)
        except WhrError as e:
            # the log goes with the staging folder: its last line is in the message
            raise WhrError(f"{e.args[0].split(' (log ')[0]} writing the .mag files of {out} "
                           f"(last output: {_last_line(log)})") from None
        missing = [c.name for c in cells if not (stage / "mag" / f"{c.name}.mag").is_file()]
        if missing:
            raise WhrError(f"magic: wrote no .mag for {', '.join(missing)} "
                           f"(last output: {_last_line(log)})")
        pairs = [(stage / gds_rel, out / gds_rel), (script, out / "write_mag.tcl"),
                 (log, out / "write_mag.log")]
        pairs += [(stage / "mag" / f"{c.name}.mag", out / "mag" / f"{c.name}.mag") for c in cells]
        for _, final in pairs:
            final.parent.mkdir(parents=True, exist_ok=True)
        commit_all(pairs)
        ok = True
    finally:
        shutil.rmtree(stage, ignore_errors=True)
        if not ok:
            for d in made:                        # deepest first; only folders left empty
                try:
                    d.rmdir()
                except OSError:
                    break
    return out
