"""ldomeas.supply on synthetic waveforms with known answers: the supply-order figures."""

import numpy as np
import pytest

from ldomeas.errors import MeasureError
from ldomeas.supply import (aon_late_figures, aon_loss_figures, dropout_figures, powerup_figures, settled_after,
                            strobes, supply_up, vref_late_figures)

US = 1e-6
T = np.linspace(0, 300 * US, 30001)  # 10 ns a sample


def ramp(t, t0, t1, v0, v1):
    """v0 before t0, v1 after t1, linear between."""
    return np.interp(t, [t0, t1], [v0, v1])


def pulse_train(t, starts, width, high):
    v = np.zeros_like(t)
    for s in starts:
        v[(t >= s) & (t < s + width)] = high
    return v


# ------------------------------------------------------------------ power-up with VDDAON absent
def powerup_case():
    t = np.linspace(0, 12 * US, 1201)
    vin = ramp(t, 0, 10 * US, 0, 3.3)  # VIN = 1.0 V at 3.03 us
    vout = 0.02 * vin / 3.3
    return t, vin, vout


def test_powerup_counts_each_control_off_its_rail_once():
    t, vin, vout = powerup_case()
    glitch = (t > 6 * US) & (t < 6.2 * US)  # VIN about 2 V
    controls = {
        "on_h": (np.where(glitch, 0.5 * vin, 0.0), "low"),  # half VIN: off by 50% of VIN
        "cal_h": (vin.copy(), "high"),
        "ssr_h": (np.where(glitch, 0.85 * vin, vin), "high"),  # off by 15%
        "clk_h": (np.where(glitch, 0.05 * vin, 0.0), "low"),  # off by 5%: inside the band
    }
    figures, notes = powerup_figures(t, vin, vout, controls)
    assert figures["pu_unsafe_n"] == 2
    assert len(notes) == 2 and "on_h" in notes[0] and "ssr_h" in notes[1]
    assert figures["pu_vout_max_mv"] == pytest.approx(20.0, rel=1e-9)
    assert figures["pu_worst_off_pct"] == pytest.approx(50.0, rel=1e-6)


def test_powerup_ignores_what_happens_below_one_volt():
    t, vin, vout = powerup_case()
    early = vin < 0.95  # wrong state only while VIN is under 0.95 V
    controls = {"cal_h": (np.where(early, 0.0, vin), "high"), "on_h": (np.where(early, vin, 0.0), "low")}
    assert powerup_figures(t, vin, vout, controls)[0]["pu_unsafe_n"] == 0
    late = (vin > 1.05) & (vin < 1.2)  # the same just above 1 V counts
    controls = {"cal_h": (np.where(late, 0.0, vin), "high"), "on_h": (np.where(late, vin, 0.0), "low")}
    assert powerup_figures(t, vin, vout, controls)[0]["pu_unsafe_n"] == 2


def test_powerup_sense_of_safe_matters():
    t, vin, vout = powerup_case()
    assert powerup_figures(t, vin, vout, {"cal_h": (vin.copy(), "low")})[0]["pu_unsafe_n"] == 1
    assert powerup_figures(t, vin, vout, {"on_h": (np.zeros_like(t), "high")})[0]["pu_unsafe_n"] == 1


def test_powerup_bad_inputs_fail():
    t, vin, vout = powerup_case()
    with pytest.raises(MeasureError):
        powerup_figures(t, vin, vout, {})
    with pytest.raises(MeasureError):
        powerup_figures(t, vin, vout, {"on_h": (np.zeros(10), "low")})
    with pytest.raises(MeasureError):
        powerup_figures(t, vin, vout, {"on_h": (np.zeros_like(t), "lo")})
    with pytest.raises(MeasureError):
        powerup_figures(t, vin * 0.25, vout, {"on_h": (np.zeros_like(t), "low")})  # VIN never reaches 1 V
    nan = np.zeros_like(t)
    nan[5] = np.nan
    with pytest.raises(MeasureError):
        powerup_figures(t, vin, vout, {"on_h": (nan, "low")})


# ------------------------------------------------------------------ VDDAON late
def late_case(t_aon=50 * US):
    vdd = ramp(T, t_aon, t_aon + 10 * US, 0, 1.2)  # 95% at t_aon + 9.5 us
    cal = np.where(T > t_aon + 45 * US, 1.2, 0.0)
    vout = np.where(T < t_aon, 0.03, ramp(T, t_aon + 50 * US, t_aon + 100 * US, 0, 1.2))
    vout = vout + np.where((T > t_aon + 100 * US) & (T < t_aon + 110 * US), 0.02, 0.0)  # 1.7% high until +110 us
    return vdd, cal, vout


def test_aon_late_known_answers():
    vdd, cal, vout = late_case()
    f = aon_late_figures(T, vout, vdd, cal, 1.2)
    assert f["aon_vout_before_mv"] == pytest.approx(30.0, rel=1e-9)
    # VOUT leaves the 1% band for good at +110 us: 110 - 9.5 = 100.5 us after VDDAON's 95%
    assert f["aon_settle_us"] == pytest.approx(100.5, abs=0.02)


def test_aon_late_cal_done_later_than_vout_wins():
    vdd, cal, vout = late_case()
    cal = np.where(T > 50 * US + 130 * US, 1.2, 0.0)  # CAL_DONE at +130 us, after VOUT's +110 us
    f = aon_late_figures(T, vout, vdd, cal, 1.2)
    assert f["aon_settle_us"] == pytest.approx(130 - 9.5, abs=0.02)


def test_aon_late_needs_a_late_vddaon_and_a_calibration():
    vdd, cal, vout = late_case()
    with pytest.raises(MeasureError):
        aon_late_figures(T, vout, np.full_like(T, 1.2), cal, 1.2)  # VDDAON up from the start
    with pytest.raises(MeasureError):
        aon_late_figures(T, vout, vdd * 0.5, cal, 1.2)  # never reaches 95%
    with pytest.raises(MeasureError):
        aon_late_figures(T, vout, vdd, np.zeros_like(T), 1.2)  # CAL_DONE never rises


# ------------------------------------------------------------------ VDDAON lost in RUN
def loss_case(gate_at=101.5 * US):
    vdd = np.interp(T, [0, 100 * US, 101 * US, 111 * US, 112 * US, 1], [1.2, 1.2, 0, 0, 1.2, 1.2])
    # 95%: falls through 1.14 V at 100.05 us; back at 111.95 us
    vin = np.full_like(T, 3.3)
    gate = np.where((T >= gate_at) & (T < 113 * US), 3.3, 2.4)
    cal = np.where((T < 100 * US) | (T > 160 * US), 1.2, 0.0)
    stb = pulse_train(T, [20 * US + k * 3 * US for k in range(6)] + [130 * US + k * 3 * US for k in range(6)],
                      0.5 * US, 1.2)
    vout = np.where(T < 100 * US, 1.2, np.where(T < 170 * US, 0.9, 1.2))
    return vin, gate, vout, vdd, cal, stb


def test_aon_loss_known_answers():
    vin, gate, vout, vdd, cal, stb = loss_case()
    f = aon_loss_figures(T, vin, gate, vout, vdd, cal, stb, 1.2)
    assert f["loss_gate_us"] == pytest.approx(101.5 - 100.05, abs=0.02)
    assert f["loss_strobes"] == 6  # the six before the loss do not count
    assert f["loss_settle_us"] == pytest.approx(170 - 111.95, abs=0.02)


def test_aon_loss_gate_already_held():
    vin, gate, vout, vdd, cal, stb = loss_case(gate_at=99 * US)
    assert aon_loss_figures(T, vin, gate, vout, vdd, cal, stb, 1.2)["loss_gate_us"] == 0.0


def test_aon_loss_gate_never_held_or_no_loss_fails():
    vin, gate, vout, vdd, cal, stb = loss_case(gate_at=200 * US)
    with pytest.raises(MeasureError):
        aon_loss_figures(T, vin, gate, vout, vdd, cal, stb, 1.2)
    vin, gate, vout, vdd, cal, stb = loss_case()
    with pytest.raises(MeasureError):
        aon_loss_figures(T, vin, gate, vout, np.full_like(T, 1.2), cal, stb, 1.2)
    with pytest.raises(MeasureError):  # not in RUN before the loss
        aon_loss_figures(T, vin, gate, vout, vdd, np.where(T > 160 * US, 1.2, 0.0), stb, 1.2)


# ------------------------------------------------------------------ VREF late
def test_vref_late_counts_strobes_before_vref_only():
    vref = ramp(T, 50 * US, 60 * US, 0, 0.6)  # 95% at 59.5 us
    stb = pulse_train(T, [30 * US, 40 * US, 80 * US, 83 * US], 0.5 * US, 1.2)
    cal = np.where(T > 110 * US, 1.2, 0.0)
    vout = np.where(T > 150 * US, 1.2, 0.5)
    f = vref_late_figures(T, vout, vref, cal, stb, 1.2)
    assert f["vref_early_strobes"] == 2
    assert f["vref_settle_us"] == pytest.approx(150 - 59.5, abs=0.02)
    assert f["vref_first_strobe_v"] == pytest.approx(0.0, abs=1e-9)  # the first strobe (30 us) came before VREF
    stb = pulse_train(T, [70 * US, 73 * US], 0.5 * US, 1.2)
    f = vref_late_figures(T, vout, vref, cal, stb, 1.2)
    assert f["vref_early_strobes"] == 0 and f["vref_first_strobe_v"] == pytest.approx(0.6, abs=1e-9)
    slow = ramp(T, 50 * US, 250 * US, 0, 0.6)  # a slow VREF: the first strobe at 70 us sees 0.06 V
    late_cal = np.where(T > 260 * US, 1.2, 0.0)
    assert vref_late_figures(T, vout, slow, late_cal, stb, 1.2)["vref_first_strobe_v"] == pytest.approx(0.06, abs=1e-3)
    with pytest.raises(MeasureError):
        vref_late_figures(T, vout, vref, cal, np.zeros_like(T), 1.2)
    with pytest.raises(MeasureError):
        vref_late_figures(T, vout, np.full_like(T, 0.6), cal, stb, 1.2)


# ------------------------------------------------------------------ helpers
def test_strobes_counts_rises_in_a_window():
    stb = pulse_train(T, [10 * US, 20 * US, 30 * US], 1 * US, 1.2)
    assert strobes(T, stb, 0.6) == 3
    assert strobes(T, stb, 0.6, t0=15 * US) == 2
    assert strobes(T, stb, 0.6, t1=15 * US) == 1


def test_supply_up_interpolates():
    v = ramp(T, 10 * US, 20 * US, 0, 1.0)
    assert supply_up(T, v, 1.0) == pytest.approx(19.5 * US, abs=1e-9)
    with pytest.raises(MeasureError):
        supply_up(T, v, 0.0)


def test_settled_after_needs_cal_done_high_at_the_end():
    cal = np.where(T > 100 * US, 1.2, 0.0)
    vout = np.full_like(T, 1.2)
    assert settled_after(T, vout, cal, 0.6, 50 * US) == pytest.approx(50.0, abs=0.02)
    with pytest.raises(MeasureError):
        settled_after(T, vout, np.where(T > 290 * US, 0.0, 1.2), 0.6, 50 * US)


# ------------------------------------------------------------------ VIN dropout
def test_dropout_known_answers():
    vin = np.interp(T, [0, 10 * US, 120 * US, 120.2 * US, 120.7 * US, 120.9 * US, 1], [0, 3.3, 3.3, 0, 0, 3.3, 3.3])
    vout = np.where(T < 110 * US, 1.2, 1.2)
    vout = vout + np.where((T > 122 * US) & (T < 125 * US), 0.06, 0.0) - np.where((T > 120.5 * US) & (T < 121 * US), 0.05, 0.0)
    vout[T < 20 * US] = 1.5  # a start-up before the dropout does not count
    f = dropout_figures(T, vin, vout, 120 * US)
    assert f["dropout_peak_v"] == pytest.approx(1.26, abs=1e-9)
    assert f["dropout_min_v"] == pytest.approx(1.15, abs=1e-9)
    assert f["dropout_before_v"] == pytest.approx(1.2, abs=1e-9)


def test_dropout_needs_a_dropout_inside_the_run():
    vin = np.interp(T, [0, 10 * US, 1], [0, 3.3, 3.3])
    vout = np.full_like(T, 1.2)
    with pytest.raises(MeasureError):
        dropout_figures(T, vin, vout, 120 * US)  # VIN never drops
    with pytest.raises(MeasureError):
        dropout_figures(T, vin, vout, 400 * US)  # outside the run
