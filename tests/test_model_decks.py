import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = {"i_lsb": 1e-6, "k_cath": 10.0, "k_anod": 10.0, "r_balen": 413.0}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_ports():
    text = (ROOT / "model" / "cuastim_channel.va").read_text()
    found = re.search(r"^module\s+cuastim_channel\s*\(([^)]*)\)", text, re.M)
    assert found, "no cuastim_channel module"
    return [port.strip() for port in found.group(1).split(",")]


def joined(text):
    """Deck lines with their + continuations joined, comments left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def sequencer_ports():
    for line in joined((ROOT / "benches" / "sequencer.inc").read_text()):
        words = line.split()
        if words[:2] == [".subckt", "cuastim_seq_core"]:
            return words[2:]
    raise AssertionError("no cuastim_seq_core subcircuit")


def instance(text, name):
    """Nodes of the one instance called name, by port, without its parameters."""
    found = [[word for word in line.split() if "=" not in word] for line in joined(text)
             if line.split()[0].lower() == name.lower()]
    assert len(found) == 1, f"{len(found)} instances {name}"
    return found[0][1:-1]


def connections(text, name, ports):
    nodes = instance(text, name)
    assert len(nodes) == len(ports), f"{name}: {len(nodes)} nodes for {len(ports)} ports"
    return dict(zip(ports, nodes))


def test_model_bench_holds_sleep_low():
    bench = load("model_bench", "benches/model.py")
    nodes = connections(bench.model_deck(PARAMETERS, 5.0, 1.8), "NDUT", model_ports())
    assert nodes["SLEEP"] == "0"
    assert (nodes["CATH"], nodes["ANOD"], nodes["VSS"]) == ("cath", "anod", "0")


def test_pulse_train_model_follows_the_sequencer_sleep():
    train = load("pulse_train", "tools/pulse_train.py")
    for standby, level in ((False, "0"), (True, "1.8")):
        text = train.deck(PARAMETERS, 1.0, 2, 0.5, standby, 200)
        model = connections(text, "NDUT", model_ports())
        sequencer = connections(text, "xseq", sequencer_ports())
        for port in ("CATH", "ANOD", "SLEEP", "D0", "D4", "VSS"):
            assert model[port] == sequencer[port], port
        source = [line.split() for line in joined(text) if line.split()[0] == "VSTANDBY"]
        assert source == [["VSTANDBY", sequencer["STANDBY_EN"], "0", level]]
        assert "pulse(0 1.8 5u 5n 5n 5u 200u)" in text


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    lines = joined(text)
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    stop = next(index for index in range(start, len(lines))
                if lines[index].split()[0] == ".ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, "\n".join(lines[start + 1:stop])


def channel_ports():
    text = (ROOT / "spice" / "cuastim_channel.spice").read_text()
    return subcircuit(text, "cuastim_channel")[0]


def switch(body, name):
    words = next(line.split() for line in joined(body) if line.split()[0] == name)
    return words[1:5]


def test_sequencer_drives_the_model_and_reads_its_comparator():
    ports, body = subcircuit((ROOT / "benches" / "seqmodel.inc").read_text(),
                             "cuastim_seq_model")
    sequencer = connections(body, "xseq", sequencer_ports())
    model = connections(body, "ndut", model_ports())
    for port in ("CATH", "ANOD", "SLEEP", "SENSE", "D0", "D4", "VSS"):
        assert model[port] == sequencer[port], port
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (model["HI"], model["LO"]) == ("HI", "LO")
    assert {"HI", "LO", "SENSE", "STATUS_HI", "STATUS_LO"} <= set(ports)
    # BALEN as two switches, CH on SHORTC and REF on SHORTR
    assert switch(body, "sbc") == ["CH", "VSS", "SHORTC", "VSS"]
    assert switch(body, "sbr") == ["REF", "VSS", "SHORTR", "VSS"]


def drive_ports():
    return subcircuit((ROOT / "benches" / "sequencer.inc").read_text(), "cuastim_seq_drive")[0]


def test_channel_bench_splits_balen_with_balancing_off():
    text = (ROOT / "benches" / "channel.sp").read_text()
    sequencer = connections(text, "xseq", drive_ports())
    channel = connections(text, "x1", channel_ports())
    for port in ("SHORTC", "SHORTR", "CATH", "ANOD", "SLEEP", "D0", "D4"):
        assert channel[port] == sequencer[port], port
    assert channel["SHORTC"] != channel["SHORTR"]
    assert sequencer["BALANCE_EN"] == "0"
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (channel["HI"], channel["LO"])
    assert sequencer["SENSE"] == channel["SENSE"]


def test_standby_bench_splits_balen_with_balancing_off():
    bench = load("standby_bench", "benches/standby.py")
    text = bench.deck(31, 1, 100, "header.spice", "netlist.spice")
    sequencer = connections(text, "xseq", drive_ports())
    channel = connections(text, "xdut", channel_ports())
    for port in ("SHORTC", "SHORTR", "SLEEP", "SENSE"):
        assert channel[port] == sequencer[port], port
    assert sequencer["BALANCE_EN"] == "0"
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (channel["HI"], channel["LO"])


def test_pulse_train_senses_without_balancing():
    train = load("pulse_train", "tools/pulse_train.py")
    text = train.deck(PARAMETERS, 1.0, 2, 0.5, False, 200)
    model = connections(text, "NDUT", model_ports())
    sequencer = connections(text, "xseq", sequencer_ports())
    assert model["SENSE"] == sequencer["SENSE"]
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (model["HI"], model["LO"])
    assert sequencer["BALANCE_EN"] == "0"
    assert switch(text, "SBC")[2] == sequencer["SHORTC"]
    assert switch(text, "SBR")[2] == sequencer["SHORTR"]


def test_precharge_bench_balances_through_the_comparator():
    text = (ROOT / "benches" / "precharge.sp").read_text()
    sequencer = connections(text, "xseq", drive_ports())
    channel = connections(text, "x1", channel_ports())
    for port in ("SHORTC", "SHORTR", "SENSE", "CATH", "ANOD", "D0", "D4"):
        assert channel[port] == sequencer[port], port
    assert (sequencer["RES_HI"], sequencer["RES_LO"]) == (channel["HI"], channel["LO"])
    assert sequencer["BALANCE_EN"] == "balance_en"
    assert "vbalance balance_source 0 {vdd18}" in text
