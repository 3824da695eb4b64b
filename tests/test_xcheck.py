"""The Liberty cross-check (whr.xcheck): every entry type of every cell of the committed
Liberty, both templates and both corners, against a bench that shares no code with the
characteriser; and must-fail copies of the Liberty: each entry type off by a factor of 2
either way, rise and fall exchanged, a timing sense flipped, a greatest value written for a
mean and a setup for a hold, the tolerance gates just inside and just past their limits,
and the two reviewers' cases (a latch's setup and enable arc halved; a characteriser that
halves every pin capacitance, run on a copy of the sources)."""
from __future__ import annotations

import functools
import os
import random
import re
import shutil
import subprocess
import sys

import pytest

import libedit
from conftest import ROOT, record_check, record_damage
from whr import libread
from whr.corners import CORNERS
from whr.library import CHECK_DEVICES
from whr.xcheck import check as xc
from whr.xcheck import model

FIX = ROOT / "tests" / "fixtures"
TT = "tt_025C_1v80"


def _lib(t, corner):
    return ROOT / "lib" / t / f"whr_{t}__{corner}.lib"


@pytest.fixture(scope="module")
def base(T):
    """The committed Liberty of every corner of the template, cross-checked."""
    return {c: xc.check(T, _lib(T, c)) for c in CORNERS}


def _entries(c: model.Cell) -> set:
    """The entry types a Liberty cell has, as the cross-check names its rows."""
    out = set()
    for t in c.timings:
        for k in t.tables:
            out.add(k if t.ttype in ("combinational", "rising_edge", "falling_edge")
                    else f"{t.ttype.split('_')[0]} {k}")
        if t.sense in ("positive_unate", "negative_unate"):
            out.add("timing_sense")
    for p in c.powers:
        out |= set(p.tables)
    for caps in c.caps.values():
        out |= set(caps)
    if c.leakage:
        out.add("leakage_power")
    if c.cell_leakage is not None:
        out.add("cell_leakage_power")
    return out


def test_committed_liberty_agrees_with_the_cross_check(T, base):
    n = 0
    for corner, rep in base.items():
        assert not rep["failed"], xc.table(rep)
        lib = libread.read(_lib(T, corner))
        for g in lib.find("cell"):
            c = model.cell(lib, g.args[0])
            have = {r["entry"] for r in rep["rows"] if r["cell"] == c.name}
            missing = _entries(c) - have
            assert not missing, (corner, c.name, missing)
        n += len(rep["rows"])
    record_check(T, "Liberty cross-check", f"{n} entries of {len(base)} corners within the "
                 f"cross-check's limits (whr.xcheck: own extraction, stimuli and measurement)")


# ------------------------------------------------------------------ the limits ----
@pytest.mark.parametrize("kind", ["delay", "trans", "power", "cap", "leak"])
def test_each_tolerance_just_inside_passes_and_just_past_fails(kind):
    """On both sides of the cross-check's figure, for a small and a large figure."""
    for x in (0.01, 0.4):
        cv2 = 0.05 if kind == "power" else 0.0
        lim = xc.limit(kind, x, cv2)
        for sign in (1, -1):
            assert xc.within(kind, x + sign * lim * (1 - 1e-6), x, cv2)
            assert not xc.within(kind, x + sign * lim * (1 + 1e-6), x, cv2)
        # the limit is far inside a factor of 2 either way
        assert not xc.within(kind, 2 * x, x, cv2) or kind == "power" and 2 * x - x <= lim
        assert not xc.within(kind, x / 2, x, cv2) or kind == "power" and x / 2 <= lim
    lo, hi = 0.01, 0.02
    assert xc.in_range("leak", hi + xc.limit("leak", hi) * (1 - 1e-6), lo, hi)
    assert not xc.in_range("leak", hi + xc.limit("leak", hi) * (1 + 1e-6), lo, hi)
    assert xc.in_range("leak", lo - xc.limit("leak", lo) * (1 - 1e-6), lo, hi)
    assert not xc.in_range("leak", lo - xc.limit("leak", lo) * (1 + 1e-6), lo, hi)


def test_constraint_margin_is_inside_a_factor_of_2():
    for v in (0.06, 0.3, 1.2, -0.3, -1.2):
        m = xc.margin(v)
        assert m < abs(v) / 2 + 1e-9 or abs(v) < 0.07
        assert m >= xc.TOL["margin"][1]


# ------------------------------------------------------------------ must fail ----
def _victims(rep: dict, entry: str, kind: str) -> list:
    """Cells whose rows of `entry` all lie far enough from the limits that a factor of 2
    must show: the cross-check's figure at least 4 x the absolute limit."""
    cells = {}
    for r in rep["rows"]:
        if r["entry"] == entry and isinstance(r["xcheck"], float):
            cells.setdefault(r["cell"], []).append(r)
    ok = [c for c, rows in cells.items()
          if all(abs(r["xcheck"]) > 4 * xc.TOL[kind][1] + 1e-12 for r in rows)]
    return sorted(ok, key=lambda c: len(cells[c]))


@functools.lru_cache(maxsize=None)
def _committed_failures(t: str, corner: str, cells: tuple) -> frozenset:
    """(cell, entry, where) of the committed file's failures for these cells: the same for
    every changed copy of it, so checked once."""
    return frozenset((r["cell"], r["entry"], r["where"]) for r in xc.check(t, _lib(t, corner), list(cells))["failed"])


def _failed(t, text, tmp_path, name, cells, corner=TT):
    """The (cell, entry) failures of a changed copy that the committed file does not have."""
    p = tmp_path / name
    p.write_text(text)
    rep = xc.check(t, p, cells)
    before = _committed_failures(t, corner, tuple(cells))
    return {(r["cell"], r["entry"]) for r in rep["failed"]
            if (r["cell"], r["entry"], r["where"]) not in before}, rep


TABLE_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "trans",
              "fall_transition": "trans", "rise_power": "power", "fall_power": "power"}


@pytest.mark.parametrize("table", sorted(TABLE_KIND))
def test_a_table_off_by_2_either_way_fails_that_cell_alone(T, base, tmp_path, table):
    rep = base[TT]
    vic = _victims(rep, table, TABLE_KIND[table])
    assert vic, table
    cell = vic[0]
    other = next(c for c in sorted({r["cell"] for r in rep["rows"]})
                 if c != cell and any(r["entry"] == table for r in rep["rows"] if r["cell"] == c))
    text = _lib(T, TT).read_text()
    for f in (2.0, 0.5):
        bad, r2 = _failed(T, libedit.scale_table(text, cell, table, f), tmp_path, f"x{f}.lib", [cell, other])
        assert (cell, table) in bad, xc.table(r2)
        assert {c for c, _ in bad} == {cell}, xc.table(r2)
    record_damage("liberty-figure", f"cross-check ({table} x2 and x0.5 in {cell}, {T})")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_constraint_off_by_2_either_way_fails(T, base, tmp_path, kind):
    """The smallest latch whose checked constraints are large enough that a factor of 2
    passes the margin: halved (optimistic for a setup) and doubled (pessimistic)."""
    rep = base[TT]
    rows = [r for r in rep["rows"] if r["entry"].startswith(kind) and r["entry"].endswith("rise_constraint")]
    cells = {}
    for r in rows:
        cells.setdefault(r["cell"], []).append(abs(r["liberty"]))
    cell = min((c for c, v in cells.items() if min(v) > 0.1), key=lambda c: (len(cells[c]), c))
    text = _lib(T, TT).read_text()
    for f in (2.0, 0.5):
        bad, r2 = _failed(T, libedit.scale_table(text, cell, "rise_constraint", f,
                                                 timing_type=f"{kind}_falling"),
                          tmp_path, f"{kind}{f}.lib", [cell])
        assert bad == {(cell, f"{kind} rise_constraint")}, xc.table(r2)
    record_damage("liberty-figure", f"cross-check ({kind} rise_constraint x2 and x0.5 in {cell}, {T})")


def test_a_setup_written_as_the_hold_fails(T, base, tmp_path):
    """Min for max: the hold tables written in place of the setup tables."""
    rep = base[TT]
    cell = "whr__dlat_1"
    text = _lib(T, TT).read_text()
    setup = [r for r in rep["rows"] if r["cell"] == cell and r["entry"] == "setup rise_constraint"]
    assert setup
    lines = text.split("\n")
    # the hold group's tables in place of the setup group's
    hold_vals = [l for k, l, st in libedit._walk(text, cell)
                 if libedit._ctx(st).get("timing_type") == "hold_falling" and l.strip().startswith('"')]
    k_setup = [k for k, l, st in libedit._walk(text, cell)
               if libedit._ctx(st).get("timing_type") == "setup_falling" and l.strip().startswith('"')]
    assert len(hold_vals) == len(k_setup) > 0
    for k, v in zip(k_setup, hold_vals):
        lines[k] = v
    bad, r2 = _failed(T, "\n".join(lines), tmp_path, "setup_as_hold.lib", [cell])
    assert bad and {e for _, e in bad} <= {"setup rise_constraint", "setup fall_constraint"}, xc.table(r2)
    record_damage("liberty-figure", f"cross-check (hold tables written as {cell}'s setup, {T})")


@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                  ("rise_power", "fall_power")])
def test_rise_and_fall_exchanged_fails(T, base, tmp_path, pair):
    """The arc whose rise and fall figures differ most at every checked point."""
    rep = base[TT]
    by = {}
    for r in rep["rows"]:
        if r["entry"] in pair and isinstance(r["xcheck"], float):
            key = (r["cell"], r["where"].split(" at ")[0])
            by.setdefault(key, {}).setdefault(r["where"], {})[r["entry"]] = r["xcheck"]
    kind = TABLE_KIND[pair[0]]

    def spread(pts):
        return min(abs(v[pair[0]] - v[pair[1]]) - 2 * xc.limit(kind, max(abs(v[pair[0]]), abs(v[pair[1]])))
                   for v in pts.values() if len(v) == 2)
    (cell, arc), _ = max(by.items(), key=lambda kv: spread(kv[1]))
    assert spread(by[(cell, arc)]) > 0, "no arc whose rise and fall differ beyond the limits"
    rel, out = arc.split(" ")[0].split("->")
    text = _lib(T, TT).read_text()
    group = "internal_power" if "power" in pair[0] else "timing"
    m = re.search(r" when (\S+)", arc)
    bad_text = libedit.swap_tables(text, cell, *pair, related_pin=rel, pin=out, **({"when": m[1]} if m else {}))
    bad, r2 = _failed(T, bad_text, tmp_path, "swapped.lib", [cell])
    assert {e for _, e in bad} & set(pair), xc.table(r2)
    record_damage("liberty-figure", f"cross-check ({pair[0]} and {pair[1]} exchanged, {cell} {arc}, {T})")


def test_a_flipped_timing_sense_fails(T, base, tmp_path):
    text = _lib(T, TT).read_text()
    cell = "whr__inv_1"
    bad_text = libedit.set_attr(text, cell, "timing_sense",
                                lambda v: {"negative_unate": "positive_unate"}.get(v, "negative_unate"))
    bad, r2 = _failed(T, bad_text, tmp_path, "sense.lib", [cell])
    assert bad == {(cell, "timing_sense")}, xc.table(r2)
    record_damage("liberty-figure", f"cross-check (timing_sense of {cell} flipped, {T})")


def test_a_pin_capacitance_off_by_2_or_written_as_the_greater_edge_fails(T, base, tmp_path):
    rep = base[TT]
    text = _lib(T, TT).read_text()
    cell = "whr__inv_1"
    for f in (2.0, 0.5):
        bad_text = libedit.set_attr(text, cell, "fall_capacitance", lambda v: f"{float(v) * f:.6f}", pin="A")
        bad, r2 = _failed(T, bad_text, tmp_path, f"cap{f}.lib", [cell])
        assert (cell, "fall_capacitance") in bad and {c for c, _ in bad} == {cell}, xc.table(r2)
    # the greater of rise and fall written as the pin capacitance (max for mean)
    lib = libread.read(_lib(T, TT))
    spreads = []
    for g in lib.find("cell"):
        c = model.cell(lib, g.args[0])
        for p, cp in c.caps.items():
            if {"rise_capacitance", "fall_capacitance"} <= set(cp):
                r_, f_ = cp["rise_capacitance"], cp["fall_capacitance"]
                spreads.append((abs(r_ - f_) / (r_ + f_), c.name, p, max(r_, f_)))
    spread, vc, vp, mx = max(spreads)
    assert spread > 0.01
    bad_text = libedit.set_attr(text, vc, "capacitance", lambda v: f"{mx:.6f}", pin=vp)
    bad, r2 = _failed(T, bad_text, tmp_path, "capmax.lib", [vc])
    assert bad == {(vc, "capacitance")}, xc.table(r2)
    record_damage("liberty-figure", f"cross-check (pin capacitance x2, x0.5, max for mean: {cell}, {vc}, {T})")


def test_leakage_off_by_2_and_the_greatest_state_for_the_mean_fail(T, base, tmp_path):
    rep = base[TT]
    text = _lib(T, TT).read_text()
    rows = [r for r in rep["rows"] if r["entry"] == "leakage_power" and isinstance(r["xcheck"], float)
            and r["xcheck"] > 10 * xc.TOL["leak"][1]]
    r = min(rows, key=lambda r: (r["cell"] != "whr__dlat_1", r["cell"]))
    cell, when = r["cell"], r["where"]
    for f in (2.0, 0.5):
        bad_text = re.sub(rf'(cell \("{cell}"\).*?leakage_power \(\) {{\s*value : )([^;]+)(;\s*when : "{re.escape(when)}")',
                          lambda m: f"{m[1]}{float(m[2]) * f:.10f}{m[3]}", text, count=1, flags=re.S)
        assert bad_text != text
        bad, r2 = _failed(T, bad_text, tmp_path, f"leak{f}.lib", [cell])
        assert (cell, "leakage_power") in bad and {c for c, _ in bad} == {cell}, xc.table(r2)
    # max of the states written as cell_leakage_power, in the cell where that differs most
    lib = libread.read(_lib(T, TT))
    best = max((model.cell(lib, g.args[0]) for g in lib.find("cell")),
               key=lambda c: (max(v for _, v in c.leakage) / (c.cell_leakage or 1)) if c.leakage and c.cell_leakage else 0)
    mx = max(v for _, v in best.leakage)
    assert mx > 1.5 * best.cell_leakage
    bad_text = libedit.set_attr(text, best.name, "cell_leakage_power", lambda v: f"{mx:.10f}")
    bad, r2 = _failed(T, bad_text, tmp_path, "leakmax.lib", [best.name])
    assert bad == {(best.name, "cell_leakage_power")}, xc.table(r2)
    record_damage("liberty-figure", f"cross-check (leakage x2, x0.5 in {cell} {when}; max for mean in {best.name}, {T})")


# ------------------------------------------------ every point of the tables CI keeps ----
KEPT = ("whr__dmr_1", "whr__tmr_1", "whr__hdlat_1", "whr__mbl4_shared", "whr__mbl4_slit")
WHERE_ARC = re.compile(r"(?P<rel>\S+)->(?P<pin>\S+) (?P<tt>\S+) at \((?P<i>\d+),(?P<j>\d+)\)$")
WHERE_CON = re.compile(r"(?P<pin>\S+) vs (?P<rel>\S+) at \((?P<i>\d+),(?P<j>\d+)\)$")


def _cdl_devices(cell: str) -> int:
    """Transistors of the cell's hand CDL (not the cross-check's extraction)."""
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    return len(re.findall(r"^[MX]\S*\s.*sky130_fd_pr__[np]fet", text, re.M | re.I))


def test_every_point_of_the_tables_ci_keeps_is_simulated(T, base):
    """The cells whose Liberty groups CI does not regenerate (multi-bit latches, latches of
    more than whr.library.CHECK_DEVICES transistors, counted here in the hand CDL): the
    five latches; of each, every point of every table of every corner is a row of the
    cross-check, and of all those points only a few near zero lie where a factor of 2 is
    within the limit."""
    n = near = 0
    for corner, rep in base.items():
        lib = libread.read(_lib(T, corner))
        cells = {g.args[0]: model.cell(lib, g.args[0]) for g in lib.find("cell")}
        kept = sorted(c for c, m in cells.items() if m.kind == "latch"
                      and (len(m.latches) > 1 or _cdl_devices(c) > CHECK_DEVICES))
        assert kept == sorted(KEPT), kept
        assert rep["every_point"] == kept
        for name in kept:
            c = cells[name]
            for t in c.timings:
                for tk, tb in t.tables.items():
                    if t.ttype in ("combinational", "rising_edge", "falling_edge"):
                        entry, stem = tk, f"{t.related}->{t.pin} {t.ttype}"
                    else:
                        entry, stem = f"{t.ttype.split('_')[0]} {tk}", f"{t.pin} vs {t.related}"
                    got = {r["where"] for r in rep["rows"] if r["cell"] == name and r["entry"] == entry
                           and r["where"].startswith(stem + " at ")}
                    want = {f"{stem} at ({i},{j})" for i in range(len(tb.i1)) for j in range(len(tb.i2))}
                    assert got == want, (corner, name, entry, stem, sorted(want - got))
            for p in c.powers:
                t = next(t for t in c.timings if t.pin == p.pin and t.related == p.related
                         and t.ttype in ("combinational", "rising_edge", "falling_edge"))
                for pk, tb in p.tables.items():
                    stem = f"{t.related}->{t.pin} {t.ttype}"
                    got = {r["where"] for r in rep["rows"] if r["cell"] == name and r["entry"] == pk
                           and r["where"].startswith(stem + " at ")}
                    assert len(got) == len(tb.i1) * len(tb.i2), (corner, name, pk, stem)
        rows = [r for r in rep["rows"] if r["cell"] in kept and xc.shows_factor_of_2(r) is not None]
        n += len(rows)
        near += sum(1 for r in rows if not xc.shows_factor_of_2(r))
        for r in rows:
            if xc.shows_factor_of_2(r):
                continue
            # only figures near zero: a constraint within 200 ps, a table figure within
            # three times its limit's absolute part
            if " " in r["entry"]:
                assert abs(r["liberty"]) <= 0.2 + 1e-9, r
            else:
                kind = TABLE_KIND[r["entry"]]
                assert abs(r["xcheck"]) <= 3 * r["limit"] and r["limit"] > xc.TOL[kind][0] * abs(r["xcheck"]), r
    assert n and near < 0.06 * n, (n, near)
    record_check(T, "Liberty cross-check", f"every point of the tables CI keeps ({', '.join(KEPT)}): "
                 f"{n} points of {len(base)} corners, {near} so near zero that a factor of 2 is within the limit")


def _edit_row(text: str, lc: dict, r: dict, f: float) -> str:
    """The Liberty figure of a cross-check row multiplied by f (one point of one table)."""
    cell, entry = r["cell"], r["entry"]
    m = WHERE_CON.match(r["where"])
    if " " in entry:
        kind, tk = entry.split(" ")
        t = next(t for t in lc[cell].timings if t.pin == m["pin"] and t.related == m["rel"]
                 and t.ttype.startswith(kind + "_"))
        return libedit.scale_point(text, cell, tk, int(m["i"]), int(m["j"]), f, pin=m["pin"],
                                   related_pin=m["rel"], timing_type=t.ttype)
    m = WHERE_ARC.match(r["where"])
    match = {"pin": m["pin"], "related_pin": m["rel"]}
    if entry in DELAY_TABLES:
        match["timing_type"] = m["tt"]
    return libedit.scale_point(text, cell, entry, int(m["i"]), int(m["j"]), f, **match)


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def test_a_factor_of_2_at_any_point_of_the_kept_tables_fails_that_point_alone(T, base, tmp_path):
    """Each corner: one copy of the Liberty in which every table of the five kept latches
    (delay, transition, power, setup, hold; every bit) has one point, drawn with a fixed
    seed among those a factor of 2 shows at, doubled or halved; the cross-check must fail
    exactly those points and nothing else."""
    for corner, rep in base.items():
        rng = random.Random(f"{T}:{corner}")
        lib = libread.read(_lib(T, corner))
        lc = {n: model.cell(lib, n) for n in KEPT}
        tables = {}
        for r in rep["rows"]:
            if r["cell"] in KEPT and xc.shows_factor_of_2(r):
                tables.setdefault((r["cell"], r["entry"], r["where"].split(" at ")[0]), []).append(r)
        assert len(tables) >= 16 * 3 + 64 * 2, len(tables)
        text = _lib(T, corner).read_text()
        want = set()
        for key in sorted(tables):
            r = rng.choice(sorted(tables[key], key=lambda r: r["where"]))
            text = _edit_row(text, lc, r, rng.choice((2.0, 0.5)))
            want.add((r["cell"], r["entry"], r["where"]))
        p = tmp_path / f"{corner}.lib"
        p.write_text(text)
        r2 = xc.check(T, p, list(KEPT))
        got = {(r["cell"], r["entry"], r["where"]) for r in r2["failed"]}
        assert got == want, (f"missed {sorted(want - got)[:5]}, extra {sorted(got - want)[:5]}\n" + xc.table(r2))
    record_damage("liberty-figure", f"cross-check (a factor of 2 at one point of each of the kept latches' "
                  f"tables, every corner, {T})")


def test_the_table_edge_case_fails_its_column(tmp_path):
    """tests/fixtures/c-lib-table-edge: whr__tmr_1's D->Q cell_fall first column (the
    smallest load) halved in the hs333 tt Liberty; the cross-check fails those six points
    and nothing else."""
    T = "hs333"
    (tmp_path / "lib" / T).mkdir(parents=True)
    shutil.copy(_lib(T, TT), tmp_path / "lib" / T)
    p = subprocess.run(["patch", "-p1", "-i", str(FIX / "c-lib-table-edge" / "tmr_hs333_tt_cell_fall_col0_half.diff")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    rep = xc.check(T, tmp_path / "lib" / T / _lib(T, TT).name, ["whr__tmr_1"])
    got = {(r["cell"], r["entry"], r["where"]) for r in rep["failed"]}
    assert got == {("whr__tmr_1", "cell_fall", f"D->Q combinational at ({i},0)") for i in range(6)}, xc.table(rep)
    record_damage("liberty-figure", "cross-check (c-lib-table-edge: whr__tmr_1 D->Q cell_fall column 0 halved, hs333)")


# ------------------------------------------------------------------ reviewers' cases
HD = "hd272"        # the template of the two reviewers' cases


def test_halved_setup_and_enable_arc_of_a_latch_fail(tmp_path):
    """tests/fixtures/c-lib-checked-cells: whr__hdlat_1's D setup_falling tables and its
    GATE->Q cell_rise halved in both corners' Liberty (the change the fixture's diff made to
    the files of its day, applied to today's)."""
    T = HD
    cell = "whr__hdlat_1"
    for corner in CORNERS:
        text = _lib(T, corner).read_text()
        for tab in ("rise_constraint", "fall_constraint"):
            text = libedit.scale_table(text, cell, tab, 0.5, timing_type="setup_falling", pin="D")
        text = libedit.scale_table(text, cell, "cell_rise", 0.5, related_pin="GATE", pin="Q")
        bad, r2 = _failed(T, text, tmp_path, f"hdlat_{corner}.lib", [cell], corner)
        assert bad == {(cell, "setup rise_constraint"), (cell, "setup fall_constraint"),
                       (cell, "cell_rise")}, xc.table(r2)
    record_damage("liberty-figure", f"cross-check (whr__hdlat_1 setup and GATE->Q cell_rise halved, "
                  f"both corners, {T})")


def test_a_characteriser_halving_pin_capacitance_is_caught(tmp_path):
    """tests/fixtures/c-char-independent/cap_half.patch applied to a copy of the sources;
    the copy characterises whr__inv_1 and whr__xor2_1 (both corners) into its own lib/; the
    cross-check of the copy's Liberty fails their pin capacitances and nothing else."""
    T = HD
    tree = tmp_path / "tree"
    for d in ("src", "cells", "templates", "rules"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copytree(ROOT / "lib" / T, tree / "lib" / T)
    (tree / "build" / T).mkdir(parents=True)
    for d in ("signoff", "models"):          # the signed-off layouts; the cell models' cache
        shutil.copytree(ROOT / "build" / T / d, tree / "build" / T / d, symlinks=True)
    # GNU patch: the reviewers' hunk header counts one line more than the hunk holds,
    # which git apply refuses
    p = subprocess.run(["patch", "-p1", "-i", str(FIX / "c-char-independent" / "cap_half.patch")], cwd=tree,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    cells = ["whr__inv_1", "whr__xor2_1"]
    env = dict(os.environ, PYTHONPATH=str(tree / "src"))
    p = subprocess.run([sys.executable, "-m", "whr.char", T, *cells], cwd=tree, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    for corner in CORNERS:
        made = tree / "lib" / T / f"whr_{T}__{corner}.lib"
        assert made.read_text() != _lib(T, corner).read_text()
        rep = xc.check(T, made, cells)
        bad = {(r["cell"], r["entry"]) for r in rep["failed"]}
        assert {e for _, e in bad} == {"rise_capacitance", "fall_capacitance"}, xc.table(rep)
        assert {c for c, _ in bad} == set(cells), xc.table(rep)
    record_damage("liberty-figure", f"cross-check (a characteriser copy halving pin capacitance: "
                  f"{', '.join(cells)}, both corners, {T})")
