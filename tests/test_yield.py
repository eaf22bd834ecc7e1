"""Tests of the yield record's confidence bound."""

import importlib
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
yield_record = importlib.import_module("yield")


def test_all_passing_bound_is_the_closed_form():
    assert yield_record.lower_bound(3334, 3334) == pytest.approx(0.05 ** (1 / 3334), abs=1e-9)


def test_half_passing_bound_matches_the_tables():
    # one-sided 95% Clopper-Pearson bound for 5 of 10
    assert yield_record.lower_bound(5, 10) == pytest.approx(0.2224, abs=1e-4)


def test_bound_falls_with_failures():
    assert yield_record.lower_bound(9997, 10002) < yield_record.lower_bound(10002, 10002)
    assert yield_record.lower_bound(9997, 10002) > yield_record.lower_bound(3329, 3334)


def test_no_pass_gives_zero():
    assert yield_record.lower_bound(0, 10) == 0.0
