import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from qshift.bench import BenchError
from qshift.frontend import highest_above


def falling(crossing, slope=0.95):
    """Calibration output in mV, falling with code, zero just past the crossing."""
    calls = []

    def value_at(code):
        calls.append(code)
        return slope * (crossing + 0.5 - code)
    return value_at, calls


@pytest.mark.parametrize("start, crossing", [(63, 40), (20, 40), (40, 40), (41, 40), (5, 90)])
def test_finds_the_highest_code_above_zero(start, crossing):
    value_at, _ = falling(crossing)
    assert highest_above(value_at, start, tries=12) == crossing


def test_far_crossing_takes_few_tries():
    # 23 codes away, as the cal run at tt found, within the ten tries cal allows
    value_at, calls = falling(40)
    assert highest_above(value_at, 63, tries=10) == 40
    assert len(set(calls)) < 15


def test_reach_is_eight_codes_a_try():
    # 115 codes need 16 tries (fourteen jumps of eight, one of three, one to confirm); with 12 it stops and says so
    value_at, _ = falling(120)
    with pytest.raises(BenchError):
        highest_above(value_at, 5, tries=12)
    assert highest_above(value_at, 5, tries=16) == 120


def test_rails():
    assert highest_above(lambda code: 1.0, 120, tries=12) == 127
    assert highest_above(lambda code: -1.0, 6, tries=12) == 0


def test_no_crossing_within_tries_fails():
    value_at, _ = falling(40, slope=1e-6)
    with pytest.raises(BenchError):
        highest_above(lambda code: value_at(code) - 1.0, 100, tries=3)
