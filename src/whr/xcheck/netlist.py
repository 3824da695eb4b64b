"""The cross-check's own netlists: Magic extraction of the signed-off layout with R and C.

One Magic process per template loads every cell's signed-off layout
(build/<t>/signoff/mag/<cell>.mag) in a folder of its own and writes, for a cell with
devices, ``extract do resistance; extract all; extresist all; ext2spice cthresh 0
extresist on`` (devices, wire resistance, every node capacitance), for a cell without
devices ``ext2spice cthresh 0`` alone, to build/<t>/xcheck/spice/<cell>.spice.  Without the
wire resistance the output transitions of a cell's far pin come out 15-30 % fast at large
loads (whr__xor2_1 on hs333).  The characteriser runs its own extraction; the two benches
share the layout, no code.
"""
from __future__ import annotations

import hashlib
import re
from pathlib import Path

from ..atomic import staged_dir
from ..errors import WhrError
from ..tools import magic

ROOT = Path(__file__).resolve().parents[3]


def folder(tname: str) -> Path:
    return ROOT / "build" / tname / "xcheck"


def extract(tname: str, cells: list) -> dict:
    """{cell: netlist path} for the named cells of the template's sign-off."""
    mags = ROOT / "build" / tname / "signoff" / "mag"
    missing = [c for c in cells if not (mags / f"{c}.mag").is_file()]
    if missing:
        raise WhrError(f"{mags}: no signed-off layout of {', '.join(missing)} "
                       f"(run python -m whr.signoff {tname} first)")
    out = folder(tname) / "spice"
    want = {c: out / f"{c}.spice" for c in cells}
    recipe = hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16]
    stamp = out / ".recipe"
    fresh = stamp.is_file() and stamp.read_text() == recipe
    stale = [c for c in cells if not fresh or not want[c].is_file()
             or want[c].stat().st_mtime < (mags / f"{c}.mag").stat().st_mtime]
    if stale:
        out.parent.mkdir(parents=True, exist_ok=True)
        with staged_dir(out.parent / "magic") as work:
            L = ["drc off", f"addpath {mags}", "file mkdir ext spice", "extract path ext",
                 "ext2spice lvs", "ext2spice cthresh 0"]
            for c in stale:
                L += [f"load {c}", "select top cell"]
                if _has_devices(mags / f"{c}.mag"):
                    L += ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim -p ext",
                          "extresist tolerance 10", "extresist all", "ext2spice extresist on"]
                else:
                    L += ["extract no resistance", "extract all", "ext2spice extresist off"]
                L += [f"ext2spice -p ext -o spice/{c}.spice"]
            L += ['puts "XCHECK_MAGIC_DONE"', "quit -noprompt"]
            (work / "extract.tcl").write_text("\n".join(L) + "\n")
            log = magic(work / "extract.tcl", work, work / "magic.log")
            if "XCHECK_MAGIC_DONE" not in log:
                raise WhrError(f"{work / 'magic.log'}: the extraction script did not finish")
            out.mkdir(parents=True, exist_ok=True)
            for c in stale:
                src = work / "spice" / f"{c}.spice"
                if not src.is_file():
                    raise WhrError(f"{work / 'magic.log'}: no netlist written for {c}")
                src.replace(want[c])
            if not fresh:
                for f in out.glob("*.spice"):
                    if f.stem not in stale:
                        f.unlink()
            stamp.write_text(recipe)
    return want


def _has_devices(mag: Path) -> bool:
    """A layout with a transistor: diffusion under poly (Magic's device layers)."""
    return bool(re.search(r"^<< (nmos|pmos|nfet|pfet|\w*fet\w*|\w*mos\w*) >>", mag.read_text(), re.M))


def ports(netlist: Path, cell: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise WhrError(f"{netlist}: no .subckt {cell}")
    return m[1].split()


def devices(netlist: Path) -> int:
    return len(re.findall(r"^X\S*\s.*sky130_fd_pr__", Path(netlist).read_text(), re.M))
