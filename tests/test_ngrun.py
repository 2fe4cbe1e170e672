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
