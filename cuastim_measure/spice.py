"""Batch ngspice runs for the command benches."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER_VVP = ROOT / "build/rtl/cuastim_sequencer.vvp"
SEQUENCER_INCLUDES = ("sequencer.inc", "seqmodel.inc")

# ngspice prints these when the operating point was not found by gmin or
# source stepping, or when a simulation stopped
LOG_FAILURES = (
    "transient op",
    "transient operating point",
    "gmin stepping failed",
    "source stepping failed",
    "no convergence",
    "timestep too small",
    "singular matrix",
    "fatal",
    "error:",
    "could not find",
    "unknown subckt",
)


# printed when Icarus can't load its file, which leaves every output low
COSIM_FAILURES = ("unable to open input file", "syntax error",
                  "mismatched xspice/co-simulator")


class SimulationError(RuntimeError):
    pass


def stage_sequencer(directory):
    """Copy the sequencer's includes into directory, reading the RTL image through a link.

    Only signoff replaces $ROOT in sim_args, and ngspice lowercases that path,
    so a deck run from here would leave Icarus waiting for a file forever.
    """
    if not SEQUENCER_VVP.is_file():
        raise SimulationError(f"{SEQUENCER_VVP} is missing, run 'make rtl' first")
    link = directory / "cuastim_sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER_VVP)
    for name in SEQUENCER_INCLUDES:
        text = (ROOT / "benches" / name).read_text()
        text = text.replace("$ROOT/build/rtl/cuastim_sequencer.vvp", "./cuastim_sequencer.vvp")
        (directory / name).write_text(text)


def run(directory, name, text, outputs, timeout=None):
    """Write name.sp in directory, run it, and check that every output file appeared."""
    for output in outputs:
        (directory / output).unlink(missing_ok=True)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice on {deck} did not finish within {timeout} s, see {log}") \
            from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    lowered = log.read_text().lower()
    failures = [phrase for phrase in LOG_FAILURES + COSIM_FAILURES if phrase in lowered]
    if result.returncode != 0 or failures:
        reason = f"exit {result.returncode}" if result.returncode else ", ".join(failures)
        raise SimulationError(f"ngspice on {deck} failed ({reason}), see {log}")
    missing = [output for output in outputs if not (directory / output).is_file()]
    if missing:
        raise SimulationError(f"ngspice on {deck} wrote no {', '.join(missing)}, see {log}")
    return log


def run_or_exit(bench, directory, name, text, outputs):
    try:
        return run(directory, name, text, outputs)
    except SimulationError as error:
        log = directory / f"{name}.log"
        if log.is_file():
            sys.stderr.write(log.read_text()[-3000:])
        sys.exit(f"{bench}: {error}")
