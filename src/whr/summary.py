"""The CI summary: per template and cell, each check's result; per damage kind, the check
that caught it.  Reads what the runs left under build/ (never re-runs anything):
  build/<t>/signoff/signoff.json            Magic DRC, KLayout DRC, LVS per context
  build/<t>/char_test/work/char.json        post-layout function at each corner, arc re-sim
  build/<t>/views/views.json                LEF/GDS pin check, pin DIRECTION/USE across the
                                            views (whr.pinviews) per cell
  build/<t>/pinaccess/pinaccess.json        OpenROAD pin access per cell (whr.pinaccess)
  build/<t>/kit/kitcheck.json               KLayout XOR against the kit cells per cell
  build/block/<t>/<d>/ci/report_<t>.json    the block: router, DRC, LVS, STA, timing as
                                            specified (block/timing.yaml), gate-level sim
  build/checks.json                         library checks that passed (tests/conftest.py)
  build/damage.json                         written by the must-fail tests (tests/conftest.py)
  build/pytest.xml, build/pytest.rc         the test run itself (make test: pytest --junitxml
                                            and its exit status)
Usage: python -m whr.summary hd272 [hs333 ...]; exit 1 if anything failed or is missing,
if any damage kind has no catcher recorded, and if the test run did not pass: its exit
status not 0, a test failed, errored or skipped, or a test module of tests/ not in its
results (not collected); the failed tests are named.
"""
from __future__ import annotations

import json
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# every one of these must be caught on every CI run
DAMAGE_KINDS = ("spacing", "min-width", "enclosure", "well", "rule-switch", "contact", "swap", "inner-node", "lef-pin",
                "liberty-delay", "pair-constraint", "slit-bridge", "dice-cut", "finger", "pair-target", "pin-hidden",
                "footprint", "rail-keepout", "tap-gap", "rail-join", "pin-escape", "kit-copy",
                "liberty-figure", "stated-figure", "user-command", "port-order", "lvs-tolerance",
                "unmet-stale", "liberty-leakage", "timing-spec", "lef-direction", "verilog-delay", "min-max")
# and every one of these must have passed for every template
LIBRARY_CHECKS = ("views committed", "LEF/GDS pins", "LEF directions", "pin access", "Liberty committed",
                  "Liberty cross-check", "Liberty footprints", "OpenSTA reads Liberty", "kit abutment", "kit XOR",
                  "rail keep-out", "tap gap", "pin escape", "Liberty leakage settled", "Verilog delays")


def _load(p: Path):
    return json.loads(p.read_text()) if p.exists() else None


def signoff_rows(t: str):
    rep = _load(ROOT / "build" / t / "signoff" / "signoff.json")
    if rep is None:
        return None
    rows = {}
    for ctx, r in sorted(rep.items()):
        if not ctx.endswith("__wrap"):
            continue
        lvs_ok = {"match"} if r.get("devices", 1) else {"match", "empty"}
        rows[ctx[:-len("__wrap")]] = {
            "magic drc": r["magic_drc"] == 0, "klayout drc": r["klayout_drc"] == 0,
            "lvs": r.get("lvs_cell") in lvs_ok and r.get("lvs_wrap") in lvs_ok}
    arr = rep.get(f"{t}__array", {})
    rows[f"({t} array)"] = {"magic drc": arr.get("magic_drc") == 0,
                            "klayout drc": arr.get("klayout_drc") == 0,
                            "lvs": arr.get("lvs_wrap") == "match"}
    return rows


def char_columns(t: str, rows: dict) -> list:
    """Adds 'func <corner>' and 'arc' (re-simulated within tolerance at every corner) from
    the CI characterisation; returns the column names (none if the report is missing)."""
    rep = _load(ROOT / "build" / t / "char_test" / "work" / "char.json")
    if rep is None:
        return []
    corners = sorted({c for r in rep["cells"].values() for c in r["corners"]})
    for cell, r in rep["cells"].items():
        row = rows.setdefault(cell, {})
        for c in corners:
            e = r["corners"].get(c)
            row[f"func {c.split('_')[0]}"] = None if e is None else bool(e["ok"])
        res = [e["resim"]["ok"] for e in r["corners"].values() if "resim" in e]
        row["arc"] = all(res) if res else None
    return [f"func {c.split('_')[0]}" for c in corners] + ["arc"]


def view_columns(t: str, rows: dict) -> list:
    """Adds 'pins' (every LEF pin rect on its GDS net), 'dirs' (every pin's DIRECTION and
    USE the same in the LEF, Liberty, Verilog model and cell source), 'access' (OpenROAD reaches every
    signal pin of the committed LEF in every placement) and 'kit xor' (no kit cell of the
    same width equal in diff/poly/met1: pass; equal, and the cell has diffusion or poly:
    FAIL; equal, and the cell is rails only on these layers: 'rails=kit', which the
    kit XOR library line names cell by cell) per cell; the columns whose reports exist."""
    cols = []
    v = _load(ROOT / "build" / t / "views" / "views.json")
    if v is not None and not v.get("subset"):
        cols.append("pins")
        for cell, errs in v["pincheck"].items():
            rows.setdefault(cell, {})["pins"] = not errs
        if "pinviews" in v:
            cols.append("dirs")
            for cell, errs in v["pinviews"].items():
                rows.setdefault(cell, {})["dirs"] = not errs
    a = _load(ROOT / "build" / t / "pinaccess" / "pinaccess.json")
    if a is not None and not a.get("stopped") and a.get("lef", "").endswith(f"lib/{t}/whr_{t}.lef"):
        cols.append("access")
        failed = {c for c, *_ in a["failed"]}
        for cell in a.get("cells", []):     # a cell without signal pins has nothing to reach
            pins = a["reached"].get(cell, {})
            rows.setdefault(cell, {})["access"] = cell not in failed and all(x == n for x, n in pins.values())
    k = _load(ROOT / "build" / t / "kit" / "kitcheck.json")
    if k is not None:
        cols.append("kit xor")
        for cell, x in k["xor"].items():
            rows.setdefault(cell, {})["kit xor"] = (not x["equal"]) or \
                ("rails=kit" if x.get("rails_only") is True else False)
    return cols


BLOCKS = ("whr_parity_store", "whr_config_bank")     # block/<design>/, run by tests/test_block.py


def block_line(t: str, design: str):
    r = _load(ROOT / "build" / "block" / t / design / "ci" / f"report_{t}.json")
    if r is None:
        return None, f"{t}: block {design}: no report (build/block/{t}/{design}/ci)"
    checks = {
        "platform as shipped": all(r.get("platform", {}).get("as_shipped", {"-": False}).values()),
        "route": not r.get("blocked") and r.get("router", {}).get("count") == 0,
        "magic drc": r.get("magic_drc", {}).get("count") == 0,
        "klayout drc": r.get("klayout_drc", {}).get("count") == 0,
        "lvs": r.get("lvs", {}).get("result") == "match",
        "sta tt/ss": all(r.get(k, {}).get("unconstrained_endpoints") == 0
                         and r.get(k, {}).get("wns_max") is not None and r[k]["wns_max"] >= 0
                         and r.get(k, {}).get("wns_min") is not None and r[k]["wns_min"] >= 0
                         and r[k].get("max_slew_violations") == 0 and r[k].get("max_cap_violations") == 0
                         for k in ("sta", "sta_ss")),
        # constraints, derates, limits, Liberty and RC per corner as block/timing.yaml
        "timing spec": r.get("timing_spec", {}).get("mismatches", ["no check"]) == [],
        "gate sim": not r.get("sim", {}).get("error") and r.get("sim", {}).get("fails", 1) == 0,
    }
    text = "  ".join(f"{k} {'pass' if v else 'FAIL'}" for k, v in checks.items())
    return all(checks.values()), f"{t}: block {design}: {text}"


def pytest_lines(root: Path = None) -> tuple:
    """(ok, lines): the verdict of the test run that make test left (build/pytest.rc, the
    exit status of pytest; build/pytest.xml, its JUnit results): every test of every module
    of tests/ passed, none failed, errored or skipped, and pytest exited 0."""
    root = root or ROOT
    rc_file, xml_file = root / "build" / "pytest.rc", root / "build" / "pytest.xml"
    if not rc_file.is_file() or not xml_file.is_file():
        return False, [f"tests: no result of the test run ({rc_file.relative_to(root)}, "
                       f"{xml_file.relative_to(root)}): pytest did not run or did not finish"]
    try:
        rc = int(rc_file.read_text().strip())
        cases = list(ET.parse(xml_file).getroot().iter("testcase"))
    except (ValueError, ET.ParseError) as e:
        return False, [f"tests: {rc_file.name} / {xml_file.name} unreadable ({e})"]
    bad, modules = [], set()
    for c in cases:
        cls = c.get("classname", "")
        # a test: classname tests.test_x, name test_y[...]; a module that failed collection:
        # no classname, name tests.test_x
        node = f"{cls.replace('.', '/')}.py::{c.get('name')}" if cls else f"{c.get('name', '?').replace('.', '/')}.py"
        modules.add(next((p for p in (cls or c.get("name", "")).split(".") if p.startswith("test_")), cls))
        for kind, word in (("failure", "failed"), ("error", "error"), ("skipped", "skipped")):
            if c.find(kind) is not None:
                bad.append(f"{word} {node}")
    want = {p.stem for p in (root / "tests").glob("test_*.py")}
    missing = sorted(want - modules)
    ok = rc == 0 and not bad and not missing and bool(cases)
    lines = [f"tests: pytest exit status {rc}, {len(cases)} tests, {len(bad)} not passed"
             + (f", modules without a result: {', '.join(missing)}" if missing else "")
             + (": pass" if ok else ": FAIL")]
    lines += [f"tests: {b}" for b in bad]
    return ok, lines


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    ok = True
    mark = lambda b: "-" if b is None else (b if isinstance(b, str) else ("pass" if b else "FAIL"))
    for t in argv or ["hd272"]:
        rows = signoff_rows(t)
        if rows is None:
            print(f"{t}: no sign-off report (build/{t}/signoff/signoff.json)")
            ok = False
            continue
        cols = ["magic drc", "klayout drc", "lvs"] + char_columns(t, rows) + view_columns(t, rows)
        print(f"\n{t}: {'cell':24s} " + " ".join(f"{c:>11s}" for c in cols))
        for cell, row in rows.items():
            vals = [row.get(c) for c in cols]
            print(f"{t}: {cell:24s} " + " ".join(f"{mark(v):>11s}" for v in vals))
            # a cell the sign-off built must have every check; '-' only where a check does not
            # apply (no function to simulate; the abutment array is not a cell)
            must = cols[:3] + ([c for c in ("pins", "dirs", "access", "kit xor") if c in cols]
                               if not cell.startswith("(") else [])
            ok &= all(v is not False for v in vals) and all(row.get(c) is not None for c in must)
        done = (_load(ROOT / "build" / "checks.json") or {}).get(t, {})
        for check in LIBRARY_CHECKS:
            print(f"{t}: {check}: " + (f"pass ({done[check]})" if check in done else "NOT RUN OR FAILED"))
            ok &= check in done
        for design in BLOCKS:
            bok, line = block_line(t, design)
            print(line)
            ok &= bool(bok)
    recorded = _load(ROOT / "build" / "damage.json") or {}     # kind -> [catches]
    print()
    tok, lines = pytest_lines()
    print("\n".join(lines))
    ok &= tok
    for kind in DAMAGE_KINDS:
        print(f"damage {kind}: " + (f"caught by {'; '.join(recorded[kind])}" if recorded.get(kind)
                                    else "NOT CAUGHT"))
        ok &= bool(recorded.get(kind))
    for kind in sorted(set(recorded) - set(DAMAGE_KINDS)):
        print(f"damage {kind} (extra): caught by {'; '.join(recorded[kind])}")
    print(f"\nSUMMARY: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
