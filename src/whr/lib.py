"""lib/<template>/: the committed views, collected from a signed-off build.

  whr_<t>.lef   every cell's abstract (whr.abstract: the kit's style, from Magic's
                net-resolved LEF of the built layout and its GDS)
  whr_<t>.cdl   the hand schematics of cells/, collected
Usage: python -m whr.lib hd272   (after python -m whr.signoff hd272)
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import library
from .abstract import library_lef
from .atomic import atomic_write
from .errors import WhrError

ROOT = Path(__file__).resolve().parents[2]


def collected_cdl(names: list, tname: str) -> str:
    from .template import Template
    t = Template.load(tname)
    if all(library.drawn_on(n) == tname for n in names):
        head = f"* whr_{tname}: hand-written schematics of every cell (cells/*.cdl)\n"
    else:   # a retargeted library: whr.retarget.target_cdl derives them from the hand CDL
        head = (f"* whr_{tname}: schematics of every cell, derived from the hand-written cells/*.cdl\n"
                f"* by whr.retarget.target_cdl (device model substitution, re-folded fingers)\n")
    parts = [head]
    for n in names:
        parts.append(library.cdl_path(n, t).read_text().rstrip() + "\n")
    return "\n".join(parts)


def write_lib(tname: str) -> Path:
    names = library.cell_names()
    out = ROOT / "lib" / tname
    build = ROOT / "build" / tname / "signoff"
    atomic_write(out / f"whr_{tname}.lef", library_lef(tname, names, build))
    atomic_write(out / f"whr_{tname}.cdl", collected_cdl(names, tname))
    return out


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    try:
        out = write_lib(argv[0] if argv else "hd272")
    except WhrError as e:
        print(f"whr lib: {e}", file=sys.stderr)
        return 2
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
