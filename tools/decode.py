"""Decoding the Manchester burst of the decode bench from DATA.

Each half-bit is sampled at 0.9 of its length from the transmitter's timing, a bit counts as
decoded only when both of its half-bits are right, and the valid window is the width of the
range of sampling instants, around that point, at which every half-bit would have been right.

DATA's edges are also matched to the envelope's transitions: each transition takes the first
DATA edge of its direction at or after it and before the envelope's next transition. The matched pairs give the rising and falling edge delays and the widths of DATA's
pulses, classed by the transmitter's length as single (one half-bit) or double (two). DATA edges
from READY to the end of the run that no transition takes are extra edges; transitions from READY
to the last sampling instant that take no DATA edge are missing edges.

A host without the transmitter's clock decodes from the edges alone: synchronised on DATA's
first rise after READY, it classes each pulse as one or two half-bits within 25% of either, and
an out-of-tolerance pulse ends its decode, so that the bits from there on count as errors.
"""

import argparse
import sys

import numpy as np

from edges import crossings
from waveform import WaveformError, bench_inputs, first_crossing, level_at, load

SAMPLE_POINT = 0.9
PHASE_STEP = 0.005
TOLERANCE = 0.25
# a pulse is single or double at the transmitter when its length is within this of 1 or 2
# half-bits (the envelope's ramps are 1 us)
NOMINAL_SLACK = 0.1


def sent_half_bits(time, envelope, start, half_bit, count):
    """Transmitted carrier state of each half-bit, read at its middle."""
    middles = start + (np.arange(count) + 0.5) * half_bit
    return level_at(time, envelope, middles, 0.5)


def received(time, data, start, half_bit, count, phase, threshold):
    instants = start + (np.arange(count) + phase) * half_bit
    return level_at(time, data, instants, threshold)


def bit_errors(sent, got):
    """Bits with at least one wrong half-bit."""
    pairs = (np.asarray(sent) != np.asarray(got)).reshape(-1, 2)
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


# DATA's edges against the envelope's transitions

def match_edges(transitions, edges):
    """For each transition (times, rising), the index of the DATA edge it takes, or None: the
    first DATA edge not yet taken, of the same direction, at or after the transition and before
    the envelope's next transition. An edge later than that answers no transition: the pulse
    it would end is already over at the transmitter."""
    t_times, t_rising = transitions
    e_times, e_rising = edges
    taken = np.zeros(len(e_times), dtype=bool)
    matched = []
    for k in range(len(t_times)):
        limit = t_times[k + 1] if k + 1 < len(t_times) else np.inf
        found = None
        for j in range(len(e_times)):
            if (not taken[j] and e_rising[j] == t_rising[k]
                    and t_times[k] <= e_times[j] < limit):
                found = j
                taken[j] = True
                break
        matched.append(found)
    return matched


def edge_count(time, data, envelope, threshold, start, end):
    """Extra DATA edges (from start to the end of the run, taken by no transition) and missing
    edges (transitions from start to end that take no DATA edge); a high level at start counts
    as a rise on either."""
    transitions = crossings(time, envelope, 0.5, start, time[-1])
    edges = crossings(time, data, threshold, start, time[-1])
    matched = match_edges(transitions, edges)
    taken = {j for j in matched if j is not None}
    extra = len(edges[0]) - len(taken)
    missing = sum(1 for t, j in zip(transitions[0], matched) if j is None and t <= end)
    return extra, missing, transitions, edges, matched


def extra_edges(time, data, envelope, threshold, start, end):
    return edge_count(time, data, envelope, threshold, start, end)[0]


def timing(transitions, edges, matched, start, half_bit):
    """Delays of the matched edges by direction, and DATA's pulse widths by class, in seconds,
    from the transitions after start (a level at READY is no edge here)."""
    t_times, t_rising = transitions
    e_times = edges[0]
    delays = {"rise": [], "fall": []}
    widths = {(n, level): [] for n in (1, 2) for level in ("high", "low")}
    for k, j in enumerate(matched):
        if j is None or t_times[k] < start:
            continue
        delays["rise" if t_rising[k] else "fall"].append(e_times[j] - t_times[k])
        following = matched[k + 1] if k + 1 < len(matched) else None
        # a pulse between DATA edges that follow each other, for transitions that follow each other
        if following is None or following != j + 1:
            continue
        nominal = (t_times[k + 1] - t_times[k]) / half_bit
        n = int(round(nominal))
        if n in (1, 2) and abs(nominal - n) < NOMINAL_SLACK:
            widths[(n, "high" if t_rising[k] else "low")].append(e_times[j + 1] - e_times[j])
    return delays, widths


def delay_spread(rise, fall):
    """Worst difference between a rise and a fall delay, either way round."""
    return max(abs(max(rise) - min(fall)), abs(max(fall) - min(rise)))


def classify(width, half_bit, tolerance=TOLERANCE):
    """1 or 2 half-bits within the tolerance of either, else None."""
    for n in (1, 2):
        if abs(width - n * half_bit) <= tolerance * n * half_bit:
            return n
    return None


def edge_decode(edges, after, half_bit, sent, tolerance=TOLERANCE):
    """Half-bits as a host decodes them from DATA's edges alone (-1 where it has given up), and
    the number of pulses out of tolerance. The host syncs on the first rise after `after`,
    which it places at the first carrier half-bit of the pattern; the level after the last edge
    lasts."""
    count = len(sent)
    e_times, e_rising = edges
    rises = [j for j in range(len(e_times)) if e_rising[j] and e_times[j] > after]
    if not rises or 1 not in list(sent):
        return np.full(count, -1), 0, False
    first = rises[0]
    stream = [0] * int(np.argmax(np.asarray(sent) == 1))
    decoding = True
    bad = 0
    position = len(stream)
    for j in range(first, len(e_times) - 1):
        if position >= count:
            break
        width = e_times[j + 1] - e_times[j]
        n = classify(width, half_bit, tolerance)
        if n is None:
            bad += 1
            decoding = False
        if decoding:
            stream += [1 if e_rising[j] else 0] * n
        position += n or max(1, int(round(width / half_bit)))
    open_end = decoding and bool(e_rising[-1]) and len(stream) < count
    if decoding:
        stream += [1 if e_rising[-1] else 0] * max(0, count - len(stream))
    stream += [-1] * max(0, count - len(stream))
    return np.array(stream[:count]), bad, open_end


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
    data, envelope = wave["v(data)"], wave["v(envelope)"]
    ready_at = ready_time(time, wave["v(ready)"], threshold, start)
    sent = sent_half_bits(time, envelope, start, half_bit, count)
    if not np.all(sent[0::2] != sent[1::2]):
        raise WaveformError("the envelope is not a Manchester pattern at this timing")
    got = received(time, data, start, half_bit, count, SAMPLE_POINT, threshold)
    errors = bit_errors(sent, got)
    ready = ready_at is not None and ready_at <= start
    if not ready:
        errors = bits
    # missing edges up to the last sampling instant: the carrier's last fall is not read, and
    # DATA may follow it after the run ends
    last_sample = start + (count - 1 + SAMPLE_POINT) * half_bit
    result = {
        "sent": "".join(str(b) for b in sent[0::2]),
        "received": "".join(str(b) for b in got[0::2]),
        "received_half_bits": "".join(str(b) for b in got),
        "bit_errors": errors,
        "window_us": valid_window(time, data, sent, start, half_bit, threshold) * 1e6,
        "ready_us": -1.0 if ready_at is None else ready_at * 1e6,
        "extra_edges": None,
        "missing_edges": None,
        "delays_us": {"rise": [], "fall": []},
        "widths_us": {},
        "edge_half_bits": "",
        "edge_bit_errors": bits,
        "edge_width_errors": None,
        "open_end": False,
    }
    if ready_at is None or ready_at >= last_sample:
        return result
    extra, missing, transitions, edges, matched = edge_count(time, data, envelope, threshold,
                                                             ready_at, last_sample)
    delays, widths = timing(transitions, edges, matched, start - 0.5 * half_bit, half_bit)
    stream, bad, open_end = edge_decode(edges, ready_at, half_bit, sent)
    result.update({
        "extra_edges": extra,
        "missing_edges": missing,
        "delays_us": {key: [d * 1e6 for d in value] for key, value in delays.items()},
        "widths_us": {key: [w * 1e6 for w in value] for key, value in widths.items()},
        "edge_half_bits": "".join("x" if h < 0 else str(h) for h in stream),
        "edge_bit_errors": bit_errors(sent, stream) if ready else bits,
        "edge_width_errors": bad,
        "open_end": open_end,
    })
    return result


def timing_figures(result):
    """(name, value) of the printed edge figures, and the notes for those that cannot be given."""
    figures, notes = [], []
    rise, fall = result["delays_us"]["rise"], result["delays_us"]["fall"]
    for name, delays in (("rise", rise), ("fall", fall)):
        if delays:
            figures += [(f"{name}_delay_max_us", max(delays)), (f"{name}_delay_min_us", min(delays))]
        else:
            notes.append(f"no matched {name} of DATA, so its delays are not printed")
    if rise and fall:
        figures.append(("delay_spread_us", delay_spread(rise, fall)))
    for n, size in ((1, "single"), (2, "double")):
        for level in ("high", "low"):
            widths = result["widths_us"].get((n, level), [])
            if widths:
                figures += [(f"{size}_{level}_min_us", min(widths)),
                            (f"{size}_{level}_max_us", max(widths))]
            else:
                notes.append(f"no {size} {level} pulse of DATA between matched edges")
    return figures, notes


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
        print("decode: READY never rose before the last sampling instant, so no edge figure is "
              "printed", file=sys.stderr)
        print(f"edge_bit_errors = {result['edge_bit_errors']}")
        return 0
    print(f"extra_edges = {result['extra_edges']}")
    print(f"missing_edges = {result['missing_edges']}")
    figures, notes = timing_figures(result)
    for name, value in figures:
        print(f"{name} = {value:.2f}")
    for note in notes:
        print(f"decode: {note}", file=sys.stderr)
    print(f"edge decode, host's half-bits {result['edge_half_bits']}")
    if result["open_end"]:
        print("decode: DATA is still high at the end of the run; the host takes its last pulse "
              "as long as the pattern needs", file=sys.stderr)
    print(f"edge_width_errors = {result['edge_width_errors']}")
    print(f"edge_bit_errors = {result['edge_bit_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
