#!/usr/bin/env python3
"""I and Q plot of an oscillator run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import measure  # noqa: E402


def main(source, target):
    waves = measure.read_wrdata(source, ["out_i", "out_q", "vmid", "xdut.vctl", "xdut.bias_ok", "idd"])
    i_wave, q_wave, vmid = waves["out_i"], waves["out_q"], waves["vmid"]
    figure, (whole, settled) = plt.subplots(2, 1, figsize=(7, 5), dpi=90)

    # whole run from the supply ramp
    whole.plot(1e6 * i_wave.time, 1e3 * (i_wave.value - vmid.value), lw=0.5, label="I (out_i)")
    whole.plot(1e6 * q_wave.time, 1e3 * (q_wave.value - vmid.value), lw=0.5, label="Q (out_q)")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("about vmid (mV)")
    whole.legend(loc="upper right")

    # last five cycles
    end = q_wave.time[-1]
    keep = q_wave.time > end - 5e-6
    settled.plot(1e6 * i_wave.time[keep], 1e3 * (i_wave.value[keep] - vmid.value[keep]), label="I")
    settled.plot(1e6 * q_wave.time[keep], 1e3 * (q_wave.value[keep] - vmid.value[keep]), label="Q")
    settled.set_xlabel("time (us)")
    settled.set_ylabel("about vmid (mV)")
    settled.legend(loc="upper right")

    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_iq.py WAVEFORM_FILE PNG")
    main(sys.argv[1], sys.argv[2])
