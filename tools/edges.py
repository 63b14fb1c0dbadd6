"""Comparator edges on DATA in a window with no carrier; a high level at the start counts."""

import argparse
import sys

import numpy as np

from waveform import WaveformError, bench_inputs, first_crossing, load


def count_edges(time, data, threshold, start, length):
    end = start + length
    if start < time[0] or end > time[-1]:
        raise WaveformError("the counting window lies outside the simulated time")
    inside = (time >= start) & (time <= end)
    levels = np.concatenate(([np.interp(start, time, data)], data[inside],
                             [np.interp(end, time, data)])) > threshold
    return int(levels[0]) + int(np.count_nonzero(levels[1:] != levels[:-1]))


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
