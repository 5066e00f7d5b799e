"""Wire loads of the ring's phase nets"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "spice" / "ring.spice"
STAGE = ROOT / "build" / "netlist" / "ring_stage.spice"
PHASES = [f"ph{index}" for index in range(8)]
PHASE_WIRE = "0.5f*wires"


def subcircuit(text, name):
    """Ports and element lines of one subcircuit."""
    lines = [line.split() for line in text.splitlines()]
    start = next(index for index, words in enumerate(lines) if words[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index][:1] == [".ends"])
    return lines[start][2:], [words for words in lines[start + 1:end] if words and words[0][0] not in "*."]


def capacitors(elements):
    """(net, value) of every capacitor to vss."""
    return [(words[1], words[3].strip("{}'")) for words in elements
            if words[0][0] in "cC" and words[2] == "vss"]


def phase_wires(ring_text, stage_text):
    """Wire capacitors on each ring phase net, from the ring and from the stage ports tied to it."""
    _, ring = subcircuit(ring_text, "ring")
    ports, stage = subcircuit(stage_text, "ring_stage")
    found = {phase: [] for phase in PHASES}
    for net, value in capacitors(ring):
        if net in found:
            found[net].append(("ring", value))
    stage_caps = capacitors(stage)
    for words in ring:
        if words[0][0] in "xX" and words[-1] == "ring_stage":
            tied = dict(zip(ports, words[1:-1]))
            for port, value in stage_caps:
                if tied.get(port) in found:
                    found[tied[port]].append((f"{words[0]}.{port}", value))
    return found


@pytest.fixture(scope="module")
def stage_text():
    if not STAGE.exists():
        pytest.fail(f"{STAGE} is missing; run make netlist")
    return STAGE.read_text()


def test_every_phase_net_carries_its_wire_once(stage_text):
    found = phase_wires(RING.read_text(), stage_text)
    for phase, loads in found.items():
        print(phase, loads)
        assert loads == [("ring", PHASE_WIRE)], f"{phase} carries {loads}"


def test_stage_wire_on_a_phase_port_is_caught(stage_text):
    counted = stage_text.replace(".ends", "C900 outp vss {0.15f*wires} m=1\n.ends", 1)
    found = phase_wires(RING.read_text(), counted)
    assert [phase for phase, loads in found.items() if len(loads) > 1] == ["ph0", "ph1", "ph2", "ph3"]
