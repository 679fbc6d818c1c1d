#!/usr/bin/env python3
# ==============================================================================
# cutoff.py  -3 dB cutoff from a step record or a gain table
# ==============================================================================
"""The -3 dB point is the first frequency above DC at which the gain has fallen
3 dB below its DC value.  A coarse logarithmic scan brackets that first
crossing, so a passband peak is never mistaken for it, and bisection closes in.

A step record holds time, input and output on a uniform step, and must have
settled by its end.  H(f) is the direct DFT of the output's increments over
that of the input's, so H(0) is the settled step over the input step.
"""

import argparse
import math
import sys

import numpy as np

SCAN_POINTS_PER_DECADE = 200
BISECTION_STEPS = 60
SETTLED_FRACTION = 1e-3


class ResponseError(Exception):
    pass


# ---- Reading ------------------------------------------------------------------

def read_step_record(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ResponseError(f"{path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ResponseError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 64:
        raise ResponseError(f"{path}: {len(rows)} samples, at least 64 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ResponseError(f"{path}: value that is not finite")
    step = np.diff(data[:, 0])
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise ResponseError(f"{path}: time step is not uniform")
    return data[:, 0], data[:, 1], data[:, 2]


# ---- Transfer function ----------------------------------------------------------

def step_transfer(time, stimulus, response, frequency):
    """H(f) from the increments of a step record, by a direct DFT."""
    d_in = np.diff(stimulus)
    d_out = np.diff(response)
    phase = np.exp(-2j * math.pi * frequency * time[1:])
    drive = np.sum(d_in * phase)
    if abs(drive) == 0:
        raise ResponseError("the record holds no input step")
    return np.sum(d_out * phase) / drive


def check_settled(stimulus, response):
    d_in = np.diff(stimulus)
    if abs(np.sum(d_in)) == 0:
        raise ResponseError("the record holds no input step")
    swing = abs(response[-1] - response[0])
    if swing == 0:
        raise ResponseError("the output never moves")
    tail = response[-max(len(response) // 10, 2):]
    if np.ptp(tail) > SETTLED_FRACTION * swing:
        raise ResponseError("the output has not settled by the end of the record")


# ---- Finder ----------------------------------------------------------------------

def find_cutoff(gain_db, dc_db, f_low, f_high):
    """First frequency above f_low where gain_db(f) = dc_db - 3, by bisection."""
    target = dc_db - 3
    decades = math.log10(f_high / f_low)
    grid = np.logspace(math.log10(f_low), math.log10(f_high),
                       max(int(decades * SCAN_POINTS_PER_DECADE), 2) + 1)
    if gain_db(grid[0]) <= target:
        raise ResponseError(f"the gain is already 3 dB down at {grid[0]:.4g} Hz")
    below = None
    for index in range(1, len(grid)):
        if gain_db(grid[index]) <= target:
            below = index
            break
    if below is None:
        raise ResponseError(f"the gain stays within 3 dB of DC up to {f_high:.4g} Hz")
    low, high = grid[below - 1], grid[below]
    for _ in range(BISECTION_STEPS):
        middle = math.sqrt(low * high)
        if gain_db(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def cutoff_of_step(time, stimulus, response, f_low=1e3, f_high=20e6):
    """Cutoff and DC gain of a step record."""
    check_settled(stimulus, response)
    dc_gain = (response[-1] - response[0]) / (stimulus[-1] - stimulus[0])
    nyquist = 0.5 / (time[1] - time[0])
    if f_high > nyquist / 4:
        f_high = nyquist / 4

    def gain_db(frequency):
        return 20 * math.log10(max(abs(step_transfer(time, stimulus, response, frequency)), 1e-300))

    return find_cutoff(gain_db, 20 * math.log10(abs(dc_gain)), f_low, f_high), dc_gain


def cutoff_of_table(frequency, gain_db):
    """Cutoff of a tabulated gain in dB, read between points on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ResponseError("the frequencies do not rise from above zero")
    if not np.all(np.isfinite(gain_db)):
        raise ResponseError("gain that is not finite")
    log_f = np.log10(frequency)

    def gain_at(f):
        return float(np.interp(math.log10(f), log_f, gain_db))

    return find_cutoff(gain_at, gain_db[0], frequency[0], frequency[-1])


# ---- Command ----------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="step record: time, input, output")
    options = parser.parse_args(argv[1:])
    try:
        time, stimulus, response = read_step_record(options.record)
        fc, dc_gain = cutoff_of_step(time, stimulus, response)
    except ResponseError as error:
        print(f"cutoff.py: {error}", file=sys.stderr)
        return 1
    print(f"fc_khz = {fc / 1e3:.4f}")
    print(f"gain_db = {20 * math.log10(abs(dc_gain)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
