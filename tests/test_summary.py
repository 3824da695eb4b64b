"""The CI summary fails when a damage kind has no catcher, a check failed or the test run
did not pass (pytest's own result: a test failed, errored, skipped or not collected)."""
import json
import subprocess
import sys

from whr import summary

PASSED_RUN = ('<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest" errors="0" '
              'failures="0" skipped="0" tests="1"><testcase classname="tests.test_a" name="test_ok" time="0.1"/>'
              '</testsuite></testsuites>')


def _tree(root, damage, klayout=0, physical=()):
    """A build tree of one signed-off cell (whr__inv_1) and the array, both blocks, the damage
    table and every library check passed; `physical`: cells without devices (tap, fill),
    signed off as netgen has them (nothing to compare)."""
    so = root / "build" / "hd272" / "signoff"
    so.mkdir(parents=True)
    ctx = {"magic_drc": 0, "klayout_drc": klayout, "lvs_cell": "match", "lvs_wrap": "match", "devices": 2}
    ctxs = {"whr__inv_1__wrap": ctx, "hd272__array": {"magic_drc": 0, "klayout_drc": 0, "lvs_wrap": "match"}}
    for name in physical:
        ctxs[f"{name}__wrap"] = {**ctx, "devices": 0, "lvs_cell": "empty"}
    so.joinpath("signoff.json").write_text(json.dumps(ctxs))
    sta = {"unconstrained_endpoints": 0, "wns_max": 0.0, "wns_min": 0.0, "max_slew_violations": 0,
           "max_cap_violations": 0}
    for design in summary.BLOCKS:
        blk = root / "build" / "block" / "hd272" / design / "ci"
        blk.mkdir(parents=True)
        blk.joinpath("report_hd272.json").write_text(json.dumps({
            "platform": {"as_shipped": {"pdn.tcl": True}},
            "router": {"count": 0}, "magic_drc": {"count": 0}, "klayout_drc": {"count": 0},
            "lvs": {"result": "match"}, "sta": sta, "sta_ss": sta, "sim": {"fails": 0},
            "timing_spec": {"mismatches": []}}))
    root.joinpath("build", "damage.json").write_text(json.dumps(damage))
    root.joinpath("build", "pytest.xml").write_text(PASSED_RUN)
    root.joinpath("build", "pytest.rc").write_text("0\n")
    root.joinpath("build", "checks.json").write_text(json.dumps(
        {"hd272": {c: "passed" for c in summary.LIBRARY_CHECKS}}))


def test_summary_needs_every_damage_kind(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    every = {k: ["a check"] for k in summary.DAMAGE_KINDS}
    _tree(tmp_path, every)
    assert summary.main(["hd272"]) == 0
    out = capsys.readouterr().out
    assert all(f"damage {k}: caught by a check" in out for k in summary.DAMAGE_KINDS)
    del every["finger"]
    (tmp_path / "build" / "damage.json").write_text(json.dumps(every))
    assert summary.main(["hd272"]) == 1
    assert "damage finger: NOT CAUGHT" in capsys.readouterr().out


def test_summary_fails_on_a_failed_check(tmp_path, monkeypatch):
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS}, klayout=3)
    assert summary.main(["hd272"]) == 1


def test_summary_fails_when_a_library_check_did_not_pass(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS})
    checks = {c: "passed" for c in summary.LIBRARY_CHECKS if c != "kit XOR"}
    (tmp_path / "build" / "checks.json").write_text(json.dumps({"hd272": checks}))
    assert summary.main(["hd272"]) == 1
    assert "hd272: kit XOR: NOT RUN OR FAILED" in capsys.readouterr().out


def test_summary_fails_on_a_kit_copy(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS})
    kit = tmp_path / "build" / "hd272" / "kit"
    kit.mkdir(parents=True)
    kit.joinpath("kitcheck.json").write_text(json.dumps(
        {"xor": {"whr__inv_1": {"equal": ["sky130_fd_sc_hd__inv_1"]}}}))
    assert summary.main(["hd272"]) == 1
    line = next(l for l in capsys.readouterr().out.splitlines() if "whr__inv_1" in l)
    assert line.split()[-1] == "FAIL"


def test_summary_names_a_rails_only_cell_equal_to_a_kit_cell(tmp_path, monkeypatch, capsys):
    """A cell without diffusion or poly equal to a kit fill cell is shown as 'rails=kit'
    and passes; the same equality on a cell with devices fails."""
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS}, physical=["whr__fill_1"])
    kit = tmp_path / "build" / "hd272" / "kit"
    kit.mkdir(parents=True)
    xor = {"whr__inv_1": {"equal": [], "rails_only": False},
           "whr__fill_1": {"equal": ["sky130_fd_sc_hd__fill_1"], "rails_only": True}}
    kit.joinpath("kitcheck.json").write_text(json.dumps({"xor": xor}))
    assert summary.main(["hd272"]) == 0
    line = next(l for l in capsys.readouterr().out.splitlines() if "whr__fill_1" in l)
    assert line.split()[-1] == "rails=kit"
    xor["whr__fill_1"]["rails_only"] = False
    kit.joinpath("kitcheck.json").write_text(json.dumps({"xor": xor}))
    assert summary.main(["hd272"]) == 1
    line = next(l for l in capsys.readouterr().out.splitlines() if "whr__fill_1" in l)
    assert line.split()[-1] == "FAIL"


def test_summary_fails_on_a_pin_without_access(tmp_path, monkeypatch, capsys):
    """The access column: a cell of the committed LEF whose pin the router cannot reach
    fails; a cell without signal pins (tap, fill) passes; the rest as reported."""
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS}, physical=["whr__tap_1"])
    pa = tmp_path / "build" / "hd272" / "pinaccess"
    pa.mkdir(parents=True)
    rep = {"lef": str(tmp_path / "lib" / "hd272" / "whr_hd272.lef"), "stopped": False,
           "cells": ["whr__inv_1", "whr__tap_1"], "failed": [], "reached": {"whr__inv_1": {"A": [8, 8]}}}
    pa.joinpath("pinaccess.json").write_text(json.dumps(rep))
    assert summary.main(["hd272"]) == 0
    rep["reached"]["whr__inv_1"]["A"] = [7, 8]
    rep["failed"] = [["whr__inv_1", "S", 1, "A"]]
    pa.joinpath("pinaccess.json").write_text(json.dumps(rep))
    capsys.readouterr()
    assert summary.main(["hd272"]) == 1
    line = next(l for l in capsys.readouterr().out.splitlines() if "whr__inv_1" in l)
    assert "FAIL" in line.split()


def test_summary_fails_on_a_block_off_the_shipped_platform(tmp_path, monkeypatch, capsys):
    """One of the two blocks ran on a platform file that was not the shipped one: FAIL,
    naming that block; the other block's line still passes."""
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS})
    rep = tmp_path / "build" / "block" / "hd272" / "whr_config_bank" / "ci" / "report_hd272.json"
    r = json.loads(rep.read_text())
    r["platform"]["as_shipped"]["tapcell.tcl"] = False
    rep.write_text(json.dumps(r))
    assert summary.main(["hd272"]) == 1
    out = capsys.readouterr().out
    assert "hd272: block whr_config_bank: platform as shipped FAIL" in out
    assert "hd272: block whr_parity_store: platform as shipped pass" in out


def test_summary_fails_on_a_block_off_its_timing_specification(tmp_path, monkeypatch, capsys):
    """One block's STA differs from block/timing.yaml (one difference), or breaks a
    max-transition limit at one corner: FAIL on its line; the other block passes."""
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS})
    assert summary.main(["hd272"]) == 0
    rep = tmp_path / "build" / "block" / "hd272" / "whr_parity_store" / "ci" / "report_hd272.json"
    good = json.loads(rep.read_text())
    for change in ({"timing_spec": {"mismatches": ["ss: RC nom, specified max"]}},
                   {"sta_ss": {**good["sta_ss"], "max_slew_violations": 1}}):
        rep.write_text(json.dumps({**good, **change}))
        capsys.readouterr()
        assert summary.main(["hd272"]) == 1
        out = capsys.readouterr().out
        line = next(l for l in out.splitlines() if "block whr_parity_store" in l)
        assert "FAIL" in line, line
        assert "FAIL" not in next(l for l in out.splitlines() if "block whr_config_bank" in l)


def test_summary_fails_on_a_pin_direction_difference(tmp_path, monkeypatch, capsys):
    """The dirs column (whr.pinviews in views.json): a cell whose LEF pin DIRECTION differs
    from its other views fails; the same cell with no difference passes; the LEF directions
    library check and the lef-direction damage kind are required."""
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    assert "LEF directions" in summary.LIBRARY_CHECKS and "lef-direction" in summary.DAMAGE_KINDS
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS})
    views = tmp_path / "build" / "hd272" / "views"
    views.mkdir(parents=True)
    rep = {"subset": False, "pincheck": {"whr__inv_1": []}, "pinviews": {"whr__inv_1": []}}
    views.joinpath("views.json").write_text(json.dumps(rep))
    assert summary.main(["hd272"]) == 0
    out = capsys.readouterr().out
    head = next(l for l in out.splitlines() if " cell " in l)
    assert head.split()[-1] == "dirs"
    rep["pinviews"]["whr__inv_1"] = ["whr__inv_1/Y: DIRECTION INPUT in LEF; OUTPUT in Liberty tt_025C_1v80"]
    views.joinpath("views.json").write_text(json.dumps(rep))
    assert summary.main(["hd272"]) == 1
    line = next(l for l in capsys.readouterr().out.splitlines() if "whr__inv_1" in l)
    assert line.split()[-1] == "FAIL"
    del rep["pinviews"]["whr__inv_1"]           # a cell the check did not reach fails too
    views.joinpath("views.json").write_text(json.dumps(rep))
    assert summary.main(["hd272"]) == 1


def _run_suite(root, files: dict) -> int:
    """A throwaway suite under root/tests run as make test runs pytest (JUnit results and
    exit status into root/build)."""
    (root / "tests").mkdir(exist_ok=True)
    for name, text in files.items():
        (root / "tests" / name).write_text(text)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        f"--junitxml={root / 'build' / 'pytest.xml'}", "tests"], cwd=root,
                       capture_output=True, text=True)
    (root / "build" / "pytest.rc").write_text(f"{p.returncode}\n")
    return p.returncode


def test_summary_fails_and_names_a_failed_test_of_the_run(tmp_path, monkeypatch, capsys):
    """Every check recorded and every damage caught, but one test of the run failed: the
    summary's verdict is pytest's (FAIL, the test named); the same suite passing: PASS."""
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS})
    ok = {"test_a.py": "def test_ok():\n    assert 1 + 1 == 2\n",
          "test_b.py": "def test_also():\n    assert True\n"}
    assert _run_suite(tmp_path, ok) == 0
    assert summary.main(["hd272"]) == 0
    out = capsys.readouterr().out
    assert "tests: pytest exit status 0, 2 tests, 0 not passed: pass" in out and "SUMMARY: PASS" in out
    # one deliberately failing test in the copy of the suite
    assert _run_suite(tmp_path, {"test_b.py": "def test_also():\n    assert 2 + 2 == 5\n"}) == 1
    assert summary.main(["hd272"]) == 1
    out = capsys.readouterr().out
    assert "tests: failed tests/test_b.py::test_also" in out and "SUMMARY: FAIL" in out
    # a module that does not import: an error of its collection
    (tmp_path / "tests" / "test_b.py").write_text("def test_also():\n    assert True\n")
    assert _run_suite(tmp_path, {"test_c.py": "import no_such_module_here\n"}) != 0
    assert summary.main(["hd272"]) == 1
    out = capsys.readouterr().out
    assert "tests: error tests/test_c.py" in out and "SUMMARY: FAIL" in out


def test_summary_fails_on_a_run_without_result_or_with_a_module_left_out(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(summary, "ROOT", tmp_path)
    _tree(tmp_path, {k: ["a check"] for k in summary.DAMAGE_KINDS})
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_a.py").write_text("def test_ok():\n    pass\n")
    assert summary.main(["hd272"]) == 0
    capsys.readouterr()
    # a test module the run has no result of (not collected, or the run was a subset)
    (tmp_path / "tests" / "test_z.py").write_text("def test_z():\n    pass\n")
    assert summary.main(["hd272"]) == 1
    assert "modules without a result: test_z" in capsys.readouterr().out
    (tmp_path / "tests" / "test_z.py").unlink()
    # pytest's exit status not 0 though no test failed (interrupted, internal error)
    (tmp_path / "build" / "pytest.rc").write_text("2\n")
    assert summary.main(["hd272"]) == 1
    assert "pytest exit status 2" in capsys.readouterr().out
    # no result at all: pytest did not run (the sign-off stopped make test) or did not finish
    for f in ("pytest.rc", "pytest.xml"):
        (tmp_path / "build" / f).unlink(missing_ok=True)
    assert summary.main(["hd272"]) == 1
    assert "no result of the test run" in capsys.readouterr().out
