"""Decoding the Manchester burst of the decode bench from DATA.

Each half-bit is sampled at 0.9 of its length from the transmitter's timing, a bit counts as
decoded only when both of its half-bits are right, and the valid window is the width of the
range of sampling instants, around that point, at which every half-bit would have been right.
DATA's edges from READY to the last sampling instant beyond the envelope's own transitions are
counted as extra edges.
"""

import argparse
import sys

import numpy as np

from edges import count_edges
from waveform import WaveformError, bench_inputs, first_crossing, level_at, load

SAMPLE_POINT = 0.9
PHASE_STEP = 0.005


def sent_half_bits(time, envelope, start, half_bit, count):
    """Transmitted carrier state of each half-bit, read at its middle."""
    middles = start + (np.arange(count) + 0.5) * half_bit
    return level_at(time, envelope, middles, 0.5)


def received(time, data, start, half_bit, count, phase, threshold):
    instants = start + (np.arange(count) + phase) * half_bit
    return level_at(time, data, instants, threshold)


def bit_errors(sent, got):
    """Bits with at least one wrong half-bit."""
    pairs = (sent != got).reshape(-1, 2)
    return int(np.count_nonzero(pairs.any(axis=1)))


def valid_window(time, data, sent, start, half_bit, threshold):
    """Width, in seconds, of the contiguous range of sampling phases around SAMPLE_POINT at
    which every half-bit reads right; zero when the sample point itself fails."""
    count = len(sent)
    last_phase = min(1.5, (time[-1] - start) / half_bit - (count - 1))
    phases = np.arange(0.0, last_phase + 1e-12, PHASE_STEP)
    good = np.array([
        np.array_equal(received(time, data, start, half_bit, count, p, threshold), sent)
        for p in phases
    ])
    centre = int(round(SAMPLE_POINT / PHASE_STEP))
    if centre >= len(good) or not good[centre]:
        return 0.0
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < len(good) - 1 and good[high + 1]:
        high += 1
    return (high - low) * PHASE_STEP * half_bit


def extra_edges(time, data, envelope, threshold, start, end):
    """DATA edges minus the envelope's transitions between start and end; a high level at start
    counts as an edge on either."""
    length = end - start
    return (count_edges(time, data, threshold, start, length)
            - count_edges(time, envelope, 0.5, start, length))


def ready_time(time, ready, threshold, start):
    """READY's last rise before start, so that a restart (a supply dip) counts from its own
    READY; else its first rise, or None."""
    rise = first_crossing(time, ready, threshold)
    while rise is not None and rise < start:
        later = first_crossing(time, ready, threshold, after=rise)
        if later is None or later > start:
            break
        rise = later
    return rise


def decode(path, start, bit_period, bits, vdd):
    wave = load(path, ["v(data)", "v(ready)", "v(envelope)"])
    time = wave["time"]
    half_bit = bit_period / 2
    count = 2 * bits
    if time[-1] < start + count * half_bit:
        raise WaveformError("the run ends before the burst does")
    threshold = vdd / 2
    ready_at = ready_time(time, wave["v(ready)"], threshold, start)
    sent = sent_half_bits(time, wave["v(envelope)"], start, half_bit, count)
    if not np.all(sent[0::2] != sent[1::2]):
        raise WaveformError("the envelope is not a Manchester pattern at this timing")
    got = received(time, wave["v(data)"], start, half_bit, count, SAMPLE_POINT, threshold)
    errors = bit_errors(sent, got)
    if ready_at is None or ready_at > start:
        errors = bits
    # up to the last sampling instant: the carrier's last fall is not read, and DATA may follow
    # it after the run ends
    last_sample = start + (count - 1 + SAMPLE_POINT) * half_bit
    extra = None
    if ready_at is not None and ready_at < last_sample:
        extra = extra_edges(time, wave["v(data)"], wave["v(envelope)"], threshold, ready_at,
                            last_sample)
    return {
        "sent": "".join(str(b) for b in sent[0::2]),
        "received": "".join(str(b) for b in got[0::2]),
        "received_half_bits": "".join(str(b) for b in got),
        "bit_errors": errors,
        "window_us": valid_window(time, wave["v(data)"], sent, start, half_bit, threshold) * 1e6,
        "ready_us": -1.0 if ready_at is None else ready_at * 1e6,
        "extra_edges": extra,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default="decode.dat")
    parser.add_argument("--start-us", type=float, required=True)
    parser.add_argument("--bit-us", type=float, required=True)
    parser.add_argument("--bits", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        path, vdd = bench_inputs(args.file)
        result = decode(path, args.start_us * 1e-6, args.bit_us * 1e-6, args.bits, vdd)
    except WaveformError as error:
        print(f"decode: {error}", file=sys.stderr)
        return 1
    print(f"pattern sent {result['sent']}, bits received {result['received']} "
          f"(half-bits {result['received_half_bits']})")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"window_us = {result['window_us']:.2f}")
    if result["extra_edges"] is None:
        print("decode: READY never rose, so extra_edges is not printed", file=sys.stderr)
    else:
        print(f"extra_edges = {result['extra_edges']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
