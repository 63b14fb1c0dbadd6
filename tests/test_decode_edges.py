"""Edge delays, pulse widths, missing edges and the host's edge-timing decode."""

import numpy as np
import pytest

import decode
from edges import crossings
from waveform import WaveformError

VDD = 1.2
START = 100e-6
BIT = 250e-6
HALF = BIT / 2
PATTERN = "10110010"
STEP = 0.25e-6


def halves(pattern):
    return [h for b in pattern for h in ((1, 0) if b == "1" else (0, 1))]


def transitions(pattern):
    """Envelope transitions of a pattern from START: (time, rising)."""
    levels = [0] + halves(pattern) + [0]
    return [(START + k * HALF, levels[k + 1] == 1)
            for k in range(len(levels) - 1) if levels[k + 1] != levels[k]]


def burst(rise, fall, pattern=PATTERN, drop=(), glitches=(), tail=300e-6, ready_at=50e-6):
    """Envelope and a DATA that follows each envelope rise after `rise` and each fall after
    `fall` (seconds, or lists by edge of that direction); `drop` lists transitions (by index)
    that DATA does not follow, `glitches` extra DATA toggles."""
    time = np.arange(0, START + len(pattern) * BIT + tail, STEP)
    envelope = np.zeros_like(time)
    toggles = []
    rises = falls = 0
    for k, (t, rising) in enumerate(transitions(pattern)):
        envelope[time >= t] = 1.0 if rising else 0.0
        if rising:
            lag = rise[rises] if isinstance(rise, list) else rise
            rises += 1
        else:
            lag = fall[falls] if isinstance(fall, list) else fall
            falls += 1
        if k not in drop:
            toggles.append(t + lag)
    toggles += list(glitches)
    data = np.zeros_like(time)
    for t in sorted(toggles):
        data[time >= t] = VDD - data[time >= t]
    ready = np.where(time > ready_at, VDD, 0.0)
    return {"time": time, "v(data)": data, "v(ready)": ready, "v(envelope)": envelope}


def run(write_wave, columns, pattern=PATTERN):
    path = write_wave("decode.dat", columns)
    return decode.decode(str(path), START, BIT, len(pattern), VDD)


def figures(result):
    return dict(decode.timing_figures(result)[0])


# known answers

def test_delays_and_widths_of_set_lags(write_wave):
    result = run(write_wave, burst(50e-6, 20e-6))
    got = figures(result)
    assert got["rise_delay_max_us"] == pytest.approx(50, abs=0.5)
    assert got["rise_delay_min_us"] == pytest.approx(50, abs=0.5)
    assert got["fall_delay_max_us"] == pytest.approx(20, abs=0.5)
    assert got["fall_delay_min_us"] == pytest.approx(20, abs=0.5)
    assert got["delay_spread_us"] == pytest.approx(30, abs=0.5)
    # a high pulse is shortened by rise minus fall, a low one lengthened
    assert got["single_high_min_us"] == pytest.approx(95, abs=0.5)
    assert got["single_high_max_us"] == pytest.approx(95, abs=0.5)
    assert got["double_high_min_us"] == pytest.approx(220, abs=0.5)
    assert got["single_low_min_us"] == pytest.approx(155, abs=0.5)
    assert got["double_low_max_us"] == pytest.approx(280, abs=0.5)
    assert result["extra_edges"] == 0
    assert result["missing_edges"] == 0


def test_swapped_lags_swap_the_widths(write_wave):
    got = figures(run(write_wave, burst(20e-6, 50e-6)))
    assert got["rise_delay_max_us"] == pytest.approx(20, abs=0.5)
    assert got["fall_delay_max_us"] == pytest.approx(50, abs=0.5)
    assert got["delay_spread_us"] == pytest.approx(30, abs=0.5)
    assert got["single_high_max_us"] == pytest.approx(155, abs=0.5)
    assert got["single_low_max_us"] == pytest.approx(95, abs=0.5)


def test_pattern_has_every_pulse_class(write_wave):
    # half-bits of 10110010: 1 00 11 0 1 00 1 0 11 00 1, twelve transitions, eleven pulses
    result = run(write_wave, burst(30e-6, 30e-6))
    counts = {key: len(value) for key, value in result["widths_us"].items()}
    assert counts == {(1, "high"): 4, (2, "high"): 2, (1, "low"): 2, (2, "low"): 3}
    assert len(result["delays_us"]["rise"]) == 6
    assert len(result["delays_us"]["fall"]) == 6


@pytest.mark.parametrize("rises", [[40e-6, 41e-6, 42e-6, 43e-6, 44e-6, 60e-6],
                                   [60e-6, 44e-6, 43e-6, 42e-6, 41e-6, 40e-6]],
                         ids=["worst last", "worst first"])
def test_worst_and_least_delay_in_both_orders(write_wave, rises):
    got = figures(run(write_wave, burst(rises, 20e-6)))
    assert got["rise_delay_max_us"] == pytest.approx(60, abs=0.5)
    assert got["rise_delay_min_us"] == pytest.approx(40, abs=0.5)
    assert got["delay_spread_us"] == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("rise, fall", [([10, 12], [70, 75]), ([70, 75], [10, 12])],
                         ids=["falls later", "rises later"])
def test_spread_either_way_round(rise, fall):
    # worst pair: 75 against 10
    assert decode.delay_spread(rise, fall) == 65
    assert decode.delay_spread(rise[::-1], fall[::-1]) == 65


# missing and extra edges

def test_dropped_edge_pair_is_missing_and_not_extra(write_wave):
    # DATA ignores the fall at the end of the first on half-bit and the next rise: it stays
    # high through the off half-bits, two transitions with no DATA edge
    result = run(write_wave, burst(30e-6, 30e-6, drop=(1, 2)))
    assert result["missing_edges"] == 2
    assert result["extra_edges"] == 0


def test_lone_dropped_edge_is_caught(write_wave):
    # the last rise is dropped: from there DATA toggles the wrong way, after the final fall
    result = run(write_wave, burst(30e-6, 30e-6, drop=(10,)))
    assert result["missing_edges"] == 1
    assert result["extra_edges"] == 1


def test_glitch_is_extra_and_not_missing(write_wave):
    glitch = START + 3 * HALF + 60e-6
    result = run(write_wave, burst(30e-6, 30e-6, glitches=(glitch, glitch + 2e-6)))
    assert result["extra_edges"] == 2
    assert result["missing_edges"] == 0


def test_swallowed_off_half_bit(write_wave):
    # DATA stays high through the single off half-bit of 10110010 (the sixth half-bit): its
    # fall and the next rise are missing, and the sampled decode loses the bit too
    result = run(write_wave, burst(30e-6, 30e-6, drop=(3, 4)))
    assert result["missing_edges"] == 2
    assert result["extra_edges"] == 0
    assert result["bit_errors"] > 0
    assert result["edge_bit_errors"] > 0


def test_edge_after_the_next_transition_answers_none():
    # envelope: rise 0, fall 10, rise 20, fall 30; DATA falls 12 after its fall, past the
    # next rise, and rises again at 23
    transitions = (np.array([0.0, 10.0, 20.0, 30.0]), np.array([True, False, True, False]))
    edges = (np.array([2.0, 22.0, 23.0, 32.0]), np.array([True, False, True, False]))
    assert decode.match_edges(transitions, edges) == [0, None, 2, 3]
    # on time it is taken
    edges = (np.array([2.0, 12.0, 23.0, 32.0]), np.array([True, False, True, False]))
    assert decode.match_edges(transitions, edges) == [0, 1, 2, 3]


def test_missing_is_not_counted_past_the_last_sample():
    # two transitions; the window ends before the second
    time = np.arange(0, 600e-6, 0.5e-6)
    envelope = ((time >= 200e-6) & (time < 400e-6)).astype(float)
    data = np.where(time >= 220e-6, VDD, 0.0)
    extra, missing = decode.edge_count(time, data, envelope, VDD / 2, 100e-6, 390e-6)[:2]
    assert (extra, missing) == (0, 0)
    extra, missing = decode.edge_count(time, data, envelope, VDD / 2, 100e-6, 450e-6)[:2]
    assert (extra, missing) == (0, 1)


def test_stuck_high_data_is_missing_every_edge(write_wave):
    columns = burst(30e-6, 30e-6)
    columns["v(data)"] = np.full_like(columns["time"], VDD)
    result = run(write_wave, columns)
    assert result["missing_edges"] == 11
    # the high level at READY is one edge that no transition takes
    assert result["extra_edges"] == 1
    assert result["edge_bit_errors"] == len(PATTERN)


def test_crossings_directions():
    time = np.arange(0, 10, 0.5)
    voltage = np.where((time > 2) & (time < 6), 1.0, 0.0)
    times, rising = crossings(time, voltage, 0.5, 0.0, 9.0)
    assert list(rising) == [True, False]
    assert times[0] == pytest.approx(2.25)
    assert times[1] == pytest.approx(5.75)
    times, rising = crossings(time, voltage, 0.5, 3.0, 9.0)
    assert list(times) == [3.0, pytest.approx(5.75)]
    assert list(rising) == [True, False]


# the host's edge-timing decode

def test_clean_burst_decodes_from_edges(write_wave):
    result = run(write_wave, burst(40e-6, 40e-6))
    assert result["edge_half_bits"] == "".join(map(str, halves(PATTERN)))
    assert result["edge_bit_errors"] == 0
    assert result["edge_width_errors"] == 0


def test_fast_hot_delays_fail_the_host_but_not_the_sampled_decode(write_wave):
    # rise 97 us and fall 39 us: a single on half-bit is 67 us wide, 0.54 of a half-bit
    result = run(write_wave, burst(97e-6, 39e-6))
    assert result["bit_errors"] == 0
    assert result["edge_width_errors"] > 0
    assert result["edge_bit_errors"] > 0
    assert figures(result)["single_high_max_us"] == pytest.approx(67, abs=0.5)


@pytest.mark.parametrize("rise, fall, errors", [
    (30e-6, 30e-6 + 0.24 * HALF, 0),
    (30e-6 + 0.24 * HALF, 30e-6, 0),
    (30e-6, 30e-6 + 0.27 * HALF, 1),
    (30e-6 + 0.27 * HALF, 30e-6, 1),
], ids=["long high within", "short high within", "long high out", "short high out"])
def test_tolerance_of_a_quarter_half_bit(write_wave, rise, fall, errors):
    result = run(write_wave, burst(rise, fall))
    assert (result["edge_bit_errors"] > 0) == bool(errors)


def test_classify():
    assert decode.classify(0.76 * HALF, HALF) == 1
    assert decode.classify(1.24 * HALF, HALF) == 1
    assert decode.classify(1.3 * HALF, HALF) is None
    assert decode.classify(1.51 * HALF, HALF) == 2
    assert decode.classify(2.49 * HALF, HALF) == 2
    assert decode.classify(0.7 * HALF, HALF) is None
    assert decode.classify(2.6 * HALF, HALF) is None


def test_glitch_before_the_burst_breaks_the_host_sync(write_wave):
    result = run(write_wave, burst(40e-6, 40e-6, glitches=(70e-6, 72e-6)))
    assert result["bit_errors"] == 0
    assert result["edge_bit_errors"] == len(PATTERN)


def test_pattern_starting_with_zero(write_wave):
    pattern = "01101001"
    result = run(write_wave, burst(40e-6, 40e-6, pattern=pattern), pattern)
    assert result["sent"] == pattern
    assert result["edge_bit_errors"] == 0
    assert result["missing_edges"] == 0


def test_inverted_data_fails_the_host(write_wave):
    columns = burst(40e-6, 40e-6)
    columns["v(data)"] = VDD - columns["v(data)"]
    result = run(write_wave, columns)
    assert result["edge_bit_errors"] > 0
    assert result["missing_edges"] > 0


# no READY, and what main prints

def test_no_ready_gives_no_edge_figures(write_wave):
    columns = burst(40e-6, 40e-6)
    columns["v(ready)"] = np.zeros_like(columns["time"])
    result = run(write_wave, columns)
    assert result["missing_edges"] is None
    assert result["edge_bit_errors"] == len(PATTERN)


def test_late_ready_fails_every_edge_bit(write_wave):
    result = run(write_wave, burst(40e-6, 40e-6, ready_at=START + 20e-6))
    assert result["edge_bit_errors"] == len(PATTERN)


def test_main_prints_edge_figures(write_wave, capsys, monkeypatch):
    path = write_wave("decode.dat", burst(50e-6, 20e-6, drop=(1, 2)))
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert decode.main(["--start-us", "100", "--bit-us", "250", "--bits", "8"]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert printed["missing_edges"] == "2"
    assert printed["extra_edges"] == "0"
    assert float(printed["rise_delay_max_us"]) == pytest.approx(50, abs=0.5)
    assert float(printed["fall_delay_min_us"]) == pytest.approx(20, abs=0.5)
    assert float(printed["delay_spread_us"]) == pytest.approx(30, abs=0.5)
    assert int(printed["edge_bit_errors"]) > 0


def test_main_without_ready_prints_no_missing_edges(write_wave, capsys, monkeypatch):
    columns = burst(40e-6, 40e-6)
    columns["v(ready)"] = np.zeros_like(columns["time"])
    path = write_wave("decode.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert decode.main(["--start-us", "100", "--bit-us", "250", "--bits", "8"]) == 0
    captured = capsys.readouterr()
    assert "missing_edges" not in captured.out
    assert "READY" in captured.err


def test_garbled_envelope_fails(write_wave):
    columns = burst(40e-6, 40e-6)
    columns["v(envelope)"] = np.ones_like(columns["time"])
    with pytest.raises(WaveformError):
        run(write_wave, columns)


def test_open_last_pulse_is_noted(write_wave):
    # the run ends 20 us after the last carrier's end, before DATA's fall 40 us after it
    result = run(write_wave, burst(40e-6, 40e-6, tail=20e-6))
    assert result["open_end"]
    assert result["edge_bit_errors"] == 0
    # the last transition lies past the last sampling instant: not missing
    assert result["missing_edges"] == 0
