#!/usr/bin/env python3
# ==============================================================================
# loop.py  Phase margin from loop-gain files of a bench run
# ==============================================================================
"""Reads every loopgain_NAME.dat in a run folder and prints its phase margin.

Each file holds the return ratio T of one loop, as written by ngspice's
wrdata: frequency, real part, imaginary part.  T must be positive at the
lowest frequency for a negative-feedback loop.  A loop with no gain above unity
at the lowest frequency does not regulate and reads -180 deg.

A loop named with --open-rhp NAME holds, once opened, a positive inner loop
above unity and so one real right-half-plane pole.  Its T starts below -1, and
the closed loop is stable only if the Nyquist plot circles -1 once
counter-clockwise.
"""

import argparse
import glob
import math
import os
import sys

import numpy as np

MIN_POINTS = 20


class LoopError(Exception):
    pass


# ---- Reading ----------------------------------------------------------------

def read_loop(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise LoopError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise LoopError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < MIN_POINTS:
        raise LoopError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: value that is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


# ---- Phase margin -----------------------------------------------------------

def phase_margin(frequency, loop):
    """Worst phase margin over every downward unity crossing, and its frequency."""
    magnitude_db = 20 * np.log10(np.maximum(np.abs(loop), 1e-300))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))

    if magnitude_db[0] <= 0:
        # No gain to regulate with, as in a loop latched at a rail: no margin.
        return -180.0, float(frequency[0])
    if loop[0].real <= 0:
        # Positive feedback with gain above unity at DC: unstable.
        return -180.0, float(frequency[0])

    crossings = []
    for index in range(len(frequency) - 1):
        upper, lower = magnitude_db[index], magnitude_db[index + 1]
        if upper > 0 >= lower:
            share = upper / (upper - lower)
            log_f = (1 - share) * math.log10(frequency[index]) + share * math.log10(frequency[index + 1])
            phase = (1 - share) * phase_deg[index] + share * phase_deg[index + 1]
            crossings.append((180.0 + phase, 10 ** log_f))
    if not crossings:
        raise LoopError("loop gain never falls through unity in the swept range")
    return min(crossings)


def phase_margin_open_rhp(frequency, loop):
    """Phase margin of a loop whose open loop has one real right-half-plane pole."""
    if not (loop[0].real < -1 and abs(loop[0].imag) < abs(loop[0].real)):
        raise LoopError("declared with an open-loop right-half-plane pole, "
                        "but the loop gain at the lowest frequency is not below -1")
    if abs(loop[-1]) >= 1:
        raise LoopError("loop gain never falls through unity in the swept range")

    # Half the contour, closed through T = 0 at infinite frequency, doubled by symmetry.
    turn = np.unwrap(np.angle(np.append(loop, 0) + 1))
    encirclements = round(2 * (turn[-1] - turn[0]) / (2 * math.pi))
    magnitude_db = 20 * np.log10(np.maximum(np.abs(loop), 1e-300))

    crossings = []
    for index in range(len(frequency) - 1):
        upper, lower = magnitude_db[index], magnitude_db[index + 1]
        if (upper > 0) != (lower > 0):
            share = upper / (upper - lower)
            value = (1 - share) * loop[index] + share * loop[index + 1]
            log_f = (1 - share) * math.log10(frequency[index]) + share * math.log10(frequency[index + 1])
            crossings.append((180.0 - abs(math.degrees(np.angle(value))), 10 ** log_f))
    if encirclements != 1:
        return -180.0, min(crossings)[1]
    return min(crossings)


# ---- Run folder -------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="phase margins of a bench run")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--open-rhp", action="append", default=[], metavar="NAME",
                        help="loop whose open loop has one real right-half-plane pole")
    arguments = parser.parse_args(argv[1:])
    folder = arguments.folder
    paths = sorted(glob.glob(os.path.join(folder, "loopgain_*.dat")))
    if not paths:
        print(f"loop.py: no loopgain_*.dat in {folder}", file=sys.stderr)
        return 1

    names = [os.path.basename(path)[len("loopgain_"):-len(".dat")] for path in paths]
    for name in arguments.open_rhp:
        if name not in names:
            print(f"loop.py: no loopgain_{name}.dat in {folder}", file=sys.stderr)
            return 1

    results = []
    try:
        for path in paths:
            name = os.path.basename(path)[len("loopgain_"):-len(".dat")]
            frequency, loop = read_loop(path)
            if name in arguments.open_rhp:
                margin, unity = phase_margin_open_rhp(frequency, loop)
            else:
                margin, unity = phase_margin(frequency, loop)
            dc_db = 20 * math.log10(abs(loop[0]))
            results.append((margin, unity, name))
            print(f"pm_deg_{name} = {margin:.2f}")
            print(f"ugf_hz_{name} = {unity:.4g}")
            print(f"loop_dc_db_{name} = {dc_db:.2f}")
    except (LoopError, OSError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1

    margin, unity, name = min(results)
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_hz = {unity:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
