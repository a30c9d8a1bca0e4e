#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_run  # noqa: E402
import demod  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "model"
MODEL = ROOT / "model" / "ladvane_model.sv"
TESTBENCH = BENCH / "tb_model.sv"

RANGES = {"r25": "1", "r5": "0"}  # range name and the deck's wide level
NOMINAL_RFB = {"r25": 25e3, "r5": 125e3}
RFB_SWING = 0.2  # the rfb deck moves each amplifier output from 0.9 V to 0.7 V
READ_TILT = 0.01  # the plate deck's differential step on the read terminals, V
TEST_CURRENT = 1e-6  # the core deck's differential test current, A
SERVO_LOOP = 2 * 125e3  # the servo deck closes through 2 x 125 kohm
FIELD_DIGITS = 9  # the plate file's fields are rounded to 1 nT

NOISE_SEED = 1  # as in the model

PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

PARAMETERS = [
    ("rfb_p_r25", "ohm"), ("rfb_n_r25", "ohm"), ("rfb_p_r5", "ohm"), ("rfb_n_r5", "ohm"),
    ("rs", "ohm"), ("zin_r25", "ohm"), ("zin_r5", "ohm"), ("fc_r25", "Hz"), ("fc_r5", "Hz"),
    ("out_gain", ""), ("servo_rate_slow", "A/(V s)"), ("servo_rate_fast", "A/(V s)"),
    ("servo_span", "A"), ("noise_in_r25", "A/rtHz"), ("noise_in_r5", "A/rtHz"), ("noise_seed", ""),
]


class BenchError(RuntimeError):
    pass


# SIMULATOR OUTPUT

def printed_values(text, source="log"):
    """Every `name = number` line of an ngspice or Icarus log. A name printed twice with different
    values, or with a value that is no finite number, is kept as unreadable."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        if name in values and values[name] != value:
            value = None
        values[name] = value
    return values


def need(values, name, source="log"):
    if name not in values:
        raise BenchError(f"{source}: {name} is missing")
    if values[name] is None:
        raise BenchError(f"{source}: {name} is unreadable or printed twice")
    return values[name]


def read_plate_sweep(path):
    """The plate deck's wrdata file: a header, then field and isc1 to isc4 in each row."""
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or "isc1" not in lines[0]:
        raise BenchError(f"{path}: no header with isc1")
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number row") from None
        if len(row) != 5:
            raise BenchError(f"{path}:{number}: {len(row)} columns, expected 5")
        rows.append(row)
    if len(rows) < 3:
        raise BenchError(f"{path}: fewer than three fields")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the field does not rise from row to row")
    return data[:, 0], data[:, 1:]


# PARAMETERS FROM THE BLOCK DECKS

def feedback_resistances(values):
    """Each side's chord resistance between the two full-scale outputs, both ranges."""
    result = {}
    for name, wide in RANGES.items():
        up_p = need(values, f"rfb_up_ip_{wide}")
        down_p = need(values, f"rfb_down_ip_{wide}")
        up_n = need(values, f"rfb_up_in_{wide}")
        down_n = need(values, f"rfb_down_in_{wide}")
        for side, delta in (("p", up_p - down_p), ("n", down_n - up_n)):
            if not delta > 0:
                raise BenchError(f"rfb: the {side} side of the {name} range draws no current with the swing")
            result[f"rfb_{side}_{name}"] = RFB_SWING / delta
    return result


def plate_figures(fields, currents, values):
    """Sensitivity (A/T) and offset (A) of each phase, and the mean read source resistance."""
    sensitivity = np.array([np.polyfit(fields, currents[:, k], 1)[0] for k in range(4)])
    if np.any(sensitivity <= 0):
        raise BenchError("plate: a phase gives no positive current for a positive field")
    offset = np.array([np.interp(0.0, fields, currents[:, k]) for k in range(4)])
    resistance = []
    for k in range(1, 5):
        delta = need(values, f"isc_tilted_{k}") - need(values, f"isc_level_{k}")
        if not delta > 0:
            raise BenchError(f"plate: phase {k} draws no current with the read tilt")
        resistance.append(READ_TILT / delta)
    return sensitivity, offset, float(np.mean(resistance))


def core_figures(values, rs):
    """Input impedance of the amplifier alone, loop crossover, and the output chopper's gain."""
    result = {}
    gains = []
    for name, wide in RANGES.items():
        total = (need(values, f"read_{wide}01") - need(values, f"read_{wide}00")) / TEST_CURRENT
        if not 0 < total < rs:
            raise BenchError(f"core: {name} range impedance {total:g} ohm outside 0 to Rs")
        result[f"zin_{name}"] = total * rs / (rs - total)
        crossing = need(values, f"fc_{wide}")
        if not crossing > 0:
            raise BenchError(f"core: the {name} range loop does not cross")
        result[f"fc_{name}"] = crossing
        for chop, sign in (("0", 1.0), ("1", -1.0)):
            amplifier = need(values, f"amp_{wide}{chop}1") - need(values, f"amp_{wide}{chop}0")
            output = need(values, f"out_{wide}{chop}1") - need(values, f"out_{wide}{chop}0")
            if amplifier == 0:
                raise BenchError(f"core: no amplifier step in the {name} range, chop {chop}")
            gains.append(sign * output / amplifier)
    if min(gains) <= 0:
        raise BenchError("core: the output chopper inverts in the wrong state")
    result["out_gain"] = float(np.mean(gains))
    return result


def servo_figures(values):
    crossings = {fast: need(values, f"fc_servo_{fast}") for fast in ("0", "1")}
    for fast, crossing in crossings.items():
        if not crossing > 0:
            raise BenchError(f"servo: the loop with fast {fast} does not cross")
    span = min(need(values, "span_pos"), need(values, "span_neg"))
    if need(values, "span_points") < 121 or not span > 0:
        raise BenchError("servo: the span sweep is incomplete")
    result = {
        "servo_rate_slow": 2 * math.pi * crossings["0"] / SERVO_LOOP,
        "servo_rate_fast": 2 * math.pi * crossings["1"] / SERVO_LOOP,
        "servo_span": span,
    }
    return result


def noise_figures(values, sensitivity):
    """Input-referred floors (T/rtHz) as plate currents (A/rtHz)."""
    result = {}
    for name, wide in RANGES.items():
        floor = need(values, f"floor_{wide}")
        if not floor > 0:
            raise BenchError(f"noise: no floor in the {name} range")
        result[f"noise_in_{name}"] = floor * float(np.mean(sensitivity))
    return result


def write_parameters(path, parameters, corner):
    lines = [f"# {corner}"]
    for name, unit in PARAMETERS:
        value = parameters[name]
        text = f"{int(value)}" if name == "noise_seed" else f"{value:.9g}"
        lines.append(f"{name} {text}" + (f"  # {unit}" if unit else ""))
    Path(path).write_text("\n".join(lines) + "\n")


def write_plate(path, fields, currents):
    lines = ["# field (T), isc1 to isc4 (A)"]
    for field, row in zip(fields, currents):
        lines.append(f"{round(field, FIELD_DIGITS):.9g} " + " ".join(f"{value:.12g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


# AGREEMENT

def gain_errors(gains, sensitivity_per_mt):
    """Model output per mT (V) against 2 x nominal Rfb x the plate's isc per mT, each range."""
    return {name: abs(gains[name] / (2 * NOMINAL_RFB[name] * sensitivity_per_mt) - 1) * 100 for name in RANGES}


def agreement_pct(model, transistor):
    """Worst over the ranges of |model / transistor - 1| x 100."""
    worst = None
    for name in RANGES:
        if name not in model or name not in transistor:
            raise BenchError(f"agreement: no {name} figure")
        if transistor[name] == 0:
            raise BenchError(f"agreement: the transistors give zero output per mT in the {name} range")
        error = abs(model[name] / transistor[name] - 1) * 100
        worst = error if worst is None else max(worst, error)
    return worst


# RUNS

def simulate(deck, work, log_name):
    with open(work / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / log_name).read_text(errors="replace")
    failures = [line for line in text.splitlines() if SPICE_ERROR.match(line)]
    if result.returncode != 0 or failures:
        raise BenchError(f"{deck.name}: ngspice failed (exit {result.returncode}): "
                         + "; ".join(failures[:3]))
    return printed_values(text, log_name)


def block_parameters(work, corner):
    """Runs the block decks and returns the parameters, the plate sweep and its sensitivity."""
    plate_values = simulate(BENCH / "plate.sp", work, "plate.log")
    fields, currents = read_plate_sweep(work / "plate_currents.dat")
    sensitivity, offset, rs = plate_figures(fields, currents, plate_values)

    parameters = {"rs": rs, "noise_seed": NOISE_SEED}
    parameters.update(feedback_resistances(simulate(BENCH / "rfb.sp", work, "rfb.log")))
    parameters.update(core_figures(simulate(BENCH / "core.sp", work, "core.log"), rs))
    parameters.update(servo_figures(simulate(BENCH / "servo.sp", work, "servo.log")))
    parameters.update(noise_figures(simulate(BENCH / "noise.sp", work, "noise.log"), sensitivity))

    for k in range(4):
        print(f"plate phase {k + 1}: {sensitivity[k] * 1e-3 * 1e9:.4f} nA/mT, offset {offset[k] * 1e9:.2f} nA")
    for name, unit in PARAMETERS:
        print(f"parameter {name} {parameters[name]:.6g} {unit}")
    return parameters, fields, currents, sensitivity


def run_model(work, parameter_file, plate_file, rtl):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(source.name == "seq.sv" for source in sources):
        raise BenchError(f"{rtl}: no seq.sv")
    binary = work / "tb_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(binary), str(MODEL),
                               str(TESTBENCH)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameter_file}",
                             f"+plate={plate_file}"], cwd=work, capture_output=True, text=True)
    (work / "tb_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"tb_model failed (exit {result.returncode})")
    values = printed_values(result.stdout, "tb_model")
    return {name: need(values, f"gain_mv_per_mt_{name}", "tb_model") * 1e-3 for name in RANGES}


def run_channel(work):
    """Output per mT of the transistor channel at full scale, one co-simulated run a range, both
    ranges side by side."""
    with concurrent.futures.ThreadPoolExecutor(len(RANGES)) as pool:
        runs = {name: pool.submit(channel_run.run_case, BENCH / "channel.sp", f"channel_{name}",
                                  {"wide": wide, "full_scale": demod.FULL_SCALE_MT[name] * 1e-3},
                                  os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  work / f"channel_{name}")
                for name, wide in RANGES.items()}
        data = {name: run.result() for name, run in runs.items()}
    gains = {}
    for name in RANGES:
        columns = demod.read_wrdata(data[name], ["vd", "isc"])
        gains[name] = demod.cycle_mean(columns, demod.OFFSET_CYCLE) / demod.FULL_SCALE_MT[name]
    return gains


def work_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no work folder: set SIGNOFF_DIR or give --work")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file")
    path = Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def command_params(args):
    work = work_folder(args.work)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    parameters, fields, currents, _ = block_parameters(work, corner)
    write_parameters(args.file, parameters, corner)
    if args.plate:
        write_plate(args.plate, fields, currents)
    return 0


def command_run(args):
    start = time.monotonic()
    work = work_folder(args.work)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")

    parameters, fields, currents, sensitivity = block_parameters(work, corner)
    parameter_file = work / "model_params.txt"
    plate_file = work / "model_plate.txt"
    write_parameters(parameter_file, parameters, corner)
    write_plate(plate_file, fields, currents)
    blocks_done = time.monotonic()

    model = run_model(work, parameter_file, plate_file, args.rtl)
    model_done = time.monotonic()
    transistor = run_channel(work)
    channel_done = time.monotonic()

    per_mt = float(np.mean(sensitivity)) * 1e-3
    errors = gain_errors(model, per_mt)
    figures = {"agreement_pct": agreement_pct(model, transistor)}
    for name in RANGES:
        figures[f"gain_mv_per_mt_{name}"] = model[name] * 1e3
    for name in RANGES:
        figures[f"gain_error_pct_{name}"] = errors[name]
    figures["gain_error_pct"] = max(errors.values())
    for name in RANGES:
        figures[f"transistor_mv_per_mt_{name}"] = transistor[name] * 1e3
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    figures["wall_s"] = channel_done - start

    print(f"wall time: blocks {blocks_done - start:.1f} s, model {model_done - blocks_done:.1f} s, "
          f"channel {channel_done - model_done:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Real-number model of the channel against its transistors")
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    commands = parser.add_subparsers(dest="command", required=True)
    params = commands.add_parser("params", help="block simulations into a model parameter file")
    params.add_argument("file")
    params.add_argument("--plate", help="also write the plate currents of every field to this file")
    run = commands.add_parser("run", help="parameters, model and transistor channel, and their agreement")
    run.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the sequencer's sources")
    args = parser.parse_args(argv)
    try:
        return command_params(args) if args.command == "params" else command_run(args)
    except (BenchError, channel_run.RunError, subprocess.CalledProcessError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
