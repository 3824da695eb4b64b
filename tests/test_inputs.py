"""Bad input is one line naming the file and the cause, exit 2.

Templates are checked against whr.template.SCHEMA at load; keep (pairs) files are read
and checked before anything is built; a cell source that raises or returns no Cell is one
line; relative template names/paths resolve against the repository from any folder."""
import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from conftest import ROOT
from whr import Template, WhrError, cli, library
from whr.audit import load_pairs, pairs_cell, pairs_files
from whr.compact import compact

DEL = object()          # the key is removed
TEMPLATES = ROOT / "templates"
PAIRS = ROOT / "tests" / "cases" / "audit" / "dice_tableI_pairs.yaml"


def whr(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "whr.cli", *args], capture_output=True, text=True, cwd=cwd)


def one_line_exit_2(r, *words):
    """The CLI's error contract: exit 2, one line on stderr naming every word, no traceback."""
    assert r.returncode == 2, (r.returncode, r.stderr)
    assert r.stderr.count("\n") == 1 and "Traceback" not in r.stderr, r.stderr
    for w in words:
        assert w in r.stderr, (w, r.stderr)


# ------------------------------------------------------------------ templates --
@pytest.mark.parametrize("name", ["hd272", "hs333"])
def test_real_templates_load(name):
    from whr.template import SCHEMA
    t = Template.load(TEMPLATES / f"{name}.yaml")
    assert t.name == name and t.height > 0 and t.site_width > 0
    # every schema key that the template has is checked (optional ones may be absent)
    assert all(k.split(".")[0] in t.data for k, spec in SCHEMA.items() if "?" not in spec)


def _damaged(tmp_path, src, key, value):
    data = copy.deepcopy(yaml.safe_load((TEMPLATES / f"{src}.yaml").read_text()))
    *head, last = key.split(".")
    d = data
    for k in head:
        d = d[k]
    if value is DEL:
        del d[last]
    else:
        d[last] = value
    p = tmp_path / f"{src}_damaged.yaml"
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    return p


# (template, key changed, new value, key named in the error, cause)
DAMAGE = [
    ("hd272", "rails.met1_width", DEL, "rails.met1_width", "missing key"),
    ("hd272", "band2", DEL, "band2", "missing key"),
    ("hs333", "band2.levels", DEL, "band2.levels", "missing key"),
    ("hd272", "tapcell", DEL, "tapcell", "missing key"),
    ("hd272", "row.height", "2.72", "row.height", "must be a number"),
    ("hd272", "band2.tracks", 1, "band2.tracks", "must be a pair"),
    ("hd272", "devices.pmos.model", 5, "devices.pmos.model", "must be a name"),
    ("hd272", "row", 5, "row", "must be a mapping"),
    ("hd272", "grids.li1.direction", "horizontal", "grids.li1.direction", "must be 'vertical'"),
    ("hd272", "rails.met1_width", -0.48, "rails.met1_width", "must be a length > 0"),
    ("hd272", "row.site_width", 0, "row.site_width", "must be a length > 0"),
    ("hs333", "devices.l", -0.15, "devices.l", "must be a length > 0"),
    ("hd272", "rails.met1_width", 0.4825, "rails.met1_width", "not on the 5 nm grid"),
    ("hs333", "diffusion.n_bottom", 0.2351, "diffusion.n_bottom", "not on the 5 nm grid"),
    ("hd272", "wells.nwell", [2.91, 1.305], "wells.nwell", "not ordered"),
    ("hd272", "band2.levels", [1.445, 0.845], "band2.levels", "not ordered"),
    ("hs333", "band2.tracks", [7, 1], "band2.tracks", "not ordered"),
    ("hs333", "implants.nsdm", [1.66, -0.19], "implants.nsdm", "not ordered"),
    ("hd272", "tapcell.psdm", [[2.53, 2.91], [0.19, 0.975]], "tapcell.psdm", "not ascending"),
    ("hd272", "diffusion.n_top_max", 0.2, "diffusion.n_bottom", "must be below diffusion.n_top_max"),
    ("hd272", "implants.hvpt", [1.25, 2.72], "implants.hvpt", "unknown key"),
]


@pytest.mark.parametrize("src, key, value, named, cause", DAMAGE,
                         ids=[f"{d[0]}-{d[1]}-{d[4].split()[-1]}" for d in DAMAGE])
def test_damaged_template_is_one_line_error(tmp_path, src, key, value, named, cause):
    p = _damaged(tmp_path, src, key, value)
    with pytest.raises(WhrError) as e:
        Template.load(p)
    msg = str(e.value)
    assert msg.startswith(f"{p}: {named}: ") and cause in msg and "\n" not in msg, msg
    one_line_exit_2(whr("build", "--template", str(p)), str(p), named, cause)


def test_damaged_target_template_in_retarget_cli(tmp_path):
    p = _damaged(tmp_path, "hs333", "band2", DEL)
    one_line_exit_2(whr("retarget", "whr__inv_1", "--from", "hd272", "--to", str(p)),
                    str(p), "band2: missing key")


# ------------------------------------------------------- keep / pairs files --
BAD_KEEP = [
    ("- [P1, P3]\n", "must be a YAML mapping"),
    ("pairs: {P1: P3}\n", "pairs: must be a list"),
    ("pairs:\n- [P1, P3, N2]\n", "pairs[0]"),
    ("pairs:\n- {device: [P1, P3]}\n", "must name 2 devices"),
    ("triples:\n- [P1, P3]\n", "triples[0]"),
    ("pairs:\n- [P1, P1]\n", "names a device twice"),
    ("pairs:\n- [P1, P3]\n- [N2, PX]\n", "pairs[1]: device PX is not a device of whr__dice_1"),
    ("cell: whr__tmr_1\npairs:\n- [P1, P3]\n", "is not the cell whr__dice_1"),
    ("pairs: [[P1, P3]\n", "malformed YAML"),
]


@pytest.mark.parametrize("text, cause", BAD_KEEP)
def test_bad_keep_file_is_one_line_error(tmp_path, text, cause):
    p = tmp_path / "keep.yaml"
    p.write_text(text)
    with pytest.raises(WhrError) as e:
        load_pairs(p, cell="whr__dice_1")
    msg = str(e.value)
    assert msg.startswith(str(p)) and cause in msg and "\n" not in msg, msg


def test_committed_pairs_files_pass_the_check():
    """Every pairs file of tests/cases/ is named <kind>_pairs.yaml for one cell (whr__dice_1:
    dice_pairs.yaml), says that cell and passes the check; the Table I file too."""
    files = pairs_files()
    assert {n: p.name for n, p in files.items()} == {
        f"whr__{k}_1": f"{k}_pairs.yaml" for k in ("dice", "dlat", "dmr", "hdlat", "tmr")}
    for cell, f in list(files.items()) + [("whr__dice_1", PAIRS)]:
        assert yaml.safe_load(f.read_text())["cell"] == cell, f
        assert load_pairs(f, cell=cell), f


@pytest.mark.parametrize("name, cause", [
    ("whr__dice_1_pairs.yaml", "is the kind of no cell"),      # the cell's full name
    ("inv_pairs.yaml", "is the kind of whr__inv_1 and whr__inv_4"),   # two drives, one kind
    ("nokit_pairs.yaml", "is the kind of no cell"),
    ("dice_pairs.yml", "is named <kind>_pairs.yaml"),
])
def test_pairs_file_names_one_cell(tmp_path, name, cause):
    assert pairs_cell(tmp_path / "dice_pairs.yaml") == "whr__dice_1"
    (tmp_path / name).write_text("pairs: []\n")
    with pytest.raises(WhrError) as e:
        pairs_files(tmp_path) if name.endswith(".yaml") else pairs_cell(tmp_path / name)
    msg = str(e.value)
    assert msg.startswith(str(tmp_path / name)) and cause in msg and "\n" not in msg, msg


def test_sens_never_merges_into_another_cells_pairs_file(tmp_path, capsys):
    """A pairs file is one per kind: whr sens refuses, before any run, to merge its sweep
    into a file of the same name that belongs to another cell."""
    p = tmp_path / "dice_pairs.yaml"
    p.write_text("cell: whr__dlat_1\npairs: []\n")
    assert cli.main(["sens", "whr__dice_1", "--corner", "tt", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and str(p) in err and "the pairs file of whr__dlat_1" in err, err
    assert sorted(x.name for x in tmp_path.iterdir()) == ["dice_pairs.yaml"]


@pytest.fixture
def no_build(monkeypatch):
    """Building (routing) a cell fails the test: a bad input must be refused first."""
    def refuse(name, *a, **k):
        raise AssertionError(f"{name} was built before the input was checked")
    monkeypatch.setattr(library, "build", refuse)
    monkeypatch.setattr(library, "build_native", refuse)


@pytest.mark.parametrize("text, cause", BAD_KEEP)
def test_compact_checks_keep_file_before_building(tmp_path, capsys, no_build, text, cause):
    p = tmp_path / "keep.yaml"
    p.write_text(text)
    assert cli.main(["compact", "hs333/whr__dice_1", "--keep", str(p)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and str(p) in err and cause in err, err
    with pytest.raises(WhrError, match=re.escape(str(p))):
        compact("whr__dice_1", Template.load("hs333"), p)


def test_compact_cli_keep_list_is_one_line(tmp_path):
    p = tmp_path / "keep.yaml"
    p.write_text("- [P1, P3]\n- [N2, N4]\n")
    one_line_exit_2(whr("compact", "hs333/whr__dice_1", "--keep", str(p)), str(p), "must be a YAML mapping")


@pytest.mark.parametrize("text, cause", BAD_KEEP[:2] + BAD_KEEP[6:7])
def test_audit_checks_pairs_files_before_building(tmp_path, capsys, monkeypatch, no_build, text, cause):
    import whr.audit
    monkeypatch.setattr(whr.audit, "CASES", tmp_path)
    p = tmp_path / "dice_pairs.yaml"
    p.write_text(text)
    assert cli.main(["audit", "hs333", "--pairs"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and str(p) in err and cause in err, err


# ---------------------------------------------------------- bad cell sources --
BAD_SOURCES = [
    ("import whr\nx = 1 / 0\n", "cell source failed to load (ZeroDivisionError: division by zero"),
    ("def build(t):\n    raise ValueError('no band9 here')\n", "raised ValueError: no band9 here"),
    ("def build(t):\n    return t['band9']\n", "raised KeyError: 'band9'"),
    ("def build(t):\n    return None\n", "returned None, not a Cell"),
    ("def build(t):\n    return 42\n", "returned int, not a Cell"),
]


@pytest.mark.parametrize("text, cause", BAD_SOURCES)
def test_bad_cell_source_is_one_line_error(hd272, tmp_path, text, cause):
    p = tmp_path / "whr__bad_1.py"
    p.write_text(text)
    with pytest.raises(WhrError) as e:
        library.build_native(str(p), hd272)
    msg = str(e.value)
    assert msg.startswith(f"{p}: ") and cause in msg and "\n" not in msg, msg
    one_line_exit_2(whr("build", str(p), "--template", "hd272"), str(p), cause)
    assert not (ROOT / "build" / "hd272" / "models" / "whr__bad_1.pkl").exists()


# ------------------------------------------------- names and relative paths --
def test_template_names_and_paths_from_any_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for ref in ("templates/hs333.yaml", "hs333", TEMPLATES / "hs333.yaml"):
        t = Template.load(ref)
        assert t.name == "hs333" and t.path == TEMPLATES / "hs333.yaml"
    # a file in the working folder is taken as given
    (tmp_path / "mine.yaml").write_text((TEMPLATES / "hd272.yaml").read_text())
    assert Template.load("mine.yaml").path == (tmp_path / "mine.yaml").resolve()
    # the CLI's --template resolves too: the template loads, then the unknown cell is refused
    one_line_exit_2(whr("build", "whr__nope_1", "--template", "templates/hd272.yaml", cwd=tmp_path),
                    "whr__nope_1", "unknown cell")


def test_retarget_cli_from_another_folder(tmp_path):
    r = whr("retarget", "whr__inv_1", "--from", "templates/hd272.yaml", "--to", "templates/hs333.yaml",
            cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    mag = Path(r.stdout.strip().splitlines()[-1])
    assert mag.is_file() and mag.name == "whr__inv_1.mag" and mag.parent.parent.parent.parent.name == "hs333"


def _readme_example() -> str:
    text = (ROOT / "README.md").read_text()
    sec = text.split("\n## Python\n", 1)[1].split("\n## ", 1)[0]
    m = re.search(r"```python\n(.*?)```", sec, re.S)
    assert m, "README.md: no ```python block in the Python section"
    return m.group(1)


def test_readme_python_example_runs_from_an_empty_folder(tmp_path):
    code = _readme_example()
    assert "Template.load(" in code
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    mag = Path(r.stdout.strip().splitlines()[-1])
    assert mag.suffix == ".mag" and mag.is_file(), r.stdout
    assert list(tmp_path.iterdir()) == []          # nothing written into the working folder


def test_readme_python_section_follows_the_first_commands():
    text = (ROOT / "README.md").read_text()
    assert text.index("make lib TEMPLATE=hd272") < text.index("make test") < text.index("\n## Python\n")


# ------------------------------------------------------------------- nokit ---
@pytest.mark.parametrize("args", [["build", "--template", "nokit"], ["audit", "nokit"]])
def test_unknown_template_name_is_one_line(args):
    one_line_exit_2(whr(*args), "nokit", "unknown template")
    with pytest.raises(WhrError, match="^nokit: unknown template"):
        Template.load("nokit")
