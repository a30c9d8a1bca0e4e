#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "bench" / "include" / "seq_channel.sv"
VVP = "seq_channel.vvp"

# The start bench's amplifier offset, 3-sigma: the mismatch samples' 3-sigma residual of 19.9 uT at
# 65.5 uT per mV of input offset
START_OFFSET = 0.3e-3

# Icarus runs inside ngspice once a process: d_cosim cannot restart it for a second analysis,
# so every transient of a bench is its own ngspice run.
CASES = {
    "offset": [
        ("offset_r25", {"wide": 1, "raw_offset_mt": 10}),
        ("offset_r25_neg", {"wide": 1, "raw_offset_mt": -10}),
        ("offset_r5_neg", {"wide": 0, "raw_offset_mt": -10}),
        ("offset_r5", {"wide": 0, "raw_offset_mt": 10}),
    ],
    "spin": [
        ("spin_r25", {"wide": 1, "full_scale": 25e-3}),
        ("spin_r5", {"wide": 0, "full_scale": 5e-3}),
    ],
    "start": [
        ("start_r25", {"wide": 1, "full_scale": 25e-3, "vos": START_OFFSET}),
        ("start_r5", {"wide": 0, "full_scale": 5e-3, "vos": START_OFFSET}),
    ],
}

# the start bench runs at one corner alone, so its two long transients run side by side
PARALLEL = {"start": 2}

# a mismatch sample runs the worse sign of the raw offset only
SAMPLE_CASES = {"offset": {"offset_r25_neg", "offset_r5_neg"}}

# d_cosim cannot take Icarus back when ngspice rejects a step that Icarus has already run, and
# reports a time reversal. An edge of the sequencer can then come early by at most the reversal.
# Up to MAX_REVERSAL, half the 50 ns between the chop edge and the select edges, a run stands.
REVERSAL = re.compile(r"time reversal \(([-+0-9.e]+)->([-+0-9.e]+)\) in Icarus", re.IGNORECASE)
MAX_REVERSAL = 25e-9

FAILURES = [
    re.compile(r"^\s*error\b(?!: time reversal)", re.IGNORECASE),
    re.compile(r"mismatched XSPICE/co-simulator", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
]


class RunError(Exception):
    pass


def is_sample(header_text):
    match = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header_text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise RunError("the header sets no MC_MM_SWITCH")
    return float(match.group(1)) != 0


def compose(deck_text, header, netlist, params, variables=None):
    """The bench deck with the corner's header, the cells and the case's parameters after its title,
    and control variables at the start of its control block."""
    title, _, body = deck_text.partition("\n")
    if not title.strip() or title.startswith(("*", ".")):
        raise RunError("the deck has no title line")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    text = "\n".join(lines) + "\n" + body
    if variables:
        if "\n.control\n" not in text:
            raise RunError("the deck has no control block")
        settings = "".join(f"set {name} = {value}\n" for name, value in variables.items())
        text = text.replace("\n.control\n", "\n.control\n" + settings, 1)
    return text


def input_device(netlist_text):
    """Instance name of the pre-amplifier's input device on inp."""
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "preamp"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and len(fields) > 5 and fields[2] == "inp" and fields[5].endswith("nfet_01v8_lvt"):
            return fields[0].lower()
    raise RunError("no input device on inp in subcircuit preamp")


def check_log(log_text):
    """The largest time reversal of the co-simulation; any other error fails the run."""
    worst = 0.0
    for line in log_text.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            raise RunError(f"ngspice: {line.strip()}")
        match = REVERSAL.search(line)
        if match:
            worst = max(worst, float(match.group(1)) - float(match.group(2)))
    if worst > MAX_REVERSAL:
        raise RunError(f"co-simulation time reversal of {worst * 1e9:.3g} ns")
    return worst


def run_case(template, name, params, header, netlist, folder, variables=None):
    """One transient of a bench deck with the co-simulated sequencer; returns its waveform file."""
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-s", "seq_channel", "-o", str(folder / VVP), str(WRAPPER)]
                   + [str(path) for path in RTL], check=True)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(Path(template).read_text(), header, netlist, params, variables))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode}")
    reversal = check_log(log_text)
    print(f"{name}: largest co-simulation time reversal {reversal * 1e9:.3g} ns")
    data = folder / "run.dat"
    if not data.is_file() or data.stat().st_size == 0:
        raise RunError(f"{name}: no waveform written")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel transients with the co-simulated sequencer, one ngspice run a case")
    parser.add_argument("bench", choices=sorted(CASES))
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        out = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        parser.error(f"{missing} is not set: run the bench through signoff")
    if not RTL:
        parser.error("no RTL in rtl/")

    try:
        sample = is_sample(Path(header).read_text())
        cases = [(name, params) for name, params in CASES[args.bench]
                 if not sample or name in SAMPLE_CASES.get(args.bench, {name})]
        template = ROOT / "bench" / f"{args.bench}.sp"
        variables = {"input_device": input_device(Path(netlist).read_text())} if args.bench == "start" else None
        with concurrent.futures.ThreadPoolExecutor(PARALLEL.get(args.bench, 1)) as pool:
            runs = [pool.submit(run_case, template, name, params, header, netlist, out / name, variables)
                    for name, params in cases]
            results = [run.result() for run in runs]
        files = []
        for (name, _), data in zip(cases, results):
            target = out / f"{name}.dat"
            shutil.copyfile(data, target)
            files.append(str(target))
    except (RunError, subprocess.CalledProcessError, OSError) as error:
        print(f"channel run failed: {error}", file=sys.stderr)
        return 1

    post = [sys.executable, str(ROOT / "scripts" / ("start.py" if args.bench == "start" else "demod.py"))]
    if args.bench != "start":
        post.append(args.bench)
    return subprocess.run(post + files).returncode


if __name__ == "__main__":
    sys.exit(main())
