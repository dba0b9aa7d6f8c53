"""Known answers of the tone measurement of the model records."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "study"))

from model_records import third_order_intercept, tone_amplitudes  # noqa: E402
from records import RecordError  # noqa: E402

FIRST = 6.475e9
SECOND = 6.525e9
LOAD_OHM = 50.0


def test_cubic_term_gives_its_intercept():
    # y = a x + b x^3 has its output intercept at a * sqrt(4 a / (3 |b|)) volts peak
    gain, cubic = 7.0, -40.0
    intercept_volts = gain * math.sqrt(4 * gain / (3 * abs(cubic)))
    expected = 10 * math.log10(intercept_volts ** 2 / (2 * LOAD_OHM) / 1e-3)

    # sample unevenly, as ngspice does, past a start-up that the window skips
    steps = np.random.default_rng(1).uniform(0.5e-12, 1.5e-12, 60000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    tone = 0.01 * (np.cos(2 * np.pi * FIRST * time) + np.cos(2 * np.pi * SECOND * time + 0.4))
    output = gain * tone + cubic * tone ** 3
    _, _, intercepts = third_order_intercept(time, output, FIRST, SECOND, 10e-9, 50e-9, LOAD_OHM)
    for intercept in intercepts:
        assert intercept == pytest.approx(expected, abs=0.1)


def test_window_of_partial_periods_is_refused():
    time = np.linspace(0, 50e-9, 20001)
    trace = np.cos(2 * np.pi * FIRST * time)
    with pytest.raises(RecordError, match="not a whole number"):
        tone_amplitudes(time, trace, [FIRST], 10e-9, 30.1e-9)


def test_window_past_the_trace_is_refused():
    time = np.linspace(0, 30e-9, 20001)
    trace = np.cos(2 * np.pi * FIRST * time)
    with pytest.raises(RecordError, match="does not cover"):
        tone_amplitudes(time, trace, [FIRST], 10e-9, 50e-9)
