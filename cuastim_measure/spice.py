"""Batch ngspice runs for the command benches."""

import subprocess
import sys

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


class SimulationError(RuntimeError):
    pass


def run(directory, name, text, outputs):
    """Write name.sp in directory, run it, and check that every output file appeared."""
    for output in outputs:
        (directory / output).unlink(missing_ok=True)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                stdout=stream, stderr=subprocess.STDOUT)
    lowered = log.read_text().lower()
    failures = [phrase for phrase in LOG_FAILURES if phrase in lowered]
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
