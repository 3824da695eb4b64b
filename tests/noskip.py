"""Nothing may be skipped: a test or a module that does not run is reported as failed (a check
that cannot run is a failure, or its figure is a row of UNMET.md).  Hooks of tests/conftest.py;
a plugin of its own (`-p noskip`) so that a test can try it on a throwaway test file."""
import pytest

RULE = "nothing may be skipped: make the check run, or list its figure in UNMET.md"


def _fail(rep, what):
    if rep.skipped:
        reason = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"{what} did not run ({reason}); {RULE}"
    return rep


@pytest.hookimpl(hookwrapper=True, tryfirst=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    _fail(outcome.get_result(), item.nodeid)


@pytest.hookimpl(hookwrapper=True, tryfirst=True)
def pytest_make_collect_report(collector):
    outcome = yield
    _fail(outcome.get_result(), collector.nodeid)
