import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import lfwake  # noqa: E402
import records  # noqa: E402
from lfwake import ModelError  # noqa: E402

TAIL = 1e-6
NUT = 30e-3
STEP = 0.6e-3


def blocks(**changes):
    """A corner with round figures: 0.6 mV a code, a null at 0, 7 units of threshold."""
    flat = [[f, 1e-6] for f in (1e2, 1e3, 1e4, 1e5, 1e6, 4e6)]
    values = dict(
        corner="tt", vdd=1.2, kelvin=300.15, gain=28.0, tail_current=TAIL, load=400e3, nut=NUT,
        level_code0=31.5 * STEP, level_mid=0.5 * STEP, level_last=-31.5 * STEP,
        threshold_step=3.5 * STEP, trip_up=0.1e-3, trip_down=-0.1e-3, trip_rise=0.7e-3, trip_fall=-0.5e-3,
        pole_low=15e3, pole_high=45e3, bias_current=250e-9, bias_resistor=270e3,
        stage_currents=[1e-6, 0.5e-6], stage_loads=[250e3, 500e3], stage_nut=[31e-3, 31e-3],
        stage_output_resistances=[1e6, 2e6], stage_gains=[6.5, 6.3], coupling_losses=[0.94, 0.93, 0.97, 0.83],
        squarer_pins=[0.4e-3, 0.8e-3], squarer_gates=[11.2e-3, 22.4e-3], squarer_levels=[1.8e-3, 7.1e-3],
        gate_noise=flat, filter_noise=flat, rhigh_resistance=300e3, rhigh_noise=70e-9)
    values.update(changes)
    return lfwake.Blocks(**values)


# squarer

def test_squarer_small_amplitude_follows_the_formula():
    peak = 1e-3
    assert lfwake.squarer_mean(peak, TAIL, NUT) == pytest.approx(TAIL * peak ** 2 / (32 * NUT ** 2), rel=1e-3)
    assert lfwake.squarer_mean(2 * peak, TAIL, NUT) == pytest.approx(4 * lfwake.squarer_mean(peak, TAIL, NUT), rel=1e-3)


def test_squarer_saturates_as_tanh_squared():
    assert lfwake.squarer_current(0.0, TAIL, NUT) == 0
    assert lfwake.squarer_current(-0.05, TAIL, NUT) == pytest.approx(lfwake.squarer_current(0.05, TAIL, NUT))
    assert lfwake.squarer_current(4 * NUT, TAIL, NUT) == pytest.approx(TAIL * math.tanh(1) ** 2)
    assert lfwake.squarer_current(1.0, TAIL, NUT) == pytest.approx(TAIL, rel=1e-6)
    assert lfwake.squarer_mean(30e-3, TAIL, NUT) < lfwake.squarer_small_signal(30e-3, TAIL, NUT)


# search and threshold

def test_search_takes_the_largest_code_with_the_comparator_high():
    for target in (0, 1, 7, 16, 31, 32, 62, 63):
        assert lfwake.search(lambda code: code <= target) == target


def test_search_code_for_a_known_offset():
    corner = blocks()
    assert lfwake.calibrate(corner)[0] == 31
    assert lfwake.calibrate(corner, offset=1.25e-3)[0] == 33
    assert lfwake.calibrate(corner, offset=-1.25e-3)[0] == 29
    code, residue = lfwake.calibrate(corner, offset=0.2e-3)
    assert code == 31 and residue == pytest.approx(0.5e-3)
    assert lfwake.calibrate(corner, offset=20e-3)[0] == 63
    assert lfwake.calibrate(corner, offset=-20e-3)[0] == 0
    assert lfwake.calibrate(corner, offset=30e-3)[0] == 63


def test_residue_is_one_sided():
    corner = blocks()
    for offset in np.linspace(-8e-3, 8e-3, 97):
        _, residue = lfwake.calibrate(corner, offset=offset)
        assert 0 <= residue < STEP + 1e-12


def test_threshold_from_the_trip_level():
    corner = blocks()
    code, residue = lfwake.calibrate(corner)
    signal = corner.trip_rise + corner.threshold_step - residue - lfwake.comparator_null(corner)
    assert lfwake.trip_signal(corner, code) == pytest.approx(signal)
    amplitude = lfwake.amplitude_for(corner, signal)
    assert lfwake.filter_signal(corner, amplitude) == pytest.approx(signal, rel=1e-6)
    small = math.sqrt(signal * 32 * NUT ** 2 / (corner.load * TAIL)) / corner.gain
    assert lfwake.threshold(corner) == pytest.approx(small, rel=0.03)
    assert lfwake.threshold(corner, offset=0.2e-3, code=31) < lfwake.threshold(corner, code=31)
    assert lfwake.threshold(corner, offset=-0.2e-3, code=31) > lfwake.threshold(corner, code=31)


# filter

def test_filter_poles_recovered_from_one_response():
    low, high = 2 * math.pi * 15e3, 2 * math.pi * 45e3
    omega = 2 * math.pi * 20e3
    response = 800e3 / ((1 + 1j * omega / low) * (1 + 1j * omega / high))
    assert lfwake.filter_poles(800e3, (response, 20e3)) == pytest.approx((15e3, 45e3), rel=1e-9)


# coil

def test_ring_down_time():
    tau = lfwake.ring_down_tau()
    assert tau == pytest.approx(2 * 20 / (2 * math.pi * 125e3))
    assert tau == pytest.approx(50.93e-6, rel=1e-3)
    assert lfwake.late_by(10e-3, 0.5e-3) == pytest.approx(tau * math.log(20))
    assert lfwake.late_by(0.4e-3, 0.5e-3) == 0


def test_envelope_rings_down_with_tau():
    half_bit = 125e-6
    samples = 1250
    pins = lfwake.envelope([1, 1, 1, 0], samples, 1e-3, half_bit)
    step = half_bit / samples
    assert pins[3 * samples - 1] == pytest.approx(1e-3, rel=1e-3)
    one_tau = 3 * samples + int(round(lfwake.ring_down_tau() / step))
    assert pins[one_tau] == pytest.approx(pins[3 * samples] / math.e, rel=1e-2)


# records

def test_comparator_hysteresis():
    level = np.array([0.0, 0.6, 0.8, 0.6, 0.0, -0.6, 0.0, 0.8])
    assert lfwake.comparator(level, 0.7, -0.5).tolist() == [0, 0, 1, 1, 1, 0, 0, 1]


def test_record_decodes_above_and_fails_below_the_threshold():
    corner = blocks()
    rng = np.random.default_rng(1)
    bits = rng.integers(0, 2, 40)
    assert lfwake.burst_record(corner, bits, 1.5e-3, rng, noise=False) == 0
    assert lfwake.burst_record(corner, bits, 0.0, rng, noise=False) == 40


def test_record_is_seeded():
    corner = blocks()
    bits = np.random.default_rng(2).integers(0, 2, 60)
    amplitude = lfwake.threshold(corner) * 1.05
    first = lfwake.burst_record(corner, bits, amplitude, np.random.default_rng(3))
    second = lfwake.burst_record(corner, bits, amplitude, np.random.default_rng(3))
    assert first == second


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    blocks().write(path)
    assert lfwake.Blocks.read(path) == blocks()


@pytest.mark.parametrize("garble", [
    lambda raw: raw.pop("gain"),
    lambda raw: raw.update(gain="28"),
    lambda raw: raw.update(nut=float("nan")),
    lambda raw: raw.update(tail_current=-1e-6),
    lambda raw: raw.update(level_code0=-1e-3),
    lambda raw: raw.update(trip_rise=-1e-3),
    lambda raw: raw.update(gate_noise=[[1e3, 1e-6]]),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    raw = json.loads(json.dumps(blocks().__dict__))
    garble(raw)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ModelError):
        lfwake.Blocks.read(path)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"gain": 28.0, ')
    with pytest.raises(ModelError):
        lfwake.Blocks.read(path)
    with pytest.raises(ModelError):
        lfwake.Blocks.read(tmp_path / "none.json")


# threshold deck's mismatch samples

CASES = Path(__file__).resolve().parent / "cases" / "records"


def test_chain_record_codes_and_thresholds(capsys):
    records.chain_record(CASES / "two")
    out = capsys.readouterr().out
    # samples in numeric order, the lowest code and threshold second
    assert out.index("sample_1:") < out.index("sample_2:") < out.index("sample_10:")
    assert "3 of 3 samples: codes 20 to 40, sigma 10.00 codes" in out
    assert "threshold 0.400 to 0.500 mV, mean 0.450, sigma 0.050 mV" in out


@pytest.mark.parametrize("case", ["garbled", "stopped", "empty", "absent"])
def test_chain_record_fails_on_a_bad_or_missing_sample(case):
    with pytest.raises(ModelError):
        records.chain_record(CASES / case)


def test_chain_command_fails_when_a_run_fails():
    assert records.main(["chain", str(CASES / "two"), str(CASES / "stopped")]) == 1
    assert records.main(["chain", str(CASES / "two")]) == 0
