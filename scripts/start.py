#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import demod  # noqa: E402

COLUMNS = ["vd", "aop", "aon", "valid", "hi1", "reset", "bz", "isc"]
SELECT_DELAY = 100e-9  # phase 1's selects rise one clock into the cycle
WINDOW_EDGE = 0.2e-6  # valid rises within this of 12.5 us into the phase
START_FILE = re.compile(r"start_(r25|r5)\.dat")


def rising_edges(time, values, threshold):
    high = values > threshold
    return time[1:][high[1:] & ~high[:-1]]


def cycle_inside(columns, cycle_start, name, low, high):
    """Whether a column stays inside [low, high] over the valid windows of one cycle."""
    time = columns["time"]
    for start, stop in demod.phase_windows(cycle_start):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise ValueError(f"no data in the window {start:g} to {stop:g} s")
        values = columns[name][inside]
        if values.min() < low or values.max() > high:
            return False
    return True


def window_levels(columns, cycle_start):
    """Level of valid in the middle of each window of one cycle."""
    return [demod.value_at(columns["time"], columns["valid"], (start + stop) / 2)
            for start, stop in demod.phase_windows(cycle_start)]


def start_figures(columns, scale):
    time = columns["time"]
    vdd = float(np.median(columns["hi1"][columns["hi1"] > 0.5 * columns["hi1"].max()]))

    releases = rising_edges(time, columns["reset"], vdd / 2)
    if len(releases) != 1:
        raise ValueError(f"expected one reset release, found {len(releases)}")
    release = releases[0]

    selects = rising_edges(time, columns["hi1"], vdd / 2)
    selects = selects[selects > release]
    if len(selects) == 0:
        raise ValueError("phase 1 never starts after reset")
    first_cycle = selects[0] - SELECT_DELAY

    valid = rising_edges(time, columns["valid"], vdd / 2)
    if len(valid) == 0:
        raise ValueError("valid never rises")
    cycles = (valid[0] - demod.SETTLED - first_cycle) / demod.CYCLE
    first_valid = int(round(cycles))
    if abs(cycles - first_valid) * demod.CYCLE > WINDOW_EDGE:
        raise ValueError(f"valid rises {valid[0]:g} s, not 12.5 us into a phase 1")
    valid_start = first_cycle + first_valid * demod.CYCLE
    second_start = valid_start + demod.CYCLE
    if second_start + demod.CYCLE > time[-1] + demod.EDGE:
        raise ValueError("the run ends before the second valid cycle does")

    # valid low in the discarded cycle, high in both measured cycles
    if first_valid >= 1 and max(window_levels(columns, valid_start - demod.CYCLE)) > vdd / 2:
        raise ValueError("valid is high in the cycle before the first valid one")
    for start in (valid_start, second_start):
        if min(window_levels(columns, start)) < vdd / 2:
            raise ValueError(f"valid is low in a window of the cycle from {start:g} s")

    # full scale up to the discarded cycle, zero in both measured cycles
    field = columns["bz"]
    before = (time > release) & (time <= valid_start - demod.CYCLE)
    if not np.any(before) or np.min(np.abs(field[before])) == 0:
        raise ValueError("the field is not applied through acquisition")
    measured = (time >= valid_start) & (time <= second_start + demod.CYCLE)
    if np.any(field[measured] != 0):
        raise ValueError("the field is not zero in the measured cycles")

    settled = None
    for number in range(first_valid + 1):
        if cycle_inside(columns, first_cycle + number * demod.CYCLE, "aop", *demod.SWING) and \
           cycle_inside(columns, first_cycle + number * demod.CYCLE, "aon", *demod.SWING):
            settled = number
            break

    nominal = demod.nominal_v_per_mt(columns, scale)
    outputs = [demod.cycle_mean(columns, start) for start in (valid_start, second_start)]
    difference = columns["aop"] - columns["aon"]
    error = np.mean([demod.mean_between(time, difference, start, stop)
                     for start, stop in demod.phase_windows(valid_start)])
    return {
        f"valid_us_{scale}": (valid[0] - release) * 1e6,
        f"first_valid_cycle_{scale}": first_valid + 1,
        f"settled_cycle_{scale}": -1 if settled is None else settled + 1,
        f"offset_ut_{scale}": np.mean(outputs) / nominal * 1e3,
        f"amplifier_error_mv_{scale}": error * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a start from reset")
    parser.add_argument("files", nargs="+", help="start_r25.dat and start_r5.dat")
    args = parser.parse_args(argv)
    figures = {}
    for path in args.files:
        match = START_FILE.fullmatch(Path(path).name)
        if not match:
            parser.error(f"{path}: not a start_r25/r5.dat file")
        figures.update(start_figures(demod.read_wrdata(path, COLUMNS), match.group(1)))
    scales = sorted({name.rsplit("_", 1)[1] for name in figures})
    if scales != sorted(demod.SCALES):
        parser.error("start takes one file of each range")
    figures["valid_us"] = max(figures[f"valid_us_{scale}"] for scale in scales)
    figures["offset_abs_ut"] = max(abs(figures[f"offset_ut_{scale}"]) for scale in scales)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
