"""Long records of the model: calibrated threshold over offset draws, frozen code against
temperature, input range against amplitude; and the codes and thresholds of the threshold deck's
mismatch samples."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import lfwake
from lfwake import ModelError

DECODE_PATTERN = [1, 0, 1, 1, 0, 0, 1, 0]
RANGE_AMPLITUDES = (1e-3, 2e-3, 3e-3, 10e-3, 30e-3, 100e-3)
WINDOW = (0.3e-3, 0.8e-3)


def static_fall(blocks):
    return blocks.trip_fall + lfwake.comparator_lag(blocks)


def static_rise(blocks):
    return blocks.trip_rise - lfwake.comparator_lag(blocks)


def sample_offsets(samples):
    """Offset at the comparator input of each mismatch sample: the level halfway between codes
    31 and 32 against the comparator's null, and the code that the search finds there."""
    offsets = []
    for blocks in samples:
        offset = lfwake.filter_level(blocks, lfwake.MID_SCALE - 0.5) - lfwake.comparator_null(blocks)
        offsets.append(offset)
        print(f"sample: offset {offset * 1e3:+.3f} mV, code {lfwake.calibrate(blocks)[0]}, "
              f"threshold {lfwake.threshold(blocks) * 1e3:.3f} mV")
    sigma = float(np.std(offsets, ddof=1))
    print(f"{len(offsets)} samples: offset mean {np.mean(offsets) * 1e3:+.3f} mV, sigma {sigma * 1e3:.3f} mV")
    return sigma


def offsets_record(blocks, sigma, draws, seed):
    """Calibrated threshold over offset draws at the comparator input."""
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, sigma, draws)
    codes, residues, thresholds = [], [], []
    for offset in offsets:
        code, residue = lfwake.calibrate(blocks, offset)
        codes.append(code)
        residues.append(residue / lfwake.unit(blocks))
        thresholds.append(lfwake.threshold(blocks, offset, code))
    codes = np.array(codes)
    thresholds = np.array(thresholds)
    print(f"offset draws: {draws}, sigma {sigma * 1e3:.3f} mV "
          f"({sigma / lfwake.code_step(blocks):.2f} codes), seed {seed}, corner {blocks.corner} at {blocks.kelvin - 273.15:.0f} C")
    print("code histogram (code: draws):")
    counts = np.bincount(codes, minlength=lfwake.LAST_CODE + 1)
    print("  " + ", ".join(f"{code}: {count}" for code, count in enumerate(counts) if count))
    print(f"codes {codes.min()} to {codes.max()}; draws at code 0: {counts[0]}, at code {lfwake.LAST_CODE}: {counts[-1]}")
    print(f"reserve: {codes.min()} codes below the lowest, {lfwake.LAST_CODE - codes.max()} above the highest")
    print(f"residue {min(residues):.3f} to {max(residues):.3f} units, mean {np.mean(residues):.3f}")
    print(f"threshold {thresholds.min() * 1e3:.3f} to {thresholds.max() * 1e3:.3f} mV, mean {thresholds.mean() * 1e3:.3f}, "
          f"outside 0.3 to 0.8 mV: {np.count_nonzero((thresholds < WINDOW[0]) | (thresholds > WINDOW[1]))}")
    span = lfwake.code_step(blocks) * lfwake.LAST_CODE / 2
    print(f"trim range at the comparator input +-{span * 1e3:.2f} mV, {span / sigma:.1f} sigma")


def frozen_record(found, used, sigmas, sigma):
    """Code found at one temperature, part at another: threshold and no-signal margins."""
    print(f"code found at {found.kelvin - 273.15:.0f} C, part at {used.kelvin - 273.15:.0f} C ({found.corner})")
    print("| offset (sigma) | offset (mV) | code | threshold, code found here (mV) | threshold, frozen code (mV) "
          "| margin to falling trip (mV) | margin to rising trip (mV) |")
    print("|---|---|---|---|---|---|---|")
    for count in sigmas:
        offset = count * sigma
        code, _ = lfwake.calibrate(found, offset)
        own = lfwake.threshold(used, offset)
        frozen = lfwake.threshold(used, offset, code)
        rest = lfwake.filter_level(used, code, offset, threshold_on=True)
        print(f"| {count:+.0f} | {offset * 1e3:+.2f} | {code} | {own * 1e3:.3f} | {frozen * 1e3:.3f} | "
              f"{(static_fall(used) - rest) * 1e3:.3f} | {(static_rise(used) - rest) * 1e3:.3f} |")


def range_record(blocks):
    """Largest amplitude whose off half-bits still read low, from the ring-down, and the
    decode pattern through the model without noise."""
    tau = lfwake.ring_down_tau()
    code, _ = lfwake.calibrate(blocks)
    rest = lfwake.filter_level(blocks, code, threshold_on=True)
    falling = lfwake.amplitude_for(blocks, static_fall(blocks) - rest)
    rising = lfwake.threshold(blocks)
    half_bit = lfwake.BIT_SECONDS / 2
    group_delay = 1 / (2 * math.pi * blocks.pole_low) + 1 / (2 * math.pi * blocks.pole_high)
    budget = lfwake.decode.SAMPLE_POINT * half_bit - group_delay
    print(f"{blocks.corner} at {blocks.kelvin - 273.15:.0f} C: tau {tau * 1e6:.1f} us, threshold {rising * 1e3:.3f} mV, "
          f"falling trip at {falling * 1e3:.3f} mV, filter delay {group_delay * 1e6:.1f} us")
    print(f"an off half-bit reads low while tau*ln(A/A_fall) < {budget * 1e6:.1f} us: "
          f"A up to {falling * math.exp(budget / tau) * 1e3:.2f} mV")
    errors = [lfwake.burst_record(blocks, DECODE_PATTERN, amplitude, None, code=code, noise=False)
              for amplitude in RANGE_AMPLITUDES]
    print("decode pattern without noise: " + ", ".join(
        f"{amplitude * 1e3:g} mV: {count}" for amplitude, count in zip(RANGE_AMPLITUDES, errors)))


def ber_record(blocks, amplitudes, bits, seed):
    """Bit error rate against amplitude, with the noise estimate, one seeded record each."""
    print(f"{blocks.corner} at {blocks.kelvin - 273.15:.0f} C, threshold {lfwake.threshold(blocks) * 1e3:.3f} mV, "
          f"{bits} bits a point, seed {seed}")
    for amplitude in amplitudes:
        rng = np.random.default_rng(seed)
        pattern = rng.integers(0, 2, bits)
        errors = lfwake.burst_record(blocks, pattern, amplitude * 1e-3, rng)
        print(f"{amplitude:.3f} mV: {errors} bit errors, rate {errors / bits:.2e}")


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def sample_figures(folder):
    """trim_code and threshold_mv of one threshold run, from its deck's log and its post.log."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for key, value in FIGURE.findall(path.read_text(errors="replace")):
                try:
                    figures[key] = float(value)
                except ValueError:
                    raise ModelError(f"{path}: {key} is not a number: {value}") from None
    missing = [key for key in ("trim_code", "threshold_mv") if key not in figures]
    if missing:
        raise ModelError(f"{folder}: no {', '.join(missing)} (the run failed or stopped)")
    return int(round(figures["trim_code"])), figures["threshold_mv"]


def chain_record(run):
    """Codes and thresholds of the threshold deck's mismatch samples in one signoff run."""
    folders = sorted((Path(run) / "spec" / "threshold").glob("*_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise ModelError(f"{run}: no mismatch samples of the threshold bench")
    codes, thresholds, failed = [], [], []
    for folder in folders:
        try:
            code, value = sample_figures(folder)
        except ModelError as error:
            failed.append(str(error))
            continue
        codes.append(code)
        thresholds.append(value)
        print(f"{folder.name}: code {code}, threshold {value:.3f} mV")
    for error in failed:
        print(f"failed: {error}")
    if len(codes) < 2:
        raise ModelError(f"{run}: fewer than two samples with a code and a threshold")
    codes = np.array(codes)
    thresholds = np.array(thresholds)
    print(f"{len(codes)} of {len(folders)} samples: codes {codes.min()} to {codes.max()}, "
          f"sigma {np.std(codes, ddof=1):.2f} codes; threshold {thresholds.min():.3f} to {thresholds.max():.3f} mV, "
          f"mean {thresholds.mean():.3f}, sigma {np.std(thresholds, ddof=1):.3f} mV")
    if failed:
        raise ModelError(f"{run}: {len(failed)} of {len(folders)} samples gave no code or threshold")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="record", required=True)
    offsets = commands.add_parser("offsets")
    offsets.add_argument("blocks")
    spread = offsets.add_mutually_exclusive_group(required=True)
    spread.add_argument("--sigma-mv", type=float)
    spread.add_argument("--samples", nargs="+", help="blocks of mismatch samples, for the sigma")
    offsets.add_argument("--draws", type=int, default=1000)
    offsets.add_argument("--seed", type=int, default=1)
    frozen = commands.add_parser("frozen")
    frozen.add_argument("cold")
    frozen.add_argument("hot")
    frozen_spread = frozen.add_mutually_exclusive_group(required=True)
    frozen_spread.add_argument("--sigma-mv", type=float)
    frozen_spread.add_argument("--samples", nargs="+", help="blocks of mismatch samples, for the sigma")
    ranges = commands.add_parser("range")
    ranges.add_argument("blocks", nargs="+")
    rates = commands.add_parser("ber")
    rates.add_argument("blocks")
    rates.add_argument("--amplitudes-mv", type=float, nargs="+", required=True)
    rates.add_argument("--bits", type=int, default=30000)
    rates.add_argument("--seed", type=int, default=1)
    chain = commands.add_parser("chain")
    chain.add_argument("runs", nargs="+", help="signoff runs of the threshold bench with --samples")
    args = parser.parse_args(argv)
    try:
        if args.record == "offsets":
            sigma = (args.sigma_mv * 1e-3 if args.samples is None
                     else sample_offsets([lfwake.Blocks.read(path) for path in args.samples]))
            offsets_record(lfwake.Blocks.read(args.blocks), sigma, args.draws, args.seed)
        elif args.record == "frozen":
            cold, hot = lfwake.Blocks.read(args.cold), lfwake.Blocks.read(args.hot)
            sigma = (args.sigma_mv * 1e-3 if args.samples is None
                     else sample_offsets([lfwake.Blocks.read(path) for path in args.samples]))
            sigmas = (-3, -2, -1, 0, 1, 2, 3)
            frozen_record(cold, hot, sigmas, sigma)
            frozen_record(hot, cold, sigmas, sigma)
        elif args.record == "chain":
            errors = []
            for run in args.runs:
                print(f"== {run}")
                try:
                    chain_record(run)
                except ModelError as error:
                    print(f"records: {error}", file=sys.stderr)
                    errors.append(run)
            if errors:
                return 1
        elif args.record == "ber":
            ber_record(lfwake.Blocks.read(args.blocks), args.amplitudes_mv, args.bits, args.seed)
        else:
            for path in args.blocks:
                range_record(lfwake.Blocks.read(path))
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
