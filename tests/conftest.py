"""Shared fixtures of the tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/tables"
CASES = ROOT / "tests/cases"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="session")
def tables_folder():
    """The tables that 'make tables' built; their absence fails the tests that need them."""
    missing = [path.name for path in TABLES.glob("*.npz")] == []
    if missing:
        pytest.fail(f"{TABLES} holds no tables: run 'make tables' first")
    return TABLES


def tool(*args):
    """Run achene-loop from the project root and return the finished process."""
    print(f"running achene-loop {' '.join(map(str, args))}", flush=True)
    return subprocess.run([sys.executable, "-m", "achene_loop", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})


def copy_tables(target, skip=()):
    """The built tables' files, less the named corners."""
    target.mkdir(parents=True)
    for path in TABLES.glob("*.npz"):
        if path.stem not in skip:
            shutil.copy(path, target / path.name)
    return target
