"""UNMET.md is what `python -m whr.unmet` writes: every target of targets.yaml (and the
SPEC.md limits it names) measured now, a row for each one not met.  The rows read the
sign-off GDS, build/<t>/kit/kitcheck.json and build/hs333/compact/ as the tests before this
one left them (test_kitcheck, test_hardness); run alone, this file makes what is missing.

Must fail: a copy of UNMET.md with one figure of one row changed names that row, for every
row; a copy without one row names it; a copy keeping the row of a target now met names it;
a copy of the targets with one target just past its measured figure drops its row (and the
committed UNMET.md is then stale, naming it), just short of it keeps it, and between the two
templates' figures keeps it (the one template short of it fails the row, whichever it is)."""
import re

import pytest
import yaml

from conftest import ROOT, record_damage, whr_once
from whr import Template, library, unmet
from whr.audit import pairs_path
from whr.errors import WhrError
from whr.kitcheck import kitcheck
from whr.signoff import signoff
from whr.views import stale_cells


@pytest.fixture(scope="module")
def products():
    """The CI products the rows read: the sign-off GDS (signed off again if stale),
    kitcheck.json (newer than the GDS) and the compactions of the compaction target, each
    made here only when missing or out of date (`whr compact` as a user types it, once a
    test run: test_hardness runs the same lines)."""
    for tn in unmet.templates():
        t = Template.load(tn)
        gds = ROOT / "build" / tn / "signoff" / f"{tn}.gds"
        cells = {n: library.build(n, t) for n in library.cell_names()}
        if not gds.exists() or stale_cells(cells, gds):
            signoff(list(cells.values()), t, gds.parent, tn)
        kc = ROOT / "build" / tn / "kit" / "kitcheck.json"
        if not kc.exists() or kc.stat().st_mtime < gds.stat().st_mtime:
            kitcheck(tn)
    for e in unmet.load_targets():
        if e["kind"] != "compaction_gain":
            continue
        t = Template.load(e["template"])
        for c in e["cells"]:
            try:
                unmet.compaction(t, c)
            except WhrError:
                r = whr_once(f"whr compact {t.name}/{c} --keep {pairs_path(c).relative_to(ROOT)}")
                assert r.returncode == 0, r.stderr
                unmet.compaction(t, c)


@pytest.fixture(scope="module")
def rows(products):
    return unmet.measure()


@pytest.fixture(scope="module")
def committed():
    return (ROOT / "UNMET.md").read_text()


def test_committed_unmet_is_as_measured(rows, committed):
    why = unmet.stale(committed, unmet.render(rows))
    assert why is None, why
    assert [r[0] for r in unmet.table_rows(committed)[1]] == [r.figure for r in rows if not r.met]


def test_check_command(products, committed, tmp_path, monkeypatch, capsys):
    """`python -m whr.unmet --check`: exit 0 and the table printed on the committed file;
    exit 1 and one line naming the row on a stale copy; exit 2 and one line when a
    measurement is missing (nothing written)."""
    assert unmet.main(["--check"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("# What is not met or not built") and "UNMET.md: as measured" in out
    head, rows = unmet.table_rows(committed)
    fig = rows[-1][0]
    copy = tmp_path / "UNMET.md"
    copy.write_text(committed.replace(f"| {fig} | {rows[-1][1]} | {rows[-1][2]} | ",
                                      f"| {fig} | {rows[-1][1]}0 | {rows[-1][2]} | "))
    written = copy.read_text()
    monkeypatch.setattr(unmet, "UNMET", copy)
    assert unmet.main(["--check"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and f"row '{fig}' is stale: target" in err[0], err
    monkeypatch.setattr(unmet, "ROOT", tmp_path)           # no committed views, no build/
    assert unmet.main([]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("whr unmet: ") and "not found" in err[0], err
    assert copy.read_text() == written
    record_damage("unmet-stale", "python -m whr.unmet --check (a target changed in a copy of UNMET.md)")


def _bump(text: str) -> str:
    """The text with its first figure changed: the last digit of its first number (not
    part of a name), else of its first cell name."""
    m = re.search(r"(?<![\w.])\d+(\.\d+)?(?![\w])", text) or re.search(r"whr__\w*\d", text)
    assert m, text
    d = m[0][-1]
    return text[:m.end() - 1] + str((int(d) + 1) % 10) + text[m.end():]


def test_each_row_stale_or_missing_is_named(committed):
    """For every row: one figure of it changed, the check names it (the rest as
    committed); the row left out, the check names it as missing."""
    head, rows = unmet.table_rows(committed)
    assert rows, "UNMET.md has no rows: the planted cases need one"
    lines = committed.splitlines(keepends=True)
    for r in rows:
        line = next(ln for ln in lines if ln.startswith(f"| {r[0]} |"))
        measured = r[3]
        changed = committed.replace(line, line.replace(f"| {measured} |", f"| {_bump(measured)} |"))
        assert changed != committed, r[0]
        why = unmet.stale(changed, committed)
        assert why == (f"UNMET.md: row '{r[0]}' is stale: measured now '{_bump(measured)}' where whr.unmet "
                       f"writes '{measured}'"), why
        why = unmet.stale(committed.replace(line, ""), committed)
        assert why and why.startswith(f"UNMET.md: no row '{r[0]}' "), why
    record_damage("unmet-stale", f"whr.unmet stale (each of the {len(rows)} rows of UNMET.md with one figure "
                                 "changed, and left out)")


def test_row_of_a_met_target_is_named(rows, committed):
    """A row kept for a target now met (the logic cell that meets its area target) is named
    as one to remove."""
    met = [r for r in rows if r.met]
    assert met, "no target met: nothing to plant"
    extra = committed + "| " + " | ".join(met[0].cells()) + " |\n"
    assert unmet.stale(extra, committed) == f"UNMET.md: row '{met[0].figure}' is met or no longer measured: remove it"


def _one(kind: str, cell: str | None = None) -> dict:
    """The entry of targets.yaml of this kind (and naming this cell)."""
    return dict(next(e for e in unmet.load_targets() if e["kind"] == kind and (cell is None or cell in e["cells"])))


def _measure(tmp_path, entries: list) -> list:
    p = tmp_path / "targets.yaml"
    p.write_text(yaml.safe_dump({"targets": entries}))
    return unmet.measure(p)


@pytest.mark.parametrize("kind, cell, key", [("area_vs_kit", "whr__hdlat_1", "max_ratio"),
                                             ("delay_vs_kit", None, "max_ratio"),
                                             ("compaction_gain", None, "min_percent")])
def test_a_target_just_met_has_no_row(products, tmp_path, kind, cell, key):
    """A copy of the target with its limit just past the measured figure (every template,
    every cell) has no row; just short of it, and between two figures (the one short of it
    fails the row), it keeps its row.  hdlat's area is worse on hd272, its D->Q on hs333."""
    e = _one(kind, cell)
    (r,) = _measure(tmp_path, [e])
    assert not r.met and len(r.values) >= 2, r
    at_most = kind != "compaction_gain"
    worst = max(r.values.values()) if at_most else min(r.values.values())
    best = min(r.values.values()) if at_most else max(r.values.values())
    past, short = (worst * (1 + 1e-6), worst * (1 - 1e-6)) if at_most else (worst - 1e-6, worst + 1e-6)
    assert _measure(tmp_path, [dict(e, **{key: past})])[0].met
    assert not _measure(tmp_path, [dict(e, **{key: short})])[0].met
    if best != worst:
        between = (best + worst) / 2
        assert not _measure(tmp_path, [dict(e, **{key: between})])[0].met
        assert _measure(tmp_path, [dict(e, **{key: between})])[0].values == r.values


def test_target_met_makes_the_committed_file_stale(rows, committed, tmp_path):
    """The whole targets file with hdlat's area target raised just past its figure: the
    table loses that row alone and the committed UNMET.md is stale, naming it."""
    data = yaml.safe_load((ROOT / "targets.yaml").read_text())
    e = next(e for e in data["targets"] if e["kind"] == "area_vs_kit" and e["cells"] == ["whr__hdlat_1"])
    before = next(r for r in rows if r.figure.startswith("whr__hdlat_1 area"))
    e["max_ratio"] = max(before.values.values()) * (1 + 1e-6)
    p = tmp_path / "targets.yaml"
    p.write_text(yaml.safe_dump(data))
    fresh = unmet.render(unmet.measure(p))
    assert [r[0] for r in unmet.table_rows(fresh)[1]] == \
        [r[0] for r in unmet.table_rows(committed)[1] if r[0] != before.figure]
    assert unmet.stale(committed, fresh) == f"UNMET.md: row '{before.figure}' is met or no longer measured: remove it"
    record_damage("unmet-stale", "whr.unmet stale (hdlat's area target just past its figure: its row left over)")


def test_worse_edge_either_order():
    """The edge of the greater ratio is judged, rise or fall (values exact in binary)."""
    kit = {"cell_rise_ns": 0.25, "cell_fall_ns": 0.125}
    assert unmet.worse_edge({"cell_rise_ns": 0.75, "cell_fall_ns": 0.25}, kit) == ("rise", 3.0, "fall", 2.0)
    assert unmet.worse_edge({"cell_rise_ns": 0.5, "cell_fall_ns": 0.375}, kit) == ("fall", 3.0, "rise", 2.0)


def test_within_each_side_of_a_limit():
    assert unmet.within(1.0, 1.0) and unmet.within(1.0 + 1e-12, 1.0) and not unmet.within(1.0 + 1e-6, 1.0)
    assert unmet.within(15.0, 15, at_most=False) and not unmet.within(15 - 1e-6, 15, at_most=False)


@pytest.mark.parametrize("entry, says", [
    ({"kind": "nokit_area", "set_in": "x", "source": "x"}, "kind nokit_area unknown"),
    ({"kind": "area_vs_kit", "cells": ["whr__inv_1"], "set_in": "x", "source": "x"}, "missing max_ratio"),
    ({"kind": "area_vs_kit", "cells": ["whr__inv_1"], "max_ratio": 1, "maxratio": 1, "set_in": "x",
      "source": "x"}, "unknown key maxratio"),
    ({"kind": "area_vs_kit", "cells": ["whr__nokit_1"], "max_ratio": 1, "set_in": "x", "source": "x"},
     "whr__nokit_1 is not a cell"),
    ({"kind": "area_vs_kit", "cells": ["whr__inv_1"], "max_ratio": "1.0", "set_in": "x", "source": "x"},
     "max_ratio is not a number"),
    ({"kind": "tap_gap", "set_in": "SPEC.md | 2.2", "source": "x"}, "`|` in set_in"),
])
def test_bad_targets_file_is_one_error(tmp_path, entry, says):
    p = tmp_path / "targets.yaml"
    p.write_text(yaml.safe_dump({"targets": [entry]}))
    with pytest.raises(WhrError) as e:
        unmet.load_targets(p)
    assert str(e.value).startswith(f"{p}: target 1") and says in str(e.value) and "\n" not in str(e.value)
