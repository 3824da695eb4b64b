"""The multi-bit latches' wells, counted from the layout geometry by whr audit;
a slit bridged with nwell in a damaged copy is caught (fewer islands than planned)."""
import json
import subprocess
import sys

import pytest

from conftest import ROOT, record_damage
from whr import Template, library
from whr.audit import nwell_islands, planned_islands
from whr.damage import bridge_slits


@pytest.fixture(scope="module", params=["hd272", "hs333"])
def tmpl(request):
    return Template.load(ROOT / "templates" / f"{request.param}.yaml")


def test_islands_slit_and_shared(tmpl):
    slit, shared = library.build("whr__mbl4_slit", tmpl), library.build("whr__mbl4_shared", tmpl)
    assert nwell_islands(slit) == planned_islands(slit) == 4
    assert nwell_islands(shared) == planned_islands(shared) == 1
    # the slit costs area: the same circuit, wider
    assert slit.width > shared.width


@pytest.mark.parametrize("which", [None, 0, 2])
def test_bridged_slit_counts_fewer_islands(tmpl, which):
    slit = library.build("whr__mbl4_slit", tmpl)
    bad = bridge_slits(slit, which)
    n = nwell_islands(bad)
    assert n == (1 if which is None else 3)
    assert n < planned_islands(bad)


def test_audit_cli_counts_islands_and_fails_on_a_bridge(tmpl, tmp_path):
    """whr audit <t> --wells: 4 islands in the slit cell, 1 in the shared one, exit 0; a
    damaged slit cell (one slit bridged) audited through the same function fails."""
    r = subprocess.run([sys.executable, "-m", "whr.cli", "audit", tmpl.name, "--wells", "--json"],
                       capture_output=True, text=True, cwd=ROOT)
    rep = json.loads(r.stdout)
    assert rep["cells"]["whr__mbl4_slit"]["nwell_islands"] == 4
    assert rep["cells"]["whr__mbl4_shared"]["nwell_islands"] == 1
    assert rep["well_fail"] == 0
    from whr.audit import audit
    bad = bridge_slits(library.build("whr__mbl4_slit", tmpl), 1)
    rep = audit(tmpl.name, pairs=False, wells=True, names=["whr__mbl4_slit"], models={"whr__mbl4_slit": bad})
    e = rep["cells"]["whr__mbl4_slit"]
    assert e["nwell_islands"] == 3 and e["wells"] == "FAIL" and rep["well_fail"] == 1
    record_damage("slit-bridge", f"whr audit --wells ({tmpl.name}: 3 nwell islands, 4 planned)")
