import math

import numpy as np
import pytest

import threshold
from waveform import WaveformError

VDD = 1.2
SLOPE = 1e4       # volts per volt squared of pin amplitude
OFFSET = 2e-3


def record(offset=OFFSET, trip=4.5e-3, step=0.1e-6):
    """A filtered output that follows SLOPE*A^2 + OFFSET, holds of 0.4 and 0.8 mV, and a DATA
    that rises when the output passes trip on a ramp from 1.0 to 1.6 ms."""
    time = np.arange(0, 1.7e-3, step)
    amplitude = np.zeros_like(time)
    amplitude[(time >= 0.2e-3) & (time < 0.5e-3)] = 0.4e-3
    amplitude[(time >= 0.5e-3) & (time < 0.8e-3)] = 0.8e-3
    ramp = (time >= 1.0e-3) & (time < 1.6e-3)
    amplitude[ramp] = (time[ramp] - 1.0e-3) / 0.6e-3 * 1.0e-3
    carrier = amplitude * np.sin(2 * np.pi * 125e3 * time)
    output = SLOPE * amplitude ** 2 + offset
    data = np.where((output > trip) & (time > 0.9e-3), VDD, 0.0)
    if offset > trip:
        data = np.where(time > 0.1e-3, VDD, 0.0)
    return {
        "time": time,
        "v(inp)": 0.4 + carrier / 2,
        "v(inn)": 0.4 - carrier / 2,
        "v(xdut.filtp)": 1.0 + output / 2,
        "v(xdut.filtn)": 1.0 - output / 2,
        "v(data)": data,
        "v(ready)": np.where(time > 0.1e-3, VDD, 0.0),
    }


def measure(wave, holds=(0.49e-3, 0.79e-3)):
    return threshold.measure(wave, VDD, 0.15e-3, holds, (1.0e-3, 1.6e-3))


@pytest.mark.parametrize("holds", [(0.49e-3, 0.79e-3), (0.79e-3, 0.49e-3)])
def test_known_threshold(holds):
    result = measure(record(), holds)
    assert result["slope"] == pytest.approx(SLOPE, rel=1e-3)
    assert result["offset"] == pytest.approx(OFFSET, rel=1e-2)
    # sqrt((4.5 mV - 2 mV) / 1e4) = 0.5 mV
    assert result["threshold"] == pytest.approx(0.5e-3, rel=0.01)


def test_offset_beyond_trip_gives_a_negative_threshold():
    assert threshold.signed_threshold(SLOPE, 5e-3, 4.5e-3) == pytest.approx(
        -math.sqrt(0.5e-3 / SLOPE))


@pytest.mark.parametrize("points", [((0.4e-3, 3.6e-3), (0.8e-3, 8.4e-3))])
def test_fit_through_two_points(points):
    slope, offset = threshold.fit(points)
    assert slope == pytest.approx(SLOPE)
    assert offset == pytest.approx(2e-3)


def test_fit_refuses_swapped_holds():
    with pytest.raises(WaveformError):
        threshold.fit(((0.8e-3, 8.4e-3), (0.4e-3, 3.6e-3)))


def test_fit_refuses_a_falling_output():
    with pytest.raises(WaveformError):
        threshold.fit(((0.4e-3, 8.4e-3), (0.8e-3, 3.6e-3)))


def test_data_high_before_the_ramp_fails():
    with pytest.raises(WaveformError):
        measure(record(offset=5e-3))


def test_missing_ready_fails():
    wave = record()
    wave["v(ready)"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError):
        measure(wave)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_main_prints_the_threshold(write_wave, monkeypatch, capsys):
    path = write_wave("threshold.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert threshold.main(["--ready-by-us", "150", "--holds-us", "790", "490",
                           "--ramp-us", "1000", "1600"]) == 0
    assert float(figures(capsys.readouterr().out)["threshold_mv"]) == pytest.approx(0.5, rel=0.01)


def test_main_fails_when_ready_comes_late(write_wave, monkeypatch):
    path = write_wave("threshold.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert threshold.main(["--ready-by-us", "50", "--holds-us", "490", "790",
                           "--ramp-us", "1000", "1600"]) == 1


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "threshold.dat").write_text("garbage\n1 2 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert threshold.main(["--ready-by-us", "150", "--holds-us", "490", "790",
                           "--ramp-us", "1000", "1600"]) == 1
