import numpy as np
import pytest

import decode
from waveform import WaveformError

VDD = 1.2
START = 100e-6
BIT = 250e-6
PATTERN = "10110010"


def burst(lags, pattern=PATTERN, step=0.5e-6):
    """Envelope and a DATA that follows each half-bit after its own lag (seconds)."""
    halves = [h for b in pattern for h in ((1, 0) if b == "1" else (0, 1))]
    time = np.arange(0, START + len(halves) * BIT / 2 + 300e-6, step)
    envelope = np.zeros_like(time)
    data = np.zeros_like(time)
    for k, level in enumerate(halves):
        t0 = START + k * BIT / 2
        envelope[(time >= t0) & (time < t0 + BIT / 2)] = level
        lag = lags[k] if k < len(lags) else lags[-1]
        data[time >= t0 + lag] = level * VDD
    ready = np.where(time > 50e-6, VDD, 0.0)
    return {"time": time, "v(data)": data, "v(ready)": ready, "v(envelope)": envelope}


def run(write_wave, columns):
    path = write_wave("decode.dat", columns)
    return decode.decode(str(path), START, BIT, len(PATTERN), VDD)


def test_clean_burst_decodes(write_wave):
    result = run(write_wave, burst([20e-6]))
    assert result["sent"] == PATTERN
    assert result["received"] == PATTERN
    assert result["bit_errors"] == 0
    # a lag of 20 us opens the window from 0.16 to 1.16 of a 125 us half-bit
    assert result["window_us"] == pytest.approx(125.0, abs=1.5)


def test_late_data_fails_at_the_sample_point(write_wave):
    # a lag of 0.95 of a half-bit reads the previous level at 0.9
    result = run(write_wave, burst([0.95 * BIT / 2]))
    assert result["bit_errors"] > 0
    assert result["window_us"] == 0.0


def test_inverted_data_fails_every_bit(write_wave):
    columns = burst([20e-6])
    columns["v(data)"] = VDD - columns["v(data)"]
    result = run(write_wave, columns)
    assert result["bit_errors"] == len(PATTERN)


def test_stuck_output_fails_every_bit(write_wave):
    columns = burst([20e-6])
    columns["v(data)"] = np.full_like(columns["time"], VDD)
    assert run(write_wave, columns)["bit_errors"] == len(PATTERN)


@pytest.mark.parametrize("order", [(10e-6, 60e-6), (60e-6, 10e-6)])
def test_window_is_set_by_the_worst_half_bit(write_wave, order):
    lags = [order[0]] * 8 + [order[1]] * 8
    result = run(write_wave, burst(lags))
    # the later lag, 60 us, bounds the window from below at 0.48 and the earlier, 10 us,
    # bounds it from above at 1.08: 0.6 of a half-bit
    assert result["window_us"] == pytest.approx(0.6 * 125.0, abs=1.5)


def test_ready_after_burst_start_counts_every_bit(write_wave):
    columns = burst([20e-6])
    columns["v(ready)"] = np.where(columns["time"] > START + 10e-6, VDD, 0.0)
    assert run(write_wave, columns)["bit_errors"] == len(PATTERN)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        decode.decode(str(tmp_path / "none.dat"), START, BIT, 8, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "decode.dat"
    path.write_text("time v(data) v(ready) v(envelope)\n0 0 0 0\n1e-6 0 x 0\n")
    with pytest.raises(WaveformError):
        decode.decode(str(path), START, BIT, 8, VDD)


def test_missing_vector_fails(write_wave):
    columns = burst([20e-6])
    del columns["v(envelope)"]
    with pytest.raises(WaveformError):
        run(write_wave, columns)


def test_short_run_fails(write_wave):
    columns = {k: v[:1000] for k, v in burst([20e-6]).items()}
    with pytest.raises(WaveformError):
        run(write_wave, columns)


def test_main_prints_figures(write_wave, capsys, monkeypatch):
    path = write_wave("decode.dat", burst([20e-6]))
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert decode.main(["--start-us", "100", "--bit-us", "250", "--bits", "8"]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "pattern sent 10110010, bits received 10110010" in out


def test_main_fails_without_the_supply(write_wave, monkeypatch):
    path = write_wave("decode.dat", burst([20e-6]))
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert decode.main(["--start-us", "100", "--bit-us", "250", "--bits", "8"]) == 1



def toggled(time, toggles, high_at_start=False):
    level = np.full_like(time, VDD if high_at_start else 0.0)
    for t in toggles:
        level[time >= t] = VDD - level[time >= t]
    return level


# envelope on at 200 us and off at 400 us; READY at 100 us
EDGE_TIME = np.arange(0, 600e-6, 0.1e-6)
ENVELOPE = toggled(EDGE_TIME, [200e-6, 400e-6]) / VDD


def extra(data_toggles, high_at_start=False, ready_at=100e-6, end=550e-6):
    data = toggled(EDGE_TIME, data_toggles, high_at_start)
    return decode.extra_edges(EDGE_TIME, data, ENVELOPE, VDD / 2, ready_at, end)


def test_clean_edges_are_not_extra():
    assert extra([220e-6, 430e-6]) == 0


@pytest.mark.parametrize("toggles", [
    [220e-6, 221e-6, 222e-6, 430e-6],
    [220e-6, 430e-6, 431e-6, 432e-6],
], ids=["rising then falling", "falling then rising"])
def test_burst_of_three_counts_two_extra(toggles):
    assert extra(toggles) == 2


def test_bursts_on_both_edges_add():
    assert extra([220e-6, 221e-6, 222e-6, 430e-6, 431e-6, 432e-6, 433e-6,
                  434e-6]) == 6


def test_missed_transitions_are_not_negative_extra_edges():
    assert extra([]) == 0


def test_high_data_at_ready_counts():
    # high at READY and its fall: two edges that the envelope does not make
    assert extra([150e-6, 220e-6, 430e-6], high_at_start=True) == 2


def test_edges_before_ready_are_not_counted():
    assert extra([50e-6, 60e-6, 220e-6, 430e-6]) == 0


def test_edges_after_the_end_are_not_counted():
    # the envelope's fall at 400 us lies outside a window ending at 390 us, and so does DATA's
    assert extra([220e-6, 430e-6], end=390e-6) == 0
    # and a DATA fall late past the end does not count as a missing edge
    assert extra([220e-6], end=390e-6) == 0


def test_decode_reports_extra_edges(write_wave):
    assert "extra_edges" in run(write_wave, burst([20e-6]))


def test_no_ready_gives_no_edge_count(write_wave):
    columns = burst([20e-6])
    columns["v(ready)"] = np.zeros_like(columns["time"])
    assert run(write_wave, columns)["extra_edges"] is None


def test_restart_counts_from_the_last_ready(write_wave):
    # READY rises, falls in a dip and rises again before the burst; DATA toggles while it is low
    columns = burst([20e-6])
    time = columns["time"]
    columns["v(ready)"] = np.where((time > 20e-6) & (time < 40e-6) | (time > 80e-6), VDD, 0.0)
    columns["v(data)"] = np.where((time > 50e-6) & (time < 60e-6), VDD, columns["v(data)"])
    result = run(write_wave, columns)
    assert result["ready_us"] == pytest.approx(80, abs=1)
    assert result["extra_edges"] == run(write_wave, burst([20e-6]))["extra_edges"]
    assert result["bit_errors"] == 0


def test_ready_after_the_burst_start_is_not_taken_as_a_restart(write_wave):
    columns = burst([20e-6])
    time = columns["time"]
    columns["v(ready)"] = np.where((time > 20e-6) & (time < 40e-6) | (time > 150e-6), VDD, 0.0)
    assert run(write_wave, columns)["ready_us"] == pytest.approx(20, abs=1)
