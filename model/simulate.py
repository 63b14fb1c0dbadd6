"""Block simulations that give the model its parameters at one corner."""

import contextlib
import io
import math
import os
import re
import shlex
import subprocess
import tomllib
from pathlib import Path

import numpy as np

import lfwake
from lfwake import ModelError, threshold_tool

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def environment():
    """Corner, folder and the two files that signoff hands a command bench."""
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except (KeyError, ValueError) as error:
        raise ModelError(f"not run by signoff: {error}") from error


def project_lines(path, parents=()):
    """A deck's lines with $ROOT set and the project's own includes read in, less its title."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), Path(path).read_text())
    lines = text.split("\n")
    if not parents:
        lines = lines[1:]
    for line in lines:
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line.strip(), re.I)
        if match and (ROOT / match[1]).exists():
            yield from project_lines(ROOT / match[1], (*parents, path))
        elif line.strip().lower() != ".end":
            yield line


def write_deck(source, target, setting, parameters=None, seeds=None):
    """The deck's title, the corner's header and cells, any node voltages that seed its
    operating points, then the deck itself, with the named .param defaults replaced."""
    title = Path(source).read_text().split("\n", 1)[0]
    body = "\n".join(project_lines(source))
    for name, value in (parameters or {}).items():
        body, found = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value:.6g}", body)
        if not found:
            raise ModelError(f"{source} has no .param {name}")
    seed_line = f".include {seeds}\n" if seeds else ""
    target.write_text(f"{title}\n.include {setting['header']}\n.include {setting['netlist']}\n{seed_line}{body}\n.end\n")


def run_deck(source, setting, parameters=None, seeds=None):
    """Runs a deck in the bench's folder, and returns its figures and its CPU seconds."""
    name = Path(source).stem
    folder = setting["folder"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    write_deck(source, deck, setting, parameters, seeds)
    started = os.times()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    ended = os.times()
    seconds = ended.children_user - started.children_user + ended.children_system - started.children_system
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|run simulation\(s\) aborted", text):
        raise ModelError(f"ngspice failed on {deck}: see {log}")
    figures = {}
    for key, value in FIGURE.findall(text):
        try:
            figures[key] = float(value)
        except ValueError:
            raise ModelError(f"{log}: {key} is not a number: {value}") from None
    if figures.get("missing_measures", 0) != 0:
        raise ModelError(f"{log}: {int(figures['missing_measures'])} measures found no event")
    return figures, seconds


def read_spectrum(path, column=1):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or len(table) < 4:
        raise ModelError(f"{path}: no noise spectrum")
    return table[:, [0, column]].tolist()


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise ModelError(f"{deck} printed no {', '.join(missing)}")


def powerup_seeds(setting):
    """Node voltages at the end of a power-up, as .nodeset lines. An operating point from
    scratch can settle with the bias dead or its start-up kick on, depending on the corner."""
    figures, seconds = run_deck(ROOT / "benches/model_powerup.sp", setting)
    need(figures, ["powerup_bias_ok_v", "filter_code0_mv", "filter_mid_mv", "filter_last_mv",
                   "filter_mid_threshold_mv"], "model_powerup")
    if figures["powerup_bias_ok_v"] < setting["vdd"] / 2:
        raise ModelError("BIAS_OK did not rise in the power-up")
    path = setting["folder"] / "powerup.dat"
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows or len(rows[-1]) != len(names):
        raise ModelError(f"{path}: no last row")
    seeds = setting["folder"] / "powerup_nodeset.spice"
    lines = [f".nodeset v({name})={value}" for name, value in zip(names, rows[-1])
             if not re.search(r"#|^time$|^last$|^n\.", name)]
    seeds.write_text("\n".join(lines) + "\n")
    return seeds, figures, seconds


def block_parameters(setting):
    """Runs the block decks and returns the corner's Blocks and the CPU seconds spent."""
    seeds, levels, powerup_seconds = powerup_seeds(setting)
    dc, dc_seconds = run_deck(ROOT / "benches/model_blocks.sp", setting, seeds=seeds)
    dc.update({name: value for name, value in levels.items() if name.startswith("filter_")})
    need(dc, ["kelvin", "tail_na", "probe_nut_mv", "bias_na", "rb_kohm", "gain_gates",
              "filter_dc_kohm", "filter_20k_real_kohm", "filter_20k_imag_kohm", "rhigh_kohm",
              "rhigh_noise_nv", "bias_ok_v"], "model_blocks")
    if dc["bias_ok_v"] < setting["vdd"] / 2:
        raise ModelError("the bias cell is not running in the block deck's operating point")
    low, high = lfwake.filter_poles(dc["filter_dc_kohm"] * 1e3,
                                    (complex(dc["filter_20k_real_kohm"], dc["filter_20k_imag_kohm"]) * 1e3, 20e3))

    # the comparator's ramp as fast as the threshold deck's, at a first estimate of the threshold
    load = dc["filter_dc_kohm"] * 1e3 / 2
    tail = dc["tail_na"] * 1e-9
    nut = dc["probe_nut_mv"] * 1e-3
    gain = dc["gain_gates"]
    first_guess = math.sqrt(4 * (dc["filter_mid_mv"] - dc["filter_mid_threshold_mv"]) * 1e-3
                            / (load * tail) * 32 * nut ** 2) / gain
    signal_slope = load * tail * gain ** 2 * 2 * first_guess / (32 * nut ** 2)
    rate = signal_slope * lfwake.RAMP_VOLTS_PER_SECOND
    tran, tran_seconds = run_deck(ROOT / "benches/model_transient.sp", setting,
                                  {"ramp_rate": rate, "filter_kohm": dc["filter_dc_kohm"]}, seeds)
    need(tran, ["squarer_level0_mv", "squarer_level1_mv", "squarer_level2_mv", "squarer_pins1_mv",
                "squarer_pins2_mv", "squarer_gates1_mv", "squarer_gates2_mv", "trip_up_mv",
                "trip_down_mv", "trip_rise_mv", "trip_fall_mv"], "model_transient")

    # the transient's own operating point and the AC gain's must be the same circuit state
    gain_transient = tran["squarer_gates1_mv"] / tran["squarer_pins1_mv"]
    if abs(gain_transient / gain - 1) > 0.05:
        raise ModelError(f"AC gain {gain:.2f} and transient gain {gain_transient:.2f} disagree")
    if abs(tran["squarer_level0_mv"] - dc["filter_mid_mv"]) > 0.3:
        raise ModelError("the transient starts from another filter level than the operating point")

    folder = setting["folder"]
    blocks = lfwake.Blocks(
        corner=setting["corner"], vdd=setting["vdd"], kelvin=dc["kelvin"], gain=gain,
        tail_current=tail, load=load, nut=nut,
        level_code0=dc["filter_code0_mv"] * 1e-3, level_mid=dc["filter_mid_mv"] * 1e-3,
        level_last=dc["filter_last_mv"] * 1e-3,
        threshold_step=(dc["filter_mid_mv"] - dc["filter_mid_threshold_mv"]) * 1e-3,
        trip_up=tran["trip_up_mv"] * 1e-3, trip_down=tran["trip_down_mv"] * 1e-3,
        trip_rise=tran["trip_rise_mv"] * 1e-3, trip_fall=tran["trip_fall_mv"] * 1e-3,
        pole_low=low, pole_high=high,
        bias_current=dc["bias_na"] * 1e-9, bias_resistor=dc["rb_kohm"] * 1e3,
        stage_currents=[dc["stage1_id_na"] * 1e-9, dc["stage2_id_na"] * 1e-9],
        stage_loads=[dc["stage1_rl_kohm"] * 1e3, dc["stage2_rl_kohm"] * 1e3],
        stage_nut=[dc["stage1_nut_mv"] * 1e-3, dc["stage2_nut_mv"] * 1e-3],
        stage_output_resistances=[dc["stage1_ro_kohm"] * 1e3, dc["stage2_ro_kohm"] * 1e3],
        stage_gains=[dc["stage1_gain"], dc["stage2_gain"]],
        coupling_losses=[dc["input_coupler_loss"], dc["coupler2_loss"], dc["coupler3_loss"], dc["follower_loss"]],
        squarer_pins=[tran["squarer_pins1_mv"] * 1e-3, tran["squarer_pins2_mv"] * 1e-3],
        squarer_gates=[tran["squarer_gates1_mv"] * 1e-3, tran["squarer_gates2_mv"] * 1e-3],
        squarer_levels=[(tran["squarer_level1_mv"] - tran["squarer_level0_mv"]) * 1e-3,
                        (tran["squarer_level2_mv"] - tran["squarer_level0_mv"]) * 1e-3],
        gate_noise=read_spectrum(folder / "noise_gates.dat"),
        filter_noise=read_spectrum(folder / "noise_multiplier.dat"),
        rhigh_resistance=dc["rhigh_kohm"] * 1e3, rhigh_noise=dc["rhigh_noise_nv"] * 1e-9)
    blocks.check()
    return blocks, powerup_seconds + dc_seconds + tran_seconds


def transistor_threshold(setting):
    """The threshold deck at this corner, measured by the threshold bench's own post-processing
    with the arguments that the configuration gives it."""
    configuration = tomllib.loads((ROOT / "signoff/lfwake.toml").read_text())
    bench = next(entry for entry in configuration["bench"] if entry["name"] == "threshold")
    arguments = shlex.split(bench["post"])[2:]
    _, seconds = run_deck(ROOT / bench["deck"], setting)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = threshold_tool.main(arguments)
    found = re.search(r"^threshold_mv = (\S+)$", printed.getvalue(), re.M)
    if status != 0 or not found:
        raise ModelError("the threshold deck's post-processing gave no threshold")
    return float(found[1]) * 1e-3, seconds
