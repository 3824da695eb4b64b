"""The user commands of the specification (SPEC.md 3), as typed: each works (a `make`
target as `make -n` with the same arguments, anything else run), or UNMET.md names it as
not built; a command that does neither fails.  A rule that says it is not all built
(names UNMET.md) must be in UNMET.md as well."""
import os
import re
import shlex
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, record_damage, whr_once

SECTION = "## 3. User commands"


def spec_commands(text: str) -> list:
    """The commands of the first ```sh block of SPEC.md's user-commands section, one per
    `;`-separated part of each line."""
    if SECTION not in text:
        raise AssertionError(f"SPEC.md: no section '{SECTION}'")
    body = text.split(SECTION, 1)[1].split("\n## ", 1)[0]
    m = re.search(r"```sh\n(.*?)```", body, re.S)
    if not m:
        raise AssertionError(f"SPEC.md, {SECTION}: no ```sh block of commands")
    return [c.strip() for ln in m[1].splitlines() for c in ln.split(";") if c.strip()]


def unmet_names(cmd: str, unmet: str) -> bool:
    """UNMET.md names the command (in backticks, as typed) in a row of its table."""
    return any(ln.startswith("|") and f"`{cmd}`" in ln for ln in unmet.splitlines())


def run(cmd: str, cwd: Path = ROOT):
    """The command as typed: `make` with -n added, `whr` the package's own script (once a
    test run: conftest.whr_once)."""
    argv = shlex.split(cmd)
    if argv[0] == "whr" and cwd == ROOT:
        return whr_once(cmd)
    if argv[0] == "make":
        argv = ["make", "-n", *argv[1:]]
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(argv, cwd=cwd, capture_output=True, text=True, env=env)


def verdict(cmd: str, unmet: str, cwd: Path = ROOT):
    """(ok, why) of one user command."""
    r = run(cmd, cwd)
    out = r.stdout + r.stderr
    listed = unmet_names(cmd, unmet)
    if r.returncode != 0:
        if listed:
            return True, f"{cmd}: not built, as UNMET.md says"
        last = (out.strip().splitlines() or ["no output"])[-1]
        return False, f"{cmd}: exit {r.returncode} ({last}) and not in UNMET.md"
    if "UNMET.md" in out and not listed:
        return False, f"{cmd}: its rule says part is not built (UNMET.md) but UNMET.md does not name it"
    return True, f"{cmd}: works" + (" (what is not built: UNMET.md)" if listed else "")


@pytest.fixture(scope="module")
def unmet():
    return (ROOT / "UNMET.md").read_text()


def test_spec_lists_the_user_commands():
    cmds = spec_commands((ROOT / "SPEC.md").read_text())
    assert cmds[:4] == ["make lib TEMPLATE=hs333", "make block", "make corners",
                        "whr compact hs333/whr__hdlat_1 --keep tests/cases/hdlat_pairs.yaml"], cmds


@pytest.mark.parametrize("cmd", spec_commands((ROOT / "SPEC.md").read_text()))
def test_user_command_works_or_is_unmet(cmd, unmet):
    ok, why = verdict(cmd, unmet)
    assert ok, why


def test_make_corners_builds_every_corner_and_names_unmet(unmet):
    """make corners runs the characteriser of every template and then fails in one line
    naming UNMET.md, which lists it beside the corners not built."""
    r = run("make corners")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    for t in ("hd272", "hs333"):
        assert any(re.search(rf"-m whr\.char {t}$", ln) for ln in lines), (t, r.stdout)
    tail = [ln for ln in lines if "UNMET.md" in ln]
    assert len(tail) == 1 and tail[0].endswith("exit 2"), tail
    row = [ln for ln in unmet.splitlines() if ln.startswith("| Liberty corners per template")]
    assert len(row) == 1 and "`make corners`" in row[0], row


@pytest.mark.parametrize("cmd, unmet_text, ok", [
    # a pairs file of the old naming: refused before anything is built, and not listed
    ("whr compact hs333/whr__hdlat_1 --keep tests/cases/whr__hdlat_1_pairs.yaml", "", False),
    ("make nokit-corners", "", False),                                   # no such rule
    ("make nokit-corners", "| nokit corners | built | not built | `make nokit-corners` |\n", True),
    ("make -f tests/cases/commands/unmet.mk partial", "", False),       # says UNMET.md, not listed
    ("make -f tests/cases/commands/unmet.mk partial",
     "| partial | built | not built | `make -f tests/cases/commands/unmet.mk partial` |\n", True),
])
def test_a_command_neither_working_nor_listed_fails(cmd, unmet_text, ok):
    """Must-fail: the check refuses a command that does not run (a pairs file of another
    naming, a make target with no rule) or whose rule says it is not all built, unless
    UNMET.md lists it; once listed it passes."""
    got, why = verdict(cmd, unmet_text)
    assert got is ok, why
    if not ok:
        record_damage("user-command", f"tests/test_commands.py ({why})")
