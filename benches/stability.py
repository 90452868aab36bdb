#!/usr/bin/env python3
"""Regulator loop gain with the dI path closed, at full scale into 0 and 7 kOhm, in each phase.

The loop is broken at the OTA's FB-side gate, where the divider tap and the dI
current have already summed. That gate sits inside the regulator cell, so the
cell and the channel are copied with the gate moved onto a port FBG.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuastim_measure.spice import run_or_exit  # noqa: E402

LOADS = (0, 7000)
# the source drives REF in the cathodic phase and CH in the anodic one, so each
# phase loads the loop with the other node's capacitance (file prefix, drive)
PHASES = {"": ("vdd18", "0"), "anod_": ("0", "vdd18")}

# electrode capacitor halfway through a 25 us phase at 310 uA into 100 nF, REF side
# positive in both phases: the cathodic phase charges it and the anodic one returns it
CAP_MIDPHASE = 310e-6 * 25e-6 / 100e-9

# FB is a port of the split channel, so its wire load goes on the deck's node fb
WIRE_LOAD = (ROOT / "benches/wire_load.inc").read_text().replace("xdut.fb ", "fb ")


class SplitError(ValueError):
    pass


def _replace_once(text, pattern, replacement, what):
    found = list(re.finditer(pattern, text, flags=re.MULTILINE | re.IGNORECASE))
    if len(found) != 1:
        raise SplitError(f"{what}: expected exactly one match of /{pattern}/, found {len(found)}")
    match = found[0]
    return text[:match.start()] + match.expand(replacement) + text[match.end():]


def _subckt_span(text, name):
    pattern = rf"^[ \t]*\.subckt[ \t]+{name}\b.*?^[ \t]*\.ends\b[^\n]*$"
    found = list(re.finditer(pattern, text, flags=re.MULTILINE | re.IGNORECASE | re.DOTALL))
    if len(found) != 1:
        raise SplitError(f"subckt {name}: expected exactly one definition, found {len(found)}")
    return found[0].span()


def _split_native_gates(body):
    """Every native device gated by FB (XMN1, or its fingers in an extracted netlist) moves
    its gate onto FBG, and a copy with both diffusions on TAIL keeps its gate on FB."""
    pattern = r"^[ \t]*(X\S+)[ \t]+(\S+)[ \t]+FB[ \t]+(\S+)[ \t]+(\S+)[ \t]+(sky130_fd_pr__nfet_05v0_nvt\b.*)$"
    found = list(re.finditer(pattern, body, flags=re.MULTILINE | re.IGNORECASE))
    if not found:
        raise SplitError(f"regulator: expected a native device gated by FB, found none (/{pattern}/)")
    names = [match.group(1).lower() for match in found]
    if len(set(names)) != len(names):
        raise SplitError("regulator: a native device gated by FB appears twice")
    for match in reversed(found):
        name, drain, source, bulk, rest = match.groups()
        if "TAIL" not in (drain.upper(), source.upper()):
            raise SplitError(f"regulator: {name} is gated by FB but has no diffusion on TAIL")
        lines = f"{name} {drain} FBG {source} {bulk} {rest}\n{name}LOAD TAIL FB TAIL {bulk} {rest}"
        body = body[:match.start()] + lines + body[match.end():]
    return body


def split_feedback_gate(netlist, channel):
    """Move the regulator's FB-side input gate (every finger of it) onto a new port FBG.

    netlist holds cuastim_regulator and channel holds cuastim_channel. Both
    are returned changed: the regulator gets port FBG with XMN1's gate on it,
    and the channel brings FB and FBG out as ports through XREG.

    A copy of XMN1 with drain and source on its source node stays on FB, so FB
    keeps the gate's capacitance (a little more, as the copy's channel is in
    triode) and the FB pole is not moved up by the break.
    """
    start, end = _subckt_span(netlist, "cuastim_regulator")
    body = netlist[start:end]
    body = _replace_once(
        body, r"^([ \t]*\.subckt[ \t]+cuastim_regulator(?:[ \t]+[^\s=]+){9})[ \t]*$",
        r"\1 FBG", "regulator port list")
    body = _split_native_gates(body)
    netlist = netlist[:start] + body + netlist[end:]

    start, end = _subckt_span(channel, "cuastim_channel")
    body = channel[start:end]
    body = _replace_once(
        body, r"^([ \t]*\.subckt[ \t]+cuastim_channel(?:[ \t]+[^\s=]+)+?)[ \t]*$",
        r"\1 FB FBG", "channel port list")
    body = _replace_once(
        body, r"^([ \t]*XREG(?:[ \t]+\S+){9})([ \t]+cuastim_regulator)[ \t]*$",
        r"\1 FBG\2", "channel XREG instance")
    channel = channel[:start] + body + channel[end:]
    return netlist, channel


def deck(prefix, load, header):
    cath, anod = PHASES[prefix]
    case = f"{prefix}{load}"
    electrode = (f"RE ref mid {load}\nVCAP mid ch dc {CAP_MIDPHASE:.6g}" if load
                 else f"VCAP ref ch dc {CAP_MIDPHASE:.6g}")
    return f"""\
stability at {load} ohm, {"anodic" if anod != "0" else "cathodic"} phase
.include {header}
.include netlist.spice
.include channel.spice
.include {ROOT}/benches/reference.inc
{WIRE_LOAD}
* supplies and references
VDDH vddh 0 {{vdd}}
VDD18 vdd18 0 {{vdd18}}
VREFS vref_src 0 1.2
RREF vref_src vref_in 1k
VBENCH vbench 0 {{vdd}}
XREFERENCE vddh vbench iref 0 cuastim_bench_reference

* code 31, one phase
RD0 vdd18 d0 1k
RD1 vdd18 d1 1k
RD2 vdd18 d2 1k
RD3 vdd18 d3 1k
RD4 vdd18 d4 1k
RCATH {cath} cath 1k
RANOD {anod} anod 1k
RSHORT short 0 1k

XDUT vddh vdd18 0 vref_in iref ch ref vint d0 d1 d2 d3 d4 cath anod short short 0 0 hi lo fb fbg cuastim_channel

* electrode, its capacitor held at the mid-phase voltage
{electrode}

* loop break, closed at DC and open above a microhertz
LBREAK fb fbg 1T
CINJ fbg inj 1T
VINJ inj 0 dc 0 ac 1

.nodeset v(vint)=2.3 v(fb)=1.2 v(fbg)=1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vfb = v(fb)
let vref = v(vref_in)
let ie = i(vcap)
wrdata op_{case}.txt vfb vref ie
ac dec 20 10 1G
let lg = -v(fb)/v(fbg)
let lg_db = db(lg)
let lg_deg = 180/pi*cph(lg)
wrdata stability_{case}.txt lg_db lg_deg
.endc
.end
"""


def simulate(directory, prefix, load, header):
    case = f"{prefix}{load}"
    outputs = [f"op_{case}.txt", f"stability_{case}.txt"]
    run_or_exit("stability", directory, f"stability_{case}", deck(prefix, load, header), outputs)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    channel = (ROOT / "spice/cuastim_channel.spice").read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        netlist, channel = split_feedback_gate(netlist, channel)
    except SplitError as error:
        sys.exit(f"stability: {error}")
    (directory / "netlist.spice").write_text(netlist)
    (directory / "channel.spice").write_text(channel)

    for prefix in PHASES:
        for load in LOADS:
            simulate(directory, prefix, load, header)

    result = subprocess.run([sys.executable, "-m", "cuastim_measure", "stability", str(directory)],
                            cwd=ROOT)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
