"""Behavioural model of the LF wake-up receiver, with its parameters from block simulations."""

import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import decode  # noqa: E402
import threshold as threshold_tool  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CARRIER_HZ = 125e3
COIL_Q = 20
CODE_BITS = 6
MID_SCALE = 1 << (CODE_BITS - 1)
LAST_CODE = (1 << CODE_BITS) - 1
CORE_RATIO_K = 8
BIT_SECONDS = 250e-6
HELD_AMPLITUDES = (0.4e-3, 0.8e-3)
RAMP_VOLTS_PER_SECOND = 1.4


class ModelError(Exception):
    pass


@dataclass
class Blocks:
    """One corner's block figures, in volts, amperes, ohms and hertz."""

    corner: str
    vdd: float
    kelvin: float
    gain: float
    tail_current: float
    load: float
    nut: float
    level_code0: float
    level_mid: float
    level_last: float
    threshold_step: float
    trip_up: float
    trip_down: float
    trip_rise: float
    trip_fall: float
    pole_low: float
    pole_high: float
    bias_current: float
    bias_resistor: float
    stage_currents: list
    stage_loads: list
    stage_nut: list
    stage_output_resistances: list
    stage_gains: list
    coupling_losses: list
    squarer_pins: list
    squarer_gates: list
    squarer_levels: list
    gate_noise: list
    filter_noise: list
    rhigh_resistance: float
    rhigh_noise: float

    def write(self, path):
        Path(path).write_text(json.dumps(self.__dict__, indent=1))

    @classmethod
    def read(cls, path):
        try:
            raw = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read block parameters {path}: {error}") from error
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in raw]
        if missing:
            raise ModelError(f"{path}: missing {', '.join(missing)}")
        blocks = cls(**{name: raw[name] for name in names})
        blocks.check()
        return blocks

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.type is float and not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"{field.name} is not a finite number: {value!r}")
        positive = ["gain", "tail_current", "load", "nut", "threshold_step", "pole_low", "pole_high",
                    "bias_current", "bias_resistor", "kelvin"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive: {getattr(self, name)}")
        if not self.level_code0 > self.level_mid > self.level_last:
            raise ModelError("the filter level does not fall with the trim code")
        if not self.trip_rise > self.trip_fall:
            raise ModelError("the comparator's rising trip is not above its falling trip")
        for name in ("gate_noise", "filter_noise"):
            spectrum = np.asarray(getattr(self, name), dtype=float)
            if spectrum.ndim != 2 or spectrum.shape[1] != 2 or len(spectrum) < 4 or np.any(spectrum <= 0):
                raise ModelError(f"{name} is not a table of positive frequency and density pairs")


# preamplifier

def stage_gain_equation(drain_current, bias_current, load, bias_resistor, pair_nut, core_nut, output_resistance):
    """(I_D/I_B)*(R_L/R_B)*ln K, with the pair's n*U_T against the core's and the pair's own
    output resistance across R_L."""
    ratio = (drain_current / bias_current) * (load / bias_resistor) * math.log(CORE_RATIO_K)
    return ratio * core_nut / pair_nut * output_resistance / (output_resistance + load)


def preamp_gain_equation(blocks):
    """Pins to multiplier gates: both stages by the equation, with the couplers' and followers'
    losses from the block run. The core's n*U_T is I_B*R_B/ln K."""
    core_nut = blocks.bias_current * blocks.bias_resistor / math.log(CORE_RATIO_K)
    gain = 1.0
    for current, load, nut, output in zip(blocks.stage_currents, blocks.stage_loads, blocks.stage_nut,
                                          blocks.stage_output_resistances):
        gain *= stage_gain_equation(current, blocks.bias_current, load, blocks.bias_resistor, nut, core_nut, output)
    for loss in blocks.coupling_losses:
        gain *= loss
    return gain


# squarer

def squarer_current(gate_voltage, tail_current, nut):
    """Differential output current of the weak-inversion squarer for an instantaneous
    differential gate voltage v: I_T*tanh^2(v/(4nU_T))."""
    return tail_current * np.tanh(np.asarray(gate_voltage) / (4 * nut)) ** 2


def squarer_mean(peak, tail_current, nut, phases=512):
    """Mean output current for a sine of the given peak at the gates."""
    phase = (np.arange(phases) + 0.5) / phases * 2 * np.pi
    return float(np.mean(squarer_current(peak * np.sin(phase), tail_current, nut)))


def squarer_small_signal(peak, tail_current, nut):
    """I_T*V^2/(32(nU_T)^2)."""
    return tail_current * peak ** 2 / (32 * nut ** 2)


def filter_signal(blocks, pin_peak):
    """Mean differential level at the comparator input that a carrier of pin_peak adds."""
    return blocks.load * squarer_mean(blocks.gain * pin_peak, blocks.tail_current, blocks.nut)


# trim and search

def code_step(blocks):
    """Filter level per trim code: two units, one taken from each side."""
    return (blocks.level_code0 - blocks.level_last) / LAST_CODE


def unit(blocks):
    return code_step(blocks) / 2


def filter_level(blocks, code, offset=0.0, threshold_on=False):
    """Level at the comparator input with no carrier, for a trim code and an extra offset."""
    level = blocks.level_code0 - code * code_step(blocks) + offset
    if threshold_on:
        level -= blocks.threshold_step
    return level


def comparator_null(blocks):
    """Static trip with hysteresis off: the mean of the rising and falling trips on the ramp."""
    return (blocks.trip_up + blocks.trip_down) / 2


def comparator_lag(blocks):
    """Half the spread between the ramp's rising and falling trips with hysteresis off, which is
    the comparator's delay times the ramp rate."""
    return (blocks.trip_up - blocks.trip_down) / 2


def search(comparator_high):
    """The calibration logic's search: from the top bit, a trial bit stays set when the comparator
    answers high."""
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if comparator_high(trial):
            code = trial
    return code


def calibrate(blocks, offset=0.0, null_shift=0.0):
    """Trim code that the search finds, and its residue above the comparator's null."""
    null = comparator_null(blocks) + null_shift
    code = search(lambda trial: filter_level(blocks, trial, offset) > null)
    return code, filter_level(blocks, code, offset) - null


# threshold

def trip_signal(blocks, code, offset=0.0):
    """Filtered signal needed for DATA to rise, after the threshold step is switched in."""
    return blocks.trip_rise - filter_level(blocks, code, offset, threshold_on=True)


def amplitude_for(blocks, signal, high=20e-3):
    """Pin amplitude whose mean filtered signal equals signal, by bisection."""
    if signal <= 0:
        return 0.0
    if filter_signal(blocks, high) < signal:
        raise ModelError("no pin amplitude up to 20 mV reaches the trip level")
    low = 0.0
    for _ in range(60):
        middle = (low + high) / 2
        if filter_signal(blocks, middle) < signal:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def threshold(blocks, offset=0.0, code=None, trip_shift=0.0):
    """Input threshold as the threshold deck takes it: the filtered output at the two held
    amplitudes gives V = a*A^2 + b, and the trip level then gives sqrt((V_trip - b)/a)."""
    if code is None:
        code, _ = calibrate(blocks, offset)
    rest = filter_level(blocks, code, offset, threshold_on=True)
    points = [(amplitude, rest + filter_signal(blocks, amplitude)) for amplitude in HELD_AMPLITUDES]
    slope, intercept = threshold_tool.fit(points)
    return threshold_tool.signed_threshold(slope, intercept, blocks.trip_rise + trip_shift)


# filter

def filter_poles(dc_transimpedance, response):
    """Two real poles from the DC transimpedance and one complex response at f:
    Z0/Z(jw) = 1 - w^2/(p1 p2) + jw(1/p1 + 1/p2), poles in rad/s."""
    value, frequency = response
    omega = 2 * math.pi * frequency
    ratio = dc_transimpedance / value
    product = omega ** 2 / (1 - ratio.real)
    total = ratio.imag / omega * product
    discriminant = total ** 2 - 4 * product
    if not (product > 0 and total > 0 and discriminant >= 0):
        raise ModelError(f"the filter's response at {frequency:g} Hz does not fit two real poles")
    root = math.sqrt(discriminant)
    return (total - root) / 2 / (2 * math.pi), (total + root) / 2 / (2 * math.pi)


def filter_response(blocks, frequency):
    frequency = np.asarray(frequency, dtype=float)
    return 1 / ((1 + 1j * frequency / blocks.pole_low) * (1 + 1j * frequency / blocks.pole_high))


# coil

def ring_down_tau(q=COIL_Q, frequency=CARRIER_HZ):
    """Envelope time constant of the tuned coil, 2Q/w."""
    return 2 * q / (2 * math.pi * frequency)


def late_by(amplitude, threshold_amplitude, tau=None):
    """How long an envelope falling from amplitude stays above the threshold: tau*ln(A/A_th)."""
    tau = ring_down_tau() if tau is None else tau
    if amplitude <= threshold_amplitude:
        return 0.0
    return tau * math.log(amplitude / threshold_amplitude)


def envelope(keying, samples_per_half_bit, amplitude, half_bit, tau=None):
    """Pin amplitude of the tank, which follows the keyed drive as a first-order response."""
    tau = ring_down_tau() if tau is None else tau
    within = np.arange(samples_per_half_bit) * (half_bit / samples_per_half_bit)
    decay = np.exp(-within / tau)
    start = 0.0
    pieces = []
    for key in keying:
        target = amplitude * key
        pieces.append(target + (start - target) * decay)
        start = target + (start - target) * math.exp(-half_bit / tau)
    return np.concatenate(pieces)


# noise

def shaped_noise(rng, count, sample_rate, spectrum):
    """Gaussian samples whose one-sided density follows spectrum, (frequency, V/sqrt(Hz)) pairs,
    interpolated in log-log and held at its ends."""
    table = np.asarray(spectrum, dtype=float)
    frequencies = np.fft.rfftfreq(count, 1 / sample_rate)
    log_density = np.interp(np.log(np.maximum(frequencies, table[0, 0])), np.log(table[:, 0]),
                            np.log(table[:, 1]))
    white = np.fft.rfft(rng.standard_normal(count))
    return np.fft.irfft(white * np.exp(log_density) * math.sqrt(sample_rate / 2), count)


def noise_rms(spectrum, low, high):
    table = np.asarray(spectrum, dtype=float)
    grid = np.geomspace(low, high, 2000)
    density = np.exp(np.interp(np.log(grid), np.log(table[:, 0]), np.log(table[:, 1])))
    return math.sqrt(float(np.trapezoid(density ** 2, grid)))


# long records

def comparator(level, rise, fall):
    """Comparator with hysteresis: high above rise, low below fall, else as before (starts low)."""
    event = np.where(level > rise, 1, np.where(level < fall, 0, -1))
    index = np.where(event >= 0, np.arange(len(event)), -1)
    index = np.maximum.accumulate(index)
    return np.where(index >= 0, event[np.maximum(index, 0)], 0)


def manchester(bits):
    """Carrier state of each half-bit: a one is carrier then none."""
    bits = np.asarray(bits, dtype=int)
    return np.column_stack([bits, 1 - bits]).ravel()


def burst_record(blocks, bits, amplitude, rng, code=None, offset=0.0, noise=True,
                 samples_per_period=16, chunk_bits=200, guard_bits=4):
    """Bit errors of a Manchester record decoded by the rule of the decode bench.

    The pins follow the tank's envelope, the gates add the preamplifier's noise, the squarer is
    the tanh^2 law, the two poles filter it and the multiplier's own noise is added at the
    comparator input. Chunks are filtered in the frequency domain with a guard before each."""
    if code is None:
        code, _ = calibrate(blocks, offset)
    half_bit = BIT_SECONDS / 2
    sample_rate = samples_per_period * CARRIER_HZ
    per_half = int(round(half_bit * sample_rate))
    rest = filter_level(blocks, code, offset, threshold_on=True)
    null_lag = comparator_lag(blocks)
    rise, fall = blocks.trip_rise - null_lag, blocks.trip_fall + null_lag
    keying = manchester(bits)
    pins = envelope(keying, per_half, amplitude, half_bit)
    errors = 0
    for first in range(0, len(bits), chunk_bits):
        last = min(first + chunk_bits, len(bits))
        start = max(0, first - guard_bits) * 2 * per_half
        stop = last * 2 * per_half
        count = stop - start
        time = np.arange(start, stop) / sample_rate
        gates = blocks.gain * pins[start:stop] * np.sin(2 * np.pi * CARRIER_HZ * time)
        if noise:
            gates = gates + shaped_noise(rng, count, sample_rate, blocks.gate_noise)
        current = squarer_current(gates, blocks.tail_current, blocks.nut)
        frequencies = np.fft.rfftfreq(count, 1 / sample_rate)
        level = rest + np.fft.irfft(np.fft.rfft(blocks.load * current) * filter_response(blocks, frequencies), count)
        if noise:
            level = level + shaped_noise(rng, count, sample_rate, blocks.filter_noise)
        data = comparator(level, rise, fall).astype(float)
        keep = first * 2 * per_half - start
        record_start = time[keep]
        count_half = 2 * (last - first)
        sent = keying[2 * first:2 * last]
        got = decode.received(time, data, record_start, half_bit, count_half, decode.SAMPLE_POINT, 0.5)
        errors += decode.bit_errors(sent, got)
    return errors
