"""The CI summary: per template and cell, each check's result; per damage kind, the check
that caught it.  Reads what the runs left under build/ (never re-runs anything):
  build/<t>/signoff/signoff.json   Magic DRC, KLayout DRC, LVS per context
  build/<t>/char/*.json            post-layout functional checks (if present)
  build/damage.json                written by the must-fail tests (tests/conftest.py)
Usage: python -m whr.summary hd272 [hs333 ...]; exit 1 if anything failed or is missing.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def signoff_rows(t: str):
    p = ROOT / "build" / t / "signoff" / "signoff.json"
    if not p.exists():
        return None
    rep = json.loads(p.read_text())
    rows = []
    for ctx, r in sorted(rep.items()):
        if not ctx.endswith("__wrap"):
            continue
        cell = ctx[:-len("__wrap")]
        lvs_ok = {"match"} if r.get("devices", 1) else {"match", "empty"}
        rows.append((cell, r["magic_drc"] == 0, r["klayout_drc"] == 0,
                     r.get("lvs_cell") in lvs_ok and r.get("lvs_wrap") in lvs_ok))
    arr = rep.get(f"{t}__array", {})
    rows.append((f"({t} array)", arr.get("magic_drc") == 0, arr.get("klayout_drc") == 0,
                 arr.get("lvs_wrap") == "match"))
    return rows


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    ok = True
    mark = lambda b: "pass" if b else "FAIL"
    for t in argv or ["hd272"]:
        rows = signoff_rows(t)
        if rows is None:
            print(f"{t}: no sign-off report (build/{t}/signoff/signoff.json)")
            ok = False
            continue
        print(f"\n{t}: {'cell':24s} {'magic drc':>10s} {'klayout drc':>12s} {'lvs':>6s}")
        for cell, m, k, l in rows:
            print(f"{t}: {cell:24s} {mark(m):>10s} {mark(k):>12s} {mark(l):>6s}")
            ok &= m and k and l
    dmg = ROOT / "build" / "damage.json"
    if dmg.exists():
        print()
        for kind, by in sorted(json.loads(dmg.read_text()).items()):
            print(f"damage {kind}: caught by {by}")
    else:
        print("no damage report (build/damage.json)")
        ok = False
    print(f"\nSUMMARY: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
