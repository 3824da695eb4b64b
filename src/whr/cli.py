"""whr: the command line.  Every failure is one line on stderr and exit code 2."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import WhrError

ROOT = Path(__file__).resolve().parents[2]


def _template(name_or_path: str):
    """A template name (hd272) or YAML path, relative paths from any working folder."""
    from .template import Template
    return Template.load(name_or_path)


def cmd_build(a):
    """Generate GDS (gdstk) and .mag (Magic) of cells into build/<template>/."""
    from . import library
    from .writers import need_tools, write_cells
    t = _template(a.template)
    need_tools()                           # before building: a missing Magic writes nothing
    names = a.cells or library.cell_names()
    cells = [library.build(n, t) for n in names]
    out = write_cells(cells, t, Path(a.out) if a.out else ROOT / "build" / t.name)
    print(f"wrote {len(cells)} cells to {out}")


def cmd_retarget(a):
    from . import library
    library.source_path(a.cell)            # unknown cell -> one-line error
    src, dst = _template(a.source), _template(a.to)
    from .retarget import retarget
    from .writers import need_tools
    need_tools()
    res = retarget(a.cell, src, dst)
    print(res.write_mag(Path(a.out) if a.out else None))


def cmd_compact(a):
    from .compact import compact_cli
    compact_cli(a.cell, a.keep)


def cmd_sens(a):
    from .sens import sens_cli
    sens_cli(a.cell, a.corner.split(","), a.extracted,
             states=a.states.split(",") if a.states is not None else None, out=a.out)


def cmd_audit(a):
    from .audit import audit_cli
    audit_cli(a.template, pairs=a.pairs, wells=a.wells, as_json=a.json, every_pair=a.all)


def parser():
    p = argparse.ArgumentParser(prog="whr", description="wholerow-retarget: hardened SKY130 cells on hd272, retargeted to hs333")
    sub = p.add_subparsers(dest="verb", required=True, metavar="{retarget,compact,sens,audit,build}")
    r = sub.add_parser("retarget", help="move a cell from one row template to another")
    r.add_argument("cell"); r.add_argument("--from", dest="source", required=True); r.add_argument("--to", required=True)
    r.add_argument("--out", help="output folder (default build/<to>/retarget/<cell>/)")
    r.set_defaults(func=cmd_retarget)
    c = sub.add_parser("compact", help="x-compact a retargeted cell with a constraint graph")
    c.add_argument("cell"); c.add_argument("--keep", help="sensitive pairs YAML to keep apart")
    c.set_defaults(func=cmd_compact)
    s = sub.add_parser("sens", help="ngspice double-strike sensitivity sweep")
    s.add_argument("cell"); s.add_argument("--corner", default="tt"); s.add_argument("--extracted", action="store_true")
    s.add_argument("--states", help="comma-separated state labels to run (default: every stored state)")
    s.add_argument("--out", help="write the YAML report and the pairs file into this folder instead of "
                                 "build/sens/ and tests/cases/")
    s.set_defaults(func=cmd_sens)
    au = sub.add_parser("audit", help="sensitive-pair distances and nwell islands of a built library")
    au.add_argument("template"); au.add_argument("--pairs", action="store_true"); au.add_argument("--wells", action="store_true")
    au.add_argument("--json", action="store_true")
    au.add_argument("--all", action="store_true", help="list every pair (default: the count, the smallest and any FAIL)")
    au.set_defaults(func=cmd_audit)
    b = sub.add_parser("build", help="generate GDS and .mag of cells into build/<template>/")
    b.add_argument("cells", nargs="*"); b.add_argument("--template", default="hd272")
    b.add_argument("--out", help="output folder (default build/<template>/)")
    b.set_defaults(func=cmd_build)
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.func(args)
    except WhrError as e:
        print(f"whr {args.verb}: {e}", file=sys.stderr)
        return 2
    except ModuleNotFoundError as e:
        if e.name and e.name.startswith("whr."):
            print(f"whr {args.verb}: not implemented yet ({e.name} is missing)", file=sys.stderr)
            return 2
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main())
