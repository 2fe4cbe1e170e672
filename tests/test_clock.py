"""The logic's clock in the decks that co-simulate the logic (a B source of time, breakpoints at its crossings),
run alone in ngspice: the same trapezoid as pulse(0 VDDAON 225n 50n 50n 200n 500n), a solver step 1 ps past each
crossing of VDDAON/2 on the far side of it, and none at the corners. Three planted slips each fail it."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ("benches/startup.sp", "benches/trim/cal.sp")
VAON = 1.2
PERIOD, FIRST_RISE = 500e-9, 250e-9       # crossings of VAON/2: rising at 250 ns + k * 500 ns, falling 250 ns later
TSTOP = 20e-6


def clock_lines(text):
    """The deck's bclk (with its continuation lines), vbrk and rclk lines."""
    lines, keep = [], False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in ("bclk", "vbrk", "rclk"):
            keep = True
            lines.append(line)
        elif keep and line.startswith("+"):
            lines.append(line)
        else:
            keep = False
    return lines


def trapezoid(t):
    """pulse(0 VAON 225n 50n 50n 200n 500n) at the times t."""
    u = np.mod(t - 225e-9, PERIOD)
    v = VAON * np.clip(np.minimum(u / 50e-9, (300e-9 - u) / 50e-9), 0, 1)
    return np.where(t < 225e-9, 0.0, v)


def simulate(tmp_path, lines):
    """The clock lines alone, 20 us at the start-up deck's step ceiling: (time, v(clk))."""
    deck = tmp_path / "clock.sp"
    deck.write_text("\n".join(["clock alone", f".param vdd_aon={VAON} tup=0", *lines, "rload clk 0 1meg",
                               ".control", "set wr_singlescale", "option numdgt=12", f"tran 20n {TSTOP:g} 0 250n",
                               "wrdata clock.dat v(clk)", ".endc", ".end", ""]))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, (proc.stdout + proc.stderr)[-2000:]
    data = np.loadtxt(tmp_path / "clock.dat")
    return data[:, 0], data[:, 1]


def faults(t, v):
    """What is wrong with a clock run: [] if it is the pulse's trapezoid, has a step 1 ps past every crossing on its
    far side, and no step at the trapezoid's corners."""
    found = []
    if np.abs(v - trapezoid(t)).max() > 1e-5:          # rclk (1 ohm) into 1 Mohm: 1.2 uV
        found.append(f"not the trapezoid: off by {np.abs(v - trapezoid(t)).max():.3g} V")
    crossings = np.arange(FIRST_RISE, TSTOP - 1e-9, PERIOD / 2)
    for k, tc in enumerate(crossings):
        i = int(np.argmin(np.abs(t - (tc + 1e-12))))
        rising = k % 2 == 0
        if abs(t[i] - (tc + 1e-12)) > 1e-14:
            found.append(f"no step 1 ps past the crossing at {tc * 1e9:.0f} ns")
            break
        if (v[i] > VAON / 2) != rising:
            found.append(f"at {t[i] * 1e9:.3f} ns the clock is not past VDDAON/2")
            break
    corners = np.concatenate([np.arange(c, TSTOP, PERIOD) for c in (225e-9, 275e-9, 475e-9, 525e-9)])
    at_corner = [c for c in corners if np.abs(t - c).min() < 1e-13]
    if at_corner:
        found.append(f"{len(at_corner)} steps on the trapezoid's corners")
    return found


@pytest.mark.parametrize("deck", DECKS)
def test_the_clock_is_the_trapezoid_with_breakpoints_at_its_crossings(tmp_path, deck):
    lines = clock_lines((ROOT / deck).read_text())
    assert [l.split()[0] for l in lines] == ["bclk", "+", "vbrk", "rclk"], deck
    t, v = simulate(tmp_path, lines)
    assert faults(t, v) == []
    # the quiet cycles: far fewer steps than a pulse source's ~22 a cycle
    assert len(t) < 12 * TSTOP / PERIOD


SLIPS = {
    "breakpoints on the corners": ("{tup + 250.001n} 0 {tup + 500.001n} 1 {tup + 750.001n} 0 r={tup + 250.001n}",
                                   "{tup + 225n} 0 {tup + 475n} 1 {tup + 725n} 0 r={tup + 225n}"),
    "clock 5 ns late": ("time - 225n - {tup} - 500n", "time - 230n - {tup} - 500n"),
    "no start delay": ("time < {tup + 225n} ? 0 : ", ""),
}


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_planted_clock_slips_fail(tmp_path, slip):
    old, new = SLIPS[slip]
    lines = clock_lines((ROOT / DECKS[0]).read_text())
    text = "\n".join(lines)
    assert old in text
    t, v = simulate(tmp_path, text.replace(old, new).splitlines())
    assert faults(t, v), slip
