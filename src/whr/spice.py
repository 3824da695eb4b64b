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
