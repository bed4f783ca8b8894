#!/usr/bin/env python3
"""pohquadtone block diagram"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402

TARGET = Path(__file__).resolve().parent / "plots" / "block_diagram.png"
BLOCK = dict(boxstyle="round,pad=0.02,rounding_size=0.15", linewidth=1.2, edgecolor="black")


def block(axes, x, y, width, height, name, detail="", color="#e8eef7"):
    axes.add_patch(FancyBboxPatch((x, y), width, height, facecolor=color, **BLOCK))
    axes.text(x + width / 2, y + height - 0.3, name, ha="center", va="top", fontsize=10, weight="bold")
    if detail:
        axes.text(x + width / 2, y + height - 0.75, detail, ha="center", va="top", fontsize=7.5, linespacing=1.3)


def wire(axes, points, label="", at=0, offset=(0, 0.12), arrow=True):
    xs, ys = zip(*points)
    axes.plot(xs[:-1] if arrow else xs, ys[:-1] if arrow else ys, color="black", lw=0.9)
    if arrow:
        axes.annotate("", xy=points[-1], xytext=points[-2],
                      arrowprops=dict(arrowstyle="-|>", lw=0.9, color="black", shrinkA=0, shrinkB=0))
    if label:
        x = (points[at][0] + points[at + 1][0]) / 2 + offset[0]
        y = (points[at][1] + points[at + 1][1]) / 2 + offset[1]
        axes.text(x, y, label, ha="center", va="bottom", fontsize=7.5, family="monospace")


def pin(axes, x, y, name, side):
    axes.plot([x], [y], marker="s", color="black", markersize=4)
    axes.text(x - 0.15 if side == "left" else x + 0.15, y, name, ha="right" if side == "left" else "left",
              va="center", fontsize=8.5, family="monospace")


def main(target=TARGET):
    figure, axes = plt.subplots(figsize=(8.0, 4.6), dpi=90)
    axes.set_xlim(-1.6, 15.6)
    axes.set_ylim(-0.4, 9.4)
    axes.set_axis_off()

    # draw the core and its contents
    block(axes, 4.2, 4.6, 6.6, 4.4, "qosc_core", color="#dbe8d5")
    block(axes, 4.6, 6.2, 3.2, 1.9, "vdga", "gmA: (w − x) → z\ngmB: (z − vmid) → x, w\ngmC: w → w, load 1/gmC",
          color="#f4f7f2")
    block(axes, 8.2, 6.2, 2.2, 1.9, "passives", "z: R1 ∥ C1[fsel]\nx: C2[fsel]\nto vmid", color="#f4f7f2")
    axes.text(7.5, 5.0, "two cap_array, 8 + 1, 2, 4 MIM units", ha="center", fontsize=7.5)

    # draw the bias and the amplitude loop
    block(axes, 0.0, 4.6, 2.8, 2.0, "bias_cgm", "beta multiplier\non res_high_po")
    block(axes, 0.0, 1.2, 2.8, 1.9, "vtoi", "gmC bias window,\nlow until bias_ok")
    block(axes, 4.2, 1.2, 2.8, 1.9, "agc_amp", "PI integrator,\nfast path, reset")
    block(axes, 8.4, 1.2, 3.0, 1.9, "peak_det", "pre-gain, full-wave\nholds, replica")
    block(axes, 12.0, 2.6, 2.4, 1.9, "q_servo", "gm-C integrator,\nout_q against vmid")

    # wire the bias currents
    wire(axes, [(2.8, 6.3), (4.2, 6.3)], "ib_a, ib_b", offset=(0, 0.1))
    wire(axes, [(1.4, 4.6), (1.4, 3.1)], "ib_lo, bias_ok", offset=(0.95, -0.1))
    wire(axes, [(2.8, 2.9), (3.5, 2.9), (3.5, 5.2), (4.2, 5.2)], "ib_c", at=1, offset=(-0.3, 0.4))
    axes.text(1.4, 0.55, "ib_det, ib_amp, ib_servo and bias_ok to agc_amp come from bias_cgm", ha="left",
              fontsize=7.5)

    # wire the amplitude loop
    wire(axes, [(8.4, 2.15), (7.0, 2.15)], "vdet, vrep")
    wire(axes, [(4.2, 2.15), (2.8, 2.15)], "vctl")
    wire(axes, [(11.0, 5.8), (11.0, 3.1)])

    # place the pins and wire the offset servo
    pin(axes, 15.2, 8.4, "out_i (w)", "right")
    pin(axes, 15.2, 5.8, "out_q (x)", "right")
    wire(axes, [(10.8, 8.4), (15.2, 8.4)], arrow=False)
    wire(axes, [(10.8, 5.8), (15.2, 5.8)], arrow=False)
    wire(axes, [(12.6, 5.8), (12.6, 4.5)])
    wire(axes, [(13.8, 4.5), (13.8, 8.4)], "correction", at=0, offset=(0.55, 0.3))
    pin(axes, 13.0, 1.7, "vref_amp", "right")
    pin(axes, 13.0, 2.2, "vmid", "right")
    wire(axes, [(13.0, 1.7), (11.4, 1.7)])
    wire(axes, [(13.0, 2.2), (11.4, 2.2)])
    pin(axes, 7.5, 9.3, "fsel2, fsel1, fsel0", "right")
    wire(axes, [(7.5, 9.3), (7.5, 9.0)])
    axes.text(-1.5, 8.9, "vdd, vss and vmid reach every block", fontsize=7.5, va="top")

    figure.tight_layout(pad=0.2)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else TARGET)
