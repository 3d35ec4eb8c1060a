"""Known-answer tests of the first held sample after a long sleep (bench wakeup, first_error)."""
import importlib.util
import os

import numpy as np
import pytest

from improx.fit import RecordError

_spec = importlib.util.spec_from_file_location(
    "bench_wakeup", os.path.join(os.path.dirname(__file__), "..", "benches", "wakeup.py"))
wakeup = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wakeup)

FS = 0.170            # full scale, V
SETTLED = 0.770


def test_first_error_known_answer():
    # first sample 3.12 mV low, then settled within 10 uV: 1.835 % FS
    held = [SETTLED - 3.12e-3, SETTLED - 0.02e-3, SETTLED + 0.01e-3, SETTLED - 0.01e-3]
    err, pct = wakeup.first_error(held, FS)
    assert err == pytest.approx(-3.12e-3, abs=1e-9)
    assert pct == pytest.approx(100 * 3.12e-3 / FS, rel=1e-9)
    assert 1.8 < pct < 1.9


def test_first_error_catches_doubled_error_and_sign():
    held = [SETTLED + 1.0e-3, SETTLED, SETTLED, SETTLED]
    err1, pct1 = wakeup.first_error(held, FS)
    err2, pct2 = wakeup.first_error([SETTLED + 2.0e-3] + held[1:], FS)
    assert err1 > 0 and pct1 > 0
    assert pct2 / pct1 == pytest.approx(2.0, rel=1e-9)
    err3, pct3 = wakeup.first_error([SETTLED - 1.0e-3] + held[1:], FS)
    assert err3 < 0 and pct3 == pytest.approx(pct1, rel=1e-9)


def test_first_error_settled_value_is_the_last_two():
    # the second sample still moving is not part of the settled value
    held = [SETTLED - 2e-3, SETTLED - 1e-3, SETTLED, SETTLED]
    err, _ = wakeup.first_error(held, FS)
    assert err == pytest.approx(-2e-3, abs=1e-12)


@pytest.mark.parametrize("held,fs", [([SETTLED, SETTLED], FS), ([SETTLED, np.nan, SETTLED], FS),
                                     ([SETTLED] * 4, 0.0), ([SETTLED] * 4, -FS),
                                     ("abc", FS), (None, FS), ([SETTLED] * 4, np.nan)])
def test_first_error_refuses_garbled_input(held, fs):
    with pytest.raises((RecordError, ValueError, TypeError)):
        wakeup.first_error(held, fs)
