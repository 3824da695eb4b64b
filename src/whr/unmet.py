"""UNMET.md, recomputed: every figure the project targets and does not meet yet, and every
part of the specification not built yet, measured now.

The targets are read from targets.yaml (each once, with where it is set: a SPEC.md section
whose number comes from rules/*.yaml, or the file itself) and measured with the project's
own readers:

  area_vs_kit      our cell's area (the committed LEF's SIZE, lib/<t>/whr_<t>.lef) over the
                   kit cell's (whr.kitlib: the kit's Liberty `area`; kit cell as the
                   datasheets and lib/<t>/area.md take it, whr.datasheet.kit_name)
  delay_vs_kit     an arc's cell_rise and cell_fall in the committed Liberty
                   (lib/<t>/whr_<t>__<kitlib.CORNER>.lib, whr.libread) over the kit cell's
                   (whr.kitlib), at the datasheets' point; the worse edge is judged
  area_vs_cells    our cell's area over the sum of other cells' (committed LEF)
  compaction_gain  the width `whr compact <t>/<cell> --keep <its pairs file>` takes off, as
                   saved in build/<t>/compact/<cell>.json (up to date with the sources,
                   every pair of the file kept)
  liberty_corners  the Liberty files committed per template (lib/<t>/whr_<t>__<corner>.lib)
  rail_keepout     whr.railcheck on the sign-off GDS build/<t>/signoff/<t>.gds (SPEC.md 2.1)
  tap_gap          whr.railcheck on the sign-off GDS (SPEC.md 2.2)
  kit_xor          whr.kitcheck's result build/<t>/kit/kitcheck.json (newer than the GDS)
  block_latch      the committed block report block/<design>/report_<t>.json
  block_hold_corner  the blocks' sign-off corners (block/timing.yaml): one of them a fast
                   Liberty (ff_*) paired with the kit's min RC, where hold is critical

A target met on every template has no row.  Nothing is hand-entered: the reasons a target
is not met (`why`) are the targets file's.

Usage: python -m whr.unmet            write UNMET.md (whr.atomic)
       python -m whr.unmet --check    print the table as measured now; exit 1 naming the
                                      first row of UNMET.md that differs from it
Exit 2 (one line) on a bad targets file or a missing measurement (a CI product not built).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import yaml

from . import kitlib, libread, library
from .errors import WhrError

ROOT = Path(__file__).resolve().parents[2]
UNMET = ROOT / "UNMET.md"
TARGETS = ROOT / "targets.yaml"
EPS = 1e-9                  # relative: a ratio of areas on the 5 nm grid equal to its limit is met
COLUMNS = ("figure", "target", "set in", "measured now", "measured by")

HEAD = """# What is not met or not built

The one list of every figure the project has set itself and does not meet yet, and of
every part of the specification not built yet.  No release is cut while this table holds a
row; a target met has none.  Written by `python -m whr.unmet` from the targets
(`targets.yaml`: each once, with the SPEC.md section or file that sets it) and the
project's own measurements: the committed views (`lib/<t>/whr_<t>.lef`, `lib/<t>/*.lib`,
`block/<design>/report_<t>.json`), the kit's files (`whr.kitlib`) and what CI builds under
`build/` (the sign-off GDS for the rail keep-out and the tap gap,
`build/<t>/kit/kitcheck.json`, `build/hs333/compact/`).  CI runs
`python -m whr.unmet --check`: it prints the table as measured and fails, naming the first
stale row, when this file differs.
"""


# ------------------------------------------------------------------ the targets --
# kind -> (required parameters, optional parameters) besides set_in, source, why
PARAMS = {
    "area_vs_kit": ({"cells", "max_ratio"}, set()),
    "delay_vs_kit": ({"cell", "arc", "max_ratio"}, set()),
    "area_vs_cells": ({"cell", "of", "max_ratio"}, set()),
    "compaction_gain": ({"template", "cells", "min_percent"}, set()),
    "liberty_corners": ({"count"}, set()),
    "rail_keepout": (set(), set()),
    "tap_gap": (set(), set()),
    "kit_xor": (set(), set()),
    "block_latch": ({"design", "cell", "at_least"}, set()),
    "block_hold_corner": (set(), set()),
}
COMMON = {"kind", "set_in", "source", "why"}


def load_targets(path=TARGETS) -> list:
    """The entries of a targets file, checked: a known kind, its parameters and no other,
    set_in and source given, cells of the library, numbers where numbers go, no `|` (a
    table cell's separator).  Each defect: one WhrError naming the file and the entry."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise WhrError(f"{path}: targets file not found") from None
    except yaml.YAMLError as e:
        raise WhrError(f"{path}: not YAML ({str(e).splitlines()[0]})") from None
    if not isinstance(data, dict) or not isinstance(data.get("targets"), list):
        raise WhrError(f"{path}: no list `targets`")
    cells = set(library.cell_names())
    out = []
    for k, e in enumerate(data["targets"], 1):
        where = f"{path}: target {k}"
        if not isinstance(e, dict) or e.get("kind") not in PARAMS:
            raise WhrError(f"{where}: kind {e.get('kind') if isinstance(e, dict) else '(not a mapping)'} unknown "
                           f"(known: {', '.join(PARAMS)})")
        need, may = PARAMS[e["kind"]]
        missing = sorted((need | {"set_in", "source"}) - set(e))
        extra = sorted(set(e) - need - may - COMMON)
        if missing or extra:
            raise WhrError(f"{where} ({e['kind']}): " + (f"missing {', '.join(missing)}" if missing
                                                         else f"unknown key {', '.join(extra)}"))
        for key in ("max_ratio", "min_percent", "count", "at_least"):
            if key in e and (isinstance(e[key], bool) or not isinstance(e[key], (int, float))):
                raise WhrError(f"{where} ({e['kind']}): {key} is not a number")
        named = list(e.get("cells", [])) + ([e["cell"]] if "cell" in e else []) + list(e.get("of", {}))
        unknown = [c for c in named if c not in cells]
        if unknown:
            raise WhrError(f"{where} ({e['kind']}): {unknown[0]} is not a cell of the library")
        for key, v in e.items():
            if "|" in str(v):
                raise WhrError(f"{where} ({e['kind']}): `|` in {key}")
        out.append(e)
    return out


# ------------------------------------------------------------------ measuring ----
class Row:
    """One figure: its table cells, whether it is met (on every template) and the values
    judged ({template or cell: value})."""

    def __init__(self, figure, target, set_in, measured, by, met, values=None):
        self.figure, self.target, self.set_in, self.measured, self.by = figure, target, set_in, measured, by
        self.met, self.values = met, dict(values or {})

    def cells(self) -> tuple:
        return (self.figure, self.target, self.set_in, self.measured, self.by)

    def __repr__(self):
        return f"Row({self.figure!r}, met={self.met}, {self.measured!r})"


def templates() -> list:
    from .template import TEMPLATES
    return sorted(p.stem for p in TEMPLATES.glob("*.yaml"))


def within(value: float, limit: float, at_most: bool = True) -> bool:
    """value <= limit (at_most) or >= limit, equal to EPS relative."""
    tol = EPS * max(1.0, abs(limit))
    return value <= limit + tol if at_most else value >= limit - tol


def worse_edge(ours: dict, kit: dict) -> tuple:
    """(edge, ratio, other edge, its ratio) of an arc's cell_rise / cell_fall against the
    kit's: the edge whose ratio is the greater is the worse."""
    r = {e: ours[f"cell_{e}_ns"] / kit[f"cell_{e}_ns"] for e in ("rise", "fall")}
    worse = "rise" if r["rise"] >= r["fall"] else "fall"
    other = "fall" if worse == "rise" else "rise"
    return worse, r[worse], other, r[other]


def _with_why(text: str, e: dict) -> str:
    return f"{text}; {' '.join(str(e['why']).split())}" if e.get("why") else text


class Measure:
    """The measurements, each read once (the kit's Liberty is large)."""

    def __init__(self):
        self.root = ROOT
        self.names = templates()
        self._t, self._lef, self._kit, self._gds, self._kitcheck = {}, {}, {}, {}, {}

    def template(self, t):
        from .template import Template
        if t not in self._t:
            self._t[t] = Template.load(t)
        return self._t[t]

    def area(self, t: str, cell: str) -> float:
        """um2 of a cell: its SIZE in the committed LEF."""
        if t not in self._lef:
            from .lef import parse_lef
            p = self.root / "lib" / t / f"whr_{t}.lef"
            if not p.exists():
                raise WhrError(f"{p}: not found (python -m whr.views {t} writes it)")
            self._lef[t] = parse_lef(p.read_text())
        m = self._lef[t].get(cell)
        if m is None:
            raise WhrError(f"{self.root / 'lib' / t / f'whr_{t}.lef'}: no MACRO {cell}")
        return m.size[0] * m.size[1] / 1e6

    def kit(self, t: str, cell: str) -> tuple:
        """(kit cell short name, its whr.kitlib figures) of our cell on template t."""
        from .datasheet import kit_name
        site = self.template(t).site
        if site not in kitlib.KIT_LIB:
            raise WhrError(f"{t}: no kit library for site '{site}'")
        if t not in self._kit:
            self._kit[t] = kitlib.cells(kitlib.KIT_LIB[site], [kit_name(n) for n in library.cell_names()])
        kn = kit_name(cell)
        if kn not in self._kit[t]:
            raise WhrError(f"{cell}: the kit library of {t} has no {kn}")
        return kn, self._kit[t][kn]

    def gds(self, t: str) -> Path:
        return self.root / "build" / t / "signoff" / f"{t}.gds"

    def signed_off(self, t: str) -> dict:
        """{cell: gdstk cell} of the sign-off GDS (nm)."""
        from . import railcheck
        if t not in self._gds:
            self._gds[t] = railcheck.read_cells(self.gds(t), library.cell_names())
        return self._gds[t]

    def kitcheck(self, t: str) -> dict:
        if t not in self._kitcheck:
            p = self.root / "build" / t / "kit" / "kitcheck.json"
            if not p.exists():
                raise WhrError(f"{p}: not found (run python -m whr.kitcheck {t})")
            g = self.gds(t)
            if g.exists() and p.stat().st_mtime < g.stat().st_mtime:
                raise WhrError(f"{p}: older than {g} (run python -m whr.kitcheck {t})")
            self._kitcheck[t] = json.loads(p.read_text())
        return self._kitcheck[t]


def area_vs_kit(e: dict, m: Measure) -> list:
    rows = []
    for cell in e["cells"]:
        parts, ok, kn, vals = [], True, None, {}
        for t in m.names:
            kn, k = m.kit(t, cell)
            a = m.area(t, cell)
            r = vals[t] = a / k["area_um2"]
            ok &= within(r, e["max_ratio"])
            parts.append(f"{t} {r:.3f} ({a:.2f} / {k['area_um2']:.2f} um2)")
        rows.append(Row(f"{cell} area / kit {kn}", f"<= {e['max_ratio']}", e["set_in"],
                        _with_why(", ".join(parts), e),
                        "`lib/<t>/whr_<t>.lef` SIZE; the kit's Liberty area (`whr.kitlib`)", ok, vals))
    return rows


def delay_vs_kit(e: dict, m: Measure) -> list:
    cell, (i, o) = e["cell"], e["arc"]
    parts, ok, kn, vals = [], True, None, {}
    for t in m.names:
        kn, k = m.kit(t, cell)
        if k.get("arc") != f"{i}->{o}":
            raise WhrError(f"kit {kn} ({t}): its compared arc is {k.get('arc')}, not {i}->{o}")
        p = m.root / "lib" / t / f"whr_{t}__{kitlib.CORNER}.lib"
        if not p.exists():
            raise WhrError(f"{p}: not found (make char-{t} writes it)")
        n = libread.arc_numbers(libread.read(p, cells=[cell]), cell, i, o, kitlib.SLEW_NS, kitlib.LOAD_FF)
        if not n or "cell_rise_ns" not in n or "cell_fall_ns" not in n:
            raise WhrError(f"{p}: no cell_rise / cell_fall of {cell} {i}->{o}")
        worse, r, other, ro = worse_edge(n, k)
        vals[t] = r
        ok &= within(r, e["max_ratio"])
        parts.append(f"{t} {r:.3f} ({worse} {n[f'cell_{worse}_ns']:.4f} / {k[f'cell_{worse}_ns']:.4f} ns; "
                     f"{other} {n[f'cell_{other}_ns']:.4f} / {k[f'cell_{other}_ns']:.4f} ns = {ro:.3f})")
    return [Row(f"{cell} {i}->{o} / kit {kn} {i}->{o}, {kitlib.CORNER}, {kitlib.SLEW_NS} ns / "
                f"{kitlib.LOAD_FF:g} fF, worse edge", f"<= {e['max_ratio']}", e["set_in"],
                _with_why(", ".join(parts), e),
                f"`lib/<t>/whr_<t>__{kitlib.CORNER}.lib` (`whr.libread`); the kit's Liberty (`whr.kitlib`)", ok, vals)]


def area_vs_cells(e: dict, m: Measure) -> list:
    cell, of = e["cell"], e["of"]
    parts, ok, vals = [], True, {}
    for t in m.names:
        a = m.area(t, cell)
        b = sum(k * m.area(t, n) for n, k in of.items())
        r = vals[t] = a / b
        ok &= within(r, e["max_ratio"])
        parts.append(f"{t} {r:.3f} ({a:.2f} / {b:.2f} um2)")
    return [Row(f"{cell} area / " + " + ".join(f"{k} x {n}" for n, k in of.items()), f"<= {e['max_ratio']}",
                e["set_in"], _with_why(", ".join(parts), e), "`lib/<t>/whr_<t>.lef` SIZE", ok, vals)]


def compaction(t, cell: str) -> dict:
    """What `whr compact <t>/<cell> --keep <pairs file>` saved (build/<t>/compact/<cell>.json),
    if it is up to date with the sources and kept every pair of the cell's pairs file."""
    from .audit import compacted_model, load_pairs, pairs_path
    p = ROOT / "build" / t.name / "compact" / f"{cell}.json"
    keep = pairs_path(cell)
    cmd = f"run whr compact {t.name}/{cell} --keep {keep.relative_to(ROOT) if keep.is_relative_to(ROOT) else keep}"
    if not p.exists() or compacted_model(cell, t) is None:
        raise WhrError(f"{p}: missing or older than the sources ({cmd})")
    rep = json.loads(p.read_text())
    if rep.get("pairs_kept") != len(load_pairs(keep, cell=cell)):
        raise WhrError(f"{p}: compacted keeping {rep.get('pairs_kept')} pairs, not the "
                       f"{len(load_pairs(keep, cell=cell))} of {keep.name} ({cmd})")
    return rep


def compaction_gain(e: dict, m: Measure) -> list:
    from .audit import pair_kind
    t = m.template(e["template"])
    parts, ok, vals = [], True, {}
    for cell in e["cells"]:
        rep = compaction(t, cell)
        g = vals[cell] = 100 * rep["saved_sites"] / rep["sites_before"]
        ok &= within(g, e["min_percent"], at_most=False)
        parts.append(f"{pair_kind(cell)} {g:.1f} %")
    return [Row(f"`whr compact` width gain on {', '.join(e['cells'])} ({t.name}, pairs kept)",
                f">= {e['min_percent']} % each", e["set_in"], _with_why(", ".join(parts), e),
                f"`whr compact {t.name}/<cell> --keep tests/cases/<kind>_pairs.yaml` "
                f"(`build/{t.name}/compact/<cell>.json`)", ok, vals)]


def liberty_corners(e: dict, m: Measure) -> list:
    from .corners import CORNERS
    order = lambda c: (list(CORNERS).index(c) if c in CORNERS else len(CORNERS), c)
    have = {t: sorted((p.name[len(f"whr_{t}__"):-len(".lib")]
                       for p in (m.root / "lib" / t).glob(f"whr_{t}__*.lib")), key=order) for t in m.names}
    ok = all(len(c) >= e["count"] for c in have.values())
    if len({tuple(c) for c in have.values()}) == 1:
        c = next(iter(have.values()))
        text = f"{len(c)} on each template ({', '.join(c)})"
    else:
        text = ", ".join(f"{t} {len(c)} ({', '.join(c)})" for t, c in have.items())
    text += (f"; the characteriser's corner table (`whr.corners`): {', '.join(CORNERS)}; the other "
             f"{max(0, e['count'] - min(len(c) for c in have.values()))} are not built")
    return [Row("Liberty corners per template", str(e["count"]), e["set_in"], _with_why(text, e),
                "`ls lib/<t>/*.lib`; `make corners` (SPEC.md 3: builds the corners of `whr.corners`, "
                "then exits 2 naming this row)", ok, {t: len(c) for t, c in have.items()})]


def rail_keepout(e: dict, m: Measure) -> list:
    from . import railcheck
    from .rules import rules
    keep = rules()("pdn.rail_keepout")
    bad = {t: [n for n, c in m.signed_off(t).items() if railcheck.cell_problems(c, m.template(t).height)]
           for t in m.names}
    text = "; ".join(f"{t}: {' '.join(b) or 'none'}" for t, b in bad.items())
    return [Row(f"cells with met2, via1 or via2 nearer a rail's centre line than {keep / 1000:.2f} um "
                f"({e['set_in']})", "none", e["set_in"], _with_why(text, e),
                "`python -m whr.railcheck <t>` (the sign-off GDS)", not any(bad.values()),
                {t: len(b) for t, b in bad.items()})]


def tap_gap(e: dict, m: Measure) -> list:
    from . import railcheck
    wide = {}
    for t in m.names:
        tt = m.template(t)
        for n, c in m.signed_off(t).items():
            x0, y0, x1, y1 = railcheck.outline(c)
            w = railcheck.wider_than_gap(tt, x1 - x0, y1 - y0)
            if w:
                wide.setdefault(t, {}).setdefault(w[1:], []).append(f"{n} {w[0]}")
    parts = []
    for t in m.names:
        groups = [f"{', '.join(ns)} sites {'one row' if rows == 1 else f'{rows} rows'} high against {gap}"
                  for (rows, gap), ns in sorted(wide.get(t, {}).items())]
        parts.append(f"{t}: {' and '.join(groups) or 'none'}")
    return [Row(f"cells wider than the platform's tap gap ({e['set_in']}: 2 d - 1 sites one row high, "
                "d - 1 two rows high)", "none", e["set_in"], _with_why("; ".join(parts), e),
                "`python -m whr.railcheck <t>` (the sign-off GDS)", not wide,
                {t: sum(len(ns) for ns in wide.get(t, {}).values()) for t in m.names})]


def _equalities(eq: dict) -> str:
    """'a and b = kit x, y; c = kit z': cells with the same kit cells together."""
    by = {}
    for n, ks in sorted(eq.items()):
        by.setdefault(tuple(ks), []).append(n)
    return "; ".join(f"{' and '.join(ns)} = kit {', '.join(ks)}" for ks, ns in by.items())


def kit_xor(e: dict, m: Measure) -> list:
    from .kitcheck import XOR_LAYERS, xor_failures
    eq, bad = {}, {}
    for t in m.names:
        x = m.kitcheck(t)["xor"]
        eq[t] = {n: sorted(k.split("__", 1)[1] for k in r["equal"]) for n, r in x.items() if r["equal"]}
        bad[t] = xor_failures(x)
    rails = {t: {n: ks for n, ks in q.items() if n not in bad[t]} for t, q in eq.items()}
    dev = {t: {n: eq[t][n] for n in bad[t]} for t in m.names}
    parts = []
    for what, q in (("rails-only cells (no diffusion, no poly) equal kit cells on these layers", rails),
                    ("cells with diffusion or poly EQUAL kit cells (the check fails)", dev)):
        if not any(q.values()):
            continue
        if len({json.dumps(v, sort_keys=True) for v in q.values()}) == 1:
            parts.append(f"{what}, every template: {_equalities(next(iter(q.values())))}")
        else:
            parts.append(f"{what}: " + "; ".join(f"{t}: {_equalities(v) or 'none'}" for t, v in q.items()))
    if not any(dev.values()):
        parts.append("no cell with diffusion or poly equals a kit cell (the check fails if one does)")
    lay = ", ".join(XOR_LAYERS)
    return [Row(f"no cell equal to a kit cell in a KLayout XOR of {lay} (`whr.kitcheck`)", "none equal",
                e["set_in"], _with_why("; ".join(parts), e),
                "`python -m whr.kitcheck <t>` (`build/<t>/kit/kitcheck.json`); the `kit XOR` line of "
                "the CI summary", not any(eq.values()), {t: len(q) for t, q in eq.items()})]


def block_latch(e: dict, m: Measure) -> list:
    d, cell, n = e["design"], e["cell"], e["at_least"]
    parts, ok, vals = [], True, {}
    for t in m.names:
        p = m.root / "block" / d / f"report_{t}.json"
        if not p.exists():
            raise WhrError(f"{p}: not found (make block writes it)")
        r = json.loads(p.read_text())
        count = vals[t] = r.get("design", {}).get("masters", {}).get(cell, 0)
        drc = (r.get("magic_drc", {}).get("count"), r.get("klayout_drc", {}).get("count"))
        lvs = r.get("lvs", {}).get("result")
        good = (not r.get("blocked") and count >= n and drc == (0, 0) and lvs == "match"
                and r.get("router", {}).get("count") == 0)
        ok &= good
        parts.append(f"{t}: {count} {cell} (latch {r.get('latch')}), Magic / KLayout DRC "
                     f"{drc[0]} / {drc[1]}, LVS {lvs}" + (f", ORFS stopped: {r['blocked']}" if r.get("blocked") else ""))
    return [Row(f"a synthesised block holding its state in >= {n} {cell}, through the platform's own flow",
                "built, DRC 0, LVS match", e["set_in"], _with_why("; ".join(parts), e),
                f"`make block`; `block/{d}/report_<t>.json`", ok, vals)]


def block_hold_corner(e: dict, m: Measure) -> list:
    spec = m.root / "block" / "timing.yaml"
    try:
        corners = yaml.safe_load(spec.read_text())["corners"]
    except (OSError, KeyError, TypeError, yaml.YAMLError):
        raise WhrError(f"{spec}: no `corners`") from None
    fast = sorted(n for n, c in corners.items() if str(c.get("liberty", "")).startswith("ff")
                  and c.get("rc") == "min")
    if fast:
        text = f"signed off at {', '.join(fast)}"
    else:
        text = (f"not run: 0 of the {len(corners)} sign-off corners is a fast Liberty with the min RC "
                "(no fast Liberty: the Liberty corners row); hold is checked at "
                + " and ".join(f"{n} with the {c.get('rc')} RC" for n, c in corners.items())
                + " (block/timing.yaml)")
    return [Row("the blocks' hold at its worst corner (a fast Liberty with the kit's min RC, "
                "`rules.openrcx.<pdk>.min.calibre`)", "hold slack >= 0 there", e["set_in"],
                _with_why(text, e), "`python block/flow.py <t>`; `block/timing.yaml` corners",
                bool(fast), {"fast corners": len(fast)})]


MEASURES = {"area_vs_kit": area_vs_kit, "delay_vs_kit": delay_vs_kit, "area_vs_cells": area_vs_cells,
            "compaction_gain": compaction_gain, "liberty_corners": liberty_corners,
            "rail_keepout": rail_keepout, "tap_gap": tap_gap, "kit_xor": kit_xor,
            "block_latch": block_latch, "block_hold_corner": block_hold_corner}
assert set(MEASURES) == set(PARAMS)


def measure(targets=TARGETS) -> list:
    """Every target's rows, met or not, in the targets file's order."""
    m = Measure()
    return [r for e in load_targets(targets) for r in MEASURES[e["kind"]](e, m)]


# ------------------------------------------------------------------ the file -----
def render(rows: list) -> str:
    """UNMET.md: the text above and the table of the rows not met."""
    L = [HEAD, "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    L += ["| " + " | ".join(r.cells()) + " |" for r in rows if not r.met]
    return "\n".join(L) + "\n"


def table_rows(text: str) -> tuple:
    """(text above the table, [cells of each row]) of an UNMET.md."""
    lines = text.splitlines()
    start = next((k for k, ln in enumerate(lines) if ln.startswith("| figure |")), len(lines))
    rows = [[c.strip() for c in ln.strip()[1:-1].split("|")] for ln in lines[start + 2:] if ln.startswith("|")]
    return "\n".join(lines[:start]), rows


def stale(committed: str, fresh: str) -> str | None:
    """None when the committed text is the fresh one, else one line naming the first row
    (in the fresh table's order) that is missing, differs or is left over."""
    if committed == fresh:
        return None
    c_head, c_rows = table_rows(committed)
    f_head, f_rows = table_rows(fresh)
    have = {}
    for r in c_rows:
        if r[0] in have:
            return f"UNMET.md: row '{r[0]}' is there twice"
        have[r[0]] = r
    for r in f_rows:
        if r[0] not in have:
            return f"UNMET.md: no row '{r[0]}' (not met: measured now {r[3]})"
        c = have[r[0]]
        if c != r:
            k = next((k for k in range(len(COLUMNS)) if k >= len(c) or c[k] != r[k]), len(COLUMNS) - 1)
            was = c[k] if k < len(c) else "(none)"
            return f"UNMET.md: row '{r[0]}' is stale: {COLUMNS[k]} '{was}' where whr.unmet writes '{r[k]}'"
    fresh_figs = {r[0] for r in f_rows}
    for r in c_rows:
        if r[0] not in fresh_figs:
            return f"UNMET.md: row '{r[0]}' is met or no longer measured: remove it"
    if [r[0] for r in c_rows] != [r[0] for r in f_rows]:
        return "UNMET.md: the rows are not in the targets file's order"
    return "UNMET.md: the text around the table differs from what python -m whr.unmet writes"


def main(argv=None) -> int:
    from .atomic import atomic_write
    argv = list(sys.argv[1:] if argv is None else argv)
    check = "--check" in argv
    if [a for a in argv if a != "--check"]:
        print(f"whr unmet: unknown argument {[a for a in argv if a != '--check'][0]} "
              "(usage: python -m whr.unmet [--check])", file=sys.stderr)
        return 2
    try:
        fresh = render(measure())
    except WhrError as e:
        print(f"whr unmet: {e}", file=sys.stderr)
        return 2
    if not check:
        atomic_write(UNMET, fresh)
        print(f"wrote {UNMET} ({len(table_rows(fresh)[1])} rows)")
        return 0
    print(fresh, end="")
    why = stale(UNMET.read_text() if UNMET.exists() else "", fresh)
    if why:
        print(f"{why} (python -m whr.unmet rewrites it)", file=sys.stderr)
        return 1
    print(f"UNMET.md: as measured ({len(table_rows(fresh)[1])} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
