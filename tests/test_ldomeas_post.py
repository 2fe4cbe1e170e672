"""Tests of the bench entries `python3 -m ldomeas.post BENCH` on files written as ngspice's wrdata writes them."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldomeas.post import main
from test_ldomeas import exact_margin, injection, reen_waves, startup_waves, two_pole

ROOT = Path(__file__).resolve().parents[1]
# The line signoff reads as a figure, and its number (from signoff's spice.py).
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def wrdata(path, scale, columns):
    """Write columns {name: array} as ngspice 45 does with wr_singlescale and wr_vecnames: a complex vector as two
    columns under its name repeated (real, imaginary)."""
    names, table = [scale[0]], [np.asarray(scale[1], dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values.astype(float))
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + "".join(f"{value: .10e} " for value in row) for row in np.column_stack(table)]
    Path(path).write_text("\n".join(lines) + "\n")


def figures(text):
    """{name: float} of the stdout lines that signoff would take as figures; each must be a plain number."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            assert re.fullmatch(NUMBER, match[2]) and not match[3].strip(), line
            found[match[1]] = float(match[2])
    return found


def run(bench, folder, capsys, env=None):
    old = dict(os.environ)
    os.environ.update(env or {})
    try:
        code = main([bench, "--dir", str(folder)])
    finally:
        os.environ.clear()
        os.environ.update(old)
    out, err = capsys.readouterr()
    return code, figures(out), out, err


def write_loop(folder, f=None):
    f = np.logspace(0, 8, 161) if f is None else f
    tv, ti = injection(two_pole(f), f)
    wrdata(folder / "loop_v.dat", ("frequency", f), {"tv": tv})
    wrdata(folder / "loop_i.dat", ("frequency", f), {"ti": ti})


def test_loop_entry(tmp_path, capsys):
    write_loop(tmp_path)
    code, found, _, _ = run("loop", tmp_path, capsys)
    pm, fc = exact_margin()
    assert code == 0 and set(found) == {"pm_deg", "fc_hz"}
    assert found["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert found["fc_hz"] == pytest.approx(fc, rel=0.01)


def test_loop_entry_on_ngspice_injection(tmp_path, capsys):
    """loop_v.dat and loop_i.dat were written by ngspice 45 (loop_case.sp): Middlebrook injection in a behavioural
    loop whose T = 1000/(1 + jf/1 kHz) * Zp/(1 kohm + Zp), Zp = 100 kohm || 160.76 pF: PM 52.10 deg at 780.5 kHz."""
    cases = Path(__file__).parent / "cases" / "ldomeas"
    code, found, _, _ = run("loop", cases, capsys)
    assert code == 0
    assert found["pm_deg"] == pytest.approx(52.0995, abs=0.1)
    assert found["fc_hz"] == pytest.approx(780486, rel=0.002)


def test_loop_files_on_other_frequencies_fail(tmp_path, capsys):
    write_loop(tmp_path)
    f = np.logspace(0, 8, 81)
    wrdata(tmp_path / "loop_i.dat", ("frequency", f), {"ti": injection(two_pole(f), f)[1]})
    code, found, _, err = run("loop", tmp_path, capsys)
    assert code == 1 and not found and "same frequencies" in err


def write_startup(folder, t, columns, t_stop=None):
    """startup.dat, and startup.par as the deck's echo writes it (t_stop: the end of t unless given)."""
    wrdata(folder / "startup.dat", ("time", t), columns)
    (folder / "startup.par").write_text(f"t_stop = {t[-1] if t_stop is None else t_stop:.6E}\n")


def startup_columns(waves, en=None):
    t, vout, cal, bits, ivin, iout = waves
    en = np.full_like(t, 1.2) if en is None else en
    return t, {"v(vout)": vout, "v(cal_done)": cal, **{f"v(t{i})": bit for i, bit in enumerate(bits)},
               "i(vvin)": ivin, "i(vpin)": iout, "v(en)": en}


def test_startup_entry_with_and_without_vddaon(tmp_path, capsys):
    t, columns = startup_columns(startup_waves(late_move=True))
    write_startup(tmp_path, t, columns)
    code, found, out, _ = run("startup", tmp_path, capsys, {"SIGNOFF_VDD_AON": "1.08"})
    assert code == 0 and "VDDAON taken from the corner, 1.08 V" in out
    assert found == pytest.approx({"settle_us": 60.0, "vout_peak_v": 1.25, "trim_moves": 2, "vout_err_mv": 3.0,
                                   "vout_slope_mv_ms": 0.0, "iq_ua": 50.0}, abs=0.01)
    write_startup(tmp_path, t, {**columns, "v(vddaon)": np.full_like(t, 1.2)})
    code, found, out, _ = run("startup", tmp_path, capsys)
    assert code == 0 and "note" not in out and found["trim_moves"] == 2


def test_startup_entry_cut_short_or_without_par_fails(tmp_path, capsys):
    """The simulator gave up at 100 us of a 200 us run and the deck wrote what it had; or startup.par is missing."""
    t, columns = startup_columns(startup_waves())
    write_startup(tmp_path, t, columns, t_stop=200e-6)
    code, found, out, err = run("startup", tmp_path, capsys)
    assert code == 1 and not found and out == "" and "before the run's end at 200 us" in err
    (tmp_path / "startup.par").unlink()
    code, found, out, err = run("startup", tmp_path, capsys)
    assert code == 1 and not found and "startup.par: no such file" in err


def test_startup_entry_reenable(tmp_path, capsys):
    t, vout, cal, bits, ivin, iout, en = reen_waves()
    t, columns = startup_columns((t, vout, cal, bits, ivin, iout), en)
    write_startup(tmp_path, t, {**columns, "v(vddaon)": np.full_like(t, 1.2)})
    code, found, _, _ = run("startup", tmp_path, capsys)
    assert code == 0 and found["reen_settle_us"] == pytest.approx(160 - 3.6 - 105, abs=0.01)


@pytest.mark.parametrize("drop", ["v(t0)", "i(vpin)", "v(en)"])
def test_startup_entry_missing_column_fails(tmp_path, capsys, drop):
    t, columns = startup_columns(startup_waves())
    del columns[drop]
    write_startup(tmp_path, t, columns)
    code, found, out, err = run("startup", tmp_path, capsys)
    assert code == 1 and not found and out == "" and f"no column {drop}" in err


def test_startup_entry_drifting_vout_fails(tmp_path, capsys):
    """VOUT falling at 12 mV/ms at the end (the pass off, the minimum load discharging 1 uF): no figure at all."""
    t, vout, cal, bits, ivin, iout = startup_waves()
    vout = vout - 12.0 * np.clip(t - 60e-6, 0, None)
    t, columns = startup_columns((t, vout, cal, bits, ivin, iout))
    write_startup(tmp_path, t, columns)
    code, found, out, err = run("startup", tmp_path, capsys)
    assert code == 1 and not found and out == "" and "still moves at -12 mV/ms" in err


def test_load_step_entry(tmp_path, capsys):
    t = np.linspace(0, 40e-6, 4001)
    v = np.interp(t, [0, 20e-6, 21e-6, 25e-6, 1], [1.2, 1.2, 1.158, 1.2, 1.2])
    wrdata(tmp_path / "load_step.dat", ("time", t), {"v(vout)": v})
    code, _, _, err = run("load_step", tmp_path, capsys)
    assert code == 1 and "load_step.par: no such file" in err
    (tmp_path / "load_step.par").write_text("t_step = 2E-05\n")  # as the deck's echo writes it
    code, found, _, _ = run("load_step", tmp_path, capsys)
    assert code == 0 and found == pytest.approx({"undershoot_mv": 42.0}, abs=1e-3)


def test_psrr_entry(tmp_path, capsys):
    f = np.logspace(0, 8, 161)
    h = 10 ** (-60 / 20) * (1 + 1j * f / 1e4) / (1 + 1j * f / 1e7)
    wrdata(tmp_path / "psrr.dat", ("frequency", f), {"h": h})
    code, found, _, _ = run("psrr", tmp_path, capsys)
    assert code == 0
    assert found["psrr_1k_db"] == pytest.approx(60 - 10 * np.log10(1.01), abs=0.02)
    assert found["psrr_1m_db"] == pytest.approx(60 - 10 * np.log10(1 + 100 ** 2) + 10 * np.log10(1.01), abs=0.05)


def test_bias_start_entry(tmp_path, capsys):
    t = np.linspace(0, 40e-6, 4001)
    vin = np.interp(t, [0, 10e-6, 1], [0, 3.3, 3.3])
    up = np.interp(t, [0, 11e-6, 13e-6, 1], [0, 0, -1e-6, -1e-6])
    late = np.interp(t, [0, 14e-6, 16e-6, 1], [0, 0, 1e-6, 1e-6])
    # kickers: 400 nA for 1 us, then 0.2 pA; 250 nA for 2 us, then 0.7 pA
    kick1 = np.interp(t, [0, 4e-6, 4.01e-6, 5e-6, 5.01e-6, 1], [0, 0, 400e-9, 400e-9, 0.2e-12, 0.2e-12])
    kick2 = np.interp(t, [0, 3e-6, 3.01e-6, 5e-6, 5.01e-6, 1], [0, 0, 250e-9, 250e-9, 0.7e-12, 0.7e-12])
    columns = {"v(vin)": vin, "v(on_h)": vin, "ibias": up, "icore": up, "ictat": late, "ikick1": kick1,
               "ikick2": kick2}
    known = {"up_us": 6.4, "kick_ramp_na": 250.0, "kick_end_pa": 0.7}
    wrdata(tmp_path / "bias_start.dat", ("time", t), columns)
    (tmp_path / "bias_start.par").write_text("ton = 0\n")
    code, found, _, _ = run("bias_start", tmp_path, capsys)
    assert code == 0 and found == pytest.approx(known, rel=1e-3)
    # the core loop dead while idac and the Vbe/R loop run: not up by the end of the run (40 us - 9.5 us)
    wrdata(tmp_path / "bias_start.dat", ("time", t), {**columns, "icore": 1e-9 + 0 * up})
    code, found, _, _ = run("bias_start", tmp_path, capsys)
    assert code == 0 and found == pytest.approx({**known, "up_us": 30.5}, rel=1e-3)
    # a branch just under its floor (icore 0.33 uA) is dead, just over it is up
    wrdata(tmp_path / "bias_start.dat", ("time", t), {**columns, "icore": 0.32e-6 + 0 * up})
    code, found, _, _ = run("bias_start", tmp_path, capsys)
    assert code == 0 and found == pytest.approx({**known, "up_us": 30.5}, rel=1e-3)
    wrdata(tmp_path / "bias_start.dat", ("time", t), {**columns, "icore": 0.34e-6 + 0 * up})
    code, found, _, _ = run("bias_start", tmp_path, capsys)
    assert code == 0 and found == pytest.approx(known, rel=1e-3)
    # a cut kicker (leakage only) sets the pull, whichever column it is in
    wrdata(tmp_path / "bias_start.dat", ("time", t), {**columns, "ikick1": 5e-12 + 0 * up})
    code, found, _, _ = run("bias_start", tmp_path, capsys)
    assert code == 0 and found == pytest.approx({**known, "kick_ramp_na": 0.005, "kick_end_pa": 5.0}, rel=1e-3)
    wrdata(tmp_path / "bias_start.dat", ("time", t), {**columns, "ikick2": 5e-12 + 0 * up})
    code, found, _, _ = run("bias_start", tmp_path, capsys)
    assert code == 0 and found == pytest.approx({**known, "kick_ramp_na": 0.005, "kick_end_pa": 5.0}, rel=1e-3)
    # without its .par file, or without a branch's or a kicker's column, the entry fails
    (tmp_path / "bias_start.par").unlink()
    code, found, _, _ = run("bias_start", tmp_path, capsys)
    assert code != 0 and not found
    (tmp_path / "bias_start.par").write_text("ton = 0\n")
    for left_out in ("ictat", "ikick2"):
        wrdata(tmp_path / "bias_start.dat", ("time", t), {k: v for k, v in columns.items() if k != left_out})
        code, found, _, _ = run("bias_start", tmp_path, capsys)
        assert code != 0 and not found


def test_command_line_as_signoff_runs_it(tmp_path):
    write_loop(tmp_path)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "ldomeas.post", "loop"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"pm_deg", "fc_hz"}
    (tmp_path / "loop_i.dat").write_text(" frequency ti ti\n 1 2 x\n")
    done = subprocess.run([sys.executable, "-m", "ldomeas.post", "loop"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == "" and "'x' is not a number" in done.stderr
    del env["SIGNOFF_DIR"]
    done = subprocess.run([sys.executable, "-m", "ldomeas.post", "psrr"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr
