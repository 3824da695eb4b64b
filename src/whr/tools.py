"""Running the image's EDA tools: a missing tool or a failed run is a one-line WhrError."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from .errors import WhrError


def ncpu() -> int:
    """Cores this process may run on (its CPU affinity: `taskset -c 0,1` gives 2 on an
    8-core machine, where os.cpu_count() would say 8)."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    p = Path(root) / pdk
    if not p.is_dir():
        raise WhrError(f"{p}: process kit not found (set PDK_ROOT/PDK)")
    return p


def need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise WhrError(f"{tool}: not found on PATH")
    return path


def run(cmd: list, cwd, log: Path) -> str:
    """Run cmd in cwd, save stdout+stderr to log, raise WhrError on a non-zero exit.
    No wall-clock limit (a slow machine must not change a result); the tool ends with
    this process (PR_SET_PDEATHSIG)."""
    from .procs import die_with_parent
    need(cmd[0])
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, preexec_fn=die_with_parent)
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise WhrError(f"{cmd[0]}: exit code {p.returncode} (log {log})")
    return p.stdout


def magic(script: Path, cwd, log: Path, env_extra: dict | None = None) -> str:
    rc = pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.magicrc"
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd, log)
