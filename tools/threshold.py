"""Input threshold of the receiver by the two-amplitude method.

The filtered squarer output V at two held carrier amplitudes A gives V = a*A^2 + b; the level
V_trip at which DATA first rises on a slow amplitude ramp then gives the threshold
sqrt((V_trip - b)/a). A negative figure means that the offset lies beyond the trip level.
"""

import argparse
import math
import sys

import numpy as np

from waveform import WaveformError, bench_inputs, first_crossing, level_at, load

CARRIER_HZ = 125e3
PERIODS = 10


def whole_periods(time, signal, end, periods=PERIODS, steps=200):
    """Samples of signal on a uniform grid over whole carrier periods ending at end."""
    span = periods / CARRIER_HZ
    if end - span < time[0] or end > time[-1]:
        raise WaveformError("an averaging window lies outside the simulated time")
    grid = np.linspace(end - span, end, periods * steps, endpoint=False)
    return np.interp(grid, time, signal)


def held_point(time, pins, output, end):
    """Pin amplitude (peak) and mean filtered output over the whole periods before end."""
    carrier = whole_periods(time, pins, end)
    carrier = carrier - carrier.mean()
    amplitude = math.sqrt(2.0 * float(np.mean(carrier ** 2)))
    return amplitude, float(np.mean(whole_periods(time, output, end)))


def fit(points):
    """a and b of V = a*A^2 + b through two (A, V) points."""
    (a1, v1), (a2, v2) = points
    if not a2 > a1 > 0:
        raise WaveformError(f"held amplitudes not increasing and positive: {a1}, {a2}")
    slope = (v2 - v1) / (a2 ** 2 - a1 ** 2)
    if slope <= 0:
        raise WaveformError("the filtered output does not rise with amplitude")
    return slope, v1 - slope * a1 ** 2


def signed_threshold(slope, offset, v_trip):
    ratio = (v_trip - offset) / slope
    return math.copysign(math.sqrt(abs(ratio)), ratio)


def trip_level(time, data, output, threshold, after, before):
    """Filtered output at DATA's first rise within (after, before), or None if DATA was
    already high at after or never rose."""
    if level_at(time, data, [after], threshold)[0]:
        return None
    rise = first_crossing(time, data, threshold, rising=True, after=after)
    if rise is None or rise > before:
        return None
    return float(np.interp(rise, time, output))


def measure(wave, vdd, ready_by, holds, ramp):
    """Slope and offset of the filtered output against A^2, the trip level and the threshold."""
    time = wave["time"]
    ready_at = first_crossing(time, wave["v(ready)"], vdd / 2)
    if ready_at is None or ready_at > ready_by:
        raise WaveformError(f"READY did not rise by {ready_by*1e6:.0f} us")
    pins = wave["v(inp)"] - wave["v(inn)"]
    output = wave["v(xdut.filtp)"] - wave["v(xdut.filtn)"]
    points = sorted(held_point(time, pins, output, end) for end in holds)
    slope, offset = fit(points)
    v_trip = trip_level(time, wave["v(data)"], output, vdd / 2, *ramp)
    if v_trip is None:
        raise WaveformError("DATA was already high when the ramp started, or never rose on it")
    return {"slope": slope, "offset": offset, "v_trip": v_trip, "points": points,
            "threshold": signed_threshold(slope, offset, v_trip)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="threshold.dat")
    parser.add_argument("--ready-by-us", type=float, required=True)
    parser.add_argument("--holds-us", nargs=2, type=float, required=True, metavar=("END1", "END2"),
                        help="ends of the two holds, in either order")
    parser.add_argument("--ramp-us", nargs=2, type=float, required=True, metavar=("START", "END"))
    args = parser.parse_args(argv)
    try:
        path, vdd = bench_inputs(args.file)
        wave = load(path, ["v(inp)", "v(inn)", "v(xdut.filtp)", "v(xdut.filtn)", "v(data)", "v(ready)"])
        result = measure(wave, vdd, args.ready_by_us * 1e-6, [t * 1e-6 for t in args.holds_us],
                         [t * 1e-6 for t in args.ramp_us])
    except WaveformError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    (a1, v1), (a2, v2) = result["points"]
    print(f"held {a1*1e3:.3f} mV -> {v1*1e3:.3f} mV, {a2*1e3:.3f} mV -> {v2*1e3:.3f} mV, "
          f"trip at {result['v_trip']*1e3:.3f} mV")
    print(f"threshold_mv = {result['threshold']*1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
