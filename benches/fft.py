#!/usr/bin/env python3
# ==============================================================================
# fft.py  Spectrum of a coherent transient record
# ==============================================================================
"""Tone, harmonics and passband gain of a record written by ngspice's wrdata,
or the third-order intermodulation of a two-tone record.

The single-tone record holds time, output, time, input on a uniform step.  The
window analysed starts at --start and spans --periods whole periods of the
tone.  The two-tone record (--tones F1 F2) holds time and output, spans whole
periods of both tones, and im3_dbc is the worse of the products at 2F1 - F2 and
2F2 - F1, each relative to the mean amplitude of the two tones.
"""

import argparse
import math
import os
import sys

import numpy as np

HARMONICS = range(2, 11)


class RecordError(Exception):
    pass


# ---- Reading ----------------------------------------------------------------

def read_table(path, columns):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise RecordError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 64:
        raise RecordError(f"{path}: {len(rows)} samples, at least 64 needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: value that is not finite")
    return data


def check_uniform(path, time):
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise RecordError(f"{path}: time step is not uniform")


def read_record(path):
    data = read_table(path, 4)
    time = data[:, 0]
    if np.any(data[:, 2] != time):
        raise RecordError(f"{path}: output and input are not on one time base")
    check_uniform(path, time)
    return time, data[:, 1], data[:, 3]


def read_two_column(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise RecordError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 64:
        raise RecordError(f"{path}: {len(rows)} samples, at least 64 needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: value that is not finite")
    step = np.diff(data[:, 0])
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise RecordError(f"{path}: time step is not uniform")
    return data[:, 0], data[:, 1]


# ---- Spectrum ---------------------------------------------------------------

def window(time, output, stimulus, start, periods, tone):
    step = time[1] - time[0]
    stop = start + periods / tone
    keep = (time >= start - step / 2) & (time <= stop + step / 2)
    if time[-1] < stop - step / 2 or time[0] > start + step / 2:
        raise RecordError(f"record {time[0]:.4g} s to {time[-1]:.4g} s misses the window {start:.4g} s to {stop:.4g} s")
    return time[keep], output[keep], stimulus[keep]


def spectrum(time, signal):
    # The last sample repeats the first one of the next period.
    samples = len(time) - 1
    lines = np.fft.rfft(signal[:samples]) * 2 / samples
    lines[0] /= 2
    if samples % 2 == 0:
        lines[-1] /= 2
    frequency = np.arange(len(lines)) / (time[-1] - time[0])
    return frequency, lines


def analyse(time, output, stimulus, tone):
    span = time[-1] - time[0]
    periods = span * tone
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-3:
        raise RecordError(f"record spans {periods:.4f} periods of the tone, not a whole number")

    if 2 * HARMONICS[-1] * whole >= len(time) - 1:
        raise RecordError("too few samples for the harmonics")
    _, out_spectrum = spectrum(time, output)
    _, in_spectrum = spectrum(time, stimulus)

    fundamental = out_spectrum[whole]
    drive = in_spectrum[whole]
    if abs(fundamental) == 0 or abs(drive) == 0:
        raise RecordError("no tone in the record")
    harmonic_power = sum(abs(out_spectrum[order * whole]) ** 2 for order in HARMONICS)
    phase = math.degrees(np.angle(fundamental / drive))

    return {
        "thd_db": 10 * math.log10(max(harmonic_power, 1e-300) / abs(fundamental) ** 2),
        "hd2_db": 20 * math.log10(max(abs(out_spectrum[2 * whole]), 1e-300) / abs(fundamental)),
        "hd3_db": 20 * math.log10(max(abs(out_spectrum[3 * whole]), 1e-300) / abs(fundamental)),
        "vout_vpp": 2 * abs(fundamental),
        "vin_vpp": 2 * abs(drive),
        "pass_db": 20 * math.log10(abs(fundamental) / abs(drive)),
        "pass_phase_deg": phase,
    }


def analyse_tones(time, output, tones):
    low, high = sorted(tones)
    if low <= 0 or low == high:
        raise RecordError("two different tones above zero are needed")
    span = time[-1] - time[0]
    bins = []
    for tone in (low, high):
        periods = span * tone
        if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
            raise RecordError(f"record spans {periods:.4f} periods of {tone:.6g} Hz, not a whole number")
        bins.append(round(periods))
    bin_low, bin_high = bins

    # The last sample repeats the first one of the next period.
    samples = len(time) - 1
    product_high = 2 * bin_high - bin_low
    if 2 * product_high >= samples:
        raise RecordError("too few samples for the third-order products")
    spectrum = np.fft.rfft(output[:samples]) * 2 / samples

    tone_amplitude = (abs(spectrum[bin_low]) + abs(spectrum[bin_high])) / 2
    if tone_amplitude == 0:
        raise RecordError("no tones in the record")
    lower = 20 * math.log10(max(abs(spectrum[2 * bin_low - bin_high]), 1e-300) / tone_amplitude)
    upper = 20 * math.log10(max(abs(spectrum[product_high]), 1e-300) / tone_amplitude)
    return {
        "im3_dbc": max(lower, upper),
        "im3_low_dbc": lower,
        "im3_high_dbc": upper,
        "tones_vpp": 2 * (abs(spectrum[bin_low]) + abs(spectrum[bin_high])),
    }


# ---- Command ----------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser()
    tone = parser.add_mutually_exclusive_group(required=True)
    tone.add_argument("--tone", type=float, help="tone frequency in Hz")
    tone.add_argument("--tones", type=float, nargs=2, metavar="HZ", help="two-tone frequencies in Hz")
    parser.add_argument("--start", type=float, help="window start in s (default: the record's)")
    parser.add_argument("--periods", type=int, help="whole periods in the window (default: the record's)")
    parser.add_argument("--record", default="top_wave.dat")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv[1:])

    try:
        if options.tones:
            if options.start is not None or options.periods is not None:
                raise RecordError("--start and --periods apply to a single tone")
            time, output = read_two_column(os.path.join(options.folder, options.record))
            figures = analyse_tones(time, output, options.tones)
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
            return 0
        time, output, stimulus = read_record(os.path.join(options.folder, options.record))
        if options.start is not None or options.periods is not None:
            if options.start is None or options.periods is None:
                raise RecordError("--start and --periods go together")
            time, output, stimulus = window(time, output, stimulus, options.start, options.periods, options.tone)
        figures = analyse(time, output, stimulus, options.tone)
    except (RecordError, OSError) as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
