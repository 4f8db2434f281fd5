"""The project root on sys.path, and the raw files of tests/cases/raw_cases.sp, made by ngspice
once a session."""

import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

_spec = importlib.util.spec_from_file_location(
    "make_raw_cases", os.path.join(ROOT, "tests", "cases", "make_raw_cases.py"))
make_raw_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_raw_cases)


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    return make_raw_cases.make_cases(str(tmp_path_factory.mktemp("raw_cases")))
