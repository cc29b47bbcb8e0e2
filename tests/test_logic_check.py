"""Tests of the logic check's verdict"""

import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def executable(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def run_check(tmp_path, bench_output, bench_status, reset_status=0, build_status=0, arguments=()):
    """Run a copy of scripts/logic-check with a stand-in model build, bench and reset test."""
    check = tmp_path / "scripts" / "logic-check"
    executable(check, (ROOT / "scripts" / "logic-check").read_text())
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "Makefile").write_text(f"bench:\n\t@exit {build_status}\n")
    executable(tmp_path / "build" / "model" / "hualock-logic-bench",
               f"#!/bin/sh\nprintf '%b' '{bench_output}'\nexit {bench_status}\n")
    executable(tmp_path / "scripts" / "reset-test",
               f"#!/bin/sh\necho 'reset stand-in ran'\necho 'reset_unknowns = 0'\nexit {reset_status}\n")
    result = subprocess.run([str(check), *arguments], capture_output=True, text=True, check=False)
    print(result.stdout)
    return result


PASSED = "case 1: stand-in\\n  pass\\ncases = 17\\nfailures = 0\\n"
MISSED = "case 1: stand-in\\n  MISSED\\ncases = 17\\nfailures = 2\\nmissed: stand-in\\n"


def test_every_case_passed_exits_zero(tmp_path):
    result = run_check(tmp_path, PASSED, 0)
    assert result.returncode == 0
    assert "failures = 0" in result.stdout
    assert "reset_unknowns = 0" in result.stdout
    assert "logic check passed" in result.stdout


def test_missed_case_fails_after_the_reset_test(tmp_path):
    result = run_check(tmp_path, MISSED, 1)
    assert result.returncode == 1
    assert "2 cases of the logic bench missed" in result.stdout
    assert "reset stand-in ran" in result.stdout
    assert "logic check passed" not in result.stdout


@pytest.mark.parametrize("arguments", [(), ("--figures",)])
@pytest.mark.parametrize("output, status", [
    (PASSED, 2),                                     # bench could not run
    (PASSED, 139),                                   # bench crashed
    (MISSED, 139),                                   # bench crashed after a miss
    ("case 1: stand-in\\n  pass\\n", 0),             # no failures figure
    ("case 1: stand-in\\n  MISSED\\n", 1),          # no failures figure after a miss
    ("failures = two\\n", 0),                        # garbled figure
    ("failures = two\\n", 1),                        # garbled figure after a miss
    ("", 0),                                         # nothing printed
    ("cases = 17\\nfailures = 1\\n", 0),             # figure and exit status disagree
    (PASSED, 1),                                     # exit status and figure disagree
])
def test_bench_that_did_not_run_fails_in_both_modes(tmp_path, output, status, arguments):
    result = run_check(tmp_path, output, status, arguments=arguments)
    assert result.returncode != 0
    assert "logic check failed" in result.stdout


def test_reset_test_that_cannot_run_fails(tmp_path):
    result = run_check(tmp_path, PASSED, 0, reset_status=1)
    assert result.returncode != 0
    assert "the reset test could not run" in result.stdout


def test_build_failure_fails(tmp_path):
    result = run_check(tmp_path, PASSED, 0, build_status=1)
    assert result.returncode != 0
    assert "build failed" in result.stdout
    assert "reset stand-in ran" not in result.stdout


def test_figures_mode_exits_zero_on_a_counted_miss(tmp_path):
    # The sign-off bench: the printed failures figure fails the logic_bench row, so the run itself succeeds
    result = run_check(tmp_path, MISSED, 1, arguments=("--figures",))
    assert result.returncode == 0
    assert "failures = 2" in result.stdout
    assert "reset_unknowns = 0" in result.stdout
    assert "logic check passed" not in result.stdout


def test_figures_mode_passes_a_clean_bench(tmp_path):
    result = run_check(tmp_path, PASSED, 0, arguments=("--figures",))
    assert result.returncode == 0
    assert "logic check passed" in result.stdout


def test_unknown_argument_fails(tmp_path):
    result = run_check(tmp_path, PASSED, 0, arguments=("--quiet",))
    assert result.returncode != 0
