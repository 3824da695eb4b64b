"""The retargeted hs333 library: extraction, functional checks at tt and ss, the Liberty
regenerated equal to the committed lib/hs333/*.lib, and its re-simulated arcs: each within
10 % of the table and a copy with cell_rise halved failing them.

One fixture, for the whole test run, characterises every signed-off hs333 cell (whr.char, the same run as
`make char-hs333`) into build/hs333/char_test/; the must-fail benches live in test_char.py
(hd272), they test the checker, not the template.
"""
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, record_check, record_damage
from whr import library
from whr.corners import CORNERS
from whr.char.liberty import read_liberty, without_cells
from whr.char import resim
from whr.char.run import characterise
from whr.signoff import fresh

T = "hs333"
OUT = ROOT / "build" / T / "char_test"


@pytest.fixture(scope="module")
def char():
    if not fresh(T):     # `make test` runs it first
        from whr.signoff import signoff
        from whr.template import Template
        t = Template.load(ROOT / "templates" / f"{T}.yaml")
        signoff([library.build(n, t) for n in library.cell_names()], t,
                ROOT / "build" / T / "signoff", T)
    shutil.rmtree(OUT, ignore_errors=True)
    return characterise(T, lib_dir=OUT / "lib", work=OUT / "work", multibit="check")


def test_every_hs333_cell_passes_its_check_at_both_corners(char):
    assert set(char["cells"]) == set(library.cell_names())
    for name, r in char["cells"].items():
        assert set(r["corners"]) == set(CORNERS), name
        for c, e in r["corners"].items():
            assert e["ok"], (name, c, e.get("func"), e.get("fails"))
    assert char["ok"]


def test_committed_hs333_liberty_equals_the_regenerated(char):
    for c in CORNERS:
        made = OUT / "lib" / f"whr_{T}__{c}.lib"
        committed = ROOT / "lib" / T / made.name
        # the multi-bit latches' tables come from make char-hs333 (bit by bit); the fixture
        # checks them functionally and re-simulates one arc against the committed file
        # and so the latches of more than whr.library.CHECK_DEVICES devices (make char-hs333)
        mb = [n for n, r in char["cells"].items() if r["tables"] == "committed"]
        assert {"whr__mbl4_slit", "whr__hdlat_1"} <= set(mb)
        assert all(char["cells"][n]["corners"][c]["resim"]["ok"] for n in mb)
        assert without_cells(committed.read_text(), mb) == made.read_text(), \
            f"{committed} is stale (run make char-{T})"
    record_check(T, "Liberty committed", f"{len(CORNERS)} corners equal the regenerated "
                 f"({len(mb)} latches' tables re-simulated, not regenerated)")


def test_committed_hs333_latch_leakage_is_the_settled_static_power(char):
    """Every `when` of every latch at both corners against a settled DC operating point of the
    same state: the latches whose tables the check mode keeps within resim.LEAK_TOL of this
    run's figure (the must-fail cases are in test_char.py), the others regenerated."""
    latches = sorted(n for n, r in char["cells"].items() if r["kind"] in ("latch", "mlatch"))
    kept = [n for n in latches if char["cells"][n]["tables"] == "committed"]
    assert {"whr__dlat_1", "whr__hdlat_1", "whr__mbl4_slit"} <= set(latches) and "whr__dlat_1" not in kept
    n = 0
    for name in latches:
        for c in CORNERS:
            e = char["cells"][name]["corners"][c]
            if name in kept:
                chk = e["leak_check"]
                assert chk["ok"] and not chk["missing"] and len(chk["states"]) == 6, (name, c, chk)
                n += len(chk["states"])
            else:
                cell = read_liberty(OUT / "lib" / f"whr_{T}__{c}.lib").find("cell", name)[0]
                have = {g.attrs["when"]: float(g.attrs["value"]) for g in cell.find("leakage_power")}
                want = e["leakage_when_nW"]
                assert set(have) == set(want) and len(want) == 6, (name, c)
                assert all(abs(have[w] - want[w]) <= 1e-9 + 1e-6 * want[w] for w in want), (name, c)
                n += len(want)
    assert n == 6 * len(latches) * len(CORNERS)
    record_check(T, "Liberty leakage settled", f"{n} leakage states of {len(latches)} latches at "
                 f"{len(CORNERS)} corners ({len(kept)} against the committed file within "
                 f"{resim.LEAK_TOL:.0%})")


def test_opensta_reads_the_hs333_liberty_cleanly(char):
    files = [OUT / "lib" / f"whr_{T}__{c}.lib" for c in CORNERS]
    script = OUT / "sta_read.tcl"
    script.write_text("".join(f"read_liberty {f}\n" for f in files)
                      + 'puts "LIBCELLS [llength [get_lib_cells */*]]"\nexit\n')
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    assert not re.search(r"warning|error", p.stdout, re.I), p.stdout
    n = sum(len(read_liberty(f).find("cell")) for f in files)
    assert f"LIBCELLS {n}" in p.stdout, p.stdout
    record_check(T, "OpenSTA reads Liberty", f"{n} cells in {len(files)} files, no warning")


def _records(char):
    for name, r in char["cells"].items():
        for c, e in r["corners"].items():
            if "resim_record" in e:
                yield name, c, e


def _lib_of(char, name, corner):
    checked = {n for n, r in char["cells"].items() if r["tables"] == "committed"}
    return (ROOT / "lib" / T if name in checked else OUT / "lib") / f"whr_{T}__{corner}.lib"


def test_hs333_halved_delay_fails_the_resimulation_check(char):
    n = 0
    for name, c, e in _records(char):
        rec = e["resim_record"]
        good = resim.check(_lib_of(char, name, c), rec)
        assert good["ok"], (name, c, good)
        bad = resim.scaled_copy(_lib_of(char, name, c), OUT / f"halved_{name}_{c}.lib", rec, "cell_rise", 0.5)
        chk = resim.check(bad, rec)
        assert not chk["tables"]["cell_rise"]["ok"] and chk["tables"]["cell_fall"]["ok"], (name, c, chk)
        n += 1
    assert n == 2 * sum(1 for r in char["cells"].values() if r["kind"] in ("comb", "latch", "celem", "mlatch"))
    record_damage("liberty-delay", f"arc re-simulation ({n} arcs, {T} cell_rise x0.5)")
