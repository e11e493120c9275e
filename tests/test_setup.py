# Set-up rule of the Makefile

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INSTALL = "python3 -m venv .venv"


def dry_run(folder, target):
    """Print what make would run for a target, running nothing."""
    completed = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    return completed.stdout


@pytest.fixture
def copy(tmp_path):
    """Copy the Makefile and pyproject.toml into an empty folder."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def stamp(folder, age):
    """Write the install stamp, age seconds away from pyproject.toml's time."""
    path = folder / ".venv" / "installed"
    path.parent.mkdir()
    path.touch()
    reference = (folder / "pyproject.toml").stat().st_mtime
    os.utime(path, (reference + age, reference + age))


@pytest.mark.parametrize("target", ["all", "test", "cells", "pytest"])
def test_installs_when_venv_is_missing(copy, target):
    print(f"setup: make -n {target} without .venv")
    assert INSTALL in dry_run(copy, target)


@pytest.mark.parametrize("target", ["all", "test"])
def test_skips_install_when_stamp_is_newer(copy, target):
    print(f"setup: make -n {target} with a stamp newer than pyproject.toml")
    stamp(copy, +10)
    assert INSTALL not in dry_run(copy, target)


def test_installs_again_when_stamp_is_older(copy):
    print("setup: make -n all with a stamp older than pyproject.toml")
    stamp(copy, -10)
    assert INSTALL in dry_run(copy, "all")


def test_ci_calls_only_make_test():
    print("setup: .ci/run makes no .venv of its own")
    script = (ROOT / ".ci" / "run").read_text()
    commands = [line.strip() for line in script.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    assert "make test" in commands
    assert not any(re.search(r"-m venv|\bpip\b", command) for command in commands)


# Pin a fresh process to some of this run's cores, then ask the project's hook for the worker count
@pytest.mark.parametrize("share", ["one", "all"])
def test_workers_follow_the_cores_the_process_may_use(share):
    allowed = sorted(os.sched_getaffinity(0))
    cores = allowed[:1] if share == "one" else allowed
    print(f"setup: worker count on cores {cores}")
    probe = (f"import os; os.sched_setaffinity(0, {set(cores)}); import conftest; "
             "print(conftest.pytest_xdist_auto_num_workers(None))")
    completed = subprocess.run([sys.executable, "-c", probe], cwd=ROOT / "tests", capture_output=True, text=True,
                               timeout=60)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.split() == [str(len(cores))]
