import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("stability", ROOT / "benches/stability.py")
stability = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stability)

NETLIST = """\
.subckt cuastim_level_shifter IN OUT OUTB VDD18 VHI VSS
XMN1 LATCH IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
.ends cuastim_level_shifter
.subckt cuastim_regulator VDDH VREF NBIAS FB TAIL VINT SLEEP SLEEPHB VSS
XMN1 OD FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 nf=1
XMN2 OUT VREF TAIL VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 nf=1
XR1 VINT FB VSS sky130_fd_pr__res_high_po w=1 l=3538
.ends cuastim_regulator
"""

CHANNEL = """\
.subckt cuastim_channel VDDH VSS VREF VINT SLEEP
XREG VDDH VREF NBIAS FB TAIL VINT SLEEP SLEEPHB VSS cuastim_regulator
CWFB FB VSS 20f
.ends
"""


def test_split_moves_gate_to_new_port():
    netlist, channel = stability.split_feedback_gate(NETLIST, CHANNEL)
    lines = netlist.splitlines()
    assert ".subckt cuastim_regulator VDDH VREF NBIAS FB TAIL VINT SLEEP SLEEPHB VSS FBG" in lines
    assert "XMN1 OD FBG TAIL VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 nf=1" in lines
    assert "XMN1LOAD TAIL FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 nf=1" in lines
    assert "XMN1 LATCH IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5" in lines
    assert "XMN2 OUT VREF TAIL VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 nf=1" in lines

    lines = channel.splitlines()
    assert ".subckt cuastim_channel VDDH VSS VREF VINT SLEEP FB FBG" in lines
    assert "XREG VDDH VREF NBIAS FB TAIL VINT SLEEP SLEEPHB VSS FBG cuastim_regulator" in lines


@pytest.mark.parametrize("netlist, channel", [
    (NETLIST.replace("XMN1 OD FB TAIL", "XMN1 OD VREF TAIL"), CHANNEL),
    (NETLIST.replace("XMN2 OUT VREF", "XMN1 OD FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4\nXMN2 OUT VREF"), CHANNEL),
    (NETLIST.replace("XMN1 OD FB TAIL", "XMN1 OD FB VSS"), CHANNEL),
    (NETLIST + NETLIST, CHANNEL),
    (NETLIST, CHANNEL.replace("XREG", "XOTHER")),
    (NETLIST.replace("VINT SLEEP SLEEPHB VSS", "VINT VSS"), CHANNEL),
    (NETLIST, CHANNEL.replace("VINT SLEEP SLEEPHB VSS", "VINT VSS")),
    (NETLIST, CHANNEL.replace("XREG", "XREG VDDH VREF NBIAS FB TAIL VINT SLEEP SLEEPHB VSS cuastim_regulator\nXREG")),
])
def test_split_refuses_missing_or_doubled_pattern(netlist, channel):
    with pytest.raises(stability.SplitError):
        stability.split_feedback_gate(netlist, channel)


def test_split_moves_every_extracted_finger():
    # an extracted regulator holds the FB-side device as two fingers, one drawn each way
    extracted = NETLIST.replace(
        "XMN1 OD FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 nf=1",
        "X11 od FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt ad=0.7 w=1 l=4\n"
        "X45 TAIL FB od VSS sky130_fd_pr__nfet_05v0_nvt ad=0.35 w=1 l=4")
    netlist, _ = stability.split_feedback_gate(extracted, CHANNEL)
    lines = netlist.splitlines()
    assert "X11 od FBG TAIL VSS sky130_fd_pr__nfet_05v0_nvt ad=0.7 w=1 l=4" in lines
    assert "X45 TAIL FBG od VSS sky130_fd_pr__nfet_05v0_nvt ad=0.35 w=1 l=4" in lines
    assert "X11LOAD TAIL FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt ad=0.7 w=1 l=4" in lines
    assert "X45LOAD TAIL FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt ad=0.35 w=1 l=4" in lines
    assert sum(" FB " in line for line in lines if "nvt" in line) == 2
