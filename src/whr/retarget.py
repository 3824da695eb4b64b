"""Retargeting a cell from the template it is drawn on to another one.

    res = retarget("whr__xor2_1", "hd272", Template.load("templates/hs333.yaml"))
    res.cell          # the model on the target template
    res.write_mag()   # build/<target>/retarget/<cell>/mag/<cell>.mag (+ gds/<cell>.gds)

What happens:
  * the cell source is evaluated on the target template, so every placement lands on the
    target's placement/li1/met1 grids and the rows, rails, wells and implants are the
    target's (re-quantisation: a source places and routes by grid index only);
  * device flavours come from the target (Template.model(): pfet_01v8_hvt -> pfet_01v8
    on hs333; the Magic type too: pmoshvt -> pmos);
  * chain cells (whr.chains) are re-folded for the target's diffusion band before they are
    placed (whr.refold: consecutive fingers of one device merged or split, total W of each
    device exactly kept), then routed by the same router (whr.autoroute) on the target's
    grids;
  * hand-routed cells (inv_1, buf_2, ...) fix their finger count in code: their folding is
    kept as drawn (their fingers fit the taller hs333 band unchanged).

The LVS schematic on the target is derived from the hand CDL of the source (never from
the layout): see target_cdl().
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import library
from .errors import WhrError
from .layout import Cell
from .template import Template

ROOT = Path(__file__).resolve().parents[2]

def _template(t) -> Template:
    return t if isinstance(t, Template) else Template.load(t)

@dataclass
class Retargeted:
    name: str
    source: Template
    target: Template
    cell: Cell
    folds: dict = field(default_factory=dict)

    @property
    def source_cell(self) -> Cell:
        return library.build(self.name, self.source)

    def write_mag(self, out: Path | None = None) -> Path:
        """GDS (gdstk) and .mag (Magic batch) of the retargeted cell under
        build/<target>/retarget/<cell>/ (or `out`); returns the .mag path.  Magic is
        checked first and every output is staged (whr.writers.write_cells): a missing or
        failing Magic leaves the previous .mag, GDS, script and log as they were."""
        from .writers import write_cells
        out = Path(out or ROOT / "build" / self.target.name / "retarget" / self.name).resolve()
        write_cells([self.cell], self.target, out, gds_name=f"{self.name}.gds")
        return out / "mag" / f"{self.name}.mag"

    def summary(self) -> str:
        s, t = self.source_cell, self.cell
        lines = [f"{self.name}: {self.source.name} {s.width/1000:.2f} um ({s.sites} sites) -> "
                 f"{self.target.name} {t.width/1000:.2f} um ({t.sites} sites)"]
        for dev, f in sorted(self.folds.items()):
            lines.append(f"  {dev}: {f['nf_from']} -> {f['nf_to']} fingers of {f['w']:.3f} um "
                         f"(total {f['w_total']:.3f} um)")
        if not self.folds:
            lines.append("  folding kept" + ("" if hasattr(t, "chain") else " (hand-routed cell)"))
        return "\n".join(lines)

def build_on(name: str, target: Template) -> tuple:
    """Evaluate the source on the target, its chain cells re-folded for it (the template
    passed in with BuildMode refold: whr.chains calls whr.refold); -> (cell, folds)."""
    cell = library.build_native(name, target.with_mode(refold=True))
    cell.template = target
    cell.folds = getattr(cell, "folds", None) or {}
    return cell, cell.folds

def retarget(cell, source, target) -> Retargeted:
    """Retarget `cell` (a name or cells/<name>.py) from template `source` onto `target`
    (template names, YAML paths or Template objects)."""
    name = Path(str(cell)).stem
    library.source_path(name)               # unknown cell -> WhrError
    src, dst = _template(source), _template(target)
    drawn = library.drawn_on(name)
    if src.name != drawn:
        raise WhrError(f"{name}: drawn on {drawn}, not on {src.name} (retarget from {drawn})")
    if dst.name == src.name:
        c = library.build(name, dst)
        return Retargeted(name, src, dst, c, {})
    c, folds = build_on(name, dst)
    return Retargeted(name, src, dst, c, folds)

# ------------------------------------------------------------------ schematics --
def _models(t: Template) -> dict:
    return {kind: t.model(kind) for kind in ("nmos", "pmos")}

def target_cdl(name: str, source: Template, target: Template, folds: dict) -> str:
    """The target's schematic of `name`, from the source's hand CDL by substitution:
      * every device model of the source template is replaced by the target's model of
        the same kind (hd272 -> hs333: sky130_fd_pr__pfet_01v8_hvt -> sky130_fd_pr__pfet_01v8;
        nfet_01v8 stays);
      * a re-folded device X<name> gets m = nf_to (the re-folder's finger count) and
        w = W/nf_to, W its total W in the hand CDL (w x m there): the schematic's W is the
        hand CDL's, never the re-folder's per-finger W, so a re-fold that draws less W than
        the source has is an LVS W error.
    Nothing is read from the layout."""
    text = library.CELLS.joinpath(f"{name}.cdl").read_text()
    subst = {_models(source)[k]: _models(target)[k] for k in ("nmos", "pmos")}
    out = [f"* {name} on {target.name}: derived by whr.retarget from the hand CDL "
           f"cells/{name}.cdl ({source.name})",
           "* models: " + ", ".join(f"{a} -> {b}" for a, b in subst.items() if a != b)]
    if folds:
        out.append("* re-folded: " + ", ".join(
            f"{d} {f['nf_from']}x -> {f['nf_to']}x{round(f['w_total'] * 1000) // f['nf_to'] / 1000:g}"
            for d, f in sorted(folds.items())))
    seen = set()
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0][0] in "Xx" and not line.lstrip().startswith("*"):
            dev = toks[0][1:]
            # the model is the last token before the first key=value parameter
            kv = [i for i, tok in enumerate(toks) if "=" in tok]
            mi = (kv[0] if kv else len(toks)) - 1
            if toks[mi] in subst:
                toks[mi] = subst[toks[mi]]
            if dev in folds:
                f = folds[dev]
                params = dict(tok.split("=", 1) for tok in toks[mi + 1:])
                w_tot = round(float(params.get("w", "0")) * float(params.get("m", "1")) * 1000)
                if w_tot != round(f["w_total"] * 1000):
                    raise WhrError(f"{name}: hand CDL gives {dev} total W {w_tot/1000:g} um, the "
                                   f"layout source {f['w_total']:g} um")
                if w_tot % (5 * f["nf_to"]):
                    raise WhrError(f"{name}: {dev} total W {w_tot/1000:g} um of the hand CDL does not "
                                   f"split into {f['nf_to']} equal fingers on the 5 nm grid")
                params["w"] = f"{w_tot // f['nf_to'] / 1000:g}"
                if f["nf_to"] > 1:
                    params["m"] = str(f["nf_to"])
                else:
                    params.pop("m", None)
                toks = toks[:mi + 1] + [f"{k}={v}" for k, v in params.items()]
                seen.add(dev)
            line = " ".join(toks)
        elif line.lstrip().startswith("*"):      # comments name the flavour too
            for a, b in subst.items():
                if a != b:
                    line = re.sub(rf"\b{re.escape(a.split('__')[-1])}\b", b.split("__")[-1], line)
        out.append(line)
    missing = set(folds) - seen
    if missing:
        raise WhrError(f"{name}: re-folded devices {', '.join(sorted(missing))} not in the hand CDL")
    return "\n".join(out) + "\n"

def target_cdl_path(name: str, target: Template) -> Path:
    """Write build/<target>/cdl/<name>.cdl (from the hand CDL of the drawn template and
    the target model's fold record) and return it."""
    from .atomic import atomic_write
    src = _template(library.drawn_on(name))
    cell = library.build(name, target)
    path = ROOT / "build" / target.name / "cdl" / f"{name}.cdl"
    text = target_cdl(name, src, target, getattr(cell, "folds", {}) or {})
    if not path.exists() or path.read_text() != text:
        atomic_write(path, text)
    return path

def total_w(cell: Cell) -> dict:
    """Total W (nm) per device name of a built model (first-finger W x fingers)."""
    out = {}
    for d in cell.devices:
        out[d.name] = out.get(d.name, 0) + d.w * d.nf
    return out



# ------------------------------------------------------------------ report -----
def report(tname: str) -> str:
    """lib/<t>/retarget.md: every cell's width on its drawn template and on `tname`, the
    re-folded devices, the sign-off result (build/<t>/signoff/signoff.json) and what
    whr compact saves (keeping the pairs of tests/cases/<kind>_pairs.yaml where it exists)."""
    import json as _json
    from .audit import pairs_path
    from .compact import compact
    t = _template(tname)
    so = ROOT / "build" / t.name / "signoff" / "signoff.json"
    sign = _json.loads(so.read_text()) if so.exists() else {}
    rows = [f"# whr_{t.name}: retargeted cells",
            "",
            f"Every cell is drawn once (on hd272) and built on {t.name} by `whr.retarget` "
            f"(`library.build(name, {t.name})`); the LVS schematics are derived from the hand CDL "
            "(model substitution, re-folded fingers).  Sign-off: `python -m whr.signoff "
            f"{t.name}` (Magic drc(full) in tap wraps and the abutment array, kit KLayout deck, "
            "netgen).  Compaction: `whr compact`, keeping the sensitive pairs of "
            "tests/cases/<kind>_pairs.yaml at least as far apart as on hd272.",
            "",
            "| cell | source W (um) | target W (um) | re-folded | Magic DRC | KLayout DRC | LVS | compacted W (um) | saved (um) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for n in library.cell_names():
        src = _template(library.drawn_on(n))
        try:
            a, b = library.build(n, src), library.build(n, t)
        except WhrError as e:
            rows.append(f"| {n} | | | | | | not built: {e} | | |")
            continue
        folds = ", ".join(f"{d} {f['nf_from']}->{f['nf_to']}" for d, f in sorted(getattr(b, "folds", {}).items())) or "-"
        s = sign.get(f"{n}__wrap", {})
        lvs = s.get("lvs_cell", "?") if s else "?"
        comp, saved = "-", "-"
        if getattr(b, "chain", None) is not None:
            keep = pairs_path(n) if pairs_path(n).exists() else None
            c = compact(n, t, keep)
            comp = f"{c.cell.width / 1000:.2f}" + ("" if keep else " (no pairs file)")
            saved = f"{c.saved_sites * t.site_width / 1000:.2f}"
        rows.append(f"| {n} | {a.width / 1000:.2f} ({src.name}) | {b.width / 1000:.2f} | {folds} | "
                    f"{s.get('magic_drc', '?')} | {s.get('klayout_drc', '?')} | {lvs} | {comp} | {saved} |")
    arr = sign.get(f"{t.name}__array")
    if arr:
        rows += ["", f"Abutment array: Magic {arr['magic_drc']}, KLayout {arr['klayout_drc']}, LVS {arr['lvs_wrap']}."]
    return "\n".join(rows) + "\n"


def main(argv=None):
    import sys
    from .atomic import atomic_write
    argv = argv if argv is not None else sys.argv[1:]
    try:
        t = _template(argv[0] if argv else "hs333")
        path = ROOT / "lib" / t.name / "retarget.md"
        atomic_write(path, report(t.name))
    except WhrError as e:
        print(f"whr retarget: {e}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
