#!/usr/bin/env python3
"""Plot a start-up run (startup.dat written by benches/startup.sp) to a small PNG: VOUT, CAL_DONE and the trim code.

Usage: python3 scripts/plot_startup.py STARTUP.DAT OUT.PNG [--title TEXT]
The PNG is generated; the title names the run that made it.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ldomeas.io import read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("dat")
    parser.add_argument("png")
    parser.add_argument("--title", default="start-up")
    args = parser.parse_args()
    bits = [f"v(t{k})" for k in range(6)]
    data = read_wrdata(args.dat, ["time", "v(vout)", "v(cal_done)", *bits])
    t = data["time"] * 1e6
    half = float(np.max(data["v(cal_done)"])) / 2 or 0.6
    code = sum((data[b] > half).astype(int) << k for k, b in enumerate(bits))
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100,
                                   gridspec_kw={"height_ratios": [3, 1]})
    ax1.plot(t, data["v(vout)"], label="VOUT")
    ax1.plot(t, data["v(cal_done)"], label="CAL_DONE", linewidth=0.8)
    if "v(en)" in data and np.ptp(data["v(en)"]) > half:  # EN, where the run toggles it
        ax1.plot(t, data["v(en)"], label="EN", linewidth=0.8, linestyle="--")
    ax1.axhspan(1.2 * 0.985, 1.2 * 1.015, color="green", alpha=0.15, label="1.2 V +-1.5%")
    ax1.set_ylabel("V")
    ax1.legend(loc="lower right", fontsize=8)
    ax1.set_title(args.title, fontsize=9)
    ax2.step(t, code, where="post")
    ax2.set_ylabel("trim code")
    ax2.set_xlabel("time from the start of the VIN ramp (us)")
    fig.tight_layout()
    fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
