# ------------------------------------------------------------------------------
# conftest.py : shared fixtures for the measurement tests
# ------------------------------------------------------------------------------

import importlib.util
import math
import shutil
from collections import namedtuple
from pathlib import Path

import pytest

from lazslew import post

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parents[1] / "benches"

PostRun = namedtuple("PostRun", "code stdout stderr")


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def generator():
    return load_generator()


@pytest.fixture(scope="session")
def bench():
    def load(name):
        spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load


@pytest.fixture
def case():
    def path(name):
        found = CASES / name
        assert found.is_file(), f"case file {found} is missing, run tests/cases/make_cases.py"
        return found
    return path


@pytest.fixture
def run_post(case, tmp_path, monkeypatch, capsys):
    def run(bench, name, *options):
        shutil.copy(case(name), tmp_path / f"{bench}.txt")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        code = post.main([bench, *options])
        stdout, stderr = capsys.readouterr()
        return PostRun(code, stdout, stderr)
    return run


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def settled_after(tau, step, band):
    return tau * math.log(abs(step) / band)
