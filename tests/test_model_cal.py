"""Tests of ldomeas.model_cal (the trim on the model) on synthetic data with known answers."""

import numpy as np
import pytest

from ldomeas.errors import MeasureError
from ldomeas import model_cal as c

W = [0.52e-3, 1.05e-3, 2.1e-3, 4.2e-3, 8.3e-3, 16.9e-3]     # bit weights at the input (V), not exactly binary


def _offsets(vos32, w):
    return {code: c.offset_at(code, vos32, w) for code in (31, 32, 33, 34, 36, 40, 48)}


def test_offset_at_known_codes():
    assert c.offset_at(32, 1e-3, W) == pytest.approx(1e-3)
    assert c.offset_at(33, 1e-3, W) == pytest.approx(1e-3 - W[0])
    assert c.offset_at(31, 1e-3, W) == pytest.approx(1e-3 + W[5] - sum(W[:5]))
    assert c.offset_at(0, 0.0, W) == pytest.approx(W[5])            # the code falls: the offset rises


def test_weights_of_recovers_the_weights():
    got = c.weights_of(_offsets(0.7e-3, W))
    assert got[0] == pytest.approx(0.7e-3)
    assert got[1:] == pytest.approx(W, abs=1e-12)
    # a DAC of the other polarity fails
    flipped = {k: -v for k, v in _offsets(0.7e-3, W).items()}
    with pytest.raises(MeasureError):
        c.weights_of(flipped)


def test_sar_finds_the_largest_code_that_does_not_overshoot():
    gain = 150.0
    for vos32 in np.linspace(-12e-3, 12e-3, 49):
        code = c.sar(vos32, W, gain, 0.0)
        assert c.offset_at(code, vos32, W) >= 0 or code == 63
        if code < 63:
            assert c.offset_at(code + 1, vos32, W) < 0 or c.offset_at(code + 1, vos32, W) > c.offset_at(code, vos32, W)
    assert c.sar(50e-3, W, gain, 0.0) == 63 and c.sar(-50e-3, W, gain, 0.0) == 0


def test_sar_latch_trip_moves_the_code_both_ways():
    gain = 150.0
    # offsets 1.2 mV at 32, 0.68 at 33, 0.15 at 34, -0.37 at 35, -0.9 at 36
    assert c.sar(1.2e-3, W, gain, 0.0) == 34
    # a latch that trips 0.8 mV (input-referred) late keeps bits down to -0.8 mV: 35
    assert c.sar(1.2e-3, W, gain, gain * 0.8e-3) == 35
    # one that trips 0.8 mV early clears them from +0.8 mV: 32
    assert c.sar(1.2e-3, W, gain, -gain * 0.8e-3) == 32
    with pytest.raises(MeasureError):
        c.sar(1.2e-3, W, -gain, 0.0)


def test_draw_keeps_mean_and_spread():
    rng = np.random.default_rng(1)
    rows = rng.normal([0.0, 5e-4], [1e-3, 2e-5], size=(400, 2))
    d = c.draw(rows, 5000, 7)
    assert np.mean(d[:, 0]) == pytest.approx(np.mean(rows[:, 0]), abs=1e-4)
    assert np.std(d[:, 0]) == pytest.approx(np.std(rows[:, 0]), rel=0.05)
    assert np.std(d[:, 1]) == pytest.approx(np.std(rows[:, 1]), rel=0.05)
    assert np.array_equal(c.draw(rows, 10, 7), c.draw(rows, 10, 7))         # fixed seed
    with pytest.raises(MeasureError):
        c.draw(rows[:3], 10, 7)                                             # too few copies for the covariance


def test_summary_known():
    un = np.array([1e-3, -1e-3, 2e-3, -2e-3])
    tr = np.array([0.1e-3, 0.3e-3, 0.0, 0.2e-3])
    bound = np.array([0.5e-3, 1.6e-3, 0.2e-3, 1.4e-3])
    s = c.summary(un, tr, bound, [30, 31, 35, 33])
    assert s["untrimmed_sigma_mv"] == pytest.approx(np.std(un, ddof=1) * 1e3)
    assert s["trimmed_max_mv"] == pytest.approx(1.6)
    assert s["yield_pct"] == pytest.approx(75.0)
    assert s["code_min"] == 30 and s["code_max"] == 35
    with pytest.raises(MeasureError):
        c.summary(un, tr[:3], bound, [30, 31, 35, 33])


def test_code_steps_hold_each_code_at_its_step():
    # bit 0 over codes 31, 32, 33: 1, 0, 1 at steps 0, 1, 2
    pts = [float(x) for x in c.code_steps(0, 1.2, codes=(31, 32, 33)).split(",")]
    xs, ys = pts[0::2], pts[1::2]
    assert np.interp([0, 1, 2], xs, ys) == pytest.approx([1.2, 0.0, 1.2])
    assert np.interp(0.5, xs, ys) == pytest.approx(0.6)                # ramped between
    assert all(b > a for a, b in zip(xs, xs[1:]))                       # ascending, as pwl needs
    top = [float(x) for x in c.code_steps(5, 1.2, codes=(31, 32)).split(",")]
    assert np.interp([0, 1], top[0::2], top[1::2]) == pytest.approx([0.0, 1.2])
