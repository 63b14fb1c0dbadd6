"""Comparator edges on DATA in a window with no carrier; a high level at the start counts."""

import argparse
import sys

import numpy as np

from waveform import WaveformError, bench_inputs, first_crossing, load


def crossings(time, voltage, threshold, start, end):
    """Times and directions (True for a rise) of the threshold crossings from start to end, by
    linear interpolation; a high level at start counts as a rise at start."""
    if start < time[0] or end > time[-1] or end < start:
        raise WaveformError("the counting window lies outside the simulated time")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, voltage)], voltage[inside],
                        [np.interp(end, time, voltage)]))
    above = v > threshold
    k = np.nonzero(above[1:] != above[:-1])[0]
    times = t[k] + (threshold - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    rising = above[k + 1]
    if above[0]:
        times = np.concatenate(([start], times))
        rising = np.concatenate(([True], rising))
    return times, rising.astype(bool)


def count_edges(time, data, threshold, start, length):
    return len(crossings(time, data, threshold, start, start + length)[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="quiet.dat")
    parser.add_argument("--window-us", type=float, required=True)
    parser.add_argument("--ready-by-us", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        path, vdd = bench_inputs(args.file)
        wave = load(path, ["v(data)", "v(ready)"])
        ready_at = first_crossing(wave["time"], wave["v(ready)"], vdd / 2)
        if ready_at is None or ready_at > args.ready_by_us * 1e-6:
            raise WaveformError("READY did not rise in time")
        edges = count_edges(wave["time"], wave["v(data)"], vdd / 2, ready_at,
                            args.window_us * 1e-6)
    except WaveformError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    print(f"counted from READY at {ready_at*1e6:.1f} us for {args.window_us:.0f} us")
    print(f"edges = {edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
