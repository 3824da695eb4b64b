"""The rule table (rules/sky130.yaml) against the numbers in the kit's Magic tech file."""
import re

import pytest

from whr.rules import rules
from whr.tools import pdk_root

# our key -> kit rule name as Magic's DRC messages print it
CROSS = {
    "poly.width": "poly.1a", "poly.space": "poly.2", "poly.space_diff": "poly.4",
    "poly.diff_ext": "poly.7", "poly.endcap": "poly.8",
    "licon.size": "licon.1", "licon.space": "licon.2", "licon.space_gate": "licon.11",
    "licon.polylicon_space_diff": "licon.14",
    "li.width": "li.1", "li.space": "li.3",
    # the periphery rules call these ct.N / m1.N / difftap.N; Magic prints mcon.N / met1.N / diff/tap.N
    "mcon.size": "mcon.1", "mcon.space": "mcon.2",
    "met1.width": "met1.1", "met1.space": "met1.2", "met1.enclose_mcon": "met1.4",
    "met1.enclose_mcon_1dir": "met1.5",
    "nwell.width": "nwell.1", "nwell.space": "nwell.2a",
    "diff.width": "diff/tap.1", "diff.space": "diff/tap.3",
    "diff.nwell_enclose_pdiff": "diff/tap.8", "diff.nwell_space_ndiff": "diff/tap.9",
}


@pytest.fixture(scope="module")
def magic_drc():
    text = (pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.tech").read_text()
    drc = text[text.index("\ndrc\n"):]
    drc = drc[:drc.index("\nend\n")]
    stmts = re.sub(r"\\\n", " ", drc).splitlines()
    found = {}
    for s in stmts:
        for name in re.findall(r"\(([a-z0-9./]+)\)", s):
            found.setdefault(name, set()).update(int(n) for n in re.findall(r"\s(\d+)\s", s))
    return found


@pytest.mark.parametrize("key, kit", sorted(CROSS.items()))
def test_rule_matches_magic_tech(magic_drc, key, kit):
    assert kit in magic_drc, f"{kit} not in the Magic tech file"
    assert rules()(key) in magic_drc[kit], f"{key}={rules()(key)} nm, Magic {kit}: {sorted(magic_drc[kit])}"


@pytest.mark.parametrize("key, kit", sorted(CROSS.items()))
def test_table_names_the_rule_as_magic_prints_it(key, kit):
    """The table's comment names each rule (rules().kit_name: m1.2, ct.2, difftap.9);
    rules().magic_name turns it into Magic's name, the one the DRC edges look for."""
    assert rules().magic_name(key) == kit


def test_a_rule_without_a_kit_name_is_an_error():
    from whr.errors import WhrError
    with pytest.raises(WhrError, match=r"sky130\.yaml: no kit rule name for 'met1\.nothing'"):
        rules().kit_name("met1.nothing")
