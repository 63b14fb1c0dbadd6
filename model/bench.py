"""Command benches of the model: agreement with the transistors, and the bit error rate."""

import argparse
import math
import os
import sys

import numpy as np

import lfwake
import simulate
from lfwake import ModelError

BER_BITS = 30000
BER_AMPLITUDE = 0.6e-3
SEED = 1


def show(name, value):
    print(f"{name} = {value:.6g}")


def block_figures(blocks):
    """What the block runs gave, and the model's equations checked against them."""
    show("gain_gates", blocks.gain)
    show("gain_equation", lfwake.preamp_gain_equation(blocks))
    core_nut = blocks.bias_resistor * blocks.bias_current / math.log(lfwake.CORE_RATIO_K)
    for stage, measured in enumerate(blocks.stage_gains):
        show(f"stage{stage + 1}_gain", measured)
        show(f"stage{stage + 1}_equation", lfwake.stage_gain_equation(
            blocks.stage_currents[stage], blocks.bias_current, blocks.stage_loads[stage], blocks.bias_resistor,
            blocks.stage_nut[stage], core_nut, blocks.stage_output_resistances[stage]))
    show("tail_ua", blocks.tail_current * 1e6)
    show("load_kohm", blocks.load / 1e3)
    show("nut_mv", blocks.nut * 1e3)
    for number, (gates, level) in enumerate(zip(blocks.squarer_gates, blocks.squarer_levels), 1):
        law = blocks.load * lfwake.squarer_mean(gates, blocks.tail_current, blocks.nut)
        show(f"squarer_law_error{number}_pct", 100 * (law / level - 1))
    show("conversion_uv_per_mv2", blocks.load * lfwake.squarer_small_signal(1e-3, blocks.tail_current, blocks.nut) * 1e6)
    show("unit_mv", lfwake.unit(blocks) * 1e3)
    show("unit_na", lfwake.unit(blocks) / blocks.load * 1e9)
    show("threshold_units", blocks.threshold_step / lfwake.unit(blocks))
    show("comparator_null_mv", lfwake.comparator_null(blocks) * 1e3)
    show("hysteresis_mv", (blocks.trip_rise - blocks.trip_fall) * 1e3)
    show("pole_low_khz", blocks.pole_low / 1e3)
    show("pole_high_khz", blocks.pole_high / 1e3)
    thermal = math.sqrt(4 * lfwake.BOLTZMANN * blocks.kelvin * blocks.rhigh_resistance)
    show("rhigh_noise_ratio", blocks.rhigh_noise / thermal)
    show("gate_noise_in_nv", np.interp(lfwake.CARRIER_HZ, *np.transpose(blocks.gate_noise)) / blocks.gain * 1e9)
    show("filter_noise_uv_rms", lfwake.noise_rms(blocks.filter_noise, 100, 1e6) * 1e6)
    code, residue = lfwake.calibrate(blocks)
    show("trim_code", code)
    show("residue_units", residue / lfwake.unit(blocks))
    show("offset_mv", (lfwake.filter_level(blocks, lfwake.MID_SCALE - 0.5) - lfwake.comparator_null(blocks)) * 1e3)


def model_bench(setting):
    blocks, block_seconds = simulate.block_parameters(setting)
    blocks.write(setting["folder"] / "blocks.json")
    block_figures(blocks)
    model = lfwake.threshold(blocks)
    transistors, deck_seconds = simulate.transistor_threshold(setting)
    show("threshold_mv", model * 1e3)
    show("transistor_threshold_mv", transistors * 1e3)
    show("threshold_error_pct", 100 * abs(model / transistors - 1))
    show("block_cpu_s", block_seconds)
    show("threshold_cpu_s", deck_seconds)


def ber_bench(setting):
    blocks, block_seconds = simulate.block_parameters(setting)
    blocks.write(setting["folder"] / "blocks.json")
    block_figures(blocks)
    show("threshold_mv", lfwake.threshold(blocks) * 1e3)
    rng = np.random.default_rng(SEED)
    bits = rng.integers(0, 2, BER_BITS)
    started = os.times()
    errors = lfwake.burst_record(blocks, bits, BER_AMPLITUDE, rng)
    ended = os.times()
    show("bits", BER_BITS)
    show("bit_errors", errors)
    show("bit_error_rate", errors / BER_BITS)
    show("block_cpu_s", block_seconds)
    show("record_cpu_s", ended.user - started.user)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "ber"])
    args = parser.parse_args(argv)
    try:
        setting = simulate.environment()
        (model_bench if args.bench == "model" else ber_bench)(setting)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
