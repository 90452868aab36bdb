#!/usr/bin/env python3
"""DAC linearity of the delivered current, codes 1 to 31 into 3.5 kOhm, in code groups.

Each code has a slot of 111 us as in one long run of all 31 codes: 2 us of
short from the slot's start, the code from 3 us to 109 us, the cathodic phase
from 7 us and the anodic phase from 58 us, 50 us each, then the short again
from 110 us. The codes are run in groups, each group its own ngspice run from
rest, so that no single run is long. Every group but the first opens with a
lead-in slot at the code before its first, so that its first code starts from
the state that the code before leaves, as in the one long run. The lead-in's
current is not used for the figures; the measurement compares it with the
same code measured in its own group.

The groups run as parallel processes, at most JOBS at once, each with one
ngspice thread. A group whose ngspice fails, or whose file can't be read,
makes the bench exit non-zero.
"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuastim_measure.channel import linearity_group, slot_codes  # noqa: E402
from cuastim_measure.spice import SimulationError, run  # noqa: E402

# (first code, last code) of each group, in code order; about equal run times
GROUPS = ((1, 8), (9, 16), (17, 24), (25, 31))
JOBS = 4

RL = 3500
# 100 ns steps give the same figures as 20 ns (runs/bench_step.md); --at tstep=... overrides
TSTEP = os.environ.get("SIGNOFF_TSTEP", "100n")
PERIOD = 111  # us, one code's slot
TAIL = 1  # us after the last slot, as in the one long run


def _bit_source(bit, codes):
    points = ["0 0"]
    for slot, code in enumerate(codes):
        if code >> bit & 1:
            start = slot * PERIOD
            points.append(f"{start + 3}u 0 {start + 3}.005u {{vdd18}} "
                          f"{start + 109}u {{vdd18}} {start + 109}.005u 0")
    lines = [f"vd{bit} d{bit}_src 0 pwl(" + points[0]]
    lines += [f"+ {point}" for point in points[1:]]
    lines.append("+ )")
    lines.append(f"rd{bit} d{bit}_src d{bit} 1k")
    return "\n".join(lines)


def deck(first, last, header, netlist):
    codes = slot_codes(first, last)
    stop = len(codes) * PERIOD + TAIL
    bits = "\n\n".join(_bit_source(bit, codes) for bit in range(5))
    lead_in = f"lead-in at code {codes[0]}, then " if first > 1 else ""
    return f"""\
linearity codes {first} to {last} into {RL} ohm, {lead_in}code after code in {PERIOD} us slots
.include {header}
.include {netlist}
.include {ROOT}/spice/cuastim_channel.spice
.include {ROOT}/benches/wire_load.inc
.include {ROOT}/benches/reference.inc

.param rl={RL}
.param period={PERIOD}u wphase=50u edge=5n

* supplies and references
vdd vddh 0 {{vdd}}
v18 vdd18 0 {{vdd18}}
vref vref_src 0 1.2
rref vref_src vref 1k
vbench vbench 0 {{vdd}}
xreference vddh vbench iref 0 cuastim_bench_reference

* phases, repeating every slot
vshort short_src 0 pulse({{vdd18}} 0 2u {{edge}} {{edge}} {{108u-edge}} {{period}})
rshort short_src short 1k
vcath cath_src 0 pulse(0 {{vdd18}} 7u {{edge}} {{edge}} {{wphase-edge}} {{period}})
rcath cath_src cath 1k
vanod anod_src 0 pulse(0 {{vdd18}} 58u {{edge}} {{edge}} {{wphase-edge}} {{period}})
ranod anod_src anod 1k

* code bits, slot by slot: {" ".join(str(code) for code in codes)}
{bits}

xdut vddh vdd18 0 vref iref ch ref vint d0 d1 d2 d3 d4 cath anod short short 0 0 hi lo cuastim_channel

* electrode
re ref mid {{rl}}
vprobe mid mid2 0
ce mid2 ch 100n

.control
set num_threads=1
save cath anod d0 d1 d2 d3 d4 vprobe#branch
tran {TSTEP} {stop}u
let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata {linearity_group(first, last)}.txt ie cath anod d0 d1 d2 d3 d4
rusage trantime tranpoints traniter
.endc
.end
"""


def simulate(directory, first, last, header, netlist):
    """Run one group; return (its name, seconds, error message or None)."""
    name = linearity_group(first, last)
    start = time.monotonic()
    try:
        run(directory, name, deck(first, last, header, netlist), [f"{name}.txt"])
    except SimulationError as error:
        return name, time.monotonic() - start, str(error)
    return name, time.monotonic() - start, None


def groups_argument(groups):
    return ",".join(f"{first}-{last}" for first, last in groups)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=min(JOBS, len(GROUPS))) as pool:
        results = list(pool.map(lambda group: simulate(directory, *group, header, netlist),
                                GROUPS))
    for name, seconds, error in results:
        sys.stderr.write(f"linearity: {name} ran {seconds:.1f} s{', failed' if error else ''}\n")
    failed = [(name, error) for name, _, error in results if error]
    for name, _ in failed:
        log = directory / f"{name}.log"
        if log.is_file():
            sys.stderr.write(f"--- end of {log}\n{log.read_text()[-3000:]}\n")
    if failed:
        sys.exit("linearity: " + "; ".join(error for _, error in failed))

    result = subprocess.run(
        [sys.executable, "-m", "cuastim_measure", "linearity", str(directory),
         "--groups", groups_argument(GROUPS)], cwd=ROOT)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
