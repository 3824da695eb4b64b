"""LVS at its limits: the sign-off's LVS (whr.signoff.netgen_lvs, netgen with the kit's setup
plus the .SUBCKT port order against the cell's) on the extracted netlists the sign-off of each
template left under build/<t>/signoff/spice/, against edited copies of the cell's schematic:

  * two ports swapped in the .SUBCKT line (an input and the output, two inputs, VGND and
    VPWR): netgen pairs pins by name and matches; the sign-off must fail it ("port-order");
  * one device's w or l 1.2 % above and below its value: past the kit setup's tolerance
    (w and l within 1 %), property errors; 0.8 % above and below: inside, a match;
  * on hs333, whose schematic is derived from the hand hd272 CDL (whr.retarget.target_cdl):
    the same edits made to the derived CDL, on the first device whose model the derivation
    substituted, and the hand CDL itself (models not substituted), which must not match.

The cells are the cheapest of each drawing style (whr.damage.cheapest_per_style: hand-routed,
chain, double height) on each template; the shared case c-lvs-edges (tests/fixtures/) adds
six edited copies of whr__xor2_1's hand CDL.  One netgen process per template."""
import re

import pytest

from conftest import ROOT, record_damage
from whr import library
from whr.damage import cheapest_per_style, first_device, scale_param, swap_ports
from whr.lef import parse_lef
from whr.signoff import (cell_ports, fresh, netgen_lvs, port_order_text, property_errors,
                         signoff, subckt_pins)

FIX = ROOT / "tests" / "fixtures" / "c-lvs-edges"
# the shared case: file -> (verdict, the property netgen must name or None)
FIXTURES = {"xor2_port_swap_AX.cdl": ("port-order", None),
            "xor2_port_swap_AB.cdl": ("port-order", None),
            "xor2_w_plus_1.19pct.cdl": ("property-errors", "w"),
            "xor2_w_plus_0.79pct.cdl": ("match", None),
            "xor2_l_plus_1.33pct.cdl": ("property-errors", "l"),
            "xor2_l_plus_0.80pct.cdl": ("match", None)}
TOLERANCE = 0.01                     # the kit's netgen setup: property tolerance {w 0.01} {l 0.01}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
STEPS = {1.012: "property-errors", 0.988: "property-errors", 1.008: "match", 0.992: "match"}


@pytest.fixture(scope="module")
def spice(T, tmp_path_factory):
    """build/<t>/signoff/spice of the sign-off `make test` ran first; if a source changed
    since, a sign-off of the cells these tests use, here."""
    from whr import Template
    t = Template.load(ROOT / "templates" / f"{T}.yaml")
    cells = chosen(t)
    if fresh(T):
        return t, cells, ROOT / "build" / T / "signoff" / "spice"
    work = tmp_path_factory.mktemp(f"lvs_{T}")
    signoff([library.build("whr__tap_1", t)] + cells, t, work, f"lvsedge{T}")
    return t, cells, work / "spice"


def chosen(t) -> list:
    built = [library.build(n, t) for n in library.cell_names()]
    picked = [c for c, _ in cheapest_per_style(built, lambda c: True)]
    assert len(picked) == 3, [c.name for c in picked]
    return picked


def variants(cell, t) -> list:
    """(label, schematic text, expected verdict, property or None) of one cell."""
    name = cell.name
    text = library.cdl_path(name, t).read_text()
    out = [("as committed", text, "match", None)]
    # the first and the last signal port (an input and the output), the first two when
    # there are three or more (two inputs), and the rails
    sig = [p for p in subckt_pins(text, name) if p not in SUPPLIES]
    swaps = [(sig[0], sig[-1])] + ([(sig[0], sig[1])] if len(sig) > 2 else []) + [("VGND", "VPWR")]
    for a, b in swaps:
        out.append((f"ports {a} {b} swapped", swap_ports(text, name, a, b), "port-order", None))
    hand = library.cdl_path(name).read_text()
    derived = text != hand
    # on a derived CDL the device whose line the derivation changed (its model substituted)
    dev = first_device(text, name, t.model("pmos") if derived else None)
    for prop in ("w", "l"):
        for f, want in STEPS.items():
            new, old, val = scale_param(text, dev, prop, f)
            out.append((f"{dev} {prop} {old:g} -> {val:g} ({(f - 1) * 100:+.1f} %)", new, want, prop))
    if derived:
        out.append(("hand CDL, models not substituted", hand, "mismatch", None))
    return out


@pytest.fixture(scope="module")
def edges(spice, tmp_path_factory):
    """Every variant of every chosen cell (and, on hd272, the shared case's files) through
    one netgen_lvs run: [(cell, label, expected, prop, result, out file)]."""
    t, cells, sp = spice
    work = tmp_path_factory.mktemp(f"edges_{t.name}")
    cases, jobs = [], []

    def add(cell, label, text, want, prop):
        k = len(jobs)
        sch = work / f"{k}_{cell.name}.cdl"
        sch.write_text(text)
        jobs.append((cell.name, sp / f"{cell.name}.spice", sch, work / f"{k}.out", cell_ports(cell)))
        cases.append((cell, label, want, prop))
    for c in cells:
        for v in variants(c, t):
            add(c, *v)
    if t.name == "hd272":
        xor2 = library.build("whr__xor2_1", t)
        for f, (want, prop) in FIXTURES.items():
            add(xor2, f"c-lvs-edges/{f}", (FIX / f).read_text(), want, prop)
    res = netgen_lvs(jobs, work)
    return t, [(*case, r, job[3]) for case, job, r in zip(cases, jobs, res)]


def test_edges_are_planted_on_each_side_of_each_kind(edges):
    """Each chosen cell has the control, a port swap of an input with an output and of the
    supplies, and w and l on both sides of the tolerance, past and inside."""
    t, rows = edges
    for cell in {r[0].name for r in rows}:
        mine = [r for r in rows if r[0].name == cell]
        assert any(r[2] == "port-order" and "VGND VPWR" in r[1] for r in mine), cell
        for prop in ("w", "l"):
            got = sorted(r[1].split("(")[-1] for r in mine if r[3] == prop and not r[1].startswith("c-lvs"))
            assert got == sorted(f"{(f - 1) * 100:+.1f} %)" for f in STEPS), (cell, prop, got)


def test_controls_and_values_inside_tolerance_match(edges):
    t, rows = edges
    bad = [(c.name, label, r) for c, label, want, _, r, _ in rows if want == "match" and r["verdict"] != "match"]
    assert not bad, bad
    assert sum(1 for r in rows if r[2] == "match") >= 3 * 5


def test_swapped_ports_fail_lvs_naming_both_orders(edges):
    t, rows = edges
    caught = []
    for c, label, want, _, r, _ in rows:
        if want != "port-order":
            continue
        assert r["verdict"] == "port-order" and r["netgen"] == "match", (c.name, label, r)
        e = r["port_order"]
        assert e["cell"] == c.name and e["reference"] == cell_ports(c) and e["schematic"] != e["reference"]
        msg = port_order_text(e)
        assert c.name in msg and " ".join(e["schematic"]) in msg and " ".join(e["reference"]) in msg
        caught.append(f"{c.name} {label}")
    assert len(caught) >= 6, caught
    record_damage("port-order", f"sign-off LVS port order, {t.name} ({'; '.join(caught)})")


def test_w_and_l_past_tolerance_fail_lvs(edges):
    """Past 1 % on either side: property errors naming exactly that device's property with
    the two values; the wrap-free cell LVS alone decides it."""
    t, rows = edges
    caught = []
    for c, label, want, prop, r, out in rows:
        if want != "property-errors":
            continue
        assert r["verdict"] == "property-errors", (c.name, label, r)
        errs = property_errors(out)
        assert errs and {e["prop"] for e in errs} == {prop}, (c.name, label, errs)
        for e in errs:
            rel = abs(e["schematic_value"] - e["layout_value"]) / e["layout_value"]
            assert TOLERANCE < rel < 2 * TOLERANCE, (c.name, label, e)
        caught.append(f"{c.name} {label}")
    assert len(caught) >= 4 * 3, caught
    record_damage("lvs-tolerance", f"netgen w/l property error, {t.name} ({'; '.join(caught)})")


def test_derived_cdl_with_hand_models_fails(edges):
    t, rows = edges
    hand = [(c.name, r["verdict"]) for c, label, *_, r, _ in rows if label.startswith("hand CDL")]
    if t.name == "hs333":
        assert len(hand) == 3 and all(v == "mismatch" for _, v in hand), hand
    else:
        assert hand == []


def test_shared_case_verdicts(edges):
    t, rows = edges
    fx = {label.split("/")[-1]: r for c, label, *_, r, _ in rows if label.startswith("c-lvs-edges/")}
    if t.name == "hs333":
        assert fx == {}
        return
    assert {f: r["verdict"] for f, r in fx.items()} == {f: v for f, (v, _) in FIXTURES.items()}
    ax = fx["xor2_port_swap_AX.cdl"]["port_order"]
    assert ax["schematic"][:3] == ["X", "B", "A"] and ax["reference"][:3] == ["A", "B", "X"]


def test_reference_order_is_the_views_order(T):
    """The order the sign-off holds a schematic to is the one the views are written in:
    every cell's committed LEF PINs, its schematic's .SUBCKT line (hand or derived, and the
    collected lib/<t>/whr_<t>.cdl) and its Verilog model (outputs then inputs, each in that
    order, then VPWR VGND VPB VNB as the kit's models)."""
    from whr import Template
    t = Template.load(ROOT / "templates" / f"{T}.yaml")
    lef = parse_lef((ROOT / "lib" / T / f"whr_{T}.lef").read_text())
    collected = (ROOT / "lib" / T / f"whr_{T}.cdl").read_text()
    verilog = (ROOT / "lib" / T / f"whr_{T}.v").read_text()
    for n in library.cell_names():
        c = library.build(n, t)
        ref = cell_ports(c)
        assert list(lef[n].pins) == ref, (n, list(lef[n].pins), ref)
        assert subckt_pins(library.cdl_path(n, t).read_text(), n) == ref, n
        assert subckt_pins(collected, n) == ref, n
        m = re.search(rf"^module {n} \(([^;]*)\);", verilog, re.M)
        ports = [p for p in re.sub(r"`\w+( USE_POWER_PINS)?", " ", m[1]).replace(",", " ").split()]
        outs = [p for p in ref if any(q.name == p and q.direction == "output" for q in c.pins)]
        sig = [p for p in ref if p not in SUPPLIES]
        want = outs + [p for p in sig if p not in outs] + [p for p in ("VPWR", "VGND", "VPB", "VNB") if p in ref]
        assert ports == want, (n, ports, want)
