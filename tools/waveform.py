"""Reading ngspice wrdata files and turning node voltages into logic levels."""

import os

import numpy as np


class WaveformError(Exception):
    pass


def load(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: no header line starting with time")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise WaveformError(f"{path}: expected {len(header)} columns and at least two rows")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    columns = {"time": data[:, 0]}
    for name in names:
        matches = [i for i, column in enumerate(header) if column.lower() == name.lower()]
        if not matches:
            raise WaveformError(f"{path}: no vector {name} (have {' '.join(header)})")
        columns[name] = data[:, matches[0]]
    return columns


def level_at(time, voltage, instants, threshold):
    """Logic level (0 or 1) of a node at each instant, by linear interpolation."""
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise WaveformError("a sampling instant lies outside the simulated time")
    return (np.interp(instants, time, voltage) > threshold).astype(int)


def first_crossing(time, voltage, threshold, rising=True, after=None):
    """Time of the first crossing of threshold in the given direction, or None."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = voltage[start:] > threshold
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(hits) == 0:
        return None
    i = start + hits[0]
    v0, v1 = voltage[i], voltage[i + 1]
    return time[i] + (threshold - v0) / (v1 - v0) * (time[i + 1] - time[i])


def bench_inputs(file_name):
    """Path of a file the deck wrote and the supply of the run, from signoff's environment."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"no usable SIGNOFF_VDD: {error}") from error
    return os.path.join(folder, file_name), vdd
