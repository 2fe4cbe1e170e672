"""Tests of ldomeas.ngrun: the command benches' inputs must fail plainly when missing or garbled."""
import argparse

import pytest

from ldomeas.errors import MeasureError
from ldomeas.ngrun import env_float, run_folder, signoff_inputs


def test_env_float(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert env_float("SIGNOFF_VDD") == 2.5
    monkeypatch.setenv("SIGNOFF_VDD", "2.5V")
    with pytest.raises(MeasureError, match="not a number"):
        env_float("SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="not set"):
        env_float("SIGNOFF_VDD")
    assert env_float("SIGNOFF_VDD", 3.3) == 3.3


def test_signoff_inputs(monkeypatch, tmp_path):
    none = argparse.Namespace(dir=None, header=None, netlist=None)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        signoff_inputs(none)
    monkeypatch.setenv("SIGNOFF_DIR", "d")
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    assert signoff_inputs(none) == ("d", "h", "n")
    given = argparse.Namespace(dir="D", header=None, netlist=None)
    assert signoff_inputs(given) == ("D", "h", "n")


def test_run_folder(tmp_path):
    kit = tmp_path / "pdk" / "ihp-sg13g2/libs.tech/ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* init\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* h\n")
    with pytest.raises(MeasureError, match="no such file"):
        run_folder(tmp_path / "run", header, netlist, tmp_path / "pdk")   # netlist missing
    netlist.write_text("* n\n")
    folder, _, _ = run_folder(tmp_path / "run", header, netlist, tmp_path / "pdk")
    assert (folder / ".spiceinit").read_text() == "* init\n"
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        run_folder(tmp_path / "run2", header, netlist, tmp_path / "nokit")


# ---------------------------------------------------------------- the command benches' printed figures

def test_figure_text_known():
    import numpy as np
    from ldomeas.ngrun import figure_text
    assert figure_text(32) == "32" and figure_text(np.int64(7)) == "7"
    assert figure_text(0.123456789) == "0.123457" and figure_text(-2.5e-7) == "-2.5e-07"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_figure_text_refuses_non_finite(value):
    from ldomeas.ngrun import figure_text
    with pytest.raises(MeasureError):
        figure_text(value)


def test_command_main_prints_figures_or_only_the_reason(tmp_path, capsys):
    from ldomeas.ngrun import command_main

    class Done:
        notes = ["note: a"]

    args = ["--dir", str(tmp_path), "--header", "h", "--netlist", "n"]
    assert command_main("x", "doc", lambda *a: (Done(), {"f": 1.5, "k": 3}), args) == 0
    out = capsys.readouterr()
    assert out.out.splitlines() == ["f = 1.5", "k = 3"] and "note: a" in out.err
    assert command_main("x", "doc", lambda *a: (Done(), {"f": float("nan")}), args) == 1
    out = capsys.readouterr()
    assert out.out == "" and "not finite" in out.err
