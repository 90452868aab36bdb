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
    """Nodes of the one instance called name, by port."""
    found = [line.split() for line in joined(text) if line.split()[0].lower() == name.lower()]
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
