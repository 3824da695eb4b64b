"""Template loading, the public API and the CLI's error contract."""
import subprocess
import sys

import pytest

from whr import Template, WhrError, retarget  # noqa: F401  (the API imports)
from conftest import ROOT


def test_hd272_exposes_site_rails_grids(hd272):
    assert hd272.site == "unithd"
    assert hd272.site_width == 460 and hd272.height == 2720
    assert hd272.rails == {"VGND": (0, 480), "VPWR": (2720, 480)}
    assert set(hd272.grids) == {"placement", "li1", "met1"}
    assert hd272.y_of(3) == 1190          # kit hd met1 track 0.17 + 3 x 0.34
    assert hd272.x_of(2) == 920
    assert list(hd272.placement[3, 1]) == [1380, 2720]


@pytest.mark.parametrize("text, cause", [
    ("name: [hd272\n", "malformed YAML"),
    ("- just\n- a list\n", "must be a YAML mapping"),
    ("name: x\nrow: {}\n", "missing key"),
])
def test_malformed_template_is_one_line_error(tmp_path, text, cause):
    p = tmp_path / "bad.yaml"
    p.write_text(text)
    with pytest.raises(WhrError, match=cause):
        Template.load(p)
    r = subprocess.run([sys.executable, "-m", "whr.cli", "build", "--template", str(p)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2
    assert r.stderr.count("\n") == 1 and str(p) in r.stderr and cause in r.stderr
    assert not (ROOT / "build" / "x").exists()


def test_unknown_cell_is_one_line_error():
    for args in (["build", "whr__nope_1"],
                 ["retarget", "cells/whr__nope_1.py", "--from", "hd272", "--to", "hs333"]):
        r = subprocess.run([sys.executable, "-m", "whr.cli", *args], capture_output=True, text=True, cwd=ROOT)
        assert r.returncode == 2, r.stderr
        assert r.stderr.count("\n") == 1 and "whr__nope_1" in r.stderr and "unknown cell" in r.stderr


def test_help_lists_the_four_verbs():
    r = subprocess.run([sys.executable, "-m", "whr.cli", "--help"], capture_output=True, text=True, cwd=ROOT)
    for verb in ("retarget", "compact", "sens", "audit"):
        assert verb in r.stdout
