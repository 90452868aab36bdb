import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# its figure is a mean over the phase, and macro.toml runs it on the extracted macro
WITHOUT = {"supply.sp"}


def channel_nets():
    """Ports and inner nets of the channel's schematic, in lower case."""
    ports, nets = [], set()
    for line in (ROOT / "spice" / "cuastim_channel.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0][0] in "Xx":
            nets.update(word.lower() for word in words[1:-1])
    return ports, nets - set(ports)


def estimates():
    found = []
    for line in (BENCHES / "wire_load.inc").read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("*"):
            assert words[0][0] in "Cc" and len(words) == 4, line
            found.append(words)
    return found


def test_channel_schematic_holds_no_ideal_element():
    for line in (ROOT / "spice" / "cuastim_channel.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] not in "*.":
            assert words[0][0] in "Xx", f"{line}: LVS refuses ideal elements"


def test_estimates_sit_on_the_channel_nets():
    ports, inner = channel_nets()
    found = estimates()
    assert len(found) == 11
    for name, node, ground, _ in found:
        assert ground == "0", name
        if node.lower().startswith("xdut."):
            assert node.lower()[5:] in inner, f"{name}: {node} is no inner net of cuastim_channel"
        else:
            assert node.lower() == "vint" and "vint" in ports, name


def test_every_bench_of_the_channel_schematic_takes_the_estimates():
    decks = [path for path in sorted(BENCHES.iterdir()) if path.suffix in (".sp", ".py")
             and "spice/cuastim_channel.spice" in path.read_text()]
    assert len(decks) >= 10
    for path in decks:
        text = path.read_text()
        instance = re.search(r"(?im)^(?:{\w+})?xdut\s[^\n]*(\n\+[^\n]*)*\scuastim_channel\b", text)
        if path.name in WITHOUT:
            assert "wire_load.inc" not in text, path.name
        else:
            assert "wire_load.inc" in text, f"{path.name} leaves out the wire-load estimates"
            assert instance, f"{path.name}: the estimates need the channel as instance xdut"
