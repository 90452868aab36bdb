#!/usr/bin/env python3
"""The channel's Verilog-A model against its transistors, full scale over 0 to 7 kOhm.

Every parameter comes from block simulations at the corner that signoff
gives, run here before the model. The model's own full-scale current at
3.5 kOhm is printed as well as its errors, because a fault in a block
reaches the model only through the parameters. The DAC's full-scale output,
the source ratios, the error mirror's gain and the regulator's resistors are
printed too. So are the trip points of the residual comparator, run alone
on the residual bench's ramp, which set the model's decision on SENSE.

Codes 1 and 16 are compared as well, at 3.5 kOhm only, because the
sequencer bench and the pulse train run the model at every code while its
parameters are fitted at full scale.
"""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuastim_measure import MeasureError, model as fit  # noqa: E402
from cuastim_measure.channel import LOADS, REFERENCE_LOAD, phase_currents, phase_means  # noqa: E402
from cuastim_measure.residual import trip_points  # noqa: E402
from cuastim_measure.spice import run_or_exit  # noqa: E402
from cuastim_measure.wrdata import read  # noqa: E402

OSDI = ROOT / "build/model/cuastim_channel.osdi"
VREF = 1.2
CODE = 31
LOW_CODES = (1, 16)

# load on V_INT while the regulator is measured: the source, PM2 and PM7 at full scale
REGULATOR_LOAD = 31e-6 * 12

# the source's V_SD in the channel at light load, and the parked voltages
V_SD0 = 1.0
# the source's edge is swept in steps fine enough for its last half percent.
# The sweep is a slow ramp in a transient, not a DC sweep: signoff's start-up file
# sets HSPICE compatibility, under which ngspice solves a whole operating point at
# every DC point, and with IDLE low the DAC's node SI floats between two off
# devices, so each of the 1050 points fell back to gmin stepping (0.2 to 0.5 s a
# point, against a few milliseconds a point on the ramp). The ramp runs up and back down at
# V_SD_RATE, and the two currents at each V_SD are averaged, which cancels the
# drain capacitance's C dV/dt.
V_SD_STEP = 0.002
V_SD_RATE = 1e3  # V/s, 1 V a millisecond
V_SD_SETTLE = 20e-6  # s at V_SD = V_INT before the ramp
# dI forced into IFEED while the error mirror's gain is measured
MIRROR_SPAN = (0.1e-6, 1e-6)
V_IFEED = 0.8
V_FB = 1.2
V_TAIL = 0.5
# the transistor runs' step: 100 ns gives the same figures as 20 ns (runs/bench_step.md)
TSTEP = os.environ.get("SIGNOFF_TSTEP", "100n")

TIMING = """\
.param tshort=5u tcode={tshort+1u} tcath={tcode+4u} wphase=50u wgap=10u
.param tanod={tcath+wphase+wgap} tend={tanod+wphase} edge=5n
"""

STIMULUS = """\
VDDH vddh 0 {vdd}
VDD18 vdd18 0 {vdd18}
VCODE code 0 pwl(0 0 {tcode} 0 {tcode+edge} {vdd18} {tend+1u} {vdd18} {tend+1u+edge} 0)
VCATH cath 0 pwl(0 0 {tcath} 0 {tcath+edge} {vdd18} {tcath+wphase} {vdd18} {tcath+wphase+edge} 0)
VANOD anod 0 pwl(0 0 {tanod} 0 {tanod+edge} {vdd18} {tend} {vdd18} {tend+edge} 0)
VSHORT short 0 pwl(0 {vdd18} {tshort} {vdd18} {tshort+edge} 0 {tend+2u} 0 {tend+2u+edge} {vdd18})

* electrode
* a zero resistor is clamped to 1e-12 ohm, so the shorted load is 1 mohm instead
RE ref mid {max(rl, 1m)}
VPROBE mid mid2 0
CE mid2 ch 100n
"""


REFERENCE = f"""\
.include {ROOT}/benches/reference.inc
VBENCH vbench 0 {{vdd}}
XREFERENCE vddh vbench iref 0 cuastim_bench_reference
"""

# the DAC's V_INT port on VDDH, which keeps its parking switch off
SUPPLIES = """\
VDDH vddh 0 {vdd}
VDD18 vdd18 0 {vdd18}
XDAC iref nbias idac_out vdd18 vdd18 vdd18 vdd18 vdd18 0 0 vddh vddh 0 cuastim_dac
""" + REFERENCE


def bridge_controls(v_int, phase):
    on, off = ("cath", "anod") if phase == "cath" else ("anod", "cath")
    return f"""\
VINT vint 0 {v_int:.6g}
E{on.upper()} {on} 0 vint 0 1
V{on.upper()}B {on}b 0 0
V{off.upper()} {off} 0 0
E{off.upper()}B {off}b 0 vint 0 1
VSHORT short 0 0
VIFEED ifeed 0 {{vifeed}}
VFB fb 0 {V_FB}
VTAIL tail 0 {V_TAIL}
XCORE vint vddh idac ch ref ifeed fb tail cath cathb anod anodb short short 0 cuastim_core
"""


def regulator_deck(header, netlist):
    return f"""\
regulator against dI out of FB
.include {header}
.include {netlist}
{SUPPLIES}
VREFS vref 0 {VREF}
VDAC idac_out 0 1
XREG vddh vref nbias fb tail vint 0 vddh 0 cuastim_regulator
ILOAD vint 0 {REGULATOR_LOAD:.6g}
IFB fb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc IFB 0 8u 0.05u
wrdata regulator.txt v(vint) v(fb)
.endc
.end
"""


def source_ramp(v_int):
    """(start, duration, output step) in seconds of the source's ramp, each way."""
    return V_SD_SETTLE, v_int / V_SD_RATE, V_SD_STEP / V_SD_RATE


def source_deck(header, netlist, phase, v_int):
    target = "ref" if phase == "cath" else "ch"
    other = "ch" if phase == "cath" else "ref"
    start, ramp, step = source_ramp(v_int)
    top = start + ramp
    return f"""\
{phase} source against V_SD at V_INT = {v_int:.4g} V, swept up and back down
.include {header}
.include {netlist}
.param vifeed=0
{SUPPLIES}
VDAC idac idac_out 0
{bridge_controls(v_int, phase)}
VOUT {target} 0 pwl(0 0 {start:.6g} 0 {top:.6g} {v_int:.6g} {top + ramp:.6g} 0)
VOTHER {other} 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.6g} {top + ramp:.6g} 0 {step:.6g}
let v_sd = {v_int:.6g} - v({target})
let i_source = i(vout)
let i_dac = i(vdac)
let i_ref = i(vifeed)
let v_idac = v(idac)
wrdata source_{phase}.txt v_sd i_source i_dac i_ref v_idac
.endc
.end
"""


def phases_off(v_int):
    """The bridge with both phases off, V_INT held and IDAC into the DAC."""
    return f"""\
VDAC idac idac_out 0
VINT vint 0 {v_int:.6g}
VCATH cath 0 0
ECATHB cathb 0 vint 0 1
VANOD anod 0 0
EANODB anodb 0 vint 0 1
"""


def mirror_deck(header, netlist, v_int, v_fb):
    """Error mirror of the core, with dI forced into IFEED and FB held at v_fb.

    Both phases are off, so PM7 runs into its dummy path and IFEED carries
    only the forced current.
    """
    low, high = MIRROR_SPAN
    return f"""\
error mirror, current out of FB against dI into IFEED
.include {header}
.include {netlist}
{SUPPLIES}
{phases_off(v_int)}VSHORT short 0 0
IFEED 0 ifeed 0
VFB fb 0 {v_fb:.6g}
VTAIL tail 0 {V_TAIL}
XCORE vint vddh idac ch ref ifeed fb tail cath cathb anod anodb short short 0 cuastim_core
RCH ch 0 1k
RREF ref 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc IFEED {low:.6g} {high:.6g} {(high - low) / 18:.6g}
let i_fb = -i(vfb)
wrdata mirror.txt i_fb
.endc
.end
"""


def dac_deck(header, netlist, v_idac):
    return f"""\
dac output against its voltage
.include {header}
.include {netlist}
{SUPPLIES}
VDAC idac_out 0 {v_idac:.6g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VDAC {v_idac:.6g} {v_idac + 2:.6g} 0.1
let i_dac = -i(vdac)
wrdata dac.txt i_dac
.endc
.end
"""


def sink_deck(header, netlist, v_int):
    return f"""\
sink voltage and monitor against the stimulus current
.include {header}
.include {netlist}
.param vifeed={V_IFEED}
{SUPPLIES}
VDAC idac idac_out 0
{bridge_controls(v_int, "cath")}
VOUT ref 0 {v_int - V_SD0 - 0.5:.6g}
ICH 0 ch 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ICH 0 400u 5u
let i_monitor = -i(vifeed)
wrdata sink.txt v(ch) i_monitor
.endc
.end
"""


def balen_deck(header, netlist, v_int):
    return f"""\
BALEN on resistance
.include {header}
.include {netlist}
{SUPPLIES}
{phases_off(v_int)}VSHORT short 0 {{vdd18}}
VIFEED ifeed 0 {V_IFEED}
VFB fb 0 {V_FB}
VTAIL tail 0 {V_TAIL}
XCORE vint vddh idac ch ref ifeed fb tail cath cathb anod anodb short short 0 cuastim_core
VCH ch 0 0.1
VREFN ref 0 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let r_ch = 0.1 / -i(vch)
let r_ref = 0.1 / -i(vrefn)
wrdata balen.txt r_ch r_ref
.endc
.end
"""


def comparator_deck(text, header, netlist, vdd, vdd18):
    """The residual bench's deck (text) on the comparator alone, with this bench's corner.

    signoff replaces the bench's include of the cell with its own netlist, so
    the same is done here, and the supplies and thread count are set.
    """
    edits = [(".include ../spice/cuastim_residual.spice\n",
              f".include {header}\n.include {netlist}\n"),
             (".param vdd=5 vdd18=1.8\n", f".param vdd={vdd:.6g} vdd18={vdd18:.6g}\n"),
             (".control\n", ".control\nset num_threads=1\n")]
    for old, new in edits:
        if text.count(old) != 1:
            raise MeasureError(f"benches/residual.sp holds {text.count(old)} lines "
                               f"'{old.strip()}', one expected")
        text = text.replace(old, new)
    return text


def load_sweep(prefix, analysis):
    """Control lines that run the analysis at each load, each from its own operating point."""
    return f"""\
set wr_singlescale
set wr_vecnames
foreach load {" ".join(str(load) for load in LOADS)}
  alterparam rl = $load
  reset
  {analysis}
  let ie = i(vprobe)
  set file = {prefix}_{{$load}}.txt
  wrdata $file ie vint cath anod
end"""


def code_pins(code):
    """D0 to D4 of a code, each bit on the code's pulse or on VSS."""
    return " ".join("code" if code >> bit & 1 else "0" for bit in range(5))


def single_run(name, analysis):
    """Control lines that run the analysis once, at the reference load."""
    return f"""\
set wr_singlescale
set wr_vecnames
{analysis}
let ie = i(vprobe)
wrdata {name}.txt ie vint cath anod"""


# The default reltol of 1e-3 moved the code 1 phase current by up to 0.4 % between
# steps of 100 and 20 ns. At 1e-4 it stays within 0.02 % of a 10 ns run at 1e-5.
LOW_CODE_OPTIONS = ".options reltol=1e-4\n"


def transistor_deck(header, netlist, code=CODE):
    if code == CODE:
        title, options = "full scale over load", ""
        runs = load_sweep("transistors", f"tran {TSTEP} 126u")
    else:
        title, options = f"code {code} at {REFERENCE_LOAD} ohm", LOW_CODE_OPTIONS
        runs = single_run(f"transistors_code{code}", f"tran {TSTEP} 126u")
    return f"""\
channel transistors, {title}
.include {header}
.include {netlist}
.include {ROOT}/spice/cuastim_channel.spice
.include {ROOT}/benches/wire_load.inc
{options}.param rl={REFERENCE_LOAD}
{TIMING}
{STIMULUS}
VREFS vref_src 0 {VREF}
RREF vref_src vref 1k
{REFERENCE}XDUT vddh vdd18 0 vref iref ch ref vint {code_pins(code)} cath anod short short 0 0 hi lo cuastim_channel

.control
set num_threads=1
save vint cath anod vprobe#branch
{runs}
.endc
.end
"""


def model_deck(parameters, vdd, vdd18, code=CODE):
    if code == CODE:
        title, runs = "full scale over load", load_sweep("model", "tran 20n 126u 0 50n")
    else:
        title = f"code {code} at {REFERENCE_LOAD} ohm"
        runs = single_run(f"model_code{code}", "tran 20n 126u 0 50n")
    return f"""\
channel model, {title}
.param rl={REFERENCE_LOAD}
.param vdd={vdd:.6g} vdd18={vdd18:.6g}
{TIMING}
{STIMULUS}
* SLEEP held low
NDUT vddh vint ch ref {code_pins(code)} cath anod 0 0 hi lo 0 channel

* BALEN
SBC ch 0 short 0 balen
SBR ref 0 short 0 balen
{fit.cards(parameters, f"{vdd18 / 2:.6g}")}

.control
set num_threads=1
pre_osdi {OSDI}
{runs}
.endc
.end
"""


def extract(directory, header, netlist, vdd, vdd18):
    run = lambda name, text, outputs: run_or_exit("model", directory, name, text, outputs)

    run("regulator", regulator_deck(header, netlist), ["regulator.txt"])
    data = read(directory / "regulator.txt", ["i-sweep", "v(vint)", "v(fb)"])
    regulator = fit.regulator(data["i-sweep"], data["v(vint)"], VREF, vdd)
    v_int = regulator["v_rest"]
    # FB where the regulator holds it with no dI
    v_fb = float(data["v(fb)"][0])

    run("mirror", mirror_deck(header, netlist, v_int, v_fb), ["mirror.txt"])
    data = read(directory / "mirror.txt", ["i-sweep", "i_fb"])
    k_e = fit.mirror_gain(data["i-sweep"], data["i_fb"], *MIRROR_SPAN)

    sources = {}
    for phase in ("cath", "anod"):
        run(f"source_{phase}", source_deck(header, netlist, phase, v_int), [f"source_{phase}.txt"])
        data = read(directory / f"source_{phase}.txt",
                    ["time", "v_sd", "i_source", "i_dac", "i_ref", "v_idac"])
        sources[phase] = fit.up_down(data.pop("time"), data, *source_ramp(v_int))
    cathodic = sources["cath"]
    i_dac = float(cathodic["i_dac"][0])
    k_ref = float(cathodic["i_ref"][0]) / i_dac
    fits = {phase: fit.source(data["v_sd"], data["i_source"], float(data["i_dac"][0]), V_SD0)
            for phase, data in sources.items()}

    run("dac", dac_deck(header, netlist, float(cathodic["v_idac"][0])), ["dac.txt"])
    data = read(directory / "dac.txt", ["v-sweep", "i_dac"])
    lambda_dac = fit.relative_slope(data["v-sweep"], data["i_dac"])

    run("sink", sink_deck(header, netlist, v_int), ["sink.txt"])
    data = read(directory / "sink.txt", ["i-sweep", "v(ch)", "i_monitor"])
    monitor = data["i_monitor"] - data["i_monitor"][0]
    sink = fit.sink(data["i-sweep"], data["v(ch)"])
    k_mon = fit.slope_ratio(data["i-sweep"], monitor)

    run("balen", balen_deck(header, netlist, v_int), ["balen.txt"])
    data = read(directory / "balen.txt", ["r_ch", "r_ref"])
    r_balen = 0.5 * float(data["r_ch"][0] + data["r_ref"][0])

    ramp = (ROOT / "benches/residual.sp").read_text()
    run("residual", comparator_deck(ramp, header, netlist, vdd, vdd18), ["residual.txt"])
    trips = fit.comparator_trips(trip_points(read(directory / "residual.txt",
                                                  ["time", "ch", "en", "hi", "lo"])))

    return {
        "i_lsb": i_dac / CODE,
        "lambda_dac": lambda_dac,
        "v_int0": v_int,
        "k_cath": fits["cath"]["ratio"],
        "k_anod": fits["anod"]["ratio"],
        "v_sd0": V_SD0,
        "lambda": 0.5 * (fits["cath"]["lambda"] + fits["anod"]["lambda"]),
        "v_knee": 0.5 * (fits["cath"]["v_knee"] + fits["anod"]["v_knee"]),
        "m_knee": 0.5 * (fits["cath"]["sharpness"] + fits["anod"]["sharpness"]),
        "k_ref": k_ref,
        "k_mon": k_mon,
        "vref": VREF,
        "r1": regulator["r1"],
        "r2": regulator["r2"],
        "k_e": k_e,
        "v_drop": regulator["v_drop"],
        "v_t": sink["v_t"],
        "beta": sink["beta"],
        **trips,
        "r_balen": r_balen,
    }


def main():
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd18 = float(os.environ["SIGNOFF_VDD18"])
    directory.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        sys.exit(f"model: {OSDI} is missing, run 'make model' first")

    try:
        parameters = extract(directory, header, netlist, vdd, vdd18)
    except MeasureError as error:
        sys.exit(f"model: {error}")
    (directory / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    outputs = [f"model_{load}.txt" for load in LOADS]
    run_or_exit("model", directory, "model", model_deck(parameters, vdd, vdd18), outputs)
    outputs = [f"transistors_{load}.txt" for load in LOADS]
    run_or_exit("model", directory, "transistors", transistor_deck(header, netlist), outputs)

    low_codes = {}
    for code in LOW_CODES:
        model, transistors = f"model_code{code}", f"transistors_code{code}"
        run_or_exit("model", directory, model, model_deck(parameters, vdd, vdd18, code),
                    [f"{model}.txt"])
        run_or_exit("model", directory, transistors, transistor_deck(header, netlist, code),
                    [f"{transistors}.txt"])
        low_codes[code] = directory / f"{model}.txt", directory / f"{transistors}.txt"

    lines = []
    model_currents, vint = {}, {"model": {}, "transistors": {}}
    try:
        for load in LOADS:
            model = phase_currents(directory / f"model_{load}.txt")
            transistors = phase_currents(directory / f"transistors_{load}.txt")
            model_currents[load] = model
            model_vint = phase_means(directory / f"model_{load}.txt", "vint")
            transistor_vint = phase_means(directory / f"transistors_{load}.txt", "vint")
            for polarity in fit.POLARITIES:
                error = fit.agreement_pct(model[polarity], transistors[polarity])
                lines.append(f"err_pct = {error:.4f}")
                vint["model"][load, polarity] = model_vint[polarity]
                vint["transistors"][load, polarity] = transistor_vint[polarity]
                sys.stderr.write(f"{load} ohm {polarity}: model {model[polarity] * 1e6:.3f} uA, "
                                 f"transistors {transistors[polarity] * 1e6:.3f} uA; V_INT model "
                                 f"{model_vint[polarity]:.4f} V, transistors "
                                 f"{transistor_vint[polarity]:.4f} V\n")
        vint_err, (load, polarity) = fit.worst_difference(vint["model"], vint["transistors"])
        sys.stderr.write(f"V_INT worst at {load} ohm {polarity}: {vint_err * 1e3:.1f} mV\n")
        full_scale = fit.full_scale(model_currents, REFERENCE_LOAD)
        for code, paths in low_codes.items():
            for polarity, (error, model, transistors) in fit.phase_errors(*paths).items():
                lines.append(f"low_code_err_pct = {error:.4f}")
                sys.stderr.write(f"code {code} at {REFERENCE_LOAD} ohm {polarity}: model "
                                 f"{model * 1e6:.4f} uA, transistors {transistors * 1e6:.4f} uA, "
                                 f"{error:+.3f} %\n")
    except MeasureError as error:
        sys.exit(f"model: {error}")

    lines += [
        f"vint_err_mv = {vint_err * 1e3:.3f}",
        f"full_scale_ua = {full_scale * 1e6:.3f}",
        f"dac_full_scale_ua = {parameters['i_lsb'] * CODE * 1e6:.4f}",
        f"k_cath = {parameters['k_cath']:.5f}",
        f"k_anod = {parameters['k_anod']:.5f}",
        f"k_e = {parameters['k_e']:.4f}",
        f"v_knee_mv = {parameters['v_knee'] * 1e3:.2f}",
        f"m_knee = {parameters['m_knee']:.4f}",
        f"r1_mohm = {parameters['r1'] * 1e-6:.4f}",
        f"r2_mohm = {parameters['r2'] * 1e-6:.4f}",
        f"trip_hi_mv = {parameters['v_trip_hi'] * 1e3:.3f}",
        f"trip_lo_mv = {parameters['v_trip_lo'] * 1e3:.3f}",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
