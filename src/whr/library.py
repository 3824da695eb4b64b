"""Finding and building cell sources: cells/whr__<name>_<drive>.py, each with build(t) -> Cell."""
from __future__ import annotations

import ast
import hashlib
import importlib.util
import pickle
import traceback
from pathlib import Path

from .atomic import atomic_write
from .errors import WhrError
from .layout import Cell

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"

# The latches whose Liberty groups CI does not regenerate: a multi-bit latch, or a latch of
# more transistors than this.  `make char-<t>` writes their groups; CI checks their
# post-layout function (whr.char, check mode) and the Liberty cross-check (whr.xcheck)
# simulates every point of every one of their tables.  Their setup / hold bisections and
# 6x6 grids on 32-52-transistor R+C netlists are ~80 % of the library's characterisation
# time; the CI has 60 minutes on two cores.
CHECK_DEVICES = 24


def tables_kept(kind: str, bits: int, devices: int) -> bool:
    """Whether CI keeps a cell's committed Liberty groups (not regenerated: checked)."""
    return kind == "latch" and (bits > 1 or devices > CHECK_DEVICES)


def cell_names() -> list:
    return sorted(p.stem for p in CELLS.glob("whr__*.py"))


def source_path(name: str) -> Path:
    p = Path(name)
    if p.suffix == ".py" and p.exists():
        return p
    p = CELLS / f"{Path(name).stem}.py"
    if not p.exists():
        known = ", ".join(cell_names())
        raise WhrError(f"{name}: unknown cell (no {p.relative_to(ROOT)}; known: {known})")
    return p


def _cause(e: BaseException) -> str:
    """'Type: message at file:line' (innermost frame) of an exception, on one line."""
    msg = " ".join(str(e).split())
    tb = traceback.extract_tb(e.__traceback__)
    if not tb:
        return f"{type(e).__name__}: {msg}"
    f = Path(tb[-1].filename)
    f = f.relative_to(ROOT) if f.is_relative_to(ROOT) else f
    return f"{type(e).__name__}: {msg} at {f}:{tb[-1].lineno}"


def load_source(name: str):
    """The cell source as a module; a source that fails to load or has no build() is a
    one-line WhrError naming the file and the cause."""
    path = source_path(name)
    spec = importlib.util.spec_from_file_location(f"whr_cells.{path.stem}", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except WhrError:
        raise
    except Exception as e:
        raise WhrError(f"{path}: cell source failed to load ({_cause(e)})") from None
    if not callable(getattr(mod, "build", None)):
        raise WhrError(f"{path}: cell source has no build(template) function")
    return mod


DRAWN_ON = "hd272"     # the template the cell sources are drawn on (a source may set TEMPLATE)


def drawn_on(name: str) -> str:
    """Name of the template cell `name` is drawn on; on any other template the cell is
    retargeted (whr.retarget) from this one."""
    return getattr(load_source(name), "TEMPLATE", DRAWN_ON)


def _generator_modules(name: str) -> list:
    """The whr modules a build of `name` may run: the import closure (every import
    statement, lazy ones too) of this module and of the cell source."""
    pkg = Path(__file__).resolve().parent         # the modules being run

    def imports(path: Path) -> set:
        out = set()
        for n in ast.walk(ast.parse(path.read_text())):
            if isinstance(n, ast.ImportFrom):
                mod = n.module or ""
                if n.level == 0 and not (mod == "whr" or mod.startswith("whr.")):
                    continue
                mod = mod.removeprefix("whr").lstrip(".") if n.level == 0 else mod
                heads = [mod.split(".")[0]] if mod else [a.name for a in n.names]
                if n.level == 0 and not mod:
                    heads = ["__init__"] + [a.name for a in n.names]
                out.update(heads)
            elif isinstance(n, ast.Import):
                out.update(a.name.split(".")[1] for a in n.names if a.name.startswith("whr."))
        return {m for m in out if (pkg / f"{m}.py").exists()}

    seen, todo = set(), list(imports(Path(__file__)) | imports(source_path(name)) | {"library", "__init__"})
    while todo:
        m = todo.pop()
        if m not in seen:
            seen.add(m)
            todo += imports(pkg / f"{m}.py")
    return sorted(pkg / f"{m}.py" for m in seen)


def _fingerprint(name: str, template) -> str:
    """Hash of everything a built model depends on: the cell source, the generator
    modules it may run (_generator_modules), the template (and the source template of a
    retargeted cell), the rule table and the cell sources (a cell may build another)."""
    h = hashlib.sha256()
    files = [source_path(name), Path(template.path)] + _generator_modules(name) \
        + sorted((ROOT / "rules").glob("*.yaml")) + sorted(CELLS.glob("*.py"))
    src = drawn_on(name)
    if src != template.name:
        files.append(ROOT / "templates" / f"{src}.yaml")
    for f in files:
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def build(name: str, template) -> Cell:
    """Build a cell's model on a template; routed cells take seconds, so a model is cached
    under build/<template>/models/ keyed by a hash of its inputs."""
    cache = ROOT / "build" / template.name / "models" / f"{Path(name).stem}.pkl"
    key = _fingerprint(name, template)
    if cache.exists():
        try:
            stored_key, cell = pickle.loads(cache.read_bytes())
            if stored_key == key:
                cell.template = template
                return cell
        except Exception:
            pass
    src = drawn_on(name)
    if src != template.name:         # drawn on another template: retarget
        from .retarget import retarget
        cell = retarget(name, src, template).cell
    else:
        cell = build_native(name, template)
    if cell.width % template.site_width:
        raise WhrError(f"{source_path(name)}: width {cell.width} nm is not a whole number of sites")
    t = cell.template
    cell.template = None
    try:
        data = pickle.dumps((key, cell))
    finally:
        cell.template = t
    # a temporary file of this writer's own (concurrent builds of one cell in several
    # processes each rename a whole pickle; none renames another's half-written file)
    atomic_write(cache, data)
    return cell


def _build_in_worker(job) -> str:
    from .template import Template
    name, tpath = job
    build(name, Template.load(tpath))
    return name


def build_all(names: list, template, jobs: int | None = None) -> list:
    """build() of several cells: those whose model is not cached are built first in a pool
    of `jobs` workers (default: the cores this process may use), the largest source first;
    each worker writes its model to the cache, from which every cell is then read."""
    from .procs import pool
    from .tools import ncpu
    jobs = jobs or ncpu()

    def cached(n):
        cache = ROOT / "build" / template.name / "models" / f"{Path(n).stem}.pkl"
        try:
            return pickle.loads(cache.read_bytes())[0] == _fingerprint(n, template)
        except Exception:
            return False

    todo = sorted((n for n in names if not cached(n)), key=lambda n: -source_path(n).stat().st_size)
    if jobs > 1 and len(todo) > 1:
        with pool(min(jobs, len(todo))) as ex:
            list(ex.map(_build_in_worker, [(n, str(template.path)) for n in todo]))
    return [build(n, template) for n in names]


def build_native(name: str, template) -> Cell:
    """Evaluate the cell source on `template` as written (no cache, no retargeting).
    A build() that raises (other than a WhrError, already one line) or returns anything
    but a Cell is a one-line WhrError naming the source file and the cause."""
    mod = load_source(name)
    path = source_path(name)
    try:
        cell = mod.build(template)
    except WhrError:
        raise
    except Exception as e:
        raise WhrError(f"{path}: build({template.name}) raised {_cause(e)}") from None
    if not isinstance(cell, Cell):
        what = "None" if cell is None else type(cell).__name__
        raise WhrError(f"{path}: build({template.name}) returned {what}, not a Cell")
    return cell


def placement(name: str, template) -> Cell:
    """The cell's devices placed as its source places them, not routed (the template
    passed in with BuildMode route=False): enough for whr.audit's distances, in a fraction
    of the routing time.  Not cached."""
    cell = build_native(name, template.with_mode(route=False))
    cell.template = template
    return cell


def hand_devices(name: str) -> list:
    """[(name, d, g, s, b, model, w, l)] of the devices of the cell's hand CDL
    (cells/<cell>.cdl), name as written (XMN0)."""
    path = CELLS / f"{Path(name).stem}.cdl"
    try:
        text = path.read_text()
    except OSError:
        raise WhrError(f"{path}: no hand CDL for cell {name}") from None
    out, inside = [], False
    for ln in text.splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            inside = tok[1] == name
        elif tok[0].upper() == ".ENDS":
            inside = False
        elif inside and tok[0][0] in "XxMm":
            kv = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            pos = [t for t in tok if "=" not in t]
            out.append((pos[0], *pos[1:5], pos[5] if len(pos) > 5 else "",
                        kv.get("w", ""), kv.get("l", "")))
    return out


def cdl_path(name: str, template=None) -> Path:
    """The schematic for LVS: the hand CDL in cells/ on the template the cell is drawn
    on (or template=None); on another template the CDL whr.retarget derives from it."""
    hand = CELLS / f"{Path(name).stem}.cdl"
    if template is None or not (CELLS / f"{Path(name).stem}.py").exists() \
            or drawn_on(name) == template.name:
        return hand
    from .retarget import target_cdl_path
    return target_cdl_path(name, template)
