"""The structural netlist of the parity-checked storage block, written from the cell list
so that every cell of the library the platform's flow can take is instanced at least once.

    python block/netlist.py [--word dlat|mbl4_slit|mbl4_shared] [-o FILE] [--check]

What the block does (whr_parity_store):
  * write side: an XOR tree of whr__xor2_1 (7 gates) makes the parity of d[7:0]; while
    `we` is high the word and its parity (through whr__buf_2) are written into latches
    (GATE = we buffered by whr__clkbuf_4), and a `valid` latch stores a tie-HI (whr__conb_1);
  * check side: a second XOR tree (7 gates) makes the parity of the stored word, one more
    xor2 compares it with the stored parity bit -> mism;
  * mism goes through a SET filter: the inverting C-element whr__cel3_1 sees mism_n
    (whr__inv_1) directly and delayed by whr__buf_2; its output follows only when both
    agree, so a glitch shorter than the buf_2 delay cannot reach the flag;
  * err_d = maj3(mism_f, valid, LO) = mism_f & valid (whr__maj3_1 with the tie-LO);
  * the flag is held in the hardened latch FLAG (whr__dice_1), GATE = chk through
    whr__inv_1 + whr__inv_4;
  * the parity bit, the valid bit and the top data bits in the hardened latches of
    HARDENED, in order (whr__dmr_1, whr__tmr_1, whr__hdlat_1 on d[7]).
With whr__hdlat_1 as the flag and whr__dice_1 on d[7], on hs333 the detailed router left a
met2 short at hdlat's D pin and a met1 spacing at dice's (UNMET.md: their pin access).
The word is held in whr__dlat_1 per bit, or in two 4-bit whr__mbl4_slit / _shared
(--word) when those cells exist and fit the platform's tap gap; the other well option
then keeps a shadow copy of the low nibble (GATE = chk), so the block uses both.
Ports: d[7:0], we, chk in; q[7:0] (stored word), par (stored parity), err out.
Fill and tap cells are inserted by the flow; every other cell of cells/ must appear, but
for the cells the platform's flow cannot take on either template (SPEC.md 2, read from the
committed LEFs): wider than the gap its taps leave, or with met2 or a via in a rail's
keep-out, where its power grid's via stacks would short them.
"""
from __future__ import annotations

import argparse
import functools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
TOP = "whr_parity_store"
FLOW_CELLS = ("whr__tap_", "whr__fill_")      # inserted by the flow (tapcell, filler_placement)



# the block's hardened latches: the flag, then the parity and valid bits (see the docstring)
FLAG = "whr__dice_1"
HARDENED = ("whr__dmr_1", "whr__tmr_1", "whr__hdlat_1")

def library_cells() -> list:
    return sorted(p.stem for p in CELLS.glob("whr__*.py"))


@functools.lru_cache(maxsize=None)
def unplaceable() -> dict:
    """{cell: why} of the cells the platform's own flow cannot take (SPEC.md 2), on either
    template, read from the committed LEFs lib/<t>/whr_<t>.lef: wider than the gap its taps
    leave (SPEC.md 2.2), or with met2 or a via nearer a rail's centre line than the keep-out
    (SPEC.md 2.1: a via stack of the power grid would short it)."""
    sys.path.insert(0, str(ROOT / "src"))
    from whr.lef import parse_lef
    from whr.railcheck import band_gap, wider_than_gap
    from whr.rules import rules
    from whr.template import Template
    keep = rules()("pdn.rail_keepout")
    out = {}
    for name in ("hd272", "hs333"):
        t = Template.load(name)
        lef = ROOT / "lib" / name / f"whr_{name}.lef"
        for m in parse_lef(lef.read_text()).values():
            wide = wider_than_gap(t, *m.size)
            if wide:
                out.setdefault(m.name, f"{name}: {wide[0]} sites, {wide[1]} row(s), tap gap {wide[2]}")
            shapes = m.obs + [r for p in m.pins.values() for r in p.rects]
            rails = [k * t.height for k in range(max(1, round(m.size[1] / t.height)) + 1)]
            if any(lay in ("met2", "via", "via2") and band_gap(y0, y1, yc) < keep
                   for lay, _, y0, _, y1 in shapes for yc in rails):
                out.setdefault(m.name, f"{name}: met2 or a via within the rail keep-out")
    return out


def cdl_pins(cell: str) -> list:
    text = (CELLS / f"{cell}.cdl").read_text()
    m = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SystemExit(f"netlist: cells/{cell}.cdl has no .SUBCKT {cell}")
    return [p for p in m[1].split() if p not in ("VPWR", "VGND", "VPB", "VNB")]


class Netlist:
    def __init__(self):
        self.insts, self.wires = [], []

    def add(self, cell, name, **pins):
        self.insts.append((cell, name, pins))

    def used(self) -> set:
        return {c for c, _, _ in self.insts}

    def text(self, header: str) -> str:
        L = [header, f"module {TOP} (d, we, chk, q, par, err);",
             "    input  [7:0] d;", "    input  we, chk;",
             "    output [7:0] q;", "    output par, err;",
             "    wire " + ", ".join(self.wires) + ";", ""]
        for cell, name, pins in self.insts:
            conns = ", ".join(f".{p}({n})" for p, n in pins.items())
            L.append(f"    {cell} {name} ({conns});")
        return "\n".join(L + ["endmodule", ""])


def xor_tree(n: Netlist, prefix: str, leaves: list) -> str:
    """Balanced tree of whr__xor2_1 over the leaves; returns the root net."""
    level, k = list(leaves), 0
    while len(level) > 1:
        nxt = []
        for i in range(0, len(level) - 1, 2):
            out = f"{prefix}_n{k}"
            n.wires.append(out)
            n.add("whr__xor2_1", f"{prefix}_x{k}", A=level[i], B=level[i + 1], X=out)
            nxt.append(out)
            k += 1
        if len(level) % 2:
            nxt.append(level[-1])
        level = nxt
    return level[0]


def mbl4_pins(cell: str) -> tuple:
    """(data pins, gate pin, q pins) of a 4-bit latch, from its hand CDL."""
    pins = cdl_pins(cell)
    d = sorted((p for p in pins if re.fullmatch(r"D\[?\d\]?", p)), key=lambda p: int(re.sub(r"\D", "", p)))
    q = sorted((p for p in pins if re.fullmatch(r"Q\[?\d\]?", p)), key=lambda p: int(re.sub(r"\D", "", p)))
    g = [p for p in pins if p.startswith("GATE")]
    if len(d) != 4 or len(q) != 4 or len(g) != 1:
        raise SystemExit(f"netlist: {cell}: expected pins D0..D3, Q0..Q3, GATE; CDL has {pins}")
    return d, g[0], q


def build(word: str = "auto") -> Netlist:
    wide = unplaceable()
    cells = set(library_cells()) - set(wide)
    have = lambda c: c in cells
    n = Netlist()

    if word == "auto":
        word = "mbl4_slit" if have("whr__mbl4_slit") else "mbl4_shared" if have("whr__mbl4_shared") else "dlat"
    if word != "dlat" and not have(f"whr__{word}"):
        raise SystemExit(f"netlist: --word {word}: cells/whr__{word}.py does not exist"
                         + (f" or is too wide ({wide[f'whr__{word}']})" if f"whr__{word}" in wide else ""))

    n.wires += ["tie_hi", "tie_lo", "we_g", "chk_n", "chk_g", "valid",
                "mism", "mism_n", "mism_nd", "mism_f", "err_d"]
    n.add("whr__conb_1", "u_tie", HI="tie_hi", LO="tie_lo")
    n.add("whr__clkbuf_4", "u_webuf", A="we", X="we_g")
    n.add("whr__inv_1", "u_chkinv", A="chk", Y="chk_n")
    n.add("whr__inv_4", "u_chkdrv", A="chk_n", Y="chk_g")

    # write-side parity
    p_in = xor_tree(n, "wp", [f"d[{i}]" for i in range(8)])

    # storage roles: flag, parity, valid, then top data bits
    flag_cell = FLAG
    hardened = [c for c in HARDENED if have(c)]
    par_cell = hardened.pop(0) if hardened else "whr__dlat_1"
    # the valid bit stays a plain dlat when the word is held in mbl4 cells (dlat used once)
    if word != "dlat":
        val_cell = "whr__dlat_1"
    else:
        val_cell = hardened.pop(0) if hardened else "whr__dlat_1"
    # the parity latch's D through whr__buf_2: a hardened latch's D is about three plain
    # latches' (lib/<t>/*.lib), and the tree's last whr__xor2_1 alone leaves an edge slower
    # than the block's max_transition (block/timing.yaml) there at the ss corner
    n.wires.append("par_d")
    n.add("whr__buf_2", "u_parbuf", A=p_in, X="par_d")
    n.add(par_cell, "u_par", D="par_d", GATE="we_g", Q="par")
    n.add(val_cell, "u_valid", D="tie_hi", GATE="we_g", Q="valid")

    if word == "dlat":
        bit_cell = {i: "whr__dlat_1" for i in range(8)}
        for i in range(7, -1, -1):                  # leftover hardened latches: top bits
            if not hardened:
                break
            bit_cell[i] = hardened.pop(0)
        for i in range(8):
            n.add(bit_cell[i], f"u_d{i}", D=f"d[{i}]", GATE="we_g", Q=f"q[{i}]")
    else:
        cell = f"whr__{word}"
        dp, gp, qp = mbl4_pins(cell)
        for k in range(2):
            pins = {gp: "we_g"}
            pins.update({dp[j]: f"d[{4 * k + j}]" for j in range(4)})
            pins.update({qp[j]: f"q[{4 * k + j}]" for j in range(4)})
            n.add(cell, f"u_w{k}", **pins)
        for i, c in enumerate(hardened):           # leftover hardened latches: shadow bits
            n.wires.append(f"sh{i}")
            n.add(c, f"u_sh{i}", D=f"q[{i}]", GATE="chk_g", Q=f"sh{i}")
        other = "whr__mbl4_shared" if word == "mbl4_slit" else "whr__mbl4_slit"
        if have(other):     # the other well option: a shadow copy of the low nibble at chk
            dp, gp, qp = mbl4_pins(other)
            pins = {gp: "chk_g", **{dp[j]: f"q[{j}]" for j in range(4)}}
            pins.update({qp[j]: f"shw{j}" for j in range(4)})
            n.wires += [f"shw{j}" for j in range(4)]
            n.add(other, "u_shw", **pins)

    # check-side parity and compare
    p_exp = xor_tree(n, "cp", [f"q[{i}]" for i in range(8)])
    n.add("whr__xor2_1", "u_cmp", A=p_exp, B="par", X="mism")

    # SET filter (inverting C-element of mism_n and its buf_2-delayed copy)
    n.add("whr__inv_1", "u_mismn", A="mism", Y="mism_n")
    n.add("whr__buf_2", "u_mismd", A="mism_n", X="mism_nd")
    n.add("whr__cel3_1", "u_filt", A="mism_n", B="mism_nd", C="mism_nd", Q="mism_f")
    # the C-element drives the AND itself (its output inverter gives it the edge the
    # block's max_transition asks for at the ss corner, block/timing.yaml)
    n.add("whr__maj3_1", "u_and", A="mism_f", B="valid", C="tie_lo", X="err_d")
    n.add(flag_cell, "u_flag", D="err_d", GATE="chk_g", Q="err")
    n.flag_cell, n.word = flag_cell, word
    return n


def missing(n: Netlist) -> list:
    """Cells of cells/ the netlist does not instance (fill/tap: the flow inserts them; the
    cells too wide for the platform's tap gap are left out)."""
    wide = unplaceable()
    return [c for c in library_cells() if not c.startswith(FLOW_CELLS) and c not in n.used() and c not in wide]


def header(n: Netlist) -> str:
    return (f"// {TOP}: 8-bit word + parity in whr latches, parity check, hardened error flag\n"
            f"// written by block/netlist.py (word: {n.word}; flag: {n.flag_cell}); "
            f"cells: {', '.join(sorted(n.used()))}\n"
            + "".join(f"// left out, the platform's flow cannot take it (SPEC.md 2): {c} ({why})\n"
                      for c, why in sorted(unplaceable().items())))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--word", default="auto", choices=["auto", "dlat", "mbl4_slit", "mbl4_shared"])
    ap.add_argument("-o", "--out", default=str(ROOT / "block" / TOP / f"{TOP}.v"))
    ap.add_argument("--check", action="store_true",
                    help="only compare with the existing file (exit 1 if it differs)")
    a = ap.parse_args(argv)
    n = build(a.word)
    miss = missing(n)
    if miss:
        print(f"netlist: cells not instanced: {', '.join(miss)}", file=sys.stderr)
        return 1
    text = n.text(header(n))
    out = Path(a.out)
    if a.check:
        same = out.exists() and out.read_text() == text
        print(f"netlist: {out} {'up to date' if same else 'differs from the cell list (regenerate)'}")
        return 0 if same else 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"netlist: wrote {out} ({len(n.insts)} instances, word {n.word}, flag {n.flag_cell})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
