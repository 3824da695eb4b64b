"""The characteriser (whr.char) runs safely: a run on some cells keeps every other cell of the
Liberty; the corners are written to temporary files, checked, then renamed together; the
pool workers and their ngspice end with the run (SIGTERM, Ctrl-C); every ngspice deck runs
one thread; tap and fill cells are in the Liberty as the kit's decap cells are.
"""
import os
import re
import shutil
import signal
import subprocess
import sys
import time

import pytest

from conftest import ROOT
from whr import library
from whr.char import bench, resim
from whr.corners import CORNERS
from whr.spice import model_lines
from whr.char.liberty import cell_names, read_liberty
from whr.char.run import characterise
from whr.errors import WhrError
from whr.signoff import fresh
from whr.template import Template
from whr.tools import pdk_root

T = "hd272"
OUT = ROOT / "build" / T / "char_safe"
LIB = ROOT / "lib" / T
TEMPLATES = ("hd272", "hs333")
PHYSICAL = ("whr__fill_1", "whr__fill_2", "whr__fill_4", "whr__tap_1")


@pytest.fixture(scope="module")
def signed():
    """The hd272 sign-off (its .mag files are the characteriser's input): `make test` runs
    it first; run here only if its output is stale."""
    if not fresh(T):
        from whr.signoff import signoff
        t = Template.load(ROOT / "templates" / f"{T}.yaml")
        signoff([library.build(n, t) for n in library.cell_names()], t, ROOT / "build" / T / "signoff", T)
    OUT.mkdir(parents=True, exist_ok=True)
    return T


def _groups(text: str) -> dict:
    """cell name -> its group's text (from its head line to its closing brace)."""
    return {n: re.search(rf'^    cell \("{re.escape(n)}"\) \{{\n.*?^    \}}\n', text, re.S | re.M)[0]
            for n in cell_names(text)}


def _lib_copy(tmp_path):
    d = tmp_path / "lib"
    d.mkdir()
    for c in CORNERS:
        shutil.copy2(LIB / f"whr_{T}__{c}.lib", d)
    return d


# --------------------------------------------------------- the library never shrinks ----
def test_run_on_one_cell_keeps_every_other_cell_and_the_full_run_bytes(signed, tmp_path):
    """whr.char on whr__inv_1 alone, into a copy of lib/hd272: every committed cell is still
    there, every other group byte-identical, inv_1's group regenerated equal, so the file
    is byte-identical to the committed one (cell order, templates, header of a full run)."""
    lib = _lib_copy(tmp_path)
    rep = characterise(T, ["whr__inv_1"], lib_dir=lib, work=OUT / "one_cell", workers=2)
    assert rep["ok"], rep
    assert set(rep["liberty"]) == set(CORNERS)
    for c in CORNERS:
        committed = (LIB / f"whr_{T}__{c}.lib").read_text()
        made = (lib / f"whr_{T}__{c}.lib").read_text()
        assert cell_names(made) == cell_names(committed), c
        assert len(cell_names(made)) > 10
        mine, theirs = _groups(made), _groups(committed)
        for n in theirs:
            assert mine[n] == theirs[n], (c, n)
        assert made == committed, c
        assert sorted(p.name for p in lib.iterdir()) == sorted(f"whr_{T}__{k}.lib" for k in CORNERS)


# -------------------------------------------- every corner checked, then all renamed ----
def test_failed_check_of_the_second_corner_changes_neither_file(signed, tmp_path, monkeypatch):
    """The re-simulation check of the ss corner fails (the check reads the temporary file):
    neither corner's file is replaced (same inode, same bytes), no temporary file is left,
    and the report says no Liberty was written."""
    lib = _lib_copy(tmp_path)
    before = {p.name: (p.stat().st_ino, p.read_bytes()) for p in lib.iterdir()}
    real = resim.check
    seen = []

    def failing(path, record):
        out = real(path, record)
        seen.append(str(path))
        if "ss_100C_1v60" in os.path.basename(path):
            out["ok"] = False
        return out
    monkeypatch.setattr(resim, "check", failing)
    rep = characterise(T, ["whr__inv_1"], lib_dir=lib, work=OUT / "ss_fails", workers=2)
    assert not rep["ok"] and rep["liberty"] == {}
    # both corners were checked, on temporary files beside the targets
    assert len(seen) == 2 and all(os.path.dirname(p) == str(lib) for p in seen)
    assert all(os.path.basename(p).startswith(".") and p.endswith(".tmp") for p in seen), seen
    after = {p.name: (p.stat().st_ino, p.read_bytes()) for p in lib.iterdir()}
    assert after == before


def test_damaged_existing_liberty_is_one_error_and_nothing_is_written(signed, tmp_path):
    """The file a run on some cells would merge into is cut in the middle of a cell group:
    the run stops with an error naming it (its other cells cannot be carried over), both
    corners' files stay as they were, no temporary file is left."""
    lib = _lib_copy(tmp_path)
    ss = lib / f"whr_{T}__ss_100C_1v60.lib"
    text = ss.read_text()
    ss.write_text(text[:text.index('    cell ("whr__dlat_1")') + 200])
    before = {p.name: (p.stat().st_ino, p.read_bytes()) for p in lib.iterdir()}
    with pytest.raises(WhrError, match=re.escape(str(ss))):
        characterise(T, ["whr__inv_1"], lib_dir=lib, work=OUT / "damaged", workers=2)
    assert {p.name: (p.stat().st_ino, p.read_bytes()) for p in lib.iterdir()} == before


# ---------------------------------------------------- workers end with the run ----------
def _children() -> dict:
    """pid -> (ppid, name, cwd) of every process of this user."""
    out = {}
    for d in os.listdir("/proc"):
        if not d.isdigit():
            continue
        try:
            stat = open(f"/proc/{d}/stat").read()
            cwd = os.readlink(f"/proc/{d}/cwd")
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        state, ppid = stat[stat.rindex(")") + 2:].split()[:2]
        if state != "Z":                       # a zombie runs nothing
            out[int(d)] = (int(ppid), name, cwd)
    return out


def _descendants(pid: int, procs: dict) -> set:
    out, todo = set(), [pid]
    while todo:
        p = todo.pop()
        kids = {k for k, (pp, _, _) in procs.items() if pp == p}
        out |= kids
        todo += list(kids)
    return out


def _ours(procs: dict) -> set:
    """ngspice runs of this repository's characteriser work folder (wherever they are
    parented now)."""
    work = str(ROOT / "build" / T / "char")
    return {p for p, (_, name, cwd) in procs.items() if name == "ngspice" and cwd.startswith(work)}


def _start_and_stop(sig: int, group: bool, tmp_path):
    """Start `python -m whr.char hd272 whr__dlat_1`, poll until pool workers run ngspice,
    send `sig` (to the process, or to its process group as Ctrl-C does), poll until the
    process has ended; return (exit code, stderr, the pids that were running, the pids of
    those still running).  Output goes to files, not pipes: an orphaned worker would hold a
    pipe open."""
    err_path = tmp_path / "stderr"
    with open(tmp_path / "stdout", "w") as out, open(err_path, "w") as err:
        # SIGINT as a terminal has it: a shell's background job (a CI started with `&`)
        # inherits it ignored, and Python then keeps ignoring it
        p = subprocess.Popen([sys.executable, "-m", "whr.char", T, "whr__dlat_1"], cwd=ROOT,
                             stdout=out, stderr=err, text=True, start_new_session=True,
                             preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        running = set()
        for _ in range(3000):                  # the model is cached: RC extraction, then the pool
            time.sleep(0.1)
            procs = _children()
            kids = _descendants(p.pid, procs)
            workers = {k for k in kids if procs[k][0] == p.pid}
            spice = {k for k in kids if procs[k][1] == "ngspice"}
            if len(workers) >= 2 and spice:
                running = kids
                break
            assert p.poll() is None, err_path.read_text()
        assert running, "the characteriser never ran ngspice in its workers"
        if group:
            os.killpg(p.pid, sig)
        else:
            os.kill(p.pid, sig)
        for _ in range(600):
            if p.poll() is not None:
                break
            time.sleep(0.05)
        left = running
        for _ in range(100):                   # PR_SET_PDEATHSIG: the kernel ends them
            procs = _children()
            left = (running & set(procs)) | _ours(procs)
            if not left:
                break
            time.sleep(0.05)
        return p.poll(), err_path.read_text(), running, left
    finally:
        try:                                   # whatever is left of the run (a failed test)
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        p.wait()


def test_sigterm_to_the_characteriser_ends_its_workers_and_ngspice(signed, tmp_path):
    rc, err, running, left = _start_and_stop(signal.SIGTERM, group=False, tmp_path=tmp_path)
    assert not left, (sorted(left), err)
    assert rc == 143, err
    assert "Traceback" not in err, err
    assert err.strip().splitlines()[-1] == \
        "whr char: interrupted by SIGTERM: workers ended, no Liberty file changed", err


def test_sigkill_to_the_characteriser_ends_its_workers_and_ngspice(signed, tmp_path):
    """No handler runs on SIGKILL: the kernel ends the workers (PR_SET_PDEATHSIG) and they
    their ngspice."""
    rc, err, running, left = _start_and_stop(signal.SIGKILL, group=False, tmp_path=tmp_path)
    assert rc == -signal.SIGKILL, err
    assert not left, (sorted(left), err)


def test_ctrl_c_ends_the_characteriser_with_one_line(signed, tmp_path):
    rc, err, running, left = _start_and_stop(signal.SIGINT, group=True, tmp_path=tmp_path)
    assert not left, (sorted(left), err)
    assert rc == 130, err
    assert "Traceback" not in err and "KeyboardInterrupt" not in err, err
    assert [ln for ln in err.splitlines() if not ln.startswith("char hd272: ")] == \
        ["whr char: interrupted by SIGINT: workers ended, no Liberty file changed"], err


# ------------------------------------------------------ one thread per ngspice run ------
def _max_threads(deck_text: str, work) -> int:
    """Run a deck in ngspice and return the most threads its process had (sampled)."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(pdk_root() / "libs.tech" / "combined" / "spinit", work / ".spiceinit")
    (work / "d.spice").write_text(deck_text)
    p = subprocess.Popen(["ngspice", "-b", "d.spice"], cwd=work, stdout=subprocess.DEVNULL,
                         stderr=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    most = 0
    for _ in range(400):                       # the deck runs ~1 s
        try:
            most = max(most, len(os.listdir(f"/proc/{p.pid}/task")))
        except OSError:
            break
        if p.poll() is not None:
            break
        time.sleep(0.01)
    p.wait()
    assert p.returncode == 0
    return most


def test_every_bench_deck_sets_one_thread_and_ngspice_runs_one(signed, tmp_path):
    """bench.deck puts `set num_threads=1` first in every .control block: with it ngspice
    runs one thread; without it (OMP_NUM_THREADS=1 alone) this ngspice runs two."""
    c = CORNERS["tt_025C_1v80"]
    (tmp_path / "inv.spice").write_text("XM1 out in vdd vdd sky130_fd_pr__pfet_01v8\n")
    head = ["* one-thread check", *model_lines(c, tmp_path / "inv.spice"),
            "Vdd vdd 0 1.8", "Vin in 0 pulse(0 1.8 0 10p 10p 1n 2n)",
            "XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            "XM2 out in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15", "C1 out 0 1f"]
    text = bench.deck(head, ["tran 1p 200n"])
    control = text[text.index(".control"):]
    assert control.splitlines()[1] == "set num_threads=1"
    assert _max_threads(text, tmp_path / "one") == 1
    assert _max_threads(text.replace("set num_threads=1\n", ""), tmp_path / "two") == 2
    # and the decks a characterisation wrote (the one-cell runs above, or run one now)
    decks = list(OUT.rglob("bench.spice"))
    if not decks:
        characterise(T, ["whr__inv_1"], lib_dir=tmp_path / "lib", work=OUT / "decks", workers=2)
        decks = list(OUT.rglob("bench.spice"))
    assert decks
    for d in decks:
        lines = d.read_text().splitlines()
        k = lines.index(".control")
        assert lines[k + 1] == "set num_threads=1", d


# ---------------------------------------------------- tap and fill in the Liberty ------
def _lef_sizes(tname: str) -> dict:
    text = (ROOT / "lib" / tname / f"whr_{tname}.lef").read_text()
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M):
        w, h = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", m[2]).groups()
        pins = re.findall(r"^  PIN (\S+)", m[2], re.M)
        out[m[1]] = (float(w) * float(h), pins)
    return out


@pytest.mark.parametrize("tname", TEMPLATES)
def test_tap_and_fill_cells_are_in_the_liberty_with_the_lef_area(tname):
    """As the kit's decap cells: area (= the LEF SIZE), a footprint, leakage, the LEF's
    supply pins as pg_pins (rails with their bias pin, wells on the device layer), no signal
    pin, no timing."""
    lef = _lef_sizes(tname)
    for c in CORNERS:
        lib = read_liberty(ROOT / "lib" / tname / f"whr_{tname}__{c}.lib")
        for name in PHYSICAL:
            cells = lib.find("cell", name)
            assert len(cells) == 1, (tname, c, name)
            g = cells[0]
            area, pins = lef[name]
            assert float(g.attrs["area"]) == pytest.approx(area, abs=1e-6), (tname, c, name)
            assert g.attrs["cell_footprint"] == re.sub(r"_\d+$", "", name)
            assert float(g.attrs["cell_leakage_power"]) == 0.0
            assert not g.find("pin") and not g.find("timing") and not g.find("leakage_power")
            pg = {p.args[0]: p.attrs for p in g.find("pg_pin")}
            assert sorted(pg) == sorted(pins) == ["VGND", "VNB", "VPB", "VPWR"], (name, pins)
            assert pg["VPWR"]["pg_type"] == "primary_power" and pg["VPWR"]["related_bias_pin"] == "VPB"
            assert pg["VGND"]["pg_type"] == "primary_ground" and pg["VGND"]["related_bias_pin"] == "VNB"
            assert pg["VPB"]["pg_type"] == "nwell" and pg["VNB"]["pg_type"] == "pwell"
            assert all(pg[w]["physical_connection"] == "device_layer" for w in ("VPB", "VNB"))


def _files():
    return [ROOT / "lib" / t / f"whr_{t}__{c}.lib" for t in TEMPLATES for c in CORNERS]


def test_opensta_reads_both_templates_liberty_with_tap_and_fill(tmp_path):
    for f in _files():
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {f}\n"
                          + "".join(f'puts "HAS {n} [llength [get_lib_cells */{n}]]"\n' for n in PHYSICAL)
                          + "exit\n")
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        assert p.returncode == 0 and not re.search(r"warning|error", p.stdout, re.I), (f, p.stdout)
        for n in PHYSICAL:
            assert f"HAS {n} 1" in p.stdout, (f, p.stdout)


def test_yosys_reads_both_templates_liberty_with_tap_and_fill(tmp_path):
    for f in _files():
        n = len(read_liberty(f).find("cell"))
        p = subprocess.run(["yosys", "-p", f"read_liberty -lib {f}; select -list {' '.join('=' + n for n in PHYSICAL)}"],
                           cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        assert p.returncode == 0 and not re.search(r"warning|error", p.stdout, re.I), (f, p.stdout)
        assert f"Imported {n} cell types from liberty file." in p.stdout, (f, p.stdout)
        for name in PHYSICAL:
            assert re.search(rf"^{name}$", p.stdout, re.M), (f, name, p.stdout)
