#!/usr/bin/env python3
"""The sequencer through the stock OpenROAD flow on sky130hd, with its route and timing figures.

Every output drives an analog switch, so the routed netlist's output ports
that are not driven by a flip-flop through buffers only are counted too.
"""

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuastim_measure import MeasureError, flow  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
TOP = "cuastim_sequencer"
CORNERS = {"slow", "fast"}
TIMEOUT_S = 540


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = run / "orfs"

    # make would keep a stale result, so every run starts empty
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # yosys's abc hangs with a dumb terminal or a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")

    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    log = run / "orfs.log"
    with open(log, "w") as out:
        make = subprocess.Popen(command, cwd=run, env=env, stdout=out,
                                stderr=subprocess.STDOUT, start_new_session=True)

        # make leaves its tools running when it is stopped alone, so stop its whole group
        def stop(message):
            os.killpg(make.pid, signal.SIGTERM)
            make.wait()
            fail(f"{message}, see {log}")

        signal.signal(signal.SIGTERM, lambda *_: stop("the flow was stopped"))
        try:
            code = make.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            stop(f"the flow did not finish within {TIMEOUT_S} s")
    if code != 0:
        fail(f"the flow stopped with exit code {code}, see {log}")

    design = Path("sky130hd") / TOP / "base"
    reports = work / "reports" / design
    logs = work / "logs" / design
    results = work / "results" / design
    try:
        violations = flow.route_violations(
            read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"))
        final = read(reports / "6_finish.rpt")
        missing = CORNERS - flow.corners(final)
        if missing:
            raise MeasureError(f"the final report has no corner {', '.join(sorted(missing))}")
        setup = flow.worst_slack(final, "max")
        hold = flow.worst_slack(final, "min")
        ports, unregistered = flow.unregistered_outputs(read(results / "6_final.v"), TOP)
    except MeasureError as error:
        fail(str(error))

    for port, driver in unregistered:
        print(f"flow: output {port} is driven by {driver}, not by a flip-flop through buffers",
              file=sys.stderr)
    print(f"flow: {ports} output port bits walked back in the routed netlist", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"unregistered_outputs = {len(unregistered)}")


if __name__ == "__main__":
    main()
