"""RC extraction of every cell of a template: one Magic process a cell, over copies of the sign-off .mag.

Cells with devices: ``extract do resistance``, ``extract all``, ``ext2sim``, ``extresist all``
and ``ext2spice`` with ``cthresh 0`` and ``extresist on`` (R+C, the recipe's b2 netlist).
Cells without devices (tap, fill): Magic 8.3 crashes (SIGSEGV) when it extracts with
resistance a cell whose ports are shorted, so these are extracted with ``extract no
resistance`` and ``ext2spice short resistor``: ports that the layout shorts (a tap's VPB to
VPWR) appear as explicit zero-ohm resistors, so the tie is visible to a DC check.
"""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..atomic import atomic_write
from ..errors import WhrError
from ..tools import magic, ncpu


def magic_rcx_script(cells: list) -> str:
    """cells: list of (name, has_devices)."""
    L = ["drc off", "file mkdir ext rcx", "extract path ext", "ext2spice lvs", "ext2spice cthresh 0"]
    for name, devices in cells:
        L += [f"load {name}", "select top cell"]
        if devices:
            L += ["extract do resistance", "extract all", "ext2sim labels on", "ext2sim -p ext",
                  "extresist tolerance 10", "extresist all",
                  "ext2spice short none", "ext2spice extresist on"]
        else:
            L += ["extract no resistance", "extract all",
                  "ext2spice short resistor", "ext2spice extresist off"]
        L += [f"ext2spice -p ext -o rcx/{name}.spice", f'puts "RCX_DONE {name}"']
    L += ['puts "MAGIC_DONE"', "quit -noprompt"]
    return "\n".join(L) + "\n"


def rc_extract(cells: list, mag_dir: Path, work: Path) -> dict:
    """Copy <cell>.mag from mag_dir, extract each cell in a Magic process of its own (in
    parallel, one per core), return {cell: netlist} (work/rcx/<cell>.spice).  One process a
    cell, because extresist numbers a net's tap nodes (VPWR.t7 ...) differently depending
    on what the same Magic process extracted before: a cell's netlist, and so its Liberty, must not
    depend on which other cells are in the library."""
    work.mkdir(parents=True, exist_ok=True)
    for name, _ in cells:
        if not (mag_dir / f"{name}.mag").exists():
            raise WhrError(f"{mag_dir / (name + '.mag')}: missing (run `python -m whr.signoff <template>` first)")
    for d in ("ext", "rcx", "one"):
        shutil.rmtree(work / d, ignore_errors=True)
    (work / "rcx").mkdir()
    workers = max(1, min(len(cells), ncpu()))
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        return dict(pool.map(lambda c: _extract_one(c, mag_dir, work), cells))
    finally:
        # on an error or Ctrl-C/SIGTERM the cells not started yet are not extracted; the
        # Magic runs in progress finish (each one cell, seconds)
        pool.shutdown(wait=True, cancel_futures=True)


def _extract_one(cell: tuple, mag_dir: Path, work: Path) -> tuple:
    name, _ = cell
    d = work / "one" / name
    d.mkdir(parents=True)
    shutil.copyfile(mag_dir / f"{name}.mag", d / f"{name}.mag")
    script = d / "rcx.tcl"
    script.write_text(magic_rcx_script([cell]))
    log = magic(script, d, d / "rcx.log")
    if "MAGIC_DONE" not in log:
        raise WhrError(f"magic: RC extraction of {name} did not finish (log {d / 'rcx.log'})")
    src = d / "rcx" / f"{name}.spice"
    if not src.exists() or f".subckt {name}" not in src.read_text().lower():
        raise WhrError(f"{src}: Magic wrote no netlist for {name} (log {d / 'rcx.log'})")
    p = work / "rcx" / f"{name}.spice"
    shutil.copyfile(src, p)
    canonical(p)
    return name, p


def canonical(netlist: Path) -> None:
    """Magic writes the parasitic R and C lines in hash order, which changes between runs
    (and so the order of the matrix stamps, and the last digits of pA leakage).  Rewrite them
    in one canonical order (node pair sorted, lines sorted, renumbered) so the same layout
    always gives the same netlist and the same Liberty bytes."""
    lines = Path(netlist).read_text().splitlines()
    head, rs, cs, tail, state = [], [], [], [], "head"
    for line in lines:
        w = line.split()
        if w and w[0][0] in "RC" and len(w) == 4 and state in ("head", "rc"):
            a, b = sorted(w[1:3])
            (rs if w[0][0] == "R" else cs).append((a, b, w[3]))
            state = "rc"
        elif state == "rc":
            tail.append(line)
            state = "tail"
        elif state == "tail":
            tail.append(line)
        else:
            head.append(line)
    # Magic's sums of the same tiles in another order differ in the 5th digit (0.54543f vs
    # 0.54544f): keep 4 significant digits, far below any parasitic's accuracy
    rs = [(a, b, _sig4(v)) for a, b, v in rs]
    cs = [(a, b, _sig4(v)) for a, b, v in cs]
    body = [f"R{k} {a} {b} {v}" for k, (a, b, v) in enumerate(sorted(rs))]
    body += [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(sorted(cs))]
    text = "\n".join(head + body + tail) + "\n"
    atomic_write(netlist, text)


def _sig4(value: str) -> str:
    """'0.54543f' -> '0.5454f' (4 significant digits, SPICE suffix kept)."""
    m = re.match(r"^([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", value)
    if not m:
        return value
    return f"{float(m[1]):.4g}{m[2]}"


def subckt_ports(netlist: Path, name: str) -> list:
    text = Path(netlist).read_text()
    # ports may continue on '+' lines
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise WhrError(f"{netlist}: no .subckt {name}")
    return m[1].replace("\n+", " ").split()


def device_count(netlist: Path) -> int:
    return sum(1 for l in Path(netlist).read_text().splitlines()
               if re.match(r"^[Xx]\S*\s.*sky130_fd_pr__", l))
