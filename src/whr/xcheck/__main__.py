"""python -m whr.xcheck <template> [--lib FILE ...] [cells...]: compare the committed
Liberty of each corner (or the named files) with the cross-check's simulations; prints a
table, writes build/<t>/xcheck/<corner>.json; exit 0 when every entry agrees, 1 when one
does not, 2 on bad input (one line)."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ..atomic import atomic_write
from ..errors import WhrError
from . import netlist
from .check import check, table

ROOT = Path(__file__).resolve().parents[3]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m whr.xcheck", description=__doc__.split("\n\n")[0])
    ap.add_argument("template")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--lib", type=Path, action="append", help="a Liberty file (default: every committed corner)")
    ap.add_argument("--all", action="store_true", help="print every compared entry, not only the failed")
    a = ap.parse_args(argv)
    libs = a.lib or sorted((ROOT / "lib" / a.template).glob(f"whr_{a.template}__*.lib"))
    if not libs:
        print(f"whr xcheck: lib/{a.template}: no Liberty file", file=sys.stderr)
        return 2
    rc = 0
    try:
        for lib in libs:
            rep = check(a.template, lib, a.cells or None)
            atomic_write(netlist.folder(a.template) / f"{rep['corner']}.json", json.dumps(rep, indent=1, default=str))
            print(table(rep, a.all))
            rc |= 1 if rep["failed"] else 0
    except WhrError as e:
        print(f"whr xcheck: {e}", file=sys.stderr)
        return 2
    return rc


if __name__ == "__main__":
    sys.exit(main())
