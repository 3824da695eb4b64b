import json
import os
import shlex
import subprocess
import sys
from pathlib import Path

import pytest
from whr.atomic import atomic_write

from noskip import pytest_make_collect_report, pytest_runtest_makereport  # noqa: F401 (hooks)

ROOT = Path(__file__).resolve().parents[1]
DAMAGE = ROOT / "build" / "damage.json"     # per damage kind, what caught it
CHECKS = ROOT / "build" / "checks.json"     # per template, the library checks that passed


@pytest.fixture(scope="module", params=["hd272", "hs333"])
def T(request):
    """Each template in turn (a test module may define its own)."""
    return request.param


@pytest.fixture(scope="module")
def lef_text(T):
    """The committed LEF of the template."""
    return (ROOT / "lib" / T / f"whr_{T}.lef").read_text()


@pytest.fixture(scope="session")
def hd272():
    from whr import Template
    return Template.load(ROOT / "templates" / "hd272.yaml")


def pytest_sessionstart(session):
    """A run starts with nothing recorded: the summary may only name what this run did.  A
    run started from inside a test (its process inherits WHR_PYTEST_RUN) records into the
    same files and empties nothing."""
    if os.environ.get("WHR_PYTEST_RUN"):
        return
    os.environ["WHR_PYTEST_RUN"] = str(os.getpid())
    DAMAGE.unlink(missing_ok=True)
    CHECKS.unlink(missing_ok=True)


def _update(path, fn):
    path.parent.mkdir(parents=True, exist_ok=True)
    data = json.loads(path.read_text()) if path.exists() else {}
    fn(data)
    atomic_write(path, json.dumps(data, indent=1, sort_keys=True))


def record_check(template: str, check: str, detail: str):
    """A library-level check passed (its test calls this after its asserts): the CI
    summary lists every check of whr.summary.LIBRARY_CHECKS per template."""
    _update(CHECKS, lambda d: d.setdefault(template, {}).__setitem__(check, detail))


def record_damage(kind: str, caught_by: str):
    """Must-fail tests call this once the damage they made was caught: the CI summary
    prints one line per kind, with every catch of that kind."""
    def add(data):
        if caught_by not in data.setdefault(kind, []):
            data[kind].append(caught_by)
    _update(DAMAGE, add)


_WHR_RUNS = {}


def whr_once(line: str):
    """A `whr ...` command line as a user types it, from the repository root, run once a
    test run (memoised by the line: tests/test_commands.py runs the specification's user
    commands and tests/test_hardness.py the compactions it audits; one `whr compact` of
    whr__hdlat_1 is most of a minute)."""
    if line not in _WHR_RUNS:
        argv = shlex.split(line)
        if argv[0] != "whr":
            raise ValueError(f"{line}: not a whr command")
        _WHR_RUNS[line] = subprocess.run([str(Path(sys.executable).with_name("whr")), *argv[1:]],
                                         cwd=ROOT, capture_output=True, text=True)
    return _WHR_RUNS[line]
