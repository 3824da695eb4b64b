"""The committed area table lib/hs333/area.md (hs333 against hd272 and the kit's
sky130_fd_sc_hs cell, compaction gain) is what `python -m whr.area hs333` writes, and its
numbers are the built cells'."""
import pytest

from conftest import ROOT
from whr import Template, library
from whr.area import path, report
from whr import kitlib
from whr.datasheet import kit_name


@pytest.fixture(scope="module")
def hs333():
    return Template.load(ROOT / "templates" / "hs333.yaml")


def _table(text):
    lines = [ln for ln in text.splitlines() if ln.startswith("| whr__")]
    return {c[0]: c for c in ([s.strip() for s in ln.strip("|").split("|")] for ln in lines)}


def test_committed_area_table_is_regenerated(hs333):
    committed = path(hs333).read_text()
    assert committed == report(hs333), "lib/hs333/area.md is stale: run python -m whr.area hs333"


def test_area_table_numbers_are_the_built_cells(hd272, hs333):
    rows = _table(path(hs333).read_text())
    assert sorted(rows) == library.cell_names()
    kit = kitlib.cells("hs", [kit_name(n) for n in rows])        # the kit's Liberty and LEF
    assert {"inv_1", "dlxtp_1", "maj3_1"} <= set(kit)
    for n, c in rows.items():
        a, b = library.build(n, hd272), library.build(n, hs333)
        assert c[1] == f"{a.width / 1000:.2f} (hd272)" and float(c[2]) == pytest.approx(a.width * a.height / 1e6)
        assert float(c[3]) == b.width / 1000
        assert float(c[4]) == pytest.approx(b.width / 1000 * b.rows * 3.33)
        k = kit.get(kit_name(n))
        if k:
            assert c[6] == kit_name(n) and float(c[8]) == pytest.approx(k["area_um2"])
            assert float(c[7]) == pytest.approx(k["width_um"])
            assert float(c[9]) == pytest.approx(float(c[4]) / k["area_um2"], abs=1e-3)
        else:
            assert c[8] == "-"
        if getattr(b, "chain", None) is None:
            assert c[10] == c[11] == "-"
        else:   # compacted width = retargeted width - gain, whole sites, never wider
            gain = float(c[11].split()[0])
            assert float(c[10]) == pytest.approx(b.width / 1000 - gain) and gain >= 0
            assert round(float(c[10]) * 1000) % hs333.site_width == 0
