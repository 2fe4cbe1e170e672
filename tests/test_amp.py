"""Tests of ldomeas.amp.balance_gain and the post entry core_gain, on sweeps with a known gain and offset."""

import numpy as np
import pytest

from ldomeas.amp import balance_gain
from ldomeas.errors import MeasureError
from ldomeas.post import main
from test_ldomeas_post import figures, wrdata


def amp(vin, gain, v0, swing=1.5):
    """out - dio of an amplifier with this small-signal gain about v0, limited to +-swing."""
    return swing * np.tanh(gain * (vin - v0) / swing)


SWEEP = np.arange(0.58, 0.62 + 1e-12, 1e-4)


@pytest.mark.parametrize("gain, v0", [(125.0, 0.60037), (100.0, 0.60123), (140.0, 0.59853), (150.0, 0.6)])
def test_gain_and_balance(gain, v0):
    v_bal, g = balance_gain(SWEEP, amp(SWEEP, gain, v0))
    assert v_bal == pytest.approx(v0, abs=2e-6)
    assert g == pytest.approx(gain, rel=0.01)


def test_sign_kept():
    v_bal, g = balance_gain(SWEEP, -amp(SWEEP, 125.0, 0.601))
    assert g == pytest.approx(-125.0, rel=0.01)
    assert v_bal == pytest.approx(0.601, abs=2e-6)


def test_either_sweep_direction():
    up = balance_gain(SWEEP, amp(SWEEP, 120.0, 0.6007))
    down = balance_gain(SWEEP[::-1], amp(SWEEP[::-1], 120.0, 0.6007))
    assert up == pytest.approx(down, rel=1e-9)


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="does not cross"):
        balance_gain(SWEEP, amp(SWEEP, 125.0, 0.65))


def test_two_crossings_fail():
    with pytest.raises(MeasureError, match="2 times"):
        balance_gain(SWEEP, (SWEEP - 0.59) * (SWEEP - 0.61))


def test_coarse_sweep_fails():
    coarse = np.arange(0.58, 0.62 + 1e-12, 1e-3)
    with pytest.raises(MeasureError, match="finer sweep"):
        balance_gain(coarse, amp(coarse, 125.0, 0.6))


def test_garbled_vectors_fail():
    with pytest.raises(MeasureError):
        balance_gain(SWEEP, amp(SWEEP, 125.0, 0.6)[:-1])
    bad = amp(SWEEP, 125.0, 0.6)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        balance_gain(SWEEP, bad)


def write_case(folder, gain, v0, vref="0.6"):
    out = 1.9 + amp(SWEEP, gain, v0) / 2
    dio = 1.9 - amp(SWEEP, gain, v0) / 2
    wrdata(folder / "core_gain.dat", ("v-sweep", SWEEP), {"v(inp)": SWEEP, "v(out)": out, "v(dio)": dio})
    (folder / "core_gain.par").write_text(f"vref = {vref}\n")


def test_post_entry(tmp_path, capsys):
    write_case(tmp_path, 125.0, 0.60123)
    assert main(["core_gain", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["gain"] == pytest.approx(125.0, rel=0.01)
    assert got["offset_mv"] == pytest.approx(1.23, abs=0.005)


def test_post_entry_missing_inputs_fail(tmp_path, capsys):
    assert main(["core_gain", "--dir", str(tmp_path)]) == 1
    write_case(tmp_path, 125.0, 0.6)
    (tmp_path / "core_gain.par").write_text("vref = x\n")
    assert main(["core_gain", "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert figures(out) == {} and "core_gain" in err
