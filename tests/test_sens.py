"""whr sens: real ngspice strikes on small subsets, one corner (tt).  The full sweep is
`whr sens <cell> --corner tt,ss`."""
import re
from pathlib import Path

import pytest

from whr import sens
from whr.errors import WhrError

ROOT = Path(__file__).resolve().parents[1]
STATE = "0101"          # DICE n1..n4, D = 0


def _study(net, tmp, progress=False):
    return sens.Study(net, ["tt"], bench=sens.Bench(net, workdir=tmp, progress=progress))


@pytest.fixture(scope="module")
def dice(tmp_path_factory):
    """The DICE held at 0101 (tt): operating point and the critical charge of every struck node."""
    net = sens.cdl_netlist("whr__dice_1")
    st = _study(net, tmp_path_factory.mktemp("dice"))
    st.operating_points()
    st.ops = {k: v for k, v in st.ops.items() if k[1] == STATE}
    crit = st.critical_charges()
    qmax = max(v["flip"] for v in crit.values())
    return st, crit, sens.PAIR_FACTOR * qmax


def test_dice_operating_point(dice):
    st, _, _ = dice
    o = st.ops[("tt", STATE)]
    assert o["op"]["n1"] < 0.1 and o["op"]["n2"] > 1.7 and o["op"]["n3"] < 0.1 and o["op"]["n4"] > 1.7
    sensitive = {s.device: (s.node, s.pol) for s in o["sens"]}
    # the off core devices of the paper's Table I and their struck nodes
    assert sensitive["P1"] == ("n1", "high") and sensitive["P3"] == ("n3", "high")
    assert sensitive["N2"] == ("n2", "low") and sensitive["N4"] == ("n4", "low")
    assert "P2" not in sensitive and "N1" not in sensitive          # on devices


def test_below_critical_charge_no_flip_and_dlat_above_flips(dice, tmp_path):
    st, crit, _ = dice
    q = crit[("tt", STATE, "n2", "low")]["flip"]
    assert q is not None and 1.0 < q < 100.0
    below = sens.Case("tt", STATE, strikes=(("n2", "low", 0.5 * q),), extreme=("n2", "low"))
    at = sens.Case("tt", STATE, strikes=(("n2", "low", q),), extreme=("n2", "low"))
    r_below, r_at = st.bench.run([below, at], "below qcrit")
    assert r_below.extreme > 0.9 and abs(r_below.q) < 0.9          # node not flipped, Q still 0
    assert r_at.extreme < 0.9                                        # at Qcrit the node crosses VDD/2
    assert abs(r_at.q) < 0.9                                         # ... and the DICE still holds

    # the unhardened latch: well above its own critical charge, one strike flips Q
    net = sens.cdl_netlist("whr__dlat_1")
    dl = _study(net, tmp_path / "dlat")
    dl.operating_points()
    s = {x.device: x for x in dl.ops[("tt", "D=0")]["sens"]}["MN2"]     # mb (high) pulled low
    c = dl.critical_charges({("tt", "D=0"): [(s.node, s.pol)]})[("tt", "D=0", s.node, s.pol)]
    assert c["flip"] is not None
    lo, hi = dl.bench.run([sens.Case("tt", "D=0", strikes=((s.node, s.pol, 0.5 * c["flip"]),)),
                           sens.Case("tt", "D=0", strikes=((s.node, s.pol, 3 * c["flip"]),))], "dlat")
    assert abs(lo.q) < 0.9 and hi.q > 0.9


def test_dice_pairs_but_no_single(dice):
    st, _, charge = dice
    names = [s.device for s in st.ops[("tt", STATE)]["sens"]]
    out = st.sweep({("tt", STATE): charge}, triples=False)[("tt", STATE)]
    assert not any(out["single"].values()), [g for g, b in out["single"].items() if b]
    assert any(out["pair"].values())
    assert out["pair"][("P1", "P3")] is True          # Table I, both nodes n1 and n3 pulled high
    assert len(out["pair"]) == len(names) * (len(names) - 1) // 2


def test_must_fail_dice_without_cross_coupling(dice, tmp_path):
    """N2's gate moved from n3 to n1: n2 becomes a plain inverter of n1, a single
    strike on n1 now flips the cell at the charge the real DICE survives."""
    _, _, charge = dice
    text = (ROOT / "cells" / "whr__dice_1.cdl").read_text()
    bad, n = re.subn(r"^(XN2 n2) n3 (VGND)", r"\1 n1 \2", text, flags=re.M)
    assert n == 1
    p = tmp_path / "whr__dice_1.cdl"
    p.write_text(bad)
    net = sens.parse_netlist(p, "whr__dice_1")
    st = _study(net, tmp_path / "sim")
    st.operating_points()
    names = [s.device for s in st.ops[("tt", STATE)]["sens"]]
    cases, sig = st.strike_sets("tt", STATE, [(n,) for n in names], charge)
    res = st.bench.run(cases, "damaged singles")
    upsets = [c.strikes for c, r in zip(cases, res) if sens.q_wrong(r.q, 0, 1.8)]
    assert upsets, "a DICE without one cross-coupling must be upset by a single strike"


def test_errors(tmp_path):
    with pytest.raises(WhrError, match="unknown cell"):
        sens.sens_cli("whr__nope_1", ["tt"])
    with pytest.raises(WhrError, match="unknown corner"):
        sens.sens_cli("whr__dice_1", ["ff"])
    with pytest.raises(WhrError, match="not a latch"):
        sens.cdl_netlist("whr__maj3_1")
    p = tmp_path / "x.cdl"
    p.write_text("* nothing\n")
    with pytest.raises(WhrError, match="no .subckt"):
        sens.parse_netlist(p, "whr__dice_1")


def test_failed_simulation_is_an_error(tmp_path):
    text = (ROOT / "cells" / "whr__dice_1.cdl").read_text()
    p = tmp_path / "whr__dice_1.cdl"
    p.write_text(text.replace("sky130_fd_pr__nfet_01v8 w=0.42", "sky130_fd_pr__nfet_nonexistent w=0.42", 1)
                 .replace("XP1 n1 n4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt",
                          "XP1 n1 n4 VPWR VPB sky130_fd_pr__pfet_nonexistent"))
    net = sens.parse_netlist(p, "whr__dice_1")
    with pytest.raises(WhrError, match="ngspice failed"):
        _study(net, tmp_path / "sim").operating_points()


def test_merge_pairs_keeps_other_corners():
    rep = {"tt": {"states": [{"state": "0101", "pairs": [["P3", "P1"]], "triples": []}]}}
    old = {"pairs": [{"devices": ["P1", "P3"], "state": "0101", "corners": ["ss", "tt"]},
                     {"devices": ["N2", "N4"], "state": "0101", "corners": ["tt"]},
                     {"devices": ["P2", "P4"], "state": "1010", "corners": ["ss"]}]}
    doc = sens.merge_pairs("whr__dice_1", rep, old)
    got = {(tuple(e["devices"]), e["state"]): e["corners"] for e in doc["pairs"]}
    assert got == {(("P1", "P3"), "0101"): ["ss", "tt"], (("P2", "P4"), "1010"): ["ss"]}
