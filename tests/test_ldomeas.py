"""Tests of ldomeas on signals with known answers, tight enough to catch a factor of 2, a swapped edge or a sign."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ldomeas import (MeasureError, count_edges, crossing, first_rise, high_from, kick_figures, middlebrook, phase_margin,
                     psrr_db, read_params, read_wrdata, settle_time, startup_figures, undershoot_mv, up_us, window_mean,
                     window_slope, worst, worst_abs)

CASES = Path(__file__).parent / "cases" / "ldomeas"


# ---------------------------------------------------------------- reading ngspice's wrdata

def test_read_real_ac_file_complex_columns():
    """rc_ac.dat was written by ngspice 45 (rc_case.sp): an RC of 1 kohm and 1 nF, complex v(out) and tv, real m."""
    data = read_wrdata(CASES / "rc_ac.dat", ["frequency", "V(OUT)", "tv", "m"])
    f = data["frequency"]
    expect = 1 / (1 + 2j * np.pi * f * 1e-6)
    assert data["v(out)"].dtype == complex and data["m"].dtype == float
    assert np.allclose(data["v(out)"], expect, rtol=1e-8)
    assert np.allclose(data["tv"], expect, rtol=1e-8)
    assert np.allclose(data["m"], np.abs(expect), rtol=1e-8)
    assert f[0] == 1e3 and f[-1] == pytest.approx(1e6)


def test_read_real_tran_file():
    data = read_wrdata(CASES / "rc_tran.dat", ["time", "v(out)", "v(in)", "i(vvin)"])
    assert set(data) == {"time", "v(out)", "v(in)", "i(vvin)"}
    assert all(column.dtype == float for column in data.values())
    # The source delivers, so ngspice's i(vvin) is negative: -(vin - vout)/1k.
    assert np.allclose(data["i(vvin)"][1:], -(data["v(in)"][1:] - data["v(out)"][1:]) / 1e3, rtol=1e-6)


def test_read_without_singlescale_drops_repeated_scale():
    data = read_wrdata(CASES / "rc_ac_noscale.dat", ["m", "v(out)"])
    assert set(data) == {"frequency", "m", "v(out)"}
    assert data["v(out)"][0] == pytest.approx(0.99996052314 - 0.0062829372668j)


GOOD = " time v(a)\n 0 1\n 1 2\n"


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(a)\n", "no data"),
    (" 0 1\n 1 2\n", "wr_vecnames"),
    (" time v(a)\n 0 1\n 1\n", "fields"),
    (" time v(a)\n 0 1\n 1 2 3\n", "fields"),
    (" time v(a)\n 0 1\n 1 abc\n", "'abc' is not a number"),
    (" time v(a)\n 0 1\n 1 nan\n", "not finite"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "more than once"),
    (" time v(a) time\n 0 1 0\n 1 2 5\n", "differs"),
])
def test_garbled_files_fail(tmp_path, text, words):
    path = tmp_path / "x.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_wrdata(path, ["v(a)"])


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "none.dat")
    (tmp_path / "x.dat").write_text(GOOD)
    with pytest.raises(MeasureError, match="no column v\\(b\\)"):
        read_wrdata(tmp_path / "x.dat", ["v(a)", "v(b)"])
    assert list(read_wrdata(tmp_path / "x.dat", ["v(a)"])["v(a)"]) == [1.0, 2.0]


def test_read_params(tmp_path):
    path = tmp_path / "p.par"
    path.write_text("* from the deck\nt_step = 2E-05\n\n")
    assert read_params(path, ["t_step"]) == {"t_step": 2e-5}
    with pytest.raises(MeasureError, match="no x"):
        read_params(path, ["x"])
    path.write_text("t_step 2e-5\n")
    with pytest.raises(MeasureError, match="not 'name = number'"):
        read_params(path)
    path.write_text("t_step = soon\n")
    with pytest.raises(MeasureError, match="not 'name = number'"):
        read_params(path)
    with pytest.raises(MeasureError, match="no such file"):
        read_params(tmp_path / "none.par")


# ---------------------------------------------------------------- time-domain helpers

def test_window_mean_is_time_weighted():
    t = np.array([0, 0.5, 1, 4, 7, 10.0])  # uneven steps: a plain mean of samples would be wrong
    y = t.copy()
    assert window_mean(t, y, 2, 6) == pytest.approx(4.0, abs=1e-12)
    assert window_mean(t, y, 0, 10) == pytest.approx(5.0, abs=1e-12)
    with pytest.raises(MeasureError, match="not inside the run"):
        window_mean(t, y, 8, 11)
    with pytest.raises(MeasureError, match="empty window"):
        window_mean(t, y, 3, 3)


def test_settle_time_exponential():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 20001)
    v = 1.2 * (1 - np.exp(-t / tau))
    assert settle_time(t, v, 1.2, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert settle_time(t, v, 1.2, 0.05) == pytest.approx(tau * math.log(20), rel=1e-3)


def test_settle_time_overshoot_last_exit_and_t_start():
    t = np.array([0, 1, 2, 3, 10.0])
    v = np.array([0, 1.5, 1.5, 1.0, 1.0])
    assert settle_time(t, v, 1.0, 0.01) == pytest.approx(2.98)  # enters at v = 1.01 going down
    # A dip below the band late in the run: the last entry counts, from below this time.
    t2 = np.array([0, 1, 5, 6, 7, 10.0])
    v2 = np.array([0, 1, 1, 0.9, 1.0, 1.0])
    assert settle_time(t2, v2, 1.0, 0.01) == pytest.approx(6.9)
    assert settle_time(t2, v2, 1.0, 0.2, t_start=0.5) == pytest.approx(0.8)
    assert settle_time(t2, v2, 1.0, 0.2, t_start=3) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, np.array([0, 1, 1, 1, 1.2]), 1.0, 0.01)


def test_crossing():
    x = np.linspace(0, 1, 11)
    assert crossing(x, x - 0.33) == pytest.approx(0.33)
    assert crossing(x, 0.33 - x) == pytest.approx(0.33)
    assert crossing(x, x - 0.3) == pytest.approx(0.3)  # a sample exactly at 0
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(x, x + 1)
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(x, (x - 0.5) ** 2)  # touches 0 at a sample without crossing
    with pytest.raises(MeasureError, match="more than once, at 0.25, 0.75"):
        crossing(x, np.abs(x - 0.5) - 0.25)


def test_rise_edges_not_swapped():
    t = np.array([0, 1, 1.1, 2, 2.1, 5, 5.1, 9.0])
    v = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert first_rise(t, v, 0.6) == pytest.approx(1.05)
    assert high_from(t, v, 0.6) == pytest.approx(5.05)
    assert count_edges(t, v, 0.6, 0.0) == 3
    assert count_edges(t, v, 0.6, 3.0) == 1
    with pytest.raises(MeasureError, match="not above"):
        high_from(t, v[::-1], 0.6)
    with pytest.raises(MeasureError, match="never rises"):
        first_rise(t, 0 * v, 0.6)


@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [5.0, -7.0, 3.0], [-7.0, 5.0, 3.0]])
def test_worst_in_every_order(values):
    assert worst(values, "max") == 5.0
    assert worst(values, "min") == -7.0
    assert worst_abs(values) == 7.0


def test_worst_refuses_nan_and_empty():
    for values in ([1.0, float("nan")], [float("nan"), 1.0]):
        with pytest.raises(MeasureError):
            worst(values, "max")
        with pytest.raises(MeasureError):
            worst_abs(values)
    with pytest.raises(MeasureError):
        worst([], "min")


# ---------------------------------------------------------------- regulator figures

def _pwl(t, points):
    xs, ys = zip(*points)
    return np.interp(t, xs, ys)


def startup_waves(vout_final=1.203, cal_at=60e-6, late_move=False, bump=False):
    """A synthetic start-up: VOUT overshoots to 1.25 V, settles exponentially; the SAR moves bits before cal_at.
    VIN delivers 1 mA until 88 us, then 10.05 mA of which 10 mA leaves through the VOUT pin (ground current 50 uA)."""
    t = np.unique(np.concatenate([np.linspace(0, 100e-6, 20001), [cal_at, cal_at + 1e-9]]))
    vout = np.where(t < 15e-6, 1.25 * t / 15e-6, vout_final + (1.25 - vout_final) * np.exp(-(t - 15e-6) / 2e-6))
    if bump:  # a disturbance that leaves the 1% band from 70 to 75 us
        vout = vout - _pwl(t, [(0, 0), (70e-6, 0), (71e-6, 0.05), (74e-6, 0.05), (75e-6, 0), (1, 0)])
    cal = _pwl(t, [(0, 0), (cal_at, 0), (cal_at + 1e-9, 1.2), (1, 1.2)])
    bits = []
    for i in range(6):
        edge = 20e-6 + 6e-6 * i
        bits.append(_pwl(t, [(0, 0), (edge, 0), (edge + 1e-9, 1.2), (edge + 3e-6, 1.2), (edge + 3e-6 + 1e-9, 0),
                             (1, 0)]))
    if late_move:
        bits[2] = bits[2] + _pwl(t, [(0, 0), (70e-6, 0), (70e-6 + 1e-9, 1.2), (75e-6, 1.2), (75e-6 + 1e-9, 0), (1, 0)])
    ivin = _pwl(t, [(0, -1e-3), (88e-6, -1e-3), (88e-6 + 1e-9, -10.05e-3), (1, -10.05e-3)])
    iout = _pwl(t, [(0, 0), (88e-6, 0), (88e-6 + 1e-9, 10e-3), (1, 10e-3)])
    return t, vout, cal, bits, ivin, iout


def test_startup_figures():
    t, vout, cal, bits, ivin, iout = startup_waves()
    fig = startup_figures(t, vout, cal, bits, ivin, iout, 1.2)
    assert fig["vout_peak_v"] == pytest.approx(1.25, abs=1e-6)
    assert fig["vout_err_mv"] == pytest.approx(3.0, abs=1e-3)
    assert fig["settle_us"] == pytest.approx(60.0, abs=0.01)  # CAL_DONE is later than VOUT (about 23 us)
    assert fig["trim_moves"] == 0
    # the last 10 us, not the 1 mA before 88 us; VIN's current less the pin's (a swapped sign gives 20050)
    assert fig["iq_ua"] == pytest.approx(50.0, abs=1e-6)
    assert fig["vout_slope_mv_ms"] == pytest.approx(0.0, abs=1e-3)
    assert "reen_settle_us" not in fig


def test_startup_vout_later_than_cal_and_moves():
    t, vout, cal, bits, ivin, iout = startup_waves(vout_final=1.195, cal_at=30e-6, late_move=True, bump=True)
    fig = startup_figures(t, vout, cal, bits, ivin, iout, np.full_like(t, 1.2))
    assert fig["vout_err_mv"] == pytest.approx(5.0, abs=1e-3)
    # VOUT re-enters 1% of 1.195 at the bump's trailing edge: 75 us - 1 us * (0.01195 / 0.05).
    assert fig["settle_us"] == pytest.approx(75.0 - 0.01195 / 0.05, abs=0.01)
    assert fig["trim_moves"] == 4 * 2 + 2  # bits 2 to 5 still move after CAL_DONE at 30 us, and bit 2's late pulse
    t, vout, cal, bits, ivin, iout = startup_waves(cal_at=60e-6, late_move=True)
    assert startup_figures(t, vout, cal, bits, ivin, iout)["trim_moves"] == 2


def test_startup_refuses_cal_done_never_high():
    t, vout, cal, bits, ivin, iout = startup_waves()
    with pytest.raises(MeasureError):
        startup_figures(t, vout, 0 * cal, bits, ivin, iout)


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_vout_slope(sign):
    """VOUT drifts linearly over the last 30 us: 3 mV/ms is measured and passes, 8 mV/ms (either way) fails; a
    larger move before the last 20 us does not count."""
    t, vout, cal, bits, ivin, iout = startup_waves()
    for rate, ok in ((3.0, True), (8.0, False)):
        drift = sign * rate * np.clip(t - 70e-6, 0, None)  # V/s = mV/ms
        step = np.where(t < 79e-6, 0.0, sign * 0.004)  # a 4 mV step at 79 us, before the window
        v = vout + drift + step
        if ok:
            fig = startup_figures(t, v, cal, bits, ivin, iout)
            assert fig["vout_slope_mv_ms"] == pytest.approx(sign * rate, rel=1e-3)
        else:
            with pytest.raises(MeasureError, match="still moves"):
                startup_figures(t, v, cal, bits, ivin, iout)


def test_window_slope_exact_and_refuses_outside():
    t = np.concatenate([np.linspace(0, 1, 11), np.linspace(1.001, 2, 3000)])  # uneven steps
    y = 2.0 - 0.5 * t
    assert window_slope(t, y, 0.5, 2.0) == pytest.approx(-0.5, rel=1e-9)
    with pytest.raises(MeasureError):
        window_slope(t, y, 1.5, 2.5)
    with pytest.raises(MeasureError):
        window_slope(t, y, 1.0, 1.0)


def reen_waves(cal_back=150e-6, vout_back=160e-6, cal_low=True, en_back=True):
    """A start-up, then EN low from 100 to 105 us: CAL_DONE (high from 40 us) falls at 101 us and rises again at
    cal_back; VOUT sags to 1.1 V and returns linearly to 1.2 V at vout_back."""
    t = np.unique(np.concatenate([np.linspace(0, 250e-6, 25001), [cal_back, cal_back + 1e-9]]))
    vout = _pwl(t, [(0, 0), (40e-6, 0), (80e-6, 1.2), (101e-6, 1.2), (110e-6, 1.1), (vout_back - 30e-6, 1.1),
                    (vout_back, 1.2), (1, 1.2)])
    en = _pwl(t, [(0, 1.2), (100e-6, 1.2), (100e-6 + 1e-9, 0), (105e-6, 0), (105e-6 + 1e-9, 1.2 if en_back else 0),
                  (1, 1.2 if en_back else 0)])
    back = [(cal_back, 0), (cal_back + 1e-9, 1.2), (1, 1.2)]
    cal = _pwl(t, [(0, 0), (40e-6, 0), (40e-6 + 1e-9, 1.2)] + ([(101e-6, 1.2), (101e-6 + 1e-9, 0)] + back
                                                                if cal_low else [(1, 1.2)]))
    bits = [0 * t for _ in range(6)]
    ivin = -60e-6 + 0 * t
    return t, vout, cal, bits, ivin, 0 * t, en


def test_reenable_settle_both_orders():
    # VOUT (160 us, entering the 1% band 3.6 us earlier) later than CAL_DONE (150 us): from EN's rise at 105 us
    t, vout, cal, bits, ivin, iout, en = reen_waves()
    fig = startup_figures(t, vout, cal, bits, ivin, iout, en=en)
    assert fig["reen_settle_us"] == pytest.approx(160 - 3.6 - 105, abs=0.01)
    assert fig["settle_us"] == pytest.approx(160 - 3.6, abs=0.01)
    # CAL_DONE (170 us) later than VOUT (140 us)
    t, vout, cal, bits, ivin, iout, en = reen_waves(cal_back=170e-6, vout_back=140e-6)
    fig = startup_figures(t, vout, cal, bits, ivin, iout, en=en)
    assert fig["reen_settle_us"] == pytest.approx(170 - 105, abs=0.01)


def test_reenable_refuses_no_recalibration_and_no_rise():
    t, vout, cal, bits, ivin, iout, en = reen_waves(cal_low=False)
    with pytest.raises(MeasureError, match="never went back to IDLE"):
        startup_figures(t, vout, cal, bits, ivin, iout, en=en)
    t, vout, cal, bits, ivin, iout, en = reen_waves(en_back=False)
    with pytest.raises(MeasureError, match="never rises again"):
        startup_figures(t, vout, cal, bits, ivin, iout, en=en)


def test_undershoot():
    t = np.linspace(0, 40e-6, 40001)
    v = _pwl(t, [(0, 1.19), (18.9e-6, 1.19), (18.9e-6 + 1e-9, 1.2), (20e-6, 1.2), (21e-6, 1.17), (25e-6, 1.2), (1, 1.2)])
    assert undershoot_mv(t, v, 20e-6) == pytest.approx(30.0, abs=1e-3)  # 1 us before: 1.2, not 1.195
    with pytest.raises(MeasureError):
        undershoot_mv(t, v, 0.5e-6)
    with pytest.raises(MeasureError):
        undershoot_mv(t, v, 50e-6)


def test_up_us():
    t = np.linspace(0, 40e-6, 40001)
    vin = _pwl(t, [(0, 0), (10e-6, 3.3), (1, 3.3)])  # 95% at 9.5 us
    ibias = _pwl(t, [(0, 0), (11e-6, 0), (13e-6, 10e-6), (1, 10e-6)])  # within 5% from 12.9 us
    late = _pwl(t, [(0, 0), (14e-6, 0), (16e-6, 2e-6), (1, 2e-6)])  # within 5% from 15.9 us
    early = _pwl(t, [(0, 0), (3e-6, 0), (5e-6, 10e-6), (1, 10e-6)])
    dead = 1e-9 + 0 * ibias
    assert up_us(t, vin, [("a", ibias, 0.5e-6)]) == (pytest.approx(3.4, abs=1e-3), "a")
    assert up_us(t, vin, [("a", -ibias, 0.5e-6)])[0] == pytest.approx(3.4, abs=1e-3)
    assert up_us(t, vin, [("a", early, 0.5e-6)]) == (0.0, "a")
    # the latest branch sets the figure, in either order
    assert up_us(t, vin, [("a", ibias, 0.5e-6), ("b", late, 1e-6)]) == (pytest.approx(6.4, abs=1e-3), "b")
    assert up_us(t, vin, [("b", late, 1e-6), ("a", ibias, 0.5e-6)]) == (pytest.approx(6.4, abs=1e-3), "b")
    # a dead branch fails as "not up by the end" (40 us - 9.5 us) even when the others are up, in either order
    assert up_us(t, vin, [("a", ibias, 0.5e-6), ("d", dead, 0.5e-6)]) == (pytest.approx(30.5, abs=1e-3), "d")
    assert up_us(t, vin, [("d", dead, 0.5e-6), ("a", ibias, 0.5e-6)]) == (pytest.approx(30.5, abs=1e-3), "d")
    # a branch just under its floor is dead, just over it is up
    assert up_us(t, vin, [("b", late, 2.01e-6)])[0] == pytest.approx(30.5, abs=1e-3)
    assert up_us(t, vin, [("b", late, 1.99e-6)])[0] == pytest.approx(6.4, abs=1e-3)
    # an enable step with VIN already up counts from the step
    assert up_us(t, vin, [("b", late, 1e-6)], t_on=12e-6)[0] == pytest.approx(3.9, abs=1e-3)
    with pytest.raises(MeasureError):
        up_us(t, vin, [("a", 0 * ibias, 0.0)])
    with pytest.raises(MeasureError):
        up_us(t, vin, [])
    with pytest.raises(MeasureError):
        up_us(t, vin, [("a", ibias, 0.5e-6)], t_on=50e-6)



def kick_waves():
    """VIN up at 9.5 us (95%); kicker a holds 300 nA for 1 us (4-5 us, 10 ns edges) and then leaks 0.5 pA; kicker b
    passes only a spike of 1 uA for 0.1 us at 6 us (1 ns edges: 0.1 pC, a 0.5 us mean of 200 nA) and then decays from 5 pA at 30 us to
    1 pA at 40 us."""
    t = np.linspace(0, 40e-6, 40001)
    vin = _pwl(t, [(0, 0), (10e-6, 3.3), (1, 3.3)])
    a = _pwl(t, [(0, 0), (4e-6, 0), (4.01e-6, 300e-9), (5e-6, 300e-9), (5.01e-6, 0.5e-12), (1, 0.5e-12)])
    b = _pwl(t, [(0, 0), (6e-6, 0), (6.001e-6, 1e-6), (6.1e-6, 1e-6), (6.101e-6, 0), (20e-6, 0),
                 (30e-6, 5e-12), (40e-6, 1e-12), (1, 1e-12)])
    return t, vin, a, b


def test_kick_figures():
    t, vin, a, b = kick_waves()
    # the 0.5 us window fits inside the 1 us plateau
    assert kick_figures(t, vin, [("a", a)]) == (pytest.approx(300.0, rel=1e-3), pytest.approx(0.5, rel=1e-3), "a", "a")
    # a spike counts as its charge over 0.5 us, not its peak
    assert kick_figures(t, vin, [("b", b)])[0] == pytest.approx(200.0, rel=1e-3)
    # the weaker kicker's pull and the strongest end current, in either order
    assert kick_figures(t, vin, [("a", a), ("b", b)]) == (pytest.approx(200.0, rel=1e-3), pytest.approx(5.0, rel=1e-3),
                                                          "b", "b")
    assert kick_figures(t, vin, [("b", b), ("a", a)]) == (pytest.approx(200.0, rel=1e-3), pytest.approx(5.0, rel=1e-3),
                                                          "b", "b")
    # a kicker that pulls the wrong way reads no pull (at most 0); an end current of either sign counts
    assert kick_figures(t, vin, [("a", -a)])[0:2] == (pytest.approx(0.0, abs=1e-9), pytest.approx(0.5, rel=1e-3))
    # a cut kicker (leakage only) reads near zero
    assert kick_figures(t, vin, [("a", a), ("c", 1e-12 + 0 * a)])[0] == pytest.approx(1e-3, rel=1e-3)
    # from the enable step on: a pull before it does not count
    assert kick_figures(t, vin, [("a", a)], t_on=5.5e-6)[0] == pytest.approx(0.5e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        kick_figures(t, vin, [])
    with pytest.raises(MeasureError):  # the enable within 0.5 us of the end
        kick_figures(t, vin, [("a", a)], t_on=39.8e-6)
    with pytest.raises(MeasureError):  # the last 10 us start before VIN is up
        kick_figures(t[t < 18e-6], vin[t < 18e-6], [("a", a[t < 18e-6])])
    with pytest.raises(MeasureError):  # a garbled current
        kick_figures(t, vin, [("a", np.where(t > 20e-6, np.nan, a))])


# ---------------------------------------------------------------- loop gain and PSRR

A0, P1, P2 = 1000.0, 1e3, 1e6


def two_pole(f):
    return A0 / ((1 + 1j * f / P1) * (1 + 1j * f / P2))


def exact_margin():
    fc = brentq(lambda f: abs(two_pole(f)) - 1, 1e3, 1e8)
    return 180 - math.degrees(math.atan(fc / P1) + math.atan(fc / P2)), fc


def injection(T, f):
    a = 0.05 * (1 + 1j * f / 1e5) / (1 + 1j * f / 3e6) * np.exp(-1j * f / 1e7)  # Zs/Zl, complex, over frequency
    return T * (1 + a) + a, T * (1 + 1 / a) + 1 / a


def test_middlebrook_recovers_t_and_margin():
    f = np.logspace(0, 8, 161)  # 20 points a decade
    T = two_pole(f)
    tv, ti = injection(T, f)
    assert np.allclose(middlebrook(tv, ti), T, rtol=1e-9)
    pm, fc, crossings = phase_margin(f, middlebrook(tv, ti))
    pm_exact, fc_exact = exact_margin()
    assert 50 < pm_exact < 55
    assert pm == pytest.approx(pm_exact, abs=0.5)
    assert fc == pytest.approx(fc_exact, rel=0.01)
    assert crossings == 1
    # Tv alone (no current injection) is wrong by a: the combination is needed.
    assert abs(phase_margin(f, tv)[0] - pm_exact) > 0.5 or abs(phase_margin(f, tv)[1] / fc_exact - 1) > 0.01


def test_margin_phase_reference_and_sign():
    f = np.logspace(0, 8, 161)
    T = two_pole(f)
    pm_exact, _ = exact_margin()
    high = f >= 1e4  # starts above the first pole, at -84 deg: the phase reference must still hold
    assert phase_margin(f[high], T[high])[0] == pytest.approx(pm_exact, abs=0.5)
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(f, -T)
    with pytest.raises(MeasureError, match="never goes down"):
        phase_margin(f, T / 1e4)


def test_margin_takes_last_downward_crossing():
    f = np.logspace(3, 7, 401)
    x = np.log10(f)
    # |T| in dB: 60 at 1 kHz falling 20 dB/dec to 0 at 1 MHz, then a bump back above 0 around 2 to 4 MHz.
    db = 60 - 20 * (x - 3) + 12 * np.exp(-((x - np.log10(3e6)) / 0.12) ** 2)
    phase = -90 - 10 * (x - 3)  # deg, known everywhere
    T = 10 ** (db / 20) * np.exp(1j * np.radians(phase))
    pm, fc, crossings = phase_margin(f, T)
    assert crossings == 3
    assert fc > 3e6
    fc_exact = 10 ** brentq(lambda u: 60 - 20 * (u - 3) + 12 * np.exp(-((u - np.log10(3e6)) / 0.12) ** 2), 6.48, 7)
    assert fc == pytest.approx(fc_exact, rel=0.01)
    assert pm == pytest.approx(180 - 90 - 10 * (math.log10(fc_exact) - 3), abs=0.2)


def test_psrr():
    f = np.logspace(1, 8, 141)
    h = 10 ** (-50 / 20) * (1 + 1j * f / 1e5)
    assert psrr_db(f, h, 1e3) == pytest.approx(50 - 10 * math.log10(1 + 0.01 ** 2), abs=0.01)
    assert psrr_db(f, h, 1e6) == pytest.approx(50 - 10 * math.log10(101), abs=0.05)  # about 29.96, not 50
    assert psrr_db(f, h, 3.3e6) == pytest.approx(50 - 10 * math.log10(1 + 33 ** 2), abs=0.05)
    with pytest.raises(MeasureError, match="outside"):
        psrr_db(f, h, 1e9)
    with pytest.raises(MeasureError, match="outside"):
        psrr_db(f, h, 1.0)
