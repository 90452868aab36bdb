#!/usr/bin/env python3
"""Sequencer outputs left unknown by an asynchronous reset in each state, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cuastim_sequencer.sv"
BENCH = ROOT / "benches" / "seqreset_tb.sv"
RESULT = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)

# the bench stops itself at 854 us of simulated time, well under a second
TIMEOUT_S = 60


class BenchError(RuntimeError):
    pass


def simulate(rtl, directory):
    """Everything the bench prints, run on rtl in directory."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    image = Path(directory).resolve() / "seqreset.vvp"
    try:
        build = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image), str(BENCH), str(rtl)],
            capture_output=True, text=True, timeout=TIMEOUT_S)
        if build.returncode != 0:
            raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
        run = subprocess.run(
            ["vvp", "-n", str(image)], cwd=directory,
            capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{error.cmd[0]} did not finish within {TIMEOUT_S} s") from None
    if run.returncode != 0:
        raise BenchError(f"vvp failed with exit code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def unknown_outputs(output):
    """The bench's count, refused if it reports a failure or no single count."""
    failed = [line for line in output.splitlines() if line.startswith("failed:")]
    if failed:
        raise BenchError("\n".join(failed))
    found = RESULT.findall(output)
    if len(found) != 1:
        raise BenchError(f"expected one count line, found {len(found)}:\n{output[-2000:]}")
    return int(found[0])


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seqreset"))
    directory.mkdir(parents=True, exist_ok=True)
    try:
        count = unknown_outputs(simulate(RTL, directory))
    except BenchError as error:
        print(f"seqreset: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
