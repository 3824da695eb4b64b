"""The one ngspice runner: a deck in a run folder of its own, one thread, no time limit.

    run(deck_text, work) -> stdout

The deck must set ``num_threads=1`` first in its ``.control`` block (ngspice's own default is
two OpenMP threads; OMP_NUM_THREADS alone did not hold it to one) and echo ``BENCH_END`` last:
a run that did not reach it failed, whatever its exit code.  The kit's ``spinit`` is copied
beside the deck as ``.spiceinit``.  ngspice ends with the process that started it
(whr.procs.die_with_parent).  Every loop of a deck is bounded by a count: no wall-clock limit.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import WhrError
from .procs import die_with_parent
from .tools import need, pdk_root

END = "BENCH_END"


def run(deck: str, work: Path, name: str = "bench.spice") -> str:
    need("ngspice")
    work = Path(work)
    if "\n.control\nset num_threads=1\n" not in deck:
        raise WhrError(f"{work / name}: the deck does not set num_threads=1 first in its .control block")
    work.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / "libs.tech" / "combined" / "spinit"
    if init.exists():
        shutil.copyfile(init, work / ".spiceinit")
    (work / name).write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", name], cwd=work, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, env=env, preexec_fn=die_with_parent)
    (work / "ngspice.log").write_text(p.stdout)
    if p.returncode != 0 or END not in p.stdout:
        err = next((l.strip() for l in p.stdout.splitlines()
                    if re.search(r"error|fatal|not found|interrupted", l, re.I)), f"exit code {p.returncode}")
        raise WhrError(f"{work / name}: ngspice failed ({err}; log {work / 'ngspice.log'})")
    return p.stdout


# ------------------------------------------------------------ the kit's models ----
def _lib_section(lib: Path, section: str) -> list:
    lines, on = [], False
    for line in lib.read_text().splitlines():
        w = line.split()
        if w[:2] == [".lib", section]:
            on = True
        elif on and w[:1] == [".endl"]:
            return lines
        elif on:
            lines.append(line)
    raise WhrError(f"{lib}: no .lib {section} section")


def model_lines(corner, netlist: Path, full: bool = False) -> list:
    """The kit models for ngspice.  `.lib combined/sky130.lib.spice <corner>` takes ~4 s to load,
    nearly all of it in the legacy discrete, BJT, diode and R/C model files that a MOS-only
    netlist never uses.  When every device of the netlist is a subcircuit of
    continuous/models_fet.spice, the same section is used with only its .param lines, its
    continuous/parameters_* files, models_global and models_fet (0.1 s); tests/test_char.py
    checks that this gives bit-identical results to the full `.lib` at both corners (full=True:
    the `.lib` line itself)."""
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    whole = [f".lib {lib} {corner.process}"]
    if full:
        return whole
    fet = lib.parent / "continuous" / "models_fet.spice"
    defined = set(re.findall(r"^\.subckt\s+(\S+)", fet.read_text(), re.M | re.I))
    used = set(re.findall(r"^[Xx]\S*\s.*?\s(sky130_fd_pr__\S+)", Path(netlist).read_text(), re.M))
    if not used <= defined:
        return whole
    keep = []
    for line in _lib_section(lib, corner.process):
        w = line.split()
        if w[:1] == [".param"]:
            keep.append(line)
        elif w[:1] == [".include"]:
            f = w[1].strip("'\"")
            name = Path(f).name
            if f.startswith("continuous/") and (name.startswith("parameters_") or
                                                 name in ("models_global.spice", "models_fet.spice")):
                keep.append(f".include {lib.parent / f}")
    return [f"* kit models: .lib {lib} {corner.process}, MOS part only"] + keep
