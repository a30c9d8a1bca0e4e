#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "tb_seq"
SUMMARY = re.compile(r"^SEQ SUMMARY failures (\d+) unknown_outputs (\d+)$")


def parse_summary(text):
    """Failure and unknown-output counts from the one summary line the testbench prints last."""
    found = []
    for line in text.splitlines():
        if line.startswith("SEQ SUMMARY"):
            match = SUMMARY.match(line.strip())
            if not match:
                raise ValueError(f"garbled summary line: {line.strip()}")
            found.append({"failures": int(match.group(1)), "unknown_outputs": int(match.group(2))})
    if len(found) != 1:
        raise ValueError(f"expected one summary line, found {len(found)}")
    return found[0]


def sources(model):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    benches = sorted((ROOT / "bench" / "seq").glob("*.sv"))
    if not rtl or not benches:
        raise FileNotFoundError("no SystemVerilog under rtl/ or bench/seq/")
    if not model.is_file():
        raise FileNotFoundError(f"model {model} is missing")
    return [*rtl, model, *benches]


def echo(text, prefix):
    # Every NAME = VALUE line of a command bench is read as a figure, so echoed lines lose their equals signs.
    for line in text.splitlines():
        print(f"{prefix}{line.replace('=', ':')}")


def main():
    parser = argparse.ArgumentParser(description="Compile and run the sequencer testbench in Icarus.")
    parser.add_argument("--model", type=Path, default=ROOT / "model" / "ladvane_model.sv",
                        help="real-number model source")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_work").resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{TOP}.vvp"

    try:
        files = sources(args.model.resolve())
    except FileNotFoundError as error:
        print(f"seq bench: {error}")
        return 1

    # COMPILE
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, files)],
                              capture_output=True, text=True)
    echo(compiled.stdout + compiled.stderr, "iverilog: ")
    if compiled.returncode != 0 or not image.is_file():
        print(f"seq bench: iverilog exited with {compiled.returncode}")
        return 1

    # SIMULATE
    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    echo(run.stdout + run.stderr, "")
    if run.returncode != 0:
        print(f"seq bench: vvp exited with {run.returncode}")
        return 1

    try:
        summary = parse_summary(run.stdout)
    except ValueError as error:
        print(f"seq bench: {error}")
        return 1

    print(f"failures = {summary['failures']}")
    print(f"unknown_outputs = {summary['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
