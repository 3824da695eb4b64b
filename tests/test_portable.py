"""Portability: no path of this machine in the repository, the kit and ORFS only
from $PDK_ROOT/$PDK and $FLOW_HOME (a missing one is a one-line error), .ci/run checks every
tool and variable it uses, and the tools run with an empty, read-only HOME."""
import os
import re
import stat
import subprocess
import sys

import pytest

from conftest import ROOT
from whr import Template, WhrError, kitlib, library
from whr.signoff import signoff
from whr.tools import tool_caches
from whr.views import stale_cells

# absolute paths of a machine: the folders this one (or any Linux box) keeps things in,
# written here without their slashes so this file does not name them itself
MACHINE_DIRS = ["work", "opt", "root", "home", "usr" + "/" + "local"]
MACHINE_PATH = re.compile(r"(?<![\w.~$/-])/(?:" + "|".join(MACHINE_DIRS) + r")(?=/|\b)")
TRACKED = ["src", "tests", "block", "lib", "README.md", "Makefile", "cells", "templates", "rules", ".ci"]


def machine_paths(root) -> list:
    """'file:line: text' of every absolute machine path in the tracked files under root."""
    files = subprocess.run(["git", "ls-files", "-z", "--", *TRACKED], cwd=root, check=True,
                           capture_output=True).stdout.decode().split("\0")
    hits = []
    for f in filter(None, files):
        data = (root / f).read_bytes()
        if b"\0" in data:             # binary (PNG, GDS): no text paths
            continue
        for k, line in enumerate(data.decode("utf-8", "replace").splitlines(), 1):
            if MACHINE_PATH.search(line):
                hits.append(f"{f}:{k}: {line.strip()[:120]}")
    return hits


def test_machine_path_pattern():
    for bad in ["x = '/" + "work/shared/anchors'", "(`/" + "opt/pdk`)", "/" + "root/.cache",
                "HOME=/" + "home/me", "PATH=/" + "usr/local/bin"]:
        assert MACHINE_PATH.search(bad), bad
    for ok in ["build/<t>/char_test/work/char.json", "$PDK_ROOT/sky130A", "https://x.org/home/a",
               "../shared/anchors", "ROOT / 'build'", "~/work"]:
        assert not MACHINE_PATH.search(ok), ok


def test_no_machine_paths_in_tracked_files():
    hits = machine_paths(ROOT)
    assert not hits, "absolute machine paths:\n" + "\n".join(hits)


def test_a_test_that_does_not_run_fails(tmp_path):
    """tests/noskip.py (loaded by conftest.py): a test or a module that raises unittest's
    SkipTest, at run time or at collection, is reported as failed, naming the rule."""
    (tmp_path / "test_cannot_run.py").write_text(
        "import unittest\n\n"
        "def test_runs():\n    assert True\n\n"
        "def test_tool_missing():\n    raise unittest.SkipTest('nokit: not found')\n")
    (tmp_path / "test_module_cannot_run.py").write_text(
        "import unittest\nraise unittest.SkipTest('nokit: not found')\n")
    def run(name):
        return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "noskip", "-p",
                               "no:cacheprovider", name], capture_output=True, text=True,
                              cwd=tmp_path, env={**os.environ, "PYTHONPATH": str(ROOT / "tests")})
    p = run("test_cannot_run.py")
    assert p.returncode == 1 and p.stdout.splitlines()[-1].startswith("1 failed, 1 passed"), p.stdout
    assert "test_cannot_run.py::test_tool_missing did not run (Skipped: nokit: not found); nothing may be skipped" \
        in p.stdout, p.stdout
    p = run("test_module_cannot_run.py")          # at collection: an error, the run stops
    assert p.returncode == 2 and "1 error" in p.stdout.splitlines()[-1], p.stdout
    assert "test_module_cannot_run.py did not run" in p.stdout and "nothing may be skipped" in p.stdout


# ------------------------------------------------------------ kit variables ----
def _run(args, env_changes, cwd=ROOT):
    env = dict(os.environ)
    for k, v in env_changes.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True, cwd=cwd, env=env)


@pytest.mark.parametrize("args,changes,named", [
    (["whr.kitcheck", "hd272"], {"PDK_ROOT": None}, "$PDK_ROOT: not set"),
    (["whr.latchtable", "hd272"], {"PDK": "nokit"}, "process kit 'nokit' not found"),
    (["whr.area", "hs333"], {"FLOW_HOME": None}, "$FLOW_HOME: not set"),
    (["whr.area", "hs333"], {"FLOW_HOME": "nokit"}, "$FLOW_HOME=nokit: not a folder"),
    (["whr.views", "hs333"], {"FLOW_HOME": "nokit"}, "$FLOW_HOME=nokit: not a folder"),
])
def test_missing_kit_is_one_line(args, changes, named):
    """No default install path: an unset or wrong kit variable is one line naming it, exit 2,
    and the committed output is left as it was."""
    out = {"whr.latchtable": ROOT / "lib" / "hd272" / "latches.md",
           "whr.area": ROOT / "lib" / "hs333" / "area.md"}.get(args[0])
    before = out.read_bytes() if out else None
    p = _run(args, changes)
    assert p.returncode == 2, p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and named in p.stderr, p.stderr
    if out:
        assert out.read_bytes() == before


def test_kit_liberty_missing_is_one_line(tmp_path):
    """$FLOW_HOME set to a folder without the sky130hs platform: the missing kit Liberty is
    named (the anchors CSV is not used in its place)."""
    p = _run(["whr.area", "hs333"], {"FLOW_HOME": str(tmp_path)})
    assert p.returncode == 2
    assert p.stderr.strip() == (f"whr area: {tmp_path}/platforms/sky130hs/lib/"
                                "sky130_fd_sc_hs__tt_025C_1v80.lib: kit LIB not found")


def test_missing_anchors_is_an_error(monkeypatch, tmp_path):
    """Without ../shared/anchors/kit_cells.csv (the kit's transistor counts) the kit figures
    are an error, not an empty table (datasheet.kit_rows returned {} before)."""
    monkeypatch.setattr(kitlib, "ANCHORS", tmp_path / "kit_cells.csv")
    kitlib._read.cache_clear()
    try:
        with pytest.raises(WhrError, match="kit_cells.csv: anchors CSV not found"):
            kitlib.cells("hd", ["inv_1"])
    finally:
        kitlib._read.cache_clear()


def test_anchors_found_from_the_repository():
    assert kitlib.ANCHORS == ROOT.parent / "shared" / "anchors" / "kit_cells.csv"
    assert kitlib.ANCHORS.is_file()


# ------------------------------------------------------------ .ci/run ----------
CI_TOOLS = ["magic", "netgen", "klayout", "ngspice", "python3.11", "yosys", "openroad", "sta",
            "iverilog", "vvp", "make", "git", "patch"]


def _tool_dir(tmp_path, leave_out=(), extra=()):
    """A PATH folder with the CI tools (but leave_out) and extra coreutils."""
    d = tmp_path / "bin"
    d.mkdir()
    for t in [t for t in CI_TOOLS if t not in leave_out] + list(extra):
        src = subprocess.run(["bash", "-c", f"command -v {t}"], capture_output=True, text=True).stdout.strip()
        assert src, f"{t}: not on this machine's PATH"
        (d / t).symlink_to(src)
    return d


def _ci(path, changes=None, args=("--check",)):
    env = {k: v for k, v in os.environ.items()}
    env.update({k: v for k, v in (changes or {}).items() if v is not None})
    for k, v in (changes or {}).items():
        if v is None:
            env.pop(k, None)
    env["PATH"] = str(path)
    return subprocess.run(["/bin/bash", str(ROOT / ".ci" / "run"), *args], capture_output=True,
                          text=True, env=env, cwd=ROOT)


def test_ci_checks_every_tool(tmp_path):
    ok = _tool_dir(tmp_path)
    p = _ci(ok)
    assert p.returncode == 0, p.stderr
    for t in CI_TOOLS:                      # each one missing is named (openroad/sta: not Debian)
        d = tmp_path / t
        d.mkdir()
        _tool_dir(d, leave_out=[t])
        p = _ci(d / "bin")
        assert p.returncode == 2
        assert p.stderr.strip().splitlines() == [p.stderr.strip()], p.stderr
        assert p.stderr.startswith(f".ci/run: {t} not found on PATH"), p.stderr
        if t in ("openroad", "sta"):
            assert "not a Debian package" in p.stderr


@pytest.mark.parametrize("changes,named", [
    ({"FLOW_HOME": None}, "$FLOW_HOME not set"), ({"PDK_ROOT": None}, "$PDK_ROOT not set"),
    ({"FLOW_HOME": "nokit"}, "$FLOW_HOME=nokit: not a folder"),
    ({"PDK": "nokit"}, "nokit: not a folder")])
def test_ci_checks_kit_variables(tmp_path, changes, named):
    p = _ci(_tool_dir(tmp_path), changes)
    assert p.returncode == 2 and named in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr


def test_ci_installs_missing_debian_tools(tmp_path):
    """Tools Debian packages (yosys, vvp from iverilog) missing: .ci/run calls apt-get
    install with each package; here a stand-in apt-get that fails, so each tool is still
    missing, named with its package, and the run stops (exit 2) before make test."""
    d = _tool_dir(tmp_path, leave_out=["yosys", "vvp"], extra=["id", "cat", "env"])
    log = tmp_path / "apt.log"
    (d / "apt-get").write_text(f"#!/bin/bash\necho \"$*\" >> {log}\n[ \"$1\" = update ] && exit 0\nexit 100\n")
    (d / "apt-get").chmod(0o755)
    (d / "sudo").write_text("#!/bin/bash\n[ \"$1\" = -n ] && shift\nexec \"$@\"\n")
    (d / "sudo").chmod(0o755)
    p = _ci(d, args=())
    assert p.returncode == 2, p.stderr
    calls = log.read_text().splitlines()
    assert calls[0].startswith("update") and len(calls) == 3, calls
    assert [c.split()[0] for c in calls[1:]] == ["install"] * 2, calls
    assert [c.split()[-1] for c in calls[1:]] == ["yosys", "iverilog"], calls
    err = p.stderr.strip().splitlines()
    assert ".ci/run: apt-get install yosys failed" in err and ".ci/run: apt-get install iverilog failed" in err
    assert err[-2:] == [".ci/run: yosys not found on PATH (Debian package: yosys)",
                        ".ci/run: vvp not found on PATH (Debian package: iverilog)"], err


def test_ci_uses_the_installed_tool(tmp_path):
    """A stand-in apt-get that installs yosys: .ci/run finds it afterwards and goes on to
    the variable checks (here $FLOW_HOME unset, so it stops there, before make test)."""
    d = _tool_dir(tmp_path, leave_out=["yosys"], extra=["id", "env"])
    real = subprocess.run(["bash", "-c", "command -v yosys"], capture_output=True, text=True).stdout.strip()
    (d / "apt-get").write_text(f"#!/bin/bash\n[ \"$1\" = update ] && exit 0\n"
                               f"[ \"${{@: -1}}\" = yosys ] && exec /bin/ln -s {real} {d}/yosys\nexit 100\n")
    (d / "apt-get").chmod(0o755)
    (d / "sudo").write_text("#!/bin/bash\n[ \"$1\" = -n ] && shift\nexec \"$@\"\n")
    (d / "sudo").chmod(0o755)
    p = _ci(d, {"FLOW_HOME": None}, args=())
    assert p.returncode == 2
    assert p.stderr.strip().splitlines() == [".ci/run: apt-get install yosys", ".ci/run: $FLOW_HOME not set"], p.stderr
    assert (d / "yosys").is_symlink()


# ------------------------------------------------------------ empty HOME -------
def test_makefile_exports_tool_caches(tmp_path):
    mk = tmp_path / "show.mk"
    mk.write_text("show:\n\t@echo \"$$MPLCONFIGDIR|$$XDG_CACHE_HOME|$$XDG_STATE_HOME|$$KLAYOUT_HOME\"\n")
    p = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", str(mk), "show"],
                       cwd=ROOT, capture_output=True, text=True, check=True)
    want = tool_caches(ROOT)
    assert p.stdout.strip().split("|") == [want["MPLCONFIGDIR"], want["XDG_CACHE_HOME"],
                                           want["XDG_STATE_HOME"], want["KLAYOUT_HOME"]]
    assert all(v.startswith(str(ROOT / "build") + "/") for v in want.values())


def test_klayout_gui_mode_writes_nothing_under_home(tmp_path):
    """`klayout -zz` (the ORFS flow's GDS merge) makes ~/.klayout unless KLAYOUT_HOME says
    otherwise: with the environment `import whr` sets, HOME stays empty."""
    home = tmp_path / "home"
    home.mkdir()
    script = tmp_path / "hello.rb"
    script.write_text("puts 'hello'\n")
    env = {**os.environ, **tool_caches(ROOT), "HOME": str(home)}
    p = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                       cwd=tmp_path, env=env)
    assert p.returncode == 0 and "hello" in p.stdout, p.stderr
    assert list(home.iterdir()) == []
    assert os.environ["KLAYOUT_HOME"] == tool_caches(ROOT)["KLAYOUT_HOME"]     # set by import whr


@pytest.fixture(scope="module")
def signed_hd272():
    t = Template.load(ROOT / "templates" / "hd272.yaml")
    gds = ROOT / "build" / "hd272" / "signoff" / "hd272.gds"
    cells = {n: library.build(n, t) for n in library.cell_names()}
    if not gds.exists() or stale_cells(cells, gds):
        signoff(list(cells.values()), t, gds.parent, "hd272")
    assert not stale_cells(cells, gds)
    return gds


def test_cli_with_empty_readonly_home(tmp_path, signed_hd272):
    """`whr build` (gdstk + Magic) and `python -m whr.views` on one cell (iverilog, yosys,
    matplotlib for the datasheet picture, the kit's Liberty) with HOME an empty read-only
    folder and no cache variables set: both pass and nothing is written under HOME (before,
    matplotlib's font cache and yosys's history went there)."""
    home = tmp_path / "home"
    home.mkdir()
    home.chmod(stat.S_IRUSR | stat.S_IXUSR)
    env = {k: v for k, v in os.environ.items()
           if k not in ("MPLCONFIGDIR", "XDG_CACHE_HOME", "XDG_STATE_HOME", "XDG_CONFIG_HOME",
                        "KLAYOUT_HOME")}
    env["HOME"] = str(home)
    try:
        for args in (["whr.cli", "build", "whr__inv_1", "--template", "hd272"],
                     ["whr.views", "hd272", "whr__inv_1"]):
            p = subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True,
                               cwd=tmp_path, env=env)
            assert p.returncode == 0, (args, p.stdout[-2000:], p.stderr[-2000:])
            assert list(home.rglob("*")) == [], (args, list(home.rglob("*")))
    finally:
        home.chmod(0o755)
    png = ROOT / "build" / "hd272" / "views" / "lib" / "datasheets" / "whr__inv_1.png"
    assert png.is_file() and png.stat().st_size > 1000
    caches = tool_caches(ROOT)
    assert any(os.scandir(caches["MPLCONFIGDIR"]))          # matplotlib's cache went to build/
    assert (os.path.isfile(os.path.join(caches["XDG_STATE_HOME"], "yosys", "history")))
