#!/usr/bin/env python3
"""Shrink the OpenROAD flow's routed-layout picture of the calibration logic to a small PNG for the docs.

Usage: python3 scripts/plot_layout.py FINAL_ROUTING.PNG OUT.PNG
The input is ORFS's reports/.../final_routing.webp.png (a PNG despite its name), written by `make flow`.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    image = mpimg.imread(sys.argv[1])
    fig = plt.figure(figsize=(4, 4), dpi=80)
    ax = fig.add_axes([0, 0, 1, 0.93])
    ax.imshow(image)
    ax.axis("off")
    fig.suptitle("ldo_cal routed on sg13g2_stdcell (make flow)", fontsize=8)
    fig.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
