# ----------------------------------------------------------------------------
# test_railclamp_devices.py  the macro's LVS schematic against the top level
# ----------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WIRING = ("rparasitic", "cparasitic")


def subckt(path, name):
    """Ports and instance lines of one .subckt, lower case, comments dropped."""
    text = path.read_text().lower()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert match, f"no .subckt {name} in {path}"
    lines = []
    for line in match.group(2).splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line.split())
    return match.group(1).split(), lines


def join_wiring(instances):
    """Instances with the nodes of each wire resistor merged and the wire
    capacitors dropped."""
    alias = {}

    def root(node):
        while node in alias:
            node = alias[node]
        return node

    for tokens in instances:
        if "rparasitic" in tokens:
            a, b = root(tokens[1]), root(tokens[2])
            if a != b:
                alias[a] = b
    joined = {}
    for tokens in instances:
        if any(t in WIRING for t in tokens):
            continue
        plain = [t for t in tokens if "=" not in t]
        joined[plain[0]] = (plain[-1], [root(node) for node in plain[1:-1]])
    return joined


def same_nets(first, second):
    """True when the two sets of instances differ only in net names."""
    if first.keys() != second.keys():
        return False
    names = {}
    for name, (model, nodes) in first.items():
        other_model, other_nodes = second[name]
        if model != other_model or len(nodes) != len(other_nodes):
            return False
        for a, b in zip(nodes, other_nodes):
            if names.setdefault(a, b) != b:
                return False
    return len(set(names.values())) == len(names)


def test_devices_top_level_is_the_clamp_without_wiring():
    ports, simulated = subckt(ROOT / "netlist" / "railclamp.spice", "railclamp")
    device_ports, devices = subckt(ROOT / "netlist" / "railclamp_devices.spice", "railclamp")
    assert device_ports == ports
    assert not any(t in WIRING for tokens in devices for t in tokens)
    assert same_nets(join_wiring(simulated), join_wiring(devices))


def test_devices_top_level_includes_every_block():
    text = (ROOT / "netlist" / "railclamp_devices.spice").read_text()
    included = re.findall(r"^\.include\s+(\S+)", text, re.M)
    for name in ("detector", "restorer", "driver", "mode_switch", "clamp_unit"):
        assert f"{name}.spice" in included
    assert "clamp_array_devices.spice" in included
    assert "clamp_array.spice" not in included


def test_join_wiring_finds_a_changed_net():
    simulated = [["xa", "in", "mid", "blk"], ["xw", "mid", "out", "rparasitic", "r=2"],
                 ["xc", "mid", "vss", "cparasitic", "c=1f"], ["xb", "out", "vss", "blk"]]
    tied = [["xa", "in", "net", "blk"], ["xb", "net", "vss", "blk"]]
    apart = [["xa", "in", "net", "blk"], ["xb", "other", "vss", "blk"]]
    assert same_nets(join_wiring(simulated), join_wiring(tied))
    assert not same_nets(join_wiring(simulated), join_wiring(apart))
