#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "osdi" / "hall_quad.osdi"
TESTBENCH = ROOT / "bench" / "sweep" / "tb_sweep.sv"
RTL = ROOT / "rtl"
MODEL = ROOT / "model" / "ladvane_model.sv"

# PLATE
PHASES = [(1, 3, 2, 4), (2, 4, 3, 1), (3, 1, 4, 2), (4, 2, 1, 3)]  # hi, lo, read +, read - terminal
V_HI, V_LO, V_READ = 1.3, 0.3, 0.8
CONTACTS = "rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75"  # the channel's contact spread
TEMPERATURE = 27  # outside signoff, whose header carries the corner's .temp
# Residual offsets of a few nT against milliteslas of raw offset need the operating point solved
# far below the default tolerances.
OPTIONS = ".options reltol=1e-8 abstol=1e-16 vntol=1e-11"
FIELD_TOLERANCE = 1e-9  # T, between a requested field and the one ngspice swept

# SAMPLE FILE
COLUMNS = ("time_s", "point", "vout_v", "valid", "phase", "chop")
HEADER = "# " + " ".join(COLUMNS)
END = "# end"
CHOP = {1: 0, 2: 1, 3: 0, 4: 1}

# POINT LISTS: fields in mT as start, stop and step of one DC sweep
FULL_SCALE_MT = 25.0
SWEEPS = {
    "short": {"fields": (-25.0, 25.0, 12.5), "offsets": (-10.0, 0.0, 10.0), "cycles": 2, "zero_cycles": 8},
    "full": {"fields": (-25.0, 25.0, 2.5), "offsets": (-10.0, -5.0, 0.0, 5.0, 10.0), "cycles": 4,
             "zero_cycles": 32},
}


class SweepError(RuntimeError):
    pass


def field_list(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [round(start + k * step, 9) for k in range(count)]


def offset_tag(offset_mt):
    """Figure suffix of a raw offset: -10 gives m10, 2.5 gives p2_5."""
    if offset_mt == 0:
        return "0"
    text = f"{abs(offset_mt):g}".replace(".", "_")
    return ("p" if offset_mt > 0 else "m") + text


# PLATE IN NGSPICE

def plate_deck(offsets_mt, fields_mt, header=None):
    """One quad a phase, all on one field source, swept once for each raw offset.

    With a signoff header the deck takes the corner's .temp from it. The OSDI is never loaded by
    the deck but by the .spiceinit, which is signoff's or else one written beside the deck.
    """
    start, stop = fields_mt[0], fields_mt[-1]
    step = fields_mt[1] - fields_mt[0]
    lines = ["sweep plate, ideally biased in each phase"]
    lines.append(f".include {header}" if header else f".temp {TEMPERATURE}")
    lines += [OPTIONS, f".model quad hall_quad offset_mt={offsets_mt[0]:g} {CONTACTS}", "vbz bz 0 0"]

    # QUADS
    for phase, (hi, lo, plus, minus) in enumerate(PHASES, 1):
        nodes = {hi: f"h{phase}", lo: f"l{phase}", plus: f"p{phase}", minus: f"m{phase}"}
        lines += [
            f"n{phase} {nodes[1]} {nodes[2]} {nodes[3]} {nodes[4]} 0 bz quad",
            f"vh{phase} h{phase} 0 {V_HI}",
            f"vl{phase} l{phase} 0 {V_LO}",
            f"vp{phase} p{phase} 0 {V_READ}",
            f"vm{phase} m{phase} 0 {V_READ}",
        ]

    # SWEEPS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, offset in enumerate(offsets_mt):
        if index:
            lines.append(f"altermod quad offset_mt={offset:g}")
        lines.append(f"dc vbz {start * 1e-3:.9g} {stop * 1e-3:.9g} {step * 1e-3:.9g}")
        for phase in range(1, 5):
            lines.append(f"let isc{phase} = (i(vm{phase}) - i(vp{phase})) / 2")
        lines.append(f"wrdata plate_{index}.dat v(bz) isc1 isc2 isc3 isc4")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_plate(path, fields_mt):
    """Columns field, isc1..isc4 of one wrdata file, checked against the requested fields."""
    try:
        text = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"plate: {error}") from None
    rows = []
    for number, line in enumerate(text[1:], 2):
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number row") from None
        if len(rows[-1]) != 6:
            raise SweepError(f"{path}:{number}: {len(rows[-1])} columns, expected 6")
    data = np.array(rows)
    if len(rows) != len(fields_mt) or np.max(np.abs(data[:, 1] - np.array(fields_mt) * 1e-3)) > FIELD_TOLERANCE:
        raise SweepError(f"{path}: swept fields differ from the requested {fields_mt[0]:g} to {fields_mt[-1]:g} mT")
    return data[:, 2:]


def simulate_plate(offsets_mt, fields_mt, workdir):
    """isc[offset index, field index, phase - 1] of the ideally biased quad, A."""
    environment = dict(os.environ)
    header = os.environ.get("SIGNOFF_HEADER")
    if "SPICE_USERINIT_DIR" not in environment:
        if not OSDI.is_file():
            raise SweepError(f"no plate model at {OSDI} (make osdi)")
        init = workdir / "spiceinit"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
        environment["SPICE_USERINIT_DIR"] = str(init)

    deck = workdir / "plate.sp"
    deck.write_text(plate_deck(offsets_mt, fields_mt, header))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / "plate.log").write_text(output)
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise SweepError(f"plate: ngspice exited with {result.returncode}: " + "; ".join(errors[:5]))
    return np.array([read_plate(workdir / f"plate_{index}.dat", fields_mt) for index in range(len(offsets_mt))])


# MODEL IN ICARUS

def write_points(path, points):
    """points: (reset, cycles, isc1..isc4) for each point, in sweep order."""
    with open(path, "w") as handle:
        for reset, cycles, currents in points:
            handle.write(f"{int(reset)} {int(cycles)} " + " ".join(f"{value:.12e}" for value in currents) + "\n")


def compile_testbench(workdir, rtl, model):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not (Path(rtl) / "seq.sv").is_file():
        raise SweepError(f"no sequencer at {Path(rtl) / 'seq.sv'}")
    if not Path(model).is_file():
        raise SweepError(f"no real-number model at {model}")
    binary = workdir / "tb_sweep.vvp"
    command = ["iverilog", "-g2012", "-s", "tb_sweep", "-o", str(binary), str(TESTBENCH),
               *map(str, sources), str(model)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"iverilog exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return binary


def start_testbench(binary, points_path, samples_path, params):
    command = ["vvp", "-n", str(binary), f"+points={points_path}", f"+samples={samples_path}"]
    if params:
        command.append(f"+model_params={params}")
    log = open(Path(samples_path).with_suffix(".log"), "w")
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log


def finish_testbench(process, log):
    code = process.wait()
    log.close()
    text = Path(log.name).read_text()
    # Icarus exits 0 after $error, so its messages are read as well.
    errors = [line for line in text.splitlines() if line.startswith(("ERROR", "FATAL", "Error"))]
    if code != 0 or errors:
        raise SweepError(f"vvp exited with {code}, log {log.name}: " + "; ".join(errors[:5]))


# DEMODULATION

def read_samples(path):
    """Columns of a sample file of tb_sweep. A missing header or end line, a partial or garbled
    line or a select pattern outside the phase table raises SweepError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"samples: {error}") from None
    lines = text.split("\n")
    if lines[-1] != "":
        raise SweepError(f"{path}:{len(lines)}: partial last line {lines[-1]!r}")
    lines = lines[:-1]
    if not lines or lines[0] != HEADER:
        raise SweepError(f"{path}:1: not a sweep sample file, expected the header {HEADER!r}")

    rows = []
    ended = False
    for number, line in enumerate(lines[1:], 2):
        if ended:
            raise SweepError(f"{path}:{number}: line after the end line")
        if line == END:
            ended = True
            continue
        if line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            row = [float(fields[0]), int(fields[1]), float(fields[2]), int(fields[3]), int(fields[4]),
                   int(fields[5])]
        except ValueError:
            raise SweepError(f"{path}:{number}: garbled line {line!r}") from None
        if not (np.isfinite(row[0]) and np.isfinite(row[2])) or row[3] not in (0, 1) or row[5] not in (0, 1):
            raise SweepError(f"{path}:{number}: garbled line {line!r}")
        if row[4] == -1:
            raise SweepError(f"{path}:{number}: selects outside the phase table at {row[0]:g} s")
        if row[4] not in (0, 1, 2, 3, 4):
            raise SweepError(f"{path}:{number}: garbled line {line!r}")
        if rows and row[0] <= rows[-1][0]:
            raise SweepError(f"{path}:{number}: time does not advance")
        rows.append(row)
    if not rows:
        raise SweepError(f"{path}: no samples")
    if not ended:
        raise SweepError(f"{path}: truncated, no end line after the sample at {rows[-1][0]:g} s in phase {rows[-1][4]}")

    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    for name in ("point", "valid", "phase", "chop"):
        columns[name] = columns[name].astype(int)
    return columns


def close_cycle(columns, rows, start):
    """Point, start time and valid means of the four phases of one cycle (None where a phase has
    no valid sample)."""
    points = set(columns["point"][rows].tolist())
    if len(points) != 1:
        raise SweepError(f"cycle at {start:g} s spans points {sorted(points)}")
    means = []
    for phase in (1, 2, 3, 4):
        inside = [row for row in rows if columns["phase"][row] == phase and columns["valid"][row]]
        if inside and np.any(columns["chop"][inside] != CHOP[phase]):
            raise SweepError(f"cycle at {start:g} s: chop is not {CHOP[phase]} in the valid window of phase {phase}")
        means.append(float(np.mean(columns["vout_v"][inside])) if inside else None)
    return {"point": points.pop(), "start": start, "means": means}


def spin_cycles(columns):
    """Every spin cycle in the file, in order. A cycle runs from its phase 1 to the gap after its
    phase 4, and its phases must come as 1, 2, 3, 4."""
    time, phase, valid = columns["time_s"], columns["phase"], columns["valid"]
    gap_valid = np.flatnonzero((phase == 0) & (valid == 1))
    if len(gap_valid):
        raise SweepError(f"valid is high in a gap at {time[gap_valid[0]]:g} s")

    cycles = []
    rows, phases, start = None, [], None
    previous = 0
    for row in range(len(time)):
        current = int(phase[row])
        if current == previous:
            if rows is not None and current:
                rows.append(row)
            continue
        if current == 0:
            if rows is not None and phases[-1] == 4:
                cycles.append(close_cycle(columns, rows, start))
                rows, phases = None, []
        elif rows is None:
            if current != 1:
                raise SweepError(f"phase {current} at {time[row]:g} s outside a cycle, expected phase 1")
            rows, phases, start = [row], [1], time[row]
        else:
            phases.append(current)
            if phases != [1, 2, 3, 4][: len(phases)]:
                order = ", ".join(map(str, phases))
                raise SweepError(f"cycle at {start:g} s: phases {order}, expected 1, 2, 3, 4")
            rows.append(row)
        previous = current
    if rows is not None:
        raise SweepError(f"truncated: the cycle at {start:g} s stops in phase {phases[-1]}")
    return cycles


def point_outputs(cycles, expected):
    """Mean cycle value of each point. expected[point] is the count of valid cycles that the table
    asked for. Cycles before the first valid one of a point are the sequencer's acquisition."""
    values = {}
    for cycle in cycles:
        point = cycle["point"]
        means = cycle["means"]
        if point not in range(len(expected)):
            raise SweepError(f"cycle at {cycle['start']:g} s belongs to no point ({point})")
        if all(mean is None for mean in means):
            if point in values:
                raise SweepError(f"cycle at {cycle['start']:g} s of point {point} has no valid samples")
            continue
        missing = [k for k, mean in enumerate(means, 1) if mean is None]
        if missing:
            raise SweepError(f"cycle at {cycle['start']:g} s: phase {missing[0]} has no valid samples")
        values.setdefault(point, []).append(float(np.mean(means)))
    outputs = []
    for point, count in enumerate(expected):
        found = len(values.get(point, []))
        if found != count:
            raise SweepError(f"point {point}: {found} valid cycles, expected {count}")
        outputs.append(float(np.mean(values[point])))
    return np.array(outputs)


# FIGURES

def sweep_figures(offsets_mt, fields_mt, outputs_v):
    """Figures of the points (raw offset, field, output). Each raw offset gets its own straight
    line, and the nonlinearity is the worst of them."""
    offsets_mt, fields_mt, outputs_v = map(np.asarray, (offsets_mt, fields_mt, outputs_v))
    figures, lines = {}, {}
    worst = 0.0
    for offset in sorted(set(offsets_mt.tolist())):
        chosen = offsets_mt == offset
        fields, outputs = fields_mt[chosen], outputs_v[chosen]
        if len(set(fields.tolist())) < 3:
            raise SweepError(f"raw offset {offset:g} mT: fewer than three fields")
        if 0.0 not in fields:
            raise SweepError(f"raw offset {offset:g} mT: no zero-field point")
        slope, intercept = np.polyfit(fields, outputs, 1)
        if not slope > 0:
            raise SweepError(f"raw offset {offset:g} mT: the output does not rise with field ({slope * 1e3:.4g} mV/mT)")
        deviation = np.max(np.abs(outputs - (slope * fields + intercept)))
        worst = max(worst, deviation / (slope * FULL_SCALE_MT) * 100)
        zero = float(np.mean(outputs[fields == 0.0]))
        figures[f"offset_ut_raw_{offset_tag(offset)}"] = zero / slope * 1e3
        lines[offset] = (slope, intercept)
    if 0.0 not in lines:
        raise SweepError("no sweep at zero raw offset for the gain")
    figures = {"nonlinearity_pct": worst, "gain_mv_per_mt": lines[0.0][0] * 1e3, **figures}
    return figures, lines


def write_csv(path, offsets_mt, fields_mt, currents, outputs_v, cycles, lines):
    with open(path, "w") as handle:
        handle.write("offset_mt,field_mt,isc1_a,isc2_a,isc3_a,isc4_a,vout_v,cycles,line_v,deviation_pct_fs\n")
        for offset, field, isc, vout, count in zip(offsets_mt, fields_mt, currents, outputs_v, cycles):
            slope, intercept = lines[offset]
            line = slope * field + intercept
            deviation = (vout - line) / (slope * FULL_SCALE_MT) * 100
            handle.write(f"{offset:g},{field:g}," + ",".join(f"{value:.9e}" for value in isc)
                         + f",{vout:.9e},{count},{line:.9e},{deviation:.6f}\n")


# SWEEP

def run_sweep(settings, out, params, rtl, model, jobs):
    fields = field_list(*settings["fields"])
    offsets = list(settings["offsets"])
    workdir = out / "sweep"
    workdir.mkdir(parents=True, exist_ok=True)

    started = time.time()
    currents = simulate_plate(offsets, fields, workdir)
    print(f"plate: {len(offsets)} raw offsets by {len(fields)} fields in {time.time() - started:.1f} s")

    # one point list for each raw offset, which starts from reset
    groups = []
    for index, offset in enumerate(offsets):
        group = []
        for column, field in enumerate(fields):
            cycles = settings["zero_cycles"] if field == 0 else settings["cycles"]
            group.append((offset, field, cycles, currents[index, column]))
        groups.append(group)

    # Each job runs whole raw offsets, so every job starts from reset.
    jobs = max(1, min(jobs, len(groups)))
    shares = [groups[k::jobs] for k in range(jobs)]
    binary = compile_testbench(workdir, rtl, model)
    started = time.time()
    running = []
    for number, share in enumerate(shares):
        table = []
        for group in share:
            table += [(k == 0, cycles, isc) for k, (_, _, cycles, isc) in enumerate(group)]
        points_path = workdir / f"points_{number}.txt"
        write_points(points_path, table)
        running.append(start_testbench(binary, points_path, workdir / f"samples_{number}.txt", params))
    failures = []
    for process, log in running:
        try:
            finish_testbench(process, log)
        except SweepError as error:
            failures.append(str(error))
    if failures:
        raise SweepError("; ".join(failures))
    print(f"model: {jobs} testbench runs in {time.time() - started:.1f} s")

    rows, outputs = [], []
    for number, share in enumerate(shares):
        points = [point for group in share for point in group]
        samples = read_samples(workdir / f"samples_{number}.txt")
        outputs += point_outputs(spin_cycles(samples), [point[2] for point in points]).tolist()
        rows += points
    offsets_mt = np.array([row[0] for row in rows])
    fields_mt = np.array([row[1] for row in rows])
    figures, lines = sweep_figures(offsets_mt, fields_mt, outputs)
    write_csv(out / "sweep.csv", offsets_mt, fields_mt, [row[3] for row in rows], outputs,
              [row[2] for row in rows], lines)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Field and raw-offset sweep of the plate through the real-number model")
    parser.add_argument("--short", action="store_true", help="few fields and three raw offsets, as in CI")
    parser.add_argument("--params", type=Path, help="parameter file of the real-number model")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweep", help="output folder")
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the sequencer's sources")
    parser.add_argument("--model", type=Path, default=MODEL, help="source of the real-number model")
    parser.add_argument("--jobs", type=int, default=1, help="testbench runs at once")
    args = parser.parse_args(argv)

    if args.params is not None and not args.params.is_file():
        parser.error(f"no parameter file {args.params}")
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    settings = SWEEPS["short" if args.short else "full"]
    params = args.params.resolve() if args.params else None
    try:
        figures = run_sweep(settings, out, params, args.rtl.resolve(), args.model.resolve(), args.jobs)
    except (SweepError, OSError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    print(f"model parameters: {params if params else 'defaults of the model'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
