"""Tests of ldomeas.model (the model bench's measurements) on synthetic data with known answers."""

import math
import re

import numpy as np
import pytest

from ldomeas.errors import MeasureError
from ldomeas import model as m


# ---------------------------------------------------------------- OTA fit
def _ota_sweep(vos, gain, dio=1.7, vref=0.6, span=0.02, step=0.0002):
    inp = np.arange(vref - span, vref + span + step / 2, step)
    out = dio + np.clip(gain * (inp - vref - vos), -0.7, 0.7)
    return inp, np.full_like(inp, vref), out, np.full_like(inp, dio)


@pytest.mark.parametrize("vos,gain", [(1.3e-3, 120.0), (-2.1e-3, 60.0)])
def test_ota_fit_known(vos, gain):
    v, a, d = m.ota_fit(*_ota_sweep(vos, gain))
    assert v == pytest.approx(vos, abs=1e-7)
    assert a == pytest.approx(gain, rel=1e-6)
    assert d == pytest.approx(1.7)


def test_ota_fit_wrong_sign_fails():
    inp, inn, out, dio = _ota_sweep(0.5e-3, 100.0)
    with pytest.raises(MeasureError):
        m.ota_fit(inp, inn, 2 * dio - out, dio)     # out falls with inp


def test_ota_fit_no_crossing_fails():
    inp, inn, out, dio = _ota_sweep(0.0, 100.0)
    with pytest.raises(MeasureError):
        m.ota_fit(inp, inn, out + 1.0, dio)


# ---------------------------------------------------------------- stage: drive law
def test_drive_law_fit_recovers_parameters():
    loads = np.linspace(0, 0.01, 41)
    true = dict(vt0=1.78, nut2=0.07, i_s=7e-4, i_b=1.5e-5)
    v = m.drive_law(loads, **true)
    law, resid = m.fit_drive(loads, v)
    assert resid < 1e-5
    # the fitted law reproduces the curve and its slope at 10 mA (the load regulation) within 1 %
    fitted = m.drive_law(loads, law["vt0"], law["nut2"], law["is"], law["ib"])
    assert np.max(np.abs(fitted - v)) < 1e-5
    slope_true = (v[-1] - v[-2]) / (loads[-1] - loads[-2])
    slope_fit = (fitted[-1] - fitted[-2]) / (loads[-1] - loads[-2])
    assert slope_fit == pytest.approx(slope_true, rel=0.01)


def test_drive_curve_inverts_a_sweep():
    x = np.linspace(0, 3.3, 1651)
    i = 0.05 * np.maximum(1.9 - x, 0) ** 2 - 14e-6       # falls as the input rises; -14 uA with the pass off
    loads = np.array([0.0, 0.005, 0.01])
    got = m.drive_curve(x, i, loads)
    want = 1.9 - np.sqrt((loads + 14e-6) / 0.05)
    assert np.allclose(got, want, atol=2e-4)
    # sweep order does not matter
    assert np.allclose(m.drive_curve(x[::-1], i[::-1], loads), got)


def test_drive_curve_short_sweep_fails():
    x = np.linspace(1.7, 3.3, 100)
    i = 0.05 * np.maximum(1.9 - x, 0) ** 2 - 14e-6        # at most 2 mA: 10 mA never reached
    with pytest.raises(MeasureError):
        m.drive_curve(x, i, [0.0, 0.01])


# ---------------------------------------------------------------- AC corner
def test_corner_frequency_single_pole():
    f = np.logspace(1, 8, 141)
    h = 125 / (1 + 1j * f / 1.05e4)
    assert m.corner_frequency(f, h) == pytest.approx(1.05e4, rel=0.02)
    with pytest.raises(MeasureError):
        m.corner_frequency(f, np.full_like(f, 3.0))           # never falls


# ---------------------------------------------------------------- SAR and yield
LSB, A = 0.5e-3, 125.0


@pytest.mark.parametrize("vos0,code", [
    (0.0, 32),          # a tie at the reset code keeps it (cmp = 0), then every lower bit overshoots
    (1.2e-3, 34),       # 34 leaves +0.2 mV, 35 would overshoot to -0.3 mV
    (-1.2e-3, 29),      # 29 leaves +0.3 mV, 30 would leave -0.2 mV (overshoot)
    (0.3e-3, 32),
    (50e-3, 63),        # beyond the range: the top rail
    (-50e-3, 0),        # the bottom rail
])
def test_sar_hand_worked(vos0, code):
    got, vos = m.sar_trim(vos0, LSB, A)
    assert got == code
    assert vos == pytest.approx(vos0 - (code - 32) * LSB)


def test_sar_residual_within_one_lsb_inside_range():
    for vos0 in np.linspace(-15e-3, 15e-3, 61):
        _, vos = m.sar_trim(vos0, LSB, A)
        assert 0 <= vos < LSB + 1e-12


def test_sar_latch_offset_shifts_decision():
    # latch +A*0.3 mV: cmp goes 1 while the OTA is 0.3 mV short; the search stops one code early
    assert m.sar_trim(1.2e-3, LSB, A, latch=A * 0.35e-3)[0] == 33
    assert m.sar_trim(1.2e-3, LSB, A, latch=-A * 0.35e-3)[0] == 35


def test_trimmed_offset_adds_latch_term():
    assert m.trimmed_offset(1.2e-3, LSB, A, latch=0.0) == pytest.approx(0.2e-3)
    # latch -0.125 V (-1 mV at the input): bits are kept until the offset is below -1 mV: 32 keep, 48 and 40
    # clear, 36 (-0.8 mV) keep, 38 and 37 clear -> code 36, |-0.8| + 1 = 1.8 mV
    assert m.sar_trim(1.2e-3, LSB, A, latch=-0.125)[0] == 36
    assert m.trimmed_offset(1.2e-3, LSB, A, latch=-0.125) == pytest.approx(1.8e-3)


def test_trim_yield_counts():
    assert m.trim_yield(0.0, 1.4e-3, LSB, A, 10e-3) == 100.0          # all inside the +-16 mV range
    assert m.trim_yield(0.0, 40e-3, LSB, A, 0.0) < 50.0                 # most fall beyond the rails
    # an LSB of 2 mV: residuals spread evenly over 0..2 mV, so about 75 % fall within 1.5 mV
    y = m.trim_yield(0.0, 5e-3, 2e-3, A, 0.0, n=2000)
    assert 70.0 < y < 80.0
    assert m.trim_yield(0.0, 1e-3, LSB, A, 0.0) == m.trim_yield(0.0, 1e-3, LSB, A, 0.0)   # fixed seed


def test_sar_bad_inputs_fail():
    with pytest.raises(MeasureError):
        m.sar_trim(0.0, -LSB, A)
    with pytest.raises(MeasureError):
        m.trim_yield(0.0, -1.0, LSB, A, 0.0)


# ---------------------------------------------------------------- comparison, Pelgrom, header
def test_match_mv_both_orders():
    loads = np.linspace(0, 0.01, 5)
    a = np.array([1.2, 1.199, 1.198, 1.197, 1.196])
    b = a + np.array([0, 0.001, -0.004, 0.002, 0])
    assert m.match_mv(loads, a, loads, b) == pytest.approx(4.0)
    assert m.match_mv(loads[::-1], a[::-1], loads, b) == pytest.approx(4.0)
    assert m.match_mv(loads, b, loads, a) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        m.match_mv(loads, a, loads * 2, b)


LATCH = """.subckt ldo_latch vin vss inp inn clk_h q
xm1 x1 inp t vin sg13_hv_pmos w=1u l=1u
xm2 x2 inn t vin sg13_hv_pmos w=1u l=1u
xm3 o1 o2 x1 vin sg13_hv_pmos w=4u l=1u
xm4 o2 o1 x2 vin sg13_hv_pmos w=4u l=1u
xm5 o1 o2 vss vss sg13_hv_nmos w=1u l=4u
xm6 o2 o1 vss vss sg13_hv_nmos w=1u l=4u
.ends
"""


def test_latch_sigma_pelgrom():
    avt = {"sg13_hv_pmos": 0.0045, "sg13_hv_nmos": 0.007}
    want = math.sqrt(2 * 0.0045 ** 2 / 1 + 2 * 0.0045 ** 2 / 4 + 2 * 0.007 ** 2 / 4)
    assert m.latch_sigma(LATCH, avt) == pytest.approx(want)
    with pytest.raises(MeasureError):
        m.latch_sigma(LATCH.replace("xm6", "xm7"), avt)


def test_kit_avt_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        m.kit_avt(tmp_path / "none.lib")
    bad = tmp_path / "bad.lib"
    bad.write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    with pytest.raises(MeasureError):
        m.kit_avt(bad)
    good = tmp_path / "good.lib"
    good.write_text(".param sg13g2_hv_nmos_delvto_mm  = 0.007\n.param sg13g2_hv_pmos_delvto_mm  = 0.0045\n")
    assert m.kit_avt(good) == {"sg13_hv_nmos": 0.007, "sg13_hv_pmos": 0.0045}


def test_mismatch_header():
    text = (".lib /x/cornerMOSlv.lib mos_ss\n.lib /x/cornerMOShv.lib mos_ss\n.lib /x/cornerRES.lib res_wcs\n"
            ".lib /x/cornerCAP.lib cap_wcs\n.temp -40\n")
    out = m.mismatch_header(text)
    assert "cornerMOShv.lib mos_ss_mismatch" in out and "cornerMOSlv.lib mos_ss_mismatch" in out
    assert "cornerRES.lib res_wcs_mismatch" in out and "cap_wcs\n" in out
    assert m.mismatch_header(out) == out                       # already on: unchanged
    with pytest.raises(MeasureError):
        m.mismatch_header(".temp 27\n")


def test_main_fails_on_missing_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDD_AON", "1.2")
    rc = m.main(["--dir", str(tmp_path), "--header", str(tmp_path / "no_header.spice"),
                 "--netlist", str(tmp_path / "no_cells.spice")])
    out = capsys.readouterr()
    assert rc == 1 and "=" not in out.out


def test_garbled_sweep_file_fails(tmp_path):
    from ldomeas.io import read_wrdata
    p = tmp_path / "ota_c32.dat"
    p.write_text("v(inp) v(vref) v(out) v(dio)\n0.59 0.6 1.0 nan\n")
    with pytest.raises(MeasureError):
        read_wrdata(p, ["v(inp)", "v(vref)", "v(out)", "v(dio)"])


# ---------------------------------------------------------------- local slope, mismatch offsets, the drive fit's inputs
@pytest.mark.parametrize("order", [1, -1])
def test_local_slope_known(order):
    x = np.linspace(0.0, 2.0, 21)
    y = 3.0 * x ** 2 - 0.7 * x                       # slope 6x - 0.7; the secant over [1.2, 1.3] is 6*1.25 - 0.7
    assert m.local_slope(x[::order], y[::order], 1.23) == pytest.approx(6 * 1.25 - 0.7, rel=1e-9)
    assert m.local_slope(x[::order], -y[::order], 0.05) == pytest.approx(-(6 * 0.05 - 0.7), rel=1e-9)


def test_local_slope_outside_sweep_fails():
    x = np.linspace(0.0, 2.0, 21)
    with pytest.raises(MeasureError, match="outside"):
        m.local_slope(x, x, 2.1)
    with pytest.raises(MeasureError, match="outside"):
        m.local_slope(x, x, -0.01)


def test_local_slope_garbled_fails():
    x = np.linspace(0.0, 2.0, 21)
    y = 3.0 * x
    with pytest.raises(MeasureError, match="finite"):
        m.local_slope(x, np.where(x > 1.5, np.nan, y), 0.5)
    with pytest.raises(MeasureError, match="one length"):
        m.local_slope(x, y[:-1], 0.5)
    with pytest.raises(MeasureError, match="same input"):
        m.local_slope(np.r_[x[0], x], np.r_[1.0, y], 0.0)          # the first point twice, the slope taken there


def test_mc_offsets_each_copy_in_order():
    inp = np.arange(0.59, 0.61 + 1e-9, 0.001)
    inn = np.full_like(inp, 0.6)
    want = [1.7e-3, -3.2e-3, 0.25e-3]
    outs = [1.5 + 100 * (inp - 0.6 - v) for v in want]
    dios = [np.full_like(inp, 1.5)] * 3
    assert m.mc_offsets(inp, inn, outs, dios) == pytest.approx(want, abs=1e-9)
    assert m.mc_offsets(inp[::-1], inn, [o[::-1] for o in outs], dios) == pytest.approx(want, abs=1e-9)


def test_mc_offsets_copy_without_crossing_fails():
    inp = np.arange(0.59, 0.61 + 1e-9, 0.001)
    inn = np.full_like(inp, 0.6)
    outs = [1.5 + 100 * (inp - 0.6), np.full_like(inp, 2.0)]
    with pytest.raises(MeasureError, match="never crosses"):
        m.mc_offsets(inp, inn, outs, [np.full_like(inp, 1.5)] * 2)
    with pytest.raises(MeasureError, match="2 out and 1 dio"):
        m.mc_offsets(inp, inn, [outs[0], outs[0]], [np.full_like(inp, 1.5)])      # a dio column lost
    with pytest.raises(MeasureError, match="0 out"):
        m.mc_offsets(inp, inn, [], [])


def test_fit_drive_refuses_too_few_or_bad_points():
    loads = np.linspace(0, 0.01, 4)
    v = m.drive_law(loads, 1.78, 0.07, 7e-4, 1.5e-5)
    with pytest.raises(MeasureError, match="at least 5"):
        m.fit_drive(loads, v)                                         # 4 points
    loads = np.linspace(0, 0.01, 9)
    v = m.drive_law(loads, 1.78, 0.07, 7e-4, 1.5e-5)
    with pytest.raises(MeasureError, match="at least 5"):
        m.fit_drive(loads, v[:-1])                                    # lengths differ
    with pytest.raises(MeasureError, match="at least 5"):
        m.fit_drive(loads, np.where(loads > 0.005, np.nan, v))        # not finite
    with pytest.raises(MeasureError, match="does not change"):
        m.fit_drive(loads, np.full_like(loads, 1.7))


# ---------------------------------------------------------------- the latch's share of the trimmed offset
def test_trim_yield_latch_term():
    # no OTA spread and a fine LSB: the SAR lands where A*vos = latch, so the trimmed bound is ~2|latch|/A;
    # with sigma(latch) = A*0.75 mV about 2/3 of the samples fall within 1.5 mV (half the sigma: ~95 %)
    got = m.trim_yield(0.0, 0.0, 0.05e-3, 100.0, 0.075, n=2000)
    assert 60.0 < got < 72.0
    assert m.trim_yield(0.0, 0.0, 0.05e-3, 100.0, 0.0375, n=2000) > 90.0


# ---------------------------------------------------------------- divider ratio, the model's own VOUT error
def test_divider_ratio_known():
    vout = np.full(11, 1.2)
    assert m.divider_ratio(vout, 0.5 * vout) == pytest.approx(0.5, abs=1e-12)
    assert m.divider_ratio(vout, 0.625 * vout) == pytest.approx(0.625, abs=1e-12)   # the tap moved one unit


def test_divider_ratio_garbled_fails():
    vout = np.full(5, 1.2)
    with pytest.raises(MeasureError):
        m.divider_ratio(vout, vout * 1.2)                      # fb above VOUT
    with pytest.raises(MeasureError):
        m.divider_ratio(vout, np.array([0.6, 0.6, np.nan, 0.6, 0.6]))
    with pytest.raises(MeasureError):
        m.divider_ratio(vout, np.linspace(0.59, 0.61, 5))     # the ratio moves with VOUT held
    with pytest.raises(MeasureError):
        m.divider_ratio(vout[:3], 0.5 * vout)


def test_vout_error_both_signs():
    v = np.array([1.2, 1.203, 1.195, 1.199])
    assert m.vout_error_mv(v) == pytest.approx(5.0)
    assert m.vout_error_mv(2.4 - v) == pytest.approx(5.0)     # mirrored about 1.2 V: the high side worst
    assert m.vout_error_mv(v[::-1]) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        m.vout_error_mv(np.array([]))
    with pytest.raises(MeasureError):
        m.vout_error_mv(np.array([1.2, np.inf]))


# ---------------------------------------------------------------- the amplifier's lag network, Zout comparison
LAG = {"fp": 8.8e3, "fz": 26e3, "fo": 1.8e6, "fh": 25e6}


def test_fit_lag_recovers_a_known_response():
    f = np.logspace(1, 8, 141)
    h = m.lag_response(f, 150.0, **LAG)
    got, db, deg = m.fit_lag(f, h, 150.0)
    for key, want in LAG.items():
        assert got[key] == pytest.approx(want, rel=0.01), key
    assert db < 0.01 and deg < 0.1


def test_fit_lag_pole_and_zero_not_swapped():
    # a lead network (zero below pole) is not the amplifier's lag network: it must fail, not come back swapped
    f = np.logspace(1, 8, 141)
    h = m.lag_response(f, 150.0, fp=26e3, fz=8.8e3, fo=1.8e6, fh=25e6)
    with pytest.raises(MeasureError):
        m.fit_lag(f, h, 150.0)


def test_fit_lag_wrong_gain_or_garbled_fails():
    f = np.logspace(1, 8, 141)
    h = m.lag_response(f, 150.0, **LAG)
    with pytest.raises(MeasureError):
        m.fit_lag(f, h, 75.0)                                  # DC gain off by 2: 6 dB miss
    with pytest.raises(MeasureError):
        m.fit_lag(f, -h, 150.0)                                # inverted: 180 deg miss
    bad = h.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        m.fit_lag(f, bad, 150.0)
    with pytest.raises(MeasureError):
        m.fit_lag(f[::-1], h[::-1], 150.0)


def test_zout_dev_both_orders():
    f = np.logspace(2, 7, 101)
    zt = 0.3 * (1 + 1j * f / 1e4) / (1 + 1j * f / 1e6)
    zm = zt.copy()
    k = int(np.argmin(np.abs(f - 1e5)))
    zm[k] *= 1.5                                               # +3.52 dB at 100 kHz
    zm[10] *= 0.9                                              # -0.92 dB
    db, at = m.zout_dev_db(f, zm, f, zt)
    assert db == pytest.approx(20 * math.log10(1.5), abs=1e-9) and at == pytest.approx(f[k])
    db2, at2 = m.zout_dev_db(f, zt, f, zm)                     # swapped: the same size, other sign
    assert db2 == pytest.approx(db) and at2 == at
    zm2 = zt.copy()
    zm2[k] *= 0.5                                              # -6.02 dB: a factor of 2 below
    assert m.zout_dev_db(f, zm2, f, zt)[0] == pytest.approx(6.0206, abs=1e-3)


def test_zout_dev_span_and_garbled_fail():
    f = np.logspace(2, 7, 101)
    z = np.full(f.size, 0.3 + 0j)
    with pytest.raises(MeasureError):
        m.zout_dev_db(f[:50], z[:50], f[:50], z[:50])          # stops at 316 kHz
    with pytest.raises(MeasureError):
        m.zout_dev_db(f, z, f * 1.1, z)                        # not the same frequencies
    bad = z.copy()
    bad[3] = np.inf
    with pytest.raises(MeasureError):
        m.zout_dev_db(f, bad, f, z)
    # outside fmin..fmax is not judged
    wide = np.logspace(1, 8, 141)
    zw = np.full(wide.size, 0.3 + 0j)
    zw2 = zw.copy()
    zw2[0] *= 10
    assert m.zout_dev_db(wide, zw2, wide, zw)[0] == pytest.approx(0.0)


# ---------------------------------------------------------------- how out follows VIN (the ripple path)
def _pairs(f, k, pairs):
    s = 1j * f
    out = np.full(f.size, k, dtype=complex)
    for fp, fz in pairs:
        out *= (1 + s / fz) / (1 + s / fp)
    return out


FEED = (0.9854, [(9.7e3, 9.8e3), (9.2e5, 8.5e5), (7.8e6, 1.06e7)])


def test_fit_feed_recovers_a_known_response():
    f = np.logspace(1, 8, 141)
    h = _pairs(f, *FEED)
    num, den, miss = m.fit_feed(f, h)
    assert miss < 1e-4
    assert num[0] == pytest.approx(FEED[0], rel=1e-4)
    # the fit reproduces kin - Hv at 1 MHz (what the PSRR there rests on) within 1 %
    one = np.array([1e6])
    want = 1.0003 - _pairs(one, *FEED)
    got = 1.0003 - m.feed_response(one, num, den, m.FEED_FMAX)
    assert abs(got / want - 1)[0] < 0.01
    params = m.feed_params("v", num, den)
    assert params["vb0"] == num[0] and params["va3"] == den[3] and "va0" not in params


def test_fit_feed_takes_a_resonance():
    # complex poles near 1 MHz (Q about 2) with a zero pair beside them: a pair of real sections cannot, this can
    f = np.logspace(1, 8, 141)
    s = 1j * f / 1.1e6
    h = 0.985 * (1 + s / 1.5 + s ** 2) / (1 + s / 2 + s ** 2) / (1 + 1j * f / 9e6)
    num, den, miss = m.fit_feed(f, h)
    assert miss < 2e-4
    assert np.all(np.roots(den[::-1]).real < 0)


def test_fit_feed_rejects_an_unstable_or_garbled_response():
    f = np.logspace(1, 8, 141)
    s = 1j * f
    unstable = 0.98 * (1 + s / 5e5) / (1 - s / 3e5)            # a right half-plane pole
    with pytest.raises(MeasureError):
        m.fit_feed(f, unstable)
    h = _pairs(f, *FEED)
    bad = h.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        m.fit_feed(f, bad)
    with pytest.raises(MeasureError):
        m.fit_feed(f[::-1], h[::-1])
    with pytest.raises(MeasureError):
        m.fit_feed(f, h * 1j)                                  # a quarter turn at DC: not a DC value


def test_fit_pole_known_and_garbled():
    f = np.logspace(1, 8, 141)
    g = 0.075 / (1 + 1j * f / 2.1e6)
    fg, db, deg = m.fit_pole(f, g)
    assert fg == pytest.approx(2.1e6, rel=1e-3) and db < 0.01 and deg < 0.1
    two = 0.075 / (1 + 1j * f / 2.1e6) ** 2                    # two poles: one cannot fit them
    with pytest.raises(MeasureError):
        m.fit_pole(f, two)
    with pytest.raises(MeasureError):
        m.fit_pole(f, np.full(f.size, 0.075 + 0j))             # no pole within the sweep


def test_two_port_gains_separate_the_inputs():
    gm, gv = -0.075 + 0.01j, 0.0752
    xa, ya = np.array([0.001 + 0j]), np.array([0.9925 + 0j])     # run a: VIN moves, in barely
    xb, yb = np.array([1.0 + 0j]), np.array([-0.0075 + 0j])      # run b: in moves, VIN droops
    ia, ib = gm * xa + gv * ya, gm * xb + gv * yb
    got_m, got_v = m.two_port_gains((ia, xa, ya), (ib, xb, yb))
    assert got_m[0] == pytest.approx(gm) and got_v[0] == pytest.approx(gv)
    got_m, got_v = m.two_port_gains((ib, xb, yb), (ia, xa, ya))   # runs swapped: the same gains
    assert got_m[0] == pytest.approx(gm) and got_v[0] == pytest.approx(gv)
    with pytest.raises(MeasureError):
        m.two_port_gains((ia, xa, ya), (ia * 2, xa * 2, ya * 2))  # the same direction twice


def test_coupling_time_known_and_garbled():
    f = np.logspace(1, 7, 121)
    s = 2j * math.pi * f
    h = s * 7e-10 / (1 + s / (2 * math.pi * 7e6))
    assert m.coupling_time(f, h) == pytest.approx(7e-10, rel=1e-3)
    assert m.coupling_time(f[::-1], h[::-1]) == pytest.approx(7e-10, rel=1e-3)
    with pytest.raises(MeasureError):
        m.coupling_time(f, -h)                                 # a coupling of the wrong sign
    with pytest.raises(MeasureError):
        m.coupling_time(f, np.full(f.size, 1e-4 + 0j))         # flat: a resistive leak, not a capacitance
    with pytest.raises(MeasureError):
        m.coupling_time(f[:20], h[:20])                        # stops below the window


def test_loop_offsets_known_and_garbled():
    vref = np.array([0.6])
    inps = [np.array([0.6012]), np.array([0.5990])]
    outs = [np.array([1.90]), np.array([1.75])]
    dios = [np.array([1.80]), np.array([1.80])]
    got = m.loop_offsets(vref, inps, outs, dios, 100.0)
    assert got == pytest.approx([1.2e-3 - 1e-3, -1.0e-3 + 0.5e-3])
    # out - dio enters with its sign: swapping out and dio moves each offset by 2*(out - dio)/gain
    swapped = m.loop_offsets(vref, inps, dios, outs, 100.0)
    assert swapped == pytest.approx([1.2e-3 + 1e-3, -1.0e-3 - 0.5e-3])
    with pytest.raises(MeasureError):
        m.loop_offsets(vref, inps, outs, dios, -100.0)
    with pytest.raises(MeasureError):
        m.loop_offsets(vref, inps[:1], outs[:1], dios[:1], 100.0)     # one copy has no spread
    with pytest.raises(MeasureError):
        m.loop_offsets(vref, [np.array([np.nan]), inps[1]], outs, dios, 100.0)


# ---------------------------------------------------------------- measure(): parameters from known block runs
K, V0, IB, C_OUT = 0.05, 1.9, 14e-6, 0.4       # stage: I = K*(V0 - C_OUT*dVOUT - in)^2 - IB
KIN = (1.02, [(9.7e3, 9.8e3), (9.2e5, 8.5e5)])             # drive needed per volt of VIN (order 2)
FG, FF, TC = 2.1e6, 3.0e5, 7e-10                           # gate pole, fb pole (Hz), VIN's coupling into inp (s)
MC = np.array([1.0e-3, 2.0e-3, 3.0e-3, 4.0e-3])
AVT = ".param sg13g2_hv_nmos_delvto_mm  = 0.007\n.param sg13g2_hv_pmos_delvto_mm  = 0.0045\n"
VIEW_F = np.logspace(2, 7, 51)                             # 1 kHz and 1 MHz are sweep points


def _view(loads, vout, psrr, zout, zopen):
    return {"load": loads, "vout": vout, "psrr": (VIEW_F, psrr), "zout": (VIEW_F, zout), "zopen": (VIEW_F, zopen)}


class FakeModelBench:
    """The block runs replaced by known answers: OTA at code 32 (vos 1 mV, A 10, dio 1.7 V), code 33 (vos 0: LSB
    1 mV); a square-law stage whose input shifts by exactly 2 sweep steps for DVOUT, divider 0.5; one-pole gate and
    fb responses; the lag network LAG and the VIN paths KIN and FEED; the model's and the top's views differing by
    known amounts."""

    def __init__(self, tmp_path):
        lib = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
        lib.parent.mkdir(parents=True)
        lib.write_text(AVT)
        self.pdk_root = tmp_path
        self.netlist = tmp_path / "cells.spice"
        self.netlist.write_text(LATCH)
        self.vdd = 3.3
        self.notes = []
        self.params = self.vbal = self.v10 = self.vdrv = self.vout = self.gain = None

    def compile_model(self):
        return "ldo.osdi"

    def ota(self):
        return {"c32": (1.0e-3, 10.0, 1.7), "c33": (0.0, 10.0, 1.7)}

    def stage(self):
        x = np.arange(0, 1651) * m.STAGE_STEP
        law = lambda dvout: K * np.maximum(V0 - C_OUT * dvout - x, 0) ** 2 - IB
        return {"0": (x, law(0)), "vout": (x, law(m.DVOUT))}, 0.5

    def stage_ac(self, vdrv):
        self.vdrv = vdrv
        f = np.logspace(1, 8, 141)
        gm = -0.075 / (1 + 1j * f / FG)                        # the current falls as the gate rises
        return f, -gm * _pairs(f, *KIN), gm

    def fbnet(self, vout):
        self.vout = vout
        f = np.logspace(1, 8, 141)
        s = 2j * math.pi * f
        return f, 0.5 / (1 + 1j * f / FF), f, s * TC / (1 + s / (2 * math.pi * 7e6))

    def ota_ac(self, vbal, v10):
        self.vbal, self.v10 = vbal, v10
        f = np.logspace(1, 8, 141)
        return (f, m.lag_response(f, 10.0, **LAG)), (f, _pairs(f, *FEED))

    def mc(self, gain):
        self.gain = gain
        return MC

    def model(self, osdi, params):
        self.params = dict(params)
        loads = np.linspace(0, m.IMAX, 41)
        z = 0.05 * (1 + 1j * VIEW_F / 1e5)
        return _view(loads, 1.2 - 0.5 * loads, 1e-3 * (1 + 1j * VIEW_F / 1e4), z, 4 * z)

    def top(self):
        loads = np.linspace(0, m.IMAX, 41)
        vout = 1.2 - 0.5 * loads
        vout[10] += 1.5e-3
        vout[30] -= 1.0e-3
        z = 0.05 * (1 + 1j * VIEW_F / 1e5)
        z[np.argmin(abs(VIEW_F - 1e4))] *= 1.5                 # Zout: 3.52 dB off at 10 kHz
        zopen = 4 * z
        zopen[np.argmin(abs(VIEW_F - 1e6))] /= 2               # without the capacitor: 6.02 dB off at 1 MHz
        return _view(loads[::-1], vout[::-1], 2e-3 * (1 + 1j * VIEW_F / 1e4), z, zopen)


def test_measure_parameters_from_known_blocks(tmp_path):
    bench = FakeModelBench(tmp_path)
    fig = m.measure(bench)
    p = bench.params
    gm = 2 * math.sqrt(K * (m.IAC + IB))                      # -dI/din at 10 mA
    vdrv = V0 - math.sqrt((m.IAC + IB) / K)                   # the drive that carries 10 mA
    assert bench.vdrv == pytest.approx(vdrv, abs=1e-4)
    assert fig["ro_ohm"] == pytest.approx(1 / (gm * C_OUT), rel=0.01)
    assert p["kout"] == pytest.approx(-C_OUT, rel=1e-6)       # d(in needed)/dVOUT: falls as VOUT rises
    assert p["ib0"] == pytest.approx(KIN[0], rel=1e-4) and fig["stage_kin"] == pytest.approx(KIN[0], rel=1e-4)
    assert fig["kol"] == pytest.approx(KIN[0] / C_OUT, rel=1e-4)     # -kin / d(in needed)/dVOUT: positive
    assert p["vb0"] == pytest.approx(FEED[0], rel=1e-4) and fig["feed_kv"] == pytest.approx(FEED[0], rel=1e-4)
    # (kin - kv)/(A*beta) = (1.02 - 0.9854)/(10*0.5): positive
    assert fig["kline_db"] == pytest.approx(20 * math.log10((KIN[0] - FEED[0]) / 5.0), abs=1e-3)
    assert fig["kline"] == pytest.approx((KIN[0] - FEED[0]) / 5.0, rel=1e-4)
    assert p["fg"] == pytest.approx(FG, rel=1e-3) and p["ff"] == pytest.approx(FF, rel=1e-3)
    assert p["tc"] == pytest.approx(TC, rel=1e-3)
    for key, want in LAG.items():
        assert p[key] == pytest.approx(want, rel=0.01), key
    assert p["vos"] == 1.0e-3 and p["a0"] == 10.0 and p["vdio"] == 1.7
    assert p["beta"] == 0.5 and fig["beta"] == 0.5 and bench.vout == pytest.approx(1.2)
    assert bench.vbal == pytest.approx(0.601) and bench.v10 == pytest.approx(0.601 + (vdrv - 1.7) / 10, abs=1e-5)
    assert bench.gain == 10.0
    assert fig["lsb_mv"] == pytest.approx(1.0)                # vos(32) - vos(33): positive
    sigma = float(np.std(MC, ddof=1))
    assert fig["untrimmed_sigma_mv"] == pytest.approx(sigma * 1e3)
    lat = math.sqrt(2 * 0.0045 ** 2 / 1 + 2 * 0.0045 ** 2 / 4 + 2 * 0.007 ** 2 / 4)
    assert fig["latch_sigma_mv"] == pytest.approx(lat * 1e3)
    want = m.trim_yield(1.0e-3, sigma, 1.0e-3, 10.0, lat)
    assert fig["trim_yield_pct"] == pytest.approx(want)
    assert want != m.trim_yield(1.0e-3, sigma, 1.0e-3, 10.0, lat / 2)      # the yield does see the latch sigma
    assert fig["vout_match_mv"] == pytest.approx(1.5)
    assert fig["vout_err_mv"] == pytest.approx(5.0)
    assert fig["vout_model_0ma_v"] == pytest.approx(1.2) and fig["vout_model_10ma_v"] == pytest.approx(1.195)
    assert fig["vout_top_0ma_v"] == pytest.approx(1.2) and fig["vout_top_10ma_v"] == pytest.approx(1.195)
    for tag, f0 in (("1k", 1e3), ("1m", 1e6)):
        model_db = -20 * math.log10(1e-3 * abs(1 + 1j * f0 / 1e4))
        assert fig[f"model_psrr_{tag}_db"] == pytest.approx(model_db, abs=1e-6)
        assert fig[f"top_psrr_{tag}_db"] == pytest.approx(model_db - 20 * math.log10(2), abs=1e-6)
        assert fig[f"psrr_{tag}_dev_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert fig["zout_dev_db"] == pytest.approx(20 * math.log10(1.5)) and fig["zout_dev_f_hz"] == pytest.approx(1e4)
    assert fig["zout_open_dev_db"] == pytest.approx(20 * math.log10(2))
    assert fig["zout_open_dev_f_hz"] == pytest.approx(1e6)


@pytest.mark.parametrize("run, garble, where", [
    ("stage_ac", lambda r: (r[0], r[1], np.where(r[0] > 1e5, np.nan, r[2])), "stage_ac"),
    ("fbnet", lambda r: (r[0], r[1], r[2], -r[3]), "fbnet"),                  # VIN's coupling of the wrong sign
    ("ota_ac", lambda r: ((r[0][0], -r[0][1]), r[1]), "ota_ac"),             # the amplifier inverted
    ("stage", lambda r: ({"0": r[0]["0"], "vout": r[0]["0"]}, r[1]), "d(in)/dVOUT"),   # VOUT's step lost
])
def test_measure_fails_on_a_garbled_block_run(tmp_path, run, garble, where):
    bench = FakeModelBench(tmp_path)
    clean = getattr(bench, run)
    setattr(bench, run, lambda *a: garble(clean(*a)))
    with pytest.raises(MeasureError, match=re.escape(where)):
        m.measure(bench)
