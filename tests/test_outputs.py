"""Safe outputs, determinism and limits by count.

* `whr build` and `whr retarget` with Magic missing or failing exit 2 with one line and
  leave the previous outputs byte for byte, and no new or temporary file;
* the model cache's temporary file is its writer's own: concurrent builds of one cell
  leave a whole pickle and no temporary file, and never rename another writer's file;
* tools end with the process that started them (tools.run, the block flow's sh());
* the block test bench draws every $random from one fixed seed;
* no wall-clock limit is left in src/, block/ or tests/.
"""
import os
import pickle
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT
from whr import library
from whr.errors import WhrError
from whr.template import Template

PY = sys.executable
CELL = "whr__inv_1"
OTHER_TOOLS = ("netgen", "klayout", "ngspice")     # on the test PATH: everything but Magic


# ---------------------------------------------------------------- helpers ---
def snapshot(folder: Path) -> dict:
    """Every entry under folder (hidden ones too): files by their bytes, folders as None."""
    if not folder.exists():
        return {}
    return {str(p.relative_to(folder)): (p.read_bytes() if p.is_file() else None)
            for p in sorted(folder.rglob("*"))}


def temp_files(*folders) -> list:
    return [str(p) for f in folders if f.exists() for p in f.rglob("*")
            if p.name.endswith(".tmp") or ".tmp" in p.suffixes]


@pytest.fixture(params=["magic missing", "magic fails"])
def bad_path(request, tmp_path):
    """A PATH without a working Magic: a bin folder with links to the other tools only, and
    for 'magic fails' a `magic` script that prints a line and exits 1."""
    b = tmp_path / "bin"
    b.mkdir()
    for tool in OTHER_TOOLS:
        where = subprocess.run(["which", tool], capture_output=True, text=True).stdout.strip()
        assert where, f"{tool}: not found on PATH (the test needs it)"
        (b / tool).symlink_to(where)
    if request.param == "magic fails":
        (b / "magic").write_text("#!/bin/sh\necho 'magic: cannot open display' >&2\nexit 1\n")
        (b / "magic").chmod(0o755)
    return request.param, str(b)


def _whr(*args, path=None):
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = path
    return subprocess.run([PY, "-m", "whr.cli", *args], cwd=ROOT, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE)


VERBS = {
    "build": lambda out: ("build", CELL, "--template", "hd272", "--out", str(out)),
    "retarget": lambda out: ("retarget", CELL, "--from", "hd272", "--to", "hs333", "--out", str(out)),
}
PRODUCTS = {   # what a good run writes into --out
    "build": ["gds/whr_hd272.gds", f"mag/{CELL}.mag", "write_mag.tcl", "write_mag.log"],
    "retarget": [f"gds/{CELL}.gds", f"mag/{CELL}.mag", "write_mag.tcl", "write_mag.log"],
}


# ------------------------------------------------------------- CLI outputs ---
@pytest.mark.parametrize("verb", list(VERBS))
def test_cli_without_magic_keeps_previous_outputs(verb, bad_path, tmp_path):
    kind, path = bad_path
    out = tmp_path / "out"
    good = _whr(*VERBS[verb](out))
    assert good.returncode == 0, good.stderr
    for f in PRODUCTS[verb]:
        assert (out / f).is_file(), f
    before = snapshot(out)
    models = [ROOT / "build" / t / "models" for t in ("hd272", "hs333")]

    p = _whr(*VERBS[verb](out), path=path)
    assert p.returncode == 2, (kind, p.returncode, p.stderr)
    assert p.stderr.count("\n") == 1 and p.stderr.startswith(f"whr {verb}: magic"), p.stderr
    assert "Traceback" not in p.stderr
    if kind == "magic missing":
        assert "not found on PATH" in p.stderr
    else:
        assert "exit code 1" in p.stderr and "cannot open display" in p.stderr
    assert snapshot(out) == before, f"{kind}: the previous outputs changed"
    assert not temp_files(out) and not [f for f in temp_files(*models) if CELL in f]

    # and into a folder with no previous outputs: nothing at all is written
    fresh = tmp_path / "fresh"
    p = _whr(*VERBS[verb](fresh), path=path)
    assert p.returncode == 2 and p.stderr.count("\n") == 1, p.stderr
    assert snapshot(fresh) == {}, f"{kind}: {sorted(snapshot(fresh))} left behind"


def test_cli_good_run_replaces_outputs(tmp_path):
    """A good run over previous outputs replaces them (and keeps another cell's .mag)."""
    out = tmp_path / "out"
    assert _whr("build", "whr__inv_4", "--template", "hd272", "--out", str(out)).returncode == 0
    buf = (out / "mag" / "whr__inv_4.mag").read_bytes()
    (out / "write_mag.log").write_text("an old log\n")
    p = _whr("build", CELL, "--template", "hd272", "--out", str(out))
    assert p.returncode == 0, p.stderr
    assert (out / "mag" / "whr__inv_4.mag").read_bytes() == buf
    assert (out / "write_mag.log").read_text() != "an old log\n"
    assert f"load {CELL}" in (out / "write_mag.tcl").read_text()
    # the script names the GDS relative to the folder (no staging path inside)
    assert "gds read gds/whr_hd272.gds" in (out / "write_mag.tcl").read_text()
    assert sorted(snapshot(out)) == sorted(["gds", "mag", "mag/whr__inv_4.mag"] + PRODUCTS["build"])


# ------------------------------------------------------------- the API ---
def test_api_without_magic_writes_nothing(bad_path, tmp_path, monkeypatch, hd272):
    """whr.writers.write_cells and Retargeted.write_mag (their `out` argument), in process."""
    from whr.retarget import retarget
    from whr.writers import write_cells
    kind, path = bad_path
    cells = [library.build(CELL, hd272)]
    res = retarget(CELL, "hd272", Template.load(ROOT / "templates" / "hs333.yaml"))
    good_b, good_r = tmp_path / "b", tmp_path / "r"
    write_cells(cells, hd272, good_b)
    res.write_mag(good_r)
    before = snapshot(tmp_path)
    monkeypatch.setenv("PATH", path)
    for call in (lambda o: write_cells(cells, hd272, o), lambda o: res.write_mag(o)):
        for out in (good_b, good_r, tmp_path / "new"):
            with pytest.raises(WhrError, match="magic"):
                call(out)
    assert snapshot(tmp_path) == before, kind


def test_signoff_cli_keeps_previous_signoff(bad_path, tmp_path, monkeypatch):
    """python -m whr.signoff with Magic missing or failing: exit 2 and the previous
    build/<t>/signoff folder (here under a stand-in root) byte for byte, nothing new."""
    from whr import signoff as so
    kind, path = bad_path
    root = tmp_path / "root"
    (root / "build" / "hd272" / "signoff").mkdir(parents=True)
    (root / "templates").symlink_to(ROOT / "templates")
    prev = root / "build" / "hd272" / "signoff"
    (prev / "signoff.json").write_text('{"previous": "sign-off"}')
    (prev / "magic.log").write_text("the previous log\n")
    before = snapshot(root / "build")
    monkeypatch.setattr(so, "ROOT", root)
    monkeypatch.setenv("PATH", path)
    assert so.main(["hd272", "whr__tap_1", CELL]) == 2
    assert snapshot(root / "build") == before, kind


# --------------------------------------------------------- the model cache ---
def test_model_cache_temp_file_is_the_writers_own(tmp_path, monkeypatch, hd272):
    """Another writer's temporary file (a build of the same cell in another process, half
    written) is neither taken nor removed; the cache is a whole pickle."""
    monkeypatch.setattr(library, "ROOT", tmp_path)
    models = tmp_path / "build" / "hd272" / "models"
    models.mkdir(parents=True)
    other = models / f"{CELL}.tmp"               # the name every writer used before
    other.write_bytes(b"half of another writer's pickle")
    cell = library.build(CELL, hd272)
    assert other.read_bytes() == b"half of another writer's pickle"
    key, cached = pickle.loads((models / f"{CELL}.pkl").read_bytes())
    assert cached.name == cell.name and cached.width == cell.width
    other.unlink()
    assert not temp_files(models)


BUILD_LOOP = """
import sys
from pathlib import Path
from whr import library
from whr.template import Template
library.ROOT = Path(sys.argv[1])                  # the cache under this folder
t = Template.load(sys.argv[2])
cache = library.ROOT / "build" / t.name / "models" / "{cell}.pkl"
for _ in range(int(sys.argv[3])):                 # every round writes the cache again
    cache.unlink(missing_ok=True)
    library.build("{cell}", t)
print("BUILT")
"""


def test_concurrent_model_builds(tmp_path, hd272):
    """Two processes build one cell 25 times each into one cache folder: both finish, the
    cache is a valid pickle of the cell and no temporary file is left."""
    script = tmp_path / "loop.py"
    script.write_text(BUILD_LOOP.replace("{cell}", CELL))
    procs = [subprocess.Popen([PY, str(script), str(tmp_path), str(hd272.path), "25"], cwd=ROOT, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE) for _ in range(2)]
    outs = [p.communicate() for p in procs]
    for p, (so, se) in zip(procs, outs):
        assert p.returncode == 0 and "BUILT" in so, se[-2000:]
    models = tmp_path / "build" / "hd272" / "models"
    key, cell = pickle.loads((models / f"{CELL}.pkl").read_bytes())
    assert cell.name == CELL and cell.width == library.build(CELL, hd272).width and len(key) == 16
    assert sorted(p.name for p in models.iterdir()) == [f"{CELL}.pkl"]


# ------------------------------------------------------- tools end with us ---
PARENT = """
import sys
from pathlib import Path
sys.path.insert(0, sys.argv[3])
kind, log = sys.argv[1], Path(sys.argv[2])
if kind == "tools.run":
    from whr.tools import run
    run(["cat"], log.parent, log)
else:
    import flow
    flow.sh(["cat"], log)
"""


def _children(pid: int, comm: str) -> list:
    """Processes named comm whose parent is pid (from /proc/<n>/stat)."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
        except OSError:
            continue
        name, rest = stat[stat.index("(") + 1:stat.rindex(")")], stat[stat.rindex(")") + 2:].split()
        if name == comm and int(rest[1]) == pid:
            out.append(int(d.name))
    return out


def _alive(pid: int) -> bool:
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        return stat[stat.rindex(")") + 2] not in "ZX"
    except (OSError, IndexError):
        return False


@pytest.mark.parametrize("kind", ["tools.run", "block sh"])
def test_tool_ends_with_its_parent(kind, tmp_path):
    """The parent runs `cat` (which waits on the parent's stdin, kept open here) through
    tools.run / block flow's sh(); the parent is killed with SIGKILL; its `cat` ends too."""
    script = tmp_path / "parent.py"
    script.write_text(PARENT)
    parent = subprocess.Popen([PY, str(script), kind, str(tmp_path / "cat.log"), str(ROOT / "block")],
                              cwd=ROOT, stdin=subprocess.PIPE, stdout=subprocess.DEVNULL,
                              stderr=subprocess.PIPE)
    kids = []
    for _ in range(2000):                         # until the parent has started cat
        kids = _children(parent.pid, "cat")
        if kids or parent.poll() is not None:
            break
        time.sleep(0.005)
    assert kids, f"the parent started no cat: {parent.stderr.read() if parent.poll() is not None else ''}"
    parent.send_signal(signal.SIGKILL)
    parent.wait()
    for _ in range(2000):                         # a count of looks, never a time limit
        if not _alive(kids[0]):
            break
        time.sleep(0.005)
    alive = _alive(kids[0])
    if alive:
        os.kill(kids[0], signal.SIGKILL)
    parent.stdin.close()
    assert not alive, f"{kind}: cat outlived its parent"


# ------------------------------------------------------ the block test bench ---
def _flow():
    sys.path.insert(0, str(ROOT / "block"))
    import flow
    return flow


STUB = """
module {top} (input [7:0] d, input we, input chk, output [7:0] q, output par, output err);
    reg r0, r1, r2, r3, r4, r5, r6, r7, r8;
    assign q = {r7, r6, r5, r4, r3, r2, r1, r0};
    assign par = r8;
    assign err = 1'b0;
    always @(posedge we) $display("WORD %h", d);
endmodule
"""


def _bench_words(flow, tmp: Path, seed: int) -> list:
    tmp.mkdir()
    regs = [f"r{k}" for k in range(9)]
    (tmp / "tb.v").write_text(flow.bench_text(regs, [], seed))
    (tmp / "dut.v").write_text(STUB.replace("{top}", flow.DESIGN))
    c = subprocess.run(["iverilog", "-g2005", "-o", str(tmp / "tb.vvp"), str(tmp / "dut.v"), str(tmp / "tb.v")],
                       capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", str(tmp / "tb.vvp")], capture_output=True, text=True)
    assert re.search(rf"SIM_DONE words=64 fails=\d+ seed={seed}\b", r.stdout), r.stdout[-2000:]
    words = re.findall(r"^WORD (\w+)", r.stdout, re.M)
    assert len(words) == 128, len(words)          # 64 words and their ^ 8'h5a
    return words


def test_block_bench_is_seeded(tmp_path):
    flow = _flow()
    text = flow.bench_text([f"u{k}.IQ" for k in range(9)], [])
    assert text == flow.bench_text([f"u{k}.IQ" for k in range(9)], [])
    calls = re.findall(r"\$random\b\s*(\([^)]*\))?", re.sub(r"//.*", "", text))   # not in comments
    assert calls and all(c == "(seed)" for c in calls), calls
    assert re.search(rf"^\s*seed = {flow.SIM_SEED};", text, re.M)
    # two runs apply the same words; another seed other words (the seed is what they use)
    a = _bench_words(flow, tmp_path / "a", flow.SIM_SEED)
    assert a == _bench_words(flow, tmp_path / "b", flow.SIM_SEED)
    assert a != _bench_words(flow, tmp_path / "c", flow.SIM_SEED + 1)


def test_block_platform_is_staged(tmp_path, monkeypatch):
    """A platform step that fails half way (here: the library GDS of our views) leaves the
    previous views and ORFS platform folders as they were and no temporary folder."""
    flow = _flow()
    monkeypatch.setattr(flow, "views_dir", lambda t: tmp_path / t / "whr")
    monkeypatch.setattr(flow, "platform_dir", lambda t: tmp_path / t / "platform")
    for name, text in (("platform", "the previous platform\n"), ("whr", "the previous views\n")):
        old = tmp_path / "hd272" / name
        old.mkdir(parents=True)
        (old / "config.mk").write_text(text)
    before = snapshot(tmp_path)

    def broken(*a, **k):
        raise flow.Fail("library GDS: broken")
    monkeypatch.setattr(flow, "library_gds", broken)
    with pytest.raises(flow.Fail, match="broken"):
        flow.platform("hd272", [])
    assert snapshot(tmp_path) == before


# --------------------------------------------------------- limits by count ---
WALL_CLOCK = [
    (re.compile(r"\btimeout\s*="), "a timeout argument"),
    (re.compile(r"\btimeout\s*:[^=]*="), "a timeout parameter"),
    (re.compile(r"\.wait\(\s*[\d.]"), "a wait with a time limit"),
    (re.compile(r"Timeout[E]xpired"), "a caught time limit"),
    (re.compile(r"\bsignal\.(alarm|setitimer)\b"), "an alarm"),
    (re.compile(r"pytest\.mark\.time[o]ut"), "a test time limit"),
]


def wall_clock_limits() -> list:
    found = []
    for d in ("src", "block", "tests"):
        for f in sorted((ROOT / d).rglob("*")):
            if not f.is_file() or f.suffix not in (".py", ".tcl", ".mk", ".sh", ".cfg", ".toml"):
                continue
            for n, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
                for rx, what in WALL_CLOCK:
                    if rx.search(line):
                        found.append(f"{f.relative_to(ROOT)}:{n}: {what}: {line.strip()}")
    return found


def test_no_wall_clock_limits():
    """A slow machine must not change a result or fail a check: no run, wait or test
    is limited by seconds (a loop that needs a bound is bounded by a count)."""
    found = wall_clock_limits()
    assert not found, "wall-clock limits left:\n" + "\n".join(found)
