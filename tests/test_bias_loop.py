"""The bias loops' bench (ldomeas.bias_loop): the loop openings written from the schematic, the figures from known
responses, and benches/bias_loop.sp's own control lines on behavioural stand-ins (tests/cases/decks)."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ldomeas import MeasureError, bias_loop, phase_margin, read_wrdata, trim_net
from test_ldomeas import exact_margin, injection, two_pole
from test_ldomeas_post import wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "decks"


def devices(text, cell):
    """{instance: words} of the element lines in .subckt CELL."""
    lines = bias_loop._subckt(text, cell)
    return {line.split()[0].lower(): line.split() for line in lines[1:-1] if line.strip() and line[0] not in "*."}


# ---------------------------------------------------------------- the openings

def test_open_loops_on_the_schematic():
    text = (ROOT / "spice/ldo_bias.sp").read_text()
    copy = bias_loop.open_loops(text)
    old, new = devices(text, "ldo_bias"), devices(copy, "ldo_bias_lb")
    head_old = bias_loop._subckt(text, "ldo_bias")[0].split()
    head_new = bias_loop._subckt(copy, "ldo_bias_lb")[0].split()
    assert head_new[2:] == head_old[2:]  # the same ports
    assert set(new) == set(old) | {"vlb", "ilb", "vlbb"}
    moved = {"xm1": "lbx", "xpb1": "lbg", "xpb2": "lbg", "xpb3": "lbg", "xpb4": "lbg"}
    for name, words in old.items():
        if name in moved:
            assert words[2] in ("qb", "pa")
            assert new[name] == [*words[:2], moved[name], *words[3:]], name
        else:
            assert new[name] == words[:len(words)], name
    # + on the side that feeds xm1 (lbx), current into the side the loop drives (qb); + on the xpb gates
    assert new["vlb"] == "vlb lbx qb dc 0 ac 0".split()
    assert new["ilb"] == "ilb 0 qb dc 0 ac 0".split()
    assert new["vlbb"] == "vlbb lbg pa dc 0 ac 0".split()


def _edit(old, new):
    text = (ROOT / "spice/ldo_bias.sp").read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new", [
    ("xm1 qm qb qa vss", "xm1 qm qa qb vss"),          # xm1's gate not on qb
    ("xm1 qm qb qa vss", "xm9 qm qb qa vss"),          # no xm1
    ("xpb4 nb pa rs rs", "xpb4 nb nb rs rs"),          # a unit's gate not on pa
    ("xpb4 nb pa rs rs", "xpc4 nb pa rs rs"),          # three units only
    ("xcq qb vss", "xcq lbx vss"),                     # a net the copy adds is in use
    (".subckt ldo_bias ", ".subckt ldo_biax "),        # no ldo_bias at all
])
def test_open_loops_refuses(old, new):
    with pytest.raises(MeasureError):
        bias_loop.open_loops(_edit(old, new))


def test_core_on_copy():
    text = (ROOT / "spice/ldo_core.sp").read_text()
    core = bias_loop.core_on_copy(text)
    bias = [l.split() for l in core.splitlines() if l.lower().startswith("xbias")]
    assert len(bias) == 1 and bias[0][-1] == "ldo_bias_lb"
    assert [l for l in core.splitlines() if not l.lower().startswith("xbias")][1:] == \
        [l for l in text.splitlines() if not l.lower().startswith("xbias")]
    line = next(l for l in text.splitlines() if l.lower().startswith("xbias"))
    for bad in (text.replace(line, "* none"), text.replace(line, line + "\n" + line.replace("xbias", "xbias2"))):
        with pytest.raises(MeasureError):
            bias_loop.core_on_copy(bad)


# ---------------------------------------------------------------- the figures from the files

def write_files(folder, beta=0.48, f=None):
    f = np.logspace(1, 9, 161) if f is None else f
    tv, ti = injection(two_pole(f), f)
    wrdata(folder / "bias_loop_v.dat", ("frequency", f), {"tv": tv})
    wrdata(folder / "bias_loop_i.dat", ("frequency", f), {"ti": ti})
    fb = np.logspace(0, 3, 16)
    wrdata(folder / "beta_loop.dat", ("frequency", fb), {"lbeta": beta / (1 + 1j * fb / 1e6)})


@pytest.mark.parametrize("beta", [0.48, 0.93])
def test_measure_known(tmp_path, beta):
    write_files(tmp_path, beta)
    figures, _ = bias_loop.measure(tmp_path)
    pm, fc = exact_margin()
    assert figures["bias_loop_pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["bias_loop_fc_hz"] == pytest.approx(fc, rel=0.01)
    assert figures["beta_loop_gain"] == pytest.approx(beta, rel=1e-6)


def test_measure_garbled_fails(tmp_path):
    write_files(tmp_path, beta=-0.48)  # a beta loop gain of the wrong sign is no DC gain of a positive loop
    with pytest.raises(MeasureError):
        bias_loop.measure(tmp_path)
    write_files(tmp_path)
    f = np.logspace(0, 3, 16)
    wrdata(tmp_path / "beta_loop.dat", ("frequency", f), {"lbeta": 0.48 + 0 * f})  # a real column
    with pytest.raises(MeasureError):
        bias_loop.measure(tmp_path)
    write_files(tmp_path)
    f = np.logspace(1, 9, 161)
    _, ti = injection(two_pole(f * 1.01), f)
    wrdata(tmp_path / "bias_loop_i.dat", ("frequency", f * 1.01), {"ti": ti})  # other frequencies
    with pytest.raises(MeasureError):
        bias_loop.measure(tmp_path)
    write_files(tmp_path)
    (tmp_path / "bias_loop_v.dat").unlink()
    with pytest.raises(MeasureError):
        bias_loop.measure(tmp_path)


# ---------------------------------------------------------------- the deck's own lines on stand-ins

def stub_margin(cy=10e-12):
    def t(f):
        zp = 1 / (1 / 1e5 + 2j * math.pi * f * cy)
        return 1000 / (1 + 1j * f / 1e3) * zp / (1e6 + zp)
    fc = brentq(lambda f: abs(t(f)) - 1, 1e3, 1e8)
    return 180 + math.degrees(np.angle(t(fc))), fc


@pytest.mark.parametrize("kb", [0.48, 0.9])
def test_deck_on_stand_ins(tmp_path, kb):
    stub = (CASES / "bias_loop_stub.sp").read_text().replace("kb=0.48", f"kb={kb}")
    (tmp_path / "stub.sp").write_text(stub)
    (tmp_path / "empty.sp").write_text("* nothing\n")
    fields = {"header": "stub.sp", "netlist": "empty.sp", "bias": "empty.sp", "core": "empty.sp", "top": "empty.sp",
              "ties": "empty.sp"}
    deck = tmp_path / "bias_loop.sp"
    deck.write_text(trim_net.fill((ROOT / "benches/bias_loop.sp").read_text(), fields))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    figures, _ = bias_loop.measure(tmp_path)
    pm, fc = stub_margin()
    assert figures["bias_loop_pm_deg"] == pytest.approx(pm, abs=0.3)
    assert figures["bias_loop_fc_hz"] == pytest.approx(fc, rel=0.01)
    assert figures["beta_loop_gain"] == pytest.approx(kb, rel=1e-4)
    # the stand-in's driven side is the high-impedance one: the voltage injection alone finds no crossover
    tv = read_wrdata(tmp_path / "bias_loop_v.dat", ["frequency", "tv"])
    with pytest.raises(MeasureError):
        phase_margin(tv["frequency"], tv["tv"])
