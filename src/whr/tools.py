"""Running the image's EDA tools: a missing tool or a failed run is a one-line WhrError."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

from .errors import WhrError


def ncpu() -> int:
    """Cores this process may run on (its CPU affinity: `taskset -c 0,1` gives 2 on an
    8-core machine, where os.cpu_count() would say 8)."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def _env_folder(var: str) -> Path:
    v = os.environ.get(var)
    if not v:
        raise WhrError(f"${var}: not set")
    p = Path(v)
    if not p.is_dir():
        raise WhrError(f"${var}={v}: not a folder")
    return p


def pdk_root() -> Path:
    """The process kit folder $PDK_ROOT/$PDK ($PDK: the kit's name, sky130A when unset;
    the project's rules and decks are sky130A's)."""
    root = _env_folder("PDK_ROOT")
    pdk = os.environ.get("PDK") or "sky130A"
    p = root / pdk
    if not p.is_dir():
        raise WhrError(f"$PDK_ROOT/$PDK={p}: process kit '{pdk}' not found")
    return p


def flow_home() -> Path:
    """The OpenROAD-flow-scripts flow folder $FLOW_HOME (its Makefile, platforms/)."""
    return _env_folder("FLOW_HOME")


def tool_caches(root: Path) -> dict:
    """The caches and state files the tools would write under $HOME, moved under
    <root>/build/ (matplotlib's font cache: MPLCONFIGDIR; pip, fontconfig...: XDG_CACHE_HOME;
    yosys's history: XDG_STATE_HOME; KLayout's ~/.klayout, made by `klayout -zz` in the ORFS
    flow: KLAYOUT_HOME), so a run needs no writable HOME.  Set in os.environ
    at import of whr (every subprocess inherits it) and exported by the Makefile."""
    b = Path(root) / "build" / ".home"
    return {"MPLCONFIGDIR": str(b / "matplotlib"), "XDG_CACHE_HOME": str(b / "cache"),
            "XDG_STATE_HOME": str(b / "state"), "KLAYOUT_HOME": str(b / "klayout")}


def need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise WhrError(f"{tool}: not found on PATH")
    return path


def run(cmd: list, cwd, log: Path, fixed: bool = False) -> str:
    """Run cmd in cwd, save stdout+stderr to log, raise WhrError on a non-zero exit.
    No wall-clock limit (a slow machine must not change a result); the tool ends with
    this process (PR_SET_PDEATHSIG); fixed: at the same addresses every run (procs.fixed_addresses)."""
    from .procs import die_with_parent, fixed_addresses
    need(cmd[0])
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)

    def pre():
        die_with_parent()
        if fixed:
            fixed_addresses()
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, preexec_fn=pre)
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise WhrError(f"{cmd[0]}: exit code {p.returncode} (log {log})")
    return p.stdout


def magicrc() -> Path:
    """The kit's Magic setup ($PDK_ROOT/$PDK/libs.tech/magic/<pdk>.magicrc)."""
    rc = pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.magicrc"
    if not rc.is_file():
        raise WhrError(f"{rc}: Magic setup of the kit not found (set PDK_ROOT/PDK)")
    return rc


def magic(script: Path, cwd, log: Path, env_extra: dict | None = None) -> str:
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)], cwd, log, fixed=True)


def check_main(prog: str, doc: str, check, table, argv=None) -> int:
    """The command line of a check of a template's committed LEF (whr.pinaccess,
    whr.escape): `python -m <prog> <template> [--lef FILE]`; prints the table; exit 0 when
    nothing failed, 1 when something did, 2 on bad input (one line naming the cause)."""
    import argparse
    ap = argparse.ArgumentParser(prog=f"python -m {prog}", description=doc.split("\n\n")[0])
    ap.add_argument("template")
    ap.add_argument("--lef", type=Path)
    a = ap.parse_args(argv)
    try:
        rep = check(a.template, a.lef)
    except WhrError as e:
        print(f"{prog.replace('.', ' ')}: {e}", file=sys.stderr)
        return 2
    print(table(rep))
    return 1 if rep["failed"] else 0
