# ==============================================================================
# spice_run.py  ngspice runs and printed figures for the bench drivers
# ==============================================================================

import math
import subprocess

# A line that holds one of these, and no OSDI note, fails the run.
FAILURES = ("Error", "error:", "Simulation interrupted", "no simulations run")


class BenchError(Exception):
    pass


def run_ngspice(deck_path, folder, limit_s, failures=FAILURES):
    """Run one deck in folder and return its log text and printed figures."""
    log_path = deck_path[:-3] + ".log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=limit_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck_path}: ngspice ran past {limit_s} s")
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"{deck_path}: ngspice exited with {result.returncode}, see {log_path}")
    for line in text.splitlines():
        for marker in failures:
            if marker in line and "OSDI" not in line:
                raise BenchError(f"{log_path}: {line.strip()}")
    return text, parse_figures(text, log_path)


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep or " " in name.strip() or not name.strip():
            continue
        try:
            figures[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise BenchError(f"{source}: unparsed value: {line.strip()}")
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
