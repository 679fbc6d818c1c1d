#!/usr/bin/env python3
# ==============================================================================
# plot_top.py  Output waveform and spectrum of one top bench run
# ==============================================================================

import argparse
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(argv):
    parser = argparse.ArgumentParser(description="plot a top bench record")
    parser.add_argument("record", help="top_wave.dat of a top bench run")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--start", type=float, default=70e-6)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv[1:])

    data = np.loadtxt(arguments.record)
    if data.ndim != 2 or data.shape[1] < 4:
        print(f"plot_top.py: {arguments.record}: expected time vout time vin", file=sys.stderr)
        return 1
    time, vout, vin = data[:, 0], data[:, 1], data[:, 3]

    figure, (wave, spectrum) = plt.subplots(2, 1, figsize=(7, 6))

    # ---- Waveform ------------------------------------------------------------
    wave.plot(time * 1e6, vout, label="differential output")
    wave.plot(time * 1e6, vin, label="differential input")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("V")
    wave.legend(loc="upper right")
    wave.grid(True)

    # ---- Spectrum of the window ----------------------------------------------
    window = time >= arguments.start
    samples = vout[window] - np.mean(vout[window])
    step = time[1] - time[0]
    weights = np.hanning(len(samples))
    level = np.abs(np.fft.rfft(samples * weights)) / np.sum(weights) * 2
    frequency = np.fft.rfftfreq(len(samples), step)
    spectrum.plot(frequency / 1e3, 20 * np.log10(np.maximum(level, 1e-9)))
    spectrum.set_xlim(0, 1000)
    spectrum.set_xlabel("frequency (kHz)")
    spectrum.set_ylabel("dBV")
    spectrum.grid(True)

    figure.suptitle(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
