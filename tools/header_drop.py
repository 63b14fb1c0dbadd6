"""Dip of the logic's switched rail at its clock edges, from the routed logic's recorded current."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# window of each replay around the current's peak; the deck runs 2.9 us
BEFORE_S = 1e-6
AFTER_S = 2e-6
# window of an edge's charge, and the quiet stretch before it that gives the leakage baseline
CHARGE_FROM_S = -0.1e-6
CHARGE_TO_S = 0.5e-6
BASELINE_FROM_S = -3e-6
BASELINE_TO_S = -1e-6


class DropError(Exception):
    pass


def read_current(path):
    """Time, supply current drawn (positive) and clock from wrdata's columns."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise DropError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < 4 or len(data) < 10:
        raise DropError(f"{path} holds no current and clock record")
    return data[:, 0], -data[:, 1], data[:, 3]


def clock_edges(time, clock):
    """Times at which the clock crosses half its swing, either way."""
    half = 0.5 * clock.max()
    above = clock > half
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    return time[crossings + 1]


def edge_figures(time, current, edges):
    """Charge above the leakage baseline, peak current and its time, for each edge with room
    around it."""
    figures = []
    for edge in edges:
        if edge + BASELINE_FROM_S < time[0] or edge + AFTER_S > time[-1]:
            continue
        quiet = (time >= edge + BASELINE_FROM_S) & (time <= edge + BASELINE_TO_S)
        if quiet.sum() < 2:
            continue
        baseline = np.trapezoid(current[quiet], time[quiet]) / (BASELINE_TO_S - BASELINE_FROM_S)
        window = (time >= edge + CHARGE_FROM_S) & (time <= edge + CHARGE_TO_S)
        charge = np.trapezoid(current[window] - baseline, time[window])
        peak_index = np.argmax(current[window])
        figures.append((charge, current[window][peak_index], time[window][peak_index]))
    if not figures:
        raise DropError("no clock edge with a full window in the record")
    return figures


def write_load(time, current, centre, path):
    window = (time >= centre - BEFORE_S) & (time <= centre + AFTER_S)
    shifted = time[window] - (centre - BEFORE_S)
    pairs = " ".join(f"{t:.12e} {i:.6e}" for t, i in zip(shifted, current[window]))
    path.write_text(f"ilogic vdd_logic 0 pwl({pairs})\n")


def replay(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"^drop_v = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise DropError("the replay deck gave no drop:\n"
                        f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    try:
        return float(found[0])
    except ValueError as error:
        raise DropError(f"the drop is not a number: {found[0]}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path,
                        help="run folder with the record, the deck and the corner")
    parser.add_argument("--record", default="current.dat")
    parser.add_argument("--deck", default="header_drop.sp")
    parser.add_argument("--edges", type=int, default=3,
                        help="replay the edges with the most charge")
    arguments = parser.parse_args(argv)
    try:
        time, current, clock = read_current(arguments.folder / arguments.record)
        figures = edge_figures(time, current, clock_edges(time, clock))
        worst = sorted(figures, reverse=True)[:arguments.edges]
        drops = []
        for charge, peak, centre in worst:
            write_load(time, current, centre, arguments.folder / "load.sp")
            drops.append(replay(arguments.folder, arguments.deck))
    except DropError as error:
        print(f"header drop: {error}", file=sys.stderr)
        return 1
    print(f"record_end_us = {time[-1] * 1e6:.1f}")
    print(f"clock_edges = {len(figures)}")
    print(f"edge_charge_pc = {max(charge for charge, _, _ in figures) * 1e12:.3f}")
    print(f"peak_current_ma = {max(peak for _, peak, _ in figures) * 1e3:.3f}")
    print(f"drop_mv = {max(drops) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
