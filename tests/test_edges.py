import numpy as np
import pytest

import edges
from waveform import WaveformError

VDD = 1.2


def wave(toggles, high_at_start=False, length=3e-3, step=1e-6):
    time = np.arange(0, length, step)
    level = np.full_like(time, VDD if high_at_start else 0.0)
    for t in toggles:
        level[time >= t] = VDD - level[time >= t]
    return time, level


def test_quiet_output_has_no_edge():
    time, data = wave([])
    assert edges.count_edges(time, data, VDD / 2, 0.5e-3, 2e-3) == 0


def test_pulse_counts_two_edges():
    time, data = wave([1.0e-3, 1.1e-3])
    assert edges.count_edges(time, data, VDD / 2, 0.5e-3, 2e-3) == 2


def test_high_level_at_start_counts_as_an_edge():
    time, data = wave([], high_at_start=True)
    assert edges.count_edges(time, data, VDD / 2, 0.5e-3, 2e-3) == 1


def test_edges_outside_window_are_not_counted():
    time, data = wave([0.2e-3, 0.3e-3, 2.7e-3])
    assert edges.count_edges(time, data, VDD / 2, 0.5e-3, 2e-3) == 0


def test_window_past_the_run_fails():
    time, data = wave([], length=1e-3)
    with pytest.raises(WaveformError):
        edges.count_edges(time, data, VDD / 2, 0.5e-3, 2e-3)


def test_main_fails_without_ready(write_wave, monkeypatch):
    time, data = wave([])
    path = write_wave("quiet.dat", {"time": time, "v(data)": data, "v(ready)": 0 * data})
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    assert edges.main(["--window-us", "2000", "--ready-by-us", "1000"]) == 1


def test_main_counts_from_ready(write_wave, monkeypatch, capsys):
    time, data = wave([1.5e-3])
    ready = np.where(time > 0.4e-3, VDD, 0.0)
    path = write_wave("quiet.dat", {"time": time, "v(data)": data, "v(ready)": ready})
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert edges.main(["--window-us", "2000", "--ready-by-us", "1000"]) == 0
    assert "edges = 1" in capsys.readouterr().out
