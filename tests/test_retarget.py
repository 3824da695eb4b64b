"""The hs333 template and the retargeter (hd272 -> hs333)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, record_damage
from whr import Template, WhrError, library, retarget
from whr.audit import device_w, fingers
from whr.chains import Island
from whr.refold import finger_limits, fold_count, refold
from whr.signoff import passed, signoff

RF = ROOT / "tests" / "cases" / "refold"
MUST_BE_CLEAN = ["whr__tap_1", "whr__inv_1", "whr__fill_1", "whr__xor2_1", "whr__maj3_1", "whr__dice_1"]


@pytest.fixture(scope="module")
def hs333():
    return Template.load(ROOT / "templates" / "hs333.yaml")


def test_hs333_template_numbers(hs333):
    assert hs333.site == "unit" and hs333["row"]["site_double"] == "unitdbl"
    assert hs333.site_width == 480 and hs333.height == 3330
    assert hs333.rails == {"VGND": (0, 490), "VPWR": (3330, 490)}
    assert hs333.y_of(3) == 1295 and hs333.x_of(2) == 960     # kit hs met1 track 0.185 + 3 x 0.37
    assert hs333.model("pmos") == "sky130_fd_pr__pfet_01v8" and hs333.magic_type("pmos") == "pmos"
    assert hs333.model("nmos") == "sky130_fd_pr__nfet_01v8"
    assert hs333["implants"]["hvtp"] is None and hs333["band2"]["hvtp_bottom"] is None


def test_taller_row_allows_wider_fingers(hd272, hs333):
    hd, hs = finger_limits(hd272), finger_limits(hs333)
    assert hs["nmos"][1] > hd["nmos"][1] and hs["pmos"][1] > hd["pmos"][1]
    assert (hd["nmos"][1], hd["pmos"][1]) == (420, 635)
    assert (hs["nmos"][1], hs["pmos"][1]) == (625, 965)


@pytest.mark.parametrize("name", library.cell_names())
def test_retargeted_cell_keeps_total_w_and_swaps_flavour(hd272, hs333, name):
    src, dst = library.build(name, hd272), library.build(name, hs333)
    assert device_w(dst) == device_w(src)                 # from the geometry, nm exact
    assert dst.width % hs333.site_width == 0
    assert not dst.layer_rects("hvtp")
    for d in dst.devices:
        assert d.model == hs333.model(d.kind)
    for f in fingers(dst):                                # every finger inside the hs333 band
        if dst.band == 2:
            lo, hi = finger_limits(hs333)[f["kind"]]
            assert lo <= f["y1"] - f["y0"] <= hi, (f["dev"], f["y1"] - f["y0"])
    for r in dst.rects:                                   # on the 5 nm grid
        assert all(v % 5 == 0 for v in r.box), r


def test_hs333_cdl_is_derived_from_the_hand_cdl(hs333):
    for name in ("whr__inv_1", "whr__xor2_1", "whr__dice_1"):
        hand = library.cdl_path(name).read_text()
        text = library.cdl_path(name, hs333).read_text()
        lines = lambda s: [ln for ln in s.splitlines() if ln[:1] in "Xx"]
        assert not any("pfet_01v8_hvt" in ln for ln in lines(text))
        assert any("pfet_01v8_hvt" in ln for ln in lines(hand))
        dev = lambda s: sorted(re.sub(r"sky130_fd_pr__pfet_01v8(_hvt)?", "P", ln)
                               for ln in s.splitlines() if ln[:1] in "Xx")
        assert dev(text) == dev(hand)             # same devices, nets and W: only the model differs
    lib_text = __import__("whr.lib", fromlist=["collected_cdl"]).collected_cdl(["whr__inv_1"], "hs333")
    assert "derived from the hand-written" in lib_text and "pfet_01v8 " in lib_text


def test_hs333_signoff_clean(hs333, tmp_path):
    """Magic drc(full) and the kit KLayout deck find nothing; netgen matches every cell
    against the derived schematic, in wraps and in the abutment array."""
    cells = [library.build(n, hs333) for n in MUST_BE_CLEAN]
    rep = signoff(cells, hs333, tmp_path, "hs333t")
    for n in MUST_BE_CLEAN:
        r = rep[f"{n}__wrap"]
        assert r["magic_drc"] == 0 and r["klayout_drc"] == 0, (n, r)
        want = "match" if r["devices"] else "empty"
        assert r["lvs_cell"] == want and r["lvs_wrap"] == want, (n, r)
    assert rep["hs333t__array"]["magic_drc"] == 0 and rep["hs333t__array"]["lvs_wrap"] == "match"
    assert passed(rep)


def test_api_and_cli_write_mag(hs333):
    res = retarget("whr__inv_1", "hd272", Template.load(ROOT / "templates" / "hs333.yaml"))
    mag = res.write_mag()
    text = Path(mag).read_text()
    assert "<< scpmos >>" in text and "pmoshvt" not in text     # hd272: << scpmoshvt >>
    assert (mag.parents[1] / "gds" / "whr__inv_1.gds").exists()
    r = subprocess.run([sys.executable, "-m", "whr.cli", "retarget", "cells/whr__xor2_1.py",
                        "--from", "hd272", "--to", "hs333"], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    assert Path(r.stdout.strip()).name == "whr__xor2_1.mag" and Path(r.stdout.strip()).exists()


# ---------------------------------------------------------------- re-folding ----
def test_fold_count():
    assert fold_count(1350, 150, 965, "x") == 2            # 2 x 0.675
    assert fold_count(900, 150, 965, "x") == 1
    assert fold_count(900, 150, 635, "x") == 2             # hd272: 2 x 0.45
    with pytest.raises(WhrError, match="equal fingers"):
        fold_count(600, 360, 420, "x")                     # 2 x 0.30 is below the nfet minimum


def test_refold_names_uncontacted_nodes_and_checks_pairing(hd272):
    # hs333-sized pfet before a series node: on hd272 it splits in two and must contact '.'
    rows, widths, folds = refold(hd272, "t", [[Island(p="VPWR MP7:A . MP8:B Y")]],
                                 {"MP7": 0.9}, {"nmos": 0.42, "pmos": 0.63})
    specs = [i.p for i in rows[0]]
    # at the chain start the two fingers start from the series node, so they end on it
    # again; MP8 (0.63) then differs in W from MP7 (0.45): cut there (poly.7)
    assert specs == ["rf1 MP7:A VPWR MP7:A rf1", "rf1 MP8:B Y"], specs
    assert folds["MP7"]["nf_to"] == 2 and widths["MP7"] == 0.45
    rows, _, _ = refold(hd272, "t", [[Island(p="VPWR MP7:A . MP8:B Y")]],
                        {"MP7": 0.9, "MP8": 0.45}, {"nmos": 0.42, "pmos": 0.63})
    assert [i.p for i in rows[0]] == ["rf1 MP7:A VPWR MP7:A rf1 MP8:B Y"]
    with pytest.raises(WhrError, match="no finger group on the same gate columns"):
        refold(hd272, "t", [[Island(n="VGND MN1:A Y MN1:A VGND", p="VPWR MP1:A Y")]],
               {"MP1": 0.9}, {"nmos": 0.42, "pmos": 0.63})
    with pytest.raises(WhrError, match="cannot both be folded"):   # MN1 would be 2 x 0.21
        refold(hd272, "t", [[Island(n="VGND MN1:A Y MN2:B VGND", p="VPWR MP1:A Y")]],
               {"MP1": 0.9}, {"nmos": 0.42, "pmos": 0.63})


@pytest.fixture()
def rf_cells(tmp_path, monkeypatch):
    """A cells/ folder with the re-fold test cell and the tap."""
    d = tmp_path / "cells"
    d.mkdir()
    for f in list(RF.glob("whr__rf_1.*")) + list(library.CELLS.glob("whr__tap_1.*")):
        shutil.copy(f, d)
    monkeypatch.setattr(library, "CELLS", d)
    return d


def test_refold_merge_hd272_to_hs333_signs_off(hd272, hs333, rf_cells, tmp_path):
    res = retarget("whr__rf_1", "hd272", hs333)
    assert {d: (f["nf_from"], f["nf_to"], f["w"]) for d, f in res.folds.items()} == \
        {"MP1": (2, 1, 0.9), "MP4": (3, 2, 0.675)}
    assert device_w(res.cell) == device_w(res.source_cell)
    pf = {f["dev"]: [] for f in fingers(res.cell)}
    for f in fingers(res.cell):
        pf[f["dev"]].append(f["y1"] - f["y0"])
    assert pf["MP1"] == [900] and pf["MP4"] == [675, 675]
    # MP4 ended on the other net and differs in W from MP5/MP6: its island was split twice
    assert [i.p for i in res.cell.chain["rows"][0] if i.p] == \
        ["VPWR MP1:A Y", "Z MP5:Y Q", "Q MP4:B VPWR MP4:B Q", "VPWR MP6:Y Q"]
    cdl = library.cdl_path("whr__rf_1", hs333).read_text()
    assert "XMP4 Q B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=2" in cdl
    assert "XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15\n" in cdl
    for t in (hd272, hs333):
        cells = [library.build(n, t) for n in ("whr__tap_1", "whr__rf_1")]
        rep = signoff(cells, t, tmp_path / t.name, f"rf{t.name}")
        assert passed(rep), (t.name, rep["whr__rf_1__wrap"])
        assert rep["whr__rf_1__wrap"]["lvs_cell"] == "match"
    # the re-folded w of the derived CDL against the hs333 extraction, through the sign-off's
    # LVS: 1.2 % above or below fails (the kit setup's tolerance is 1 %), 0.8 % matches;
    # MP1 merged to one 0.9 finger, MP4 to two of 0.675 (m=2: netgen adds parallel w)
    from whr.damage import scale_param
    from whr.signoff import cell_ports, netgen_lvs, property_errors
    cell = library.build("whr__rf_1", hs333)
    work = tmp_path / "hs333" / "edges"
    work.mkdir()
    jobs, want = [], []
    for dev in ("MP1", "MP4"):
        for f, v in ((1.012, "property-errors"), (0.988, "property-errors"), (1.008, "match"), (0.992, "match")):
            text, old, new = scale_param(cdl, dev, "w", f)
            sch = work / f"{dev}_{f}.cdl"
            sch.write_text(text)
            jobs.append(("whr__rf_1", tmp_path / "hs333" / "spice" / "whr__rf_1.spice", sch,
                         work / f"{dev}_{f}.out", cell_ports(cell)))
            want.append((dev, f, v))
    got = netgen_lvs(jobs, work)
    assert [r["verdict"] for r in got] == [v for *_, v in want], list(zip(want, got))
    for (dev, f, v), job in zip(want, jobs):
        if v != "match":
            assert {(e["layout"].split(":")[-1], e["prop"]) for e in property_errors(job[3])} == {(dev, "w")}
    record_damage("lvs-tolerance", "netgen w property error, hs333 re-folded w (whr__rf_1 MP1 1 x 0.9, "
                                   "MP4 2 x 0.675) 1.2 % past on either side; 0.8 % inside matches")


def test_refold_split_hs333_to_hd272_signs_off(hd272, hs333, rf_cells, tmp_path):
    """The reverse direction: a cell drawn on hs333 with one 0.90 um pfet finger is split
    into two 0.45 um fingers on hd272."""
    merged = retarget("whr__rf_1", "hd272", hs333).cell.chain["rows"][0]
    (rf_cells / "whr__rs_1.py").write_text(
        "from whr.chains import Island, build_chains\n"
        "TEMPLATE = 'hs333'\n"
        f"ISLANDS = {merged!r}\n"
        "WIDTHS = {'MP1': 0.90, 'MP4': 0.675, 'MP5': 0.45, 'MP6': 0.45}\n\n"
        "def build(t, name='whr__rs_1'):\n"
        "    return build_chains(t, name, ISLANDS, WIDTHS, {'A': 'input', 'B': 'input', 'Z': 'output'},\n"
        "                        default_w={'nmos': 0.42, 'pmos': 0.63})\n")
    cdl = library.cdl_path("whr__rf_1", hs333).read_text().replace("whr__rf_1", "whr__rs_1")
    (rf_cells / "whr__rs_1.cdl").write_text(cdl)
    assert library.drawn_on("whr__rs_1") == "hs333"
    res = retarget("whr__rs_1", "hs333", hd272)
    assert res.folds["MP1"]["nf_to"] == 2 and res.folds["MP1"]["w"] == 0.45
    assert res.folds["MP4"]["nf_to"] == 3 and res.folds["MP4"]["w"] == 0.45
    assert device_w(res.cell) == device_w(library.build("whr__rs_1", hs333))
    text = library.cdl_path("whr__rs_1", hd272).read_text()
    assert "XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15 m=2" in text
    cells = [library.build(n, hd272) for n in ("whr__tap_1", "whr__rs_1")]
    rep = signoff(cells, hd272, tmp_path / "split", "rs")
    assert passed(rep), rep["whr__rs_1__wrap"]
    assert rep["whr__rs_1__wrap"]["lvs_cell"] == "match"
