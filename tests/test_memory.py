"""Known-answer tests of the held sample's memory (bench whole, memory_pct)."""
import importlib.util
import os

import numpy as np
import pytest

from improx.fit import RecordError

_spec = importlib.util.spec_from_file_location(
    "bench_whole", os.path.join(os.path.dirname(__file__), "..", "benches", "whole.py"))
whole = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(whole)

V0, SPAN = 0.6, 0.2


def test_memory_known_answer():
    # the first sample after a 200 mV rise lies 0.4 mV low: 0.2 % memory
    m = whole.memory_pct(V0, V0 + SPAN - 0.4e-3, V0 + SPAN)
    assert m == pytest.approx(100 * 0.4e-3 / (SPAN - 0.4e-3), rel=1e-9)
    assert 0.19 < m < 0.21


def test_memory_catches_doubled_error():
    m1 = whole.memory_pct(V0, V0 + SPAN - 0.4e-3, V0 + SPAN)
    m2 = whole.memory_pct(V0, V0 + SPAN - 0.8e-3, V0 + SPAN)
    assert m2 / m1 == pytest.approx(2.0, rel=0.01)


def test_memory_keeps_its_sign():
    # the first sample overshoots: negative memory, whose magnitude the row judges
    m = whole.memory_pct(V0, V0 + SPAN + 0.4e-3, V0 + SPAN)
    assert m < 0
    assert abs(m) == pytest.approx(0.2, rel=0.01)
    # a falling step with the first sample short of it: positive, as for a rise
    assert whole.memory_pct(V0 + SPAN, V0 + 0.4e-3, V0) > 0


def test_memory_zero_when_settled():
    assert whole.memory_pct(V0, V0 + SPAN, V0 + SPAN) == 0.0


@pytest.mark.parametrize("bad", [(V0, V0, V0 + SPAN), (V0, np.nan, V0), (V0, V0 + SPAN, np.inf),
                                 (V0, "x", V0)])
def test_memory_refuses_garbled_input(bad):
    with pytest.raises((RecordError, ValueError)):
        whole.memory_pct(*bad)
