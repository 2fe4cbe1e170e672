"""Tests of ldomeas.dac (the trim DAC's steps from its bit weights) and of `ldomeas.post dac_steps`."""

import numpy as np
import pytest

from ldomeas import dac
from ldomeas.errors import MeasureError
from test_ldomeas_post import run, wrdata

VOS0 = 16e-3  # V, the offset at code 0


def offsets(weights, codes=range(64)):
    """{code: Vos} of a binary DAC with these bit weights (V): the offset falls as the code rises."""
    return {c: VOS0 - sum(w for k, w in enumerate(weights) if c >> k & 1) for c in codes}


def direct_steps(vos):
    return [vos[c] - vos[c + 1] for c in range(63)]


def test_trailing_ones():
    assert [dac.trailing_ones(c) for c in (0, 1, 2, 3, 31, 47, 62)] == [0, 1, 0, 2, 5, 4, 0]
    with pytest.raises(MeasureError, match="no step"):
        dac.trailing_ones(63)


@pytest.mark.parametrize("weights, big", [
    ([0.5e-3, 1.0e-3, 2.0e-3, 4.0e-3, 8.9e-3, 16.0e-3], 4),    # a carry 0.9 mV too large at bit 4
    ([1.4e-3, 1.0e-3, 2.0e-3, 4.0e-3, 8.0e-3, 15.0e-3], 0),    # the largest step at bit 0, a negative one at bit 1
    ([0.5e-3, 1.0e-3, 2.0e-3, 4.0e-3, 8.0e-3, 17.2e-3], 5),    # the largest at the top carry
])
def test_carry_steps_match_every_step(weights, big):
    vos = offsets(weights)
    steps = dac.carry_steps({c: vos[c] for c in dac.CODES})
    every = direct_steps(vos)
    assert [dac.step_at(c, steps) for c in range(63)] == pytest.approx(every, abs=1e-12)
    high, low = dac.worst_steps(steps)
    assert high == pytest.approx(max(every), abs=1e-12) and low == pytest.approx(min(every), abs=1e-12)
    assert int(np.argmax(steps)) == big


def test_known_steps():
    steps = dac.carry_steps(offsets([0.5e-3, 1.1e-3, 2.0e-3, 4.0e-3, 8.0e-3, 15.0e-3]))
    assert steps == pytest.approx([0.5e-3, 0.6e-3, 0.4e-3, 0.4e-3, 0.4e-3, -0.6e-3], abs=1e-12)


def sar(vos, code_bits=6):
    """The search as the logic runs it: keep a trial bit unless its code overshoots (Vos < 0)."""
    code = 0
    for k in reversed(range(code_bits)):
        trial = code | 1 << k
        if vos(trial) >= 0:
            code = trial
    return code


def test_the_residual_stays_under_the_largest_step():
    rng = np.random.default_rng(7)
    inside = 0
    for _ in range(200):
        weights = [0.5e-3 * 2 ** k * (1 + rng.normal(0, 0.05)) for k in range(6)]
        steps = dac.carry_steps(offsets(weights))
        high, _ = dac.worst_steps(steps)
        own = rng.uniform(-14e-3, 14e-3)
        vos = lambda c: own + VOS0 - sum(w for k, w in enumerate(weights) if c >> k & 1)
        code = sar(vos)
        if 0 < code < 63:
            inside += 1
            assert 0 <= vos(code) < high + 1e-12
    assert inside > 150


def test_missing_and_garbled():
    vos = offsets([0.5e-3 * 2 ** k for k in range(6)], dac.CODES)
    del vos[40]
    with pytest.raises(MeasureError, match="code.s. 40"):
        dac.carry_steps(vos)
    with pytest.raises(MeasureError, match="not a whole code"):
        dac.split_by_code([31, 31.5, 32], [1, 2, 3])
    with pytest.raises(MeasureError, match="5 steps"):
        dac.worst_steps([1e-3] * 5)


def test_reversed_polarity_fails():
    vos = {c: -v for c, v in offsets([0.5e-3 * 2 ** k for k in range(6)], dac.CODES).items()}
    with pytest.raises(MeasureError, match="rises with the code"):
        dac.carry_steps(vos)


# ---------------------------------------------------------------- the post entry on a synthetic sweep

def sweep_file(path, weights, gain=120.0, own=0.4e-3, drop=None, codes=dac.CODES, wrong_line=None):
    """dac_steps.dat as the deck writes it: 33 inp points a code (0.580..0.612 V), up and down in turn, with
    out - dio = gain (inp - vref - Vos(code)), Vos(32) = own, and dio at 1.7 V."""
    vos = offsets(weights)
    rows = []
    for i, c in enumerate(codes):
        inp = 0.58 + 0.001 * np.arange(33)
        if i % 2:
            inp = inp[::-1]
        for x in inp:
            rows.append((x, 0.6, 1.7 + gain * (x - 0.6 - (vos[c] - vos[32] + own)), 1.7, c))
    rows = np.array(rows)
    columns = {"v(inp)": rows[:, 0], "v(vref)": rows[:, 1], "v(out)": rows[:, 2], "v(dio)": rows[:, 3],
               "v(code)": rows[:, 4]}
    for k in range(6):
        bit = (wrong_line or {}).get(k, k)      # {line: the code's bit it wrongly carries}
        columns[f"v(t{k})"] = 1.2 * (rows[:, 4].astype(int) >> bit & 1)
    columns["v(vddaon)"] = np.full(len(rows), 1.2)
    if drop:
        columns.pop(drop)
    wrdata(path / "dac_steps.dat", ("v-sweep", np.arange(len(rows))), columns)


def test_post_dac_steps(tmp_path, capsys):
    weights = [0.5e-3, 1.0e-3, 2.0e-3, 4.0e-3, 8.9e-3, 16.0e-3]
    sweep_file(tmp_path, weights)
    code, figs, _, _ = run("dac_steps", tmp_path, capsys)
    assert code == 0
    assert figs["step_max_mv"] == pytest.approx(0.9 + 0.5, abs=1e-6)    # bit 4: 8.9 - 7.5
    assert figs["step4_mv"] == pytest.approx(1.4, abs=1e-6)
    assert figs["step5_mv"] == pytest.approx(16.0 - 16.4, abs=1e-6)
    assert figs["step_min_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert figs["lsb_mv"] == pytest.approx((0.5 - 0.4) / 2, abs=1e-6)   # (step0 + step5)/2


def test_post_dac_steps_fails_plainly(tmp_path, capsys):
    weights = [0.5e-3 * 2 ** k for k in range(6)]
    sweep_file(tmp_path, weights, drop="v(code)")
    code, figs, _, err = run("dac_steps", tmp_path, capsys)
    assert code == 1 and not figs and "v(code)" in err
    sweep_file(tmp_path, weights, codes=dac.CODES[:-1])
    code, figs, _, err = run("dac_steps", tmp_path, capsys)
    assert code == 1 and not figs and "48" in err
    sweep_file(tmp_path, weights, wrong_line={1: 2})   # line t1 driven from the code's bit 2
    code, figs, _, err = run("dac_steps", tmp_path, capsys)
    assert code == 1 and not figs and "spell code" in err
    sweep_file(tmp_path, weights, own=30e-3)       # every crossing outside the window
    code, figs, _, err = run("dac_steps", tmp_path, capsys)
    assert code == 1 and not figs and "code 31" in err
    (tmp_path / "dac_steps.dat").unlink()
    code, figs, _, _ = run("dac_steps", tmp_path, capsys)
    assert code == 1 and not figs
