#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

PHASE = 25e-6
CYCLE = 4 * PHASE
SETTLED = 12.5e-6  # start of the valid window in each phase
SETTLE_BAND = 1e-3  # 0.1 % of the phase's final value
GAP = 100e-9  # break-before-make deadband at every phase change
GAP_AFTER = 200e-9  # the new phase's first edges, watched with the gap
RFB = {"r25": 25e3, "r5": 125e3}
FULL_SCALE_MT = {"r25": 25.0, "r5": 5.0}
SWING = (0.3, 1.3)  # amplifier outputs must stay inside in the valid windows, or the offset is void
EDGE = 1e-12  # rounding of window edges against the end of the data
FAILED = 1e6  # printed in place of a figure that could not be trusted

# BENCH SCHEDULES: each run starts from its own operating point late in phase 4, so its first
# cycle starts after the gap at 5 us
OFFSET_CYCLE = 5e-6
SPIN_CYCLES = {"pos": 5e-6, "neg": 105e-6}
SCALES = ("r25", "r5")
SIGNS = ("pos", "neg")  # raw offset of the plate, +10 mT and -10 mT
SAMPLE_SIGN = "neg"  # the sign that is worse at tt carries the mismatch samples
OFFSET_FILE = re.compile(r"offset_(r25|r5)(_neg)?\.dat")
OFFSET_COLUMNS = ["vd", "aop", "aon", "isc"]
SPIN_COLUMNS = ["vd", "aop", "aon", "t1", "t2", "t3", "t4", "vdd", "isupply", "isc"]


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: a time column before every vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row") from None
            if len(values) != 2 * len(names):
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: the vectors do not share one time axis")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def value_at(time, values, at):
    if not time[0] - EDGE <= at <= time[-1] + EDGE:
        raise ValueError(f"no data at {at:g} s (data spans {time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, values))


def mean_between(time, values, start, stop):
    if not time[0] - EDGE <= start < stop <= time[-1] + EDGE:
        raise ValueError(f"no data over {start:g} to {stop:g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def phase_windows(cycle_start):
    return [
        (cycle_start + k * PHASE + SETTLED, cycle_start + (k + 1) * PHASE) for k in range(4)
    ]


def cycle_mean(columns, cycle_start):
    """Demodulated output averaged over the valid windows of one spin cycle."""
    means = [mean_between(columns["time"], columns["vd"], a, b) for a, b in phase_windows(cycle_start)]
    return float(np.mean(means))


def settling_pct(columns, cycle_start):
    """Worst error at the start of the valid window against the end of its phase."""
    worst = 0.0
    for start, stop in phase_windows(cycle_start):
        final = value_at(columns["time"], columns["vd"], stop)
        early = value_at(columns["time"], columns["vd"], start)
        if final == 0:
            raise ValueError(f"zero output at {stop:g} s, settling undefined")
        worst = max(worst, abs(early - final) / abs(final) * 100)
    return worst


def output_range(columns, cycle_starts):
    """Lowest and highest amplifier output inside the valid windows of the given cycles."""
    time = columns["time"]
    inside = np.zeros(time.shape, dtype=bool)
    for cycle_start in cycle_starts:
        for start, stop in phase_windows(cycle_start):
            inside |= (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError("no data inside the valid windows")
    both = np.concatenate((columns["aop"][inside], columns["aon"][inside]))
    return float(both.min()), float(both.max())


def settle_time(columns, cycle_start):
    """Latest time into a phase at which the output is still outside 0.1 % of its final value."""
    time, vd = columns["time"], columns["vd"]
    worst = 0.0
    for k in range(4):
        start = cycle_start + k * PHASE
        stop = start + PHASE
        final = value_at(time, vd, stop)
        if final == 0:
            raise ValueError(f"zero output at {stop:g} s, settling undefined")
        inside = (time >= start) & (time <= stop)
        outside = inside & (np.abs(vd - final) > SETTLE_BAND * abs(final))
        if np.any(outside):
            worst = max(worst, float(time[outside].max()) - start)
    return worst


def gap_range(columns, first=SPIN_CYCLES["pos"]):
    """Lowest and highest plate terminal through every gap from the given phase change on."""
    time = columns["time"]
    inside = np.zeros(time.shape, dtype=bool)
    boundary = first
    while boundary < time[-1] - EDGE:
        inside |= (time >= boundary) & (time <= boundary + GAP + GAP_AFTER)
        boundary += PHASE
    if not np.any(inside):
        raise ValueError("no data inside the gaps")
    terminals = np.concatenate([columns[f"t{k}"][inside] for k in range(1, 5)])
    return float(terminals.min()), float(terminals.max())


def nominal_v_per_mt(columns, scale):
    """2 x Rfb times the short-circuit current per mT of the ideally biased reference plate."""
    isc = float(np.median(columns["isc"]))
    if not isc > 0:
        raise ValueError("the reference plate gives no short-circuit current")
    return 2 * RFB[scale] * isc


def offset_figures(runs):
    """runs: waveform columns of each range and sign of the raw offset, keyed (scale, sign). A
    mismatch sample runs only SAMPLE_SIGN, and then no magnitude over both signs is printed."""
    figures = {}
    signs = [sign for sign in SIGNS if all((scale, sign) in runs for scale in SCALES)]
    if SAMPLE_SIGN not in signs:
        raise ValueError(f"no {SAMPLE_SIGN} raw-offset runs")
    for scale in SCALES:
        for sign in signs:
            columns = runs[scale, sign]
            low, high = output_range(columns, [OFFSET_CYCLE])
            residual = cycle_mean(columns, OFFSET_CYCLE) / nominal_v_per_mt(columns, scale) * 1e3
            if low < SWING[0] or high > SWING[1]:
                residual = FAILED
            figures[f"offset_ut_{scale}_{sign}"] = residual
            figures[f"out_min_v_{scale}_{sign}"] = low
            figures[f"out_max_v_{scale}_{sign}"] = high
        figures[f"offset_ut_{scale}"] = figures[f"offset_ut_{scale}_{SAMPLE_SIGN}"]
        if len(signs) == len(SIGNS):
            figures[f"offset_abs_ut_{scale}"] = max(abs(figures[f"offset_ut_{scale}_{sign}"]) for sign in SIGNS)
    return figures


def bias_errors_mv(columns, cycle_start, delay=2e-6):
    """Worst bias-terminal distance a given time after each phase change from the same terminal at
    the end of its phase (reacquisition), and worst static error at the end of a phase."""
    reacquisition = static = 0.0
    for k in range(4):
        start = cycle_start + k * PHASE
        for name, target in ((f"t{k + 1}", 1.3), (f"t{(k + 2) % 4 + 1}", 0.3)):
            early = value_at(columns["time"], columns[name], start + delay)
            final = value_at(columns["time"], columns[name], start + PHASE)
            reacquisition = max(reacquisition, abs(early - final))
            static = max(static, abs(final - target))
    return reacquisition * 1e3, static * 1e3


def spin_figures(runs):
    """runs: waveform columns of each range, full scale of each sign."""
    figures = {}
    errors = []
    for scale in SCALES:
        columns = runs[scale]
        positive = cycle_mean(columns, SPIN_CYCLES["pos"])
        negative = cycle_mean(columns, SPIN_CYCLES["neg"])
        gain = (positive - negative) / (2 * FULL_SCALE_MT[scale])
        nominal = nominal_v_per_mt(columns, scale)
        error = abs(gain / nominal - 1) * 100
        errors.append(error)
        figures[f"gain_mv_per_mt_{scale}"] = gain * 1e3
        figures[f"nominal_mv_per_mt_{scale}"] = nominal * 1e3
        figures[f"gain_error_pct_{scale}"] = error
        figures[f"settle_pct_{scale}"] = max(settling_pct(columns, start) for start in SPIN_CYCLES.values())
        figures[f"settle_us_{scale}"] = max(settle_time(columns, start) for start in SPIN_CYCLES.values()) * 1e6
        figures[f"gap_min_v_{scale}"], figures[f"gap_max_v_{scale}"] = gap_range(columns)
        low, high = output_range(columns, SPIN_CYCLES.values())
        figures[f"out_min_v_{scale}"] = low
        figures[f"out_max_v_{scale}"] = high
    figures["gain_error_pct"] = max(errors)
    figures["out_min_v"] = min(figures[f"out_min_v_{scale}"] for scale in SCALES)
    figures["out_max_v"] = max(figures[f"out_max_v_{scale}"] for scale in SCALES)
    figures["settle_us"] = max(figures[f"settle_us_{scale}"] for scale in SCALES)
    figures["gap_min_v"] = min(figures[f"gap_min_v_{scale}"] for scale in SCALES)
    figures["gap_max_v"] = max(figures[f"gap_max_v_{scale}"] for scale in SCALES)
    columns = runs["r25"]
    start = SPIN_CYCLES["pos"]
    power = columns["vdd"] * -columns["isupply"]
    figures["power_mw"] = mean_between(columns["time"], power, start, start + CYCLE) * 1e3
    figures["bias_error_mv"], figures["bias_static_mv"] = bias_errors_mv(columns, start)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of spin-cycle waveforms")
    parser.add_argument("bench", choices=["offset", "spin"])
    parser.add_argument("files", nargs="+",
                        help="wrdata files: spin r25 r5; offset offset_r25.dat, offset_r5.dat and their _neg twins, as run")
    args = parser.parse_args(argv)
    if args.bench == "offset":
        keys = []
        for path in args.files:
            match = OFFSET_FILE.fullmatch(Path(path).name)
            if not match:
                parser.error(f"{path}: not an offset_r25/r5[_neg].dat file")
            keys.append((match.group(1), "neg" if match.group(2) else "pos"))
        if len(set(keys)) != len(keys):
            parser.error("an offset file is given twice")
        names = OFFSET_COLUMNS
    else:
        keys = list(SCALES)
        names = SPIN_COLUMNS
        if len(args.files) != len(keys):
            parser.error(f"spin takes {len(keys)} files, got {len(args.files)}")
    runs = {key: read_wrdata(path, names) for key, path in zip(keys, args.files)}
    figures = offset_figures(runs) if args.bench == "offset" else spin_figures(runs)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
