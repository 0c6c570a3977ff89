"""A damaged test file: one test skips. Run with tests/conftest.py, the run must fail."""
import pytest


def test_passes():
    assert 1 + 1 == 2


def test_skips():
    pytest.skip("a skip that must turn the run red")
