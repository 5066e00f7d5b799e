"""Threshold mismatch copies of cells"""

import math
import random
import re

SIGMA_ONE_FIN = 0.015

NFIN = re.compile(r"(?i)\bnfin\s*=\s*([0-9.]+(?:e[-+]?[0-9]+)?)(?=\s|$)")
DELVTRAND = re.compile(r"(?i)\bdelvtrand\s*=")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines of a SPICE text with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The lines of one .subckt block, from its header to its .ends."""
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = index
        elif start is not None and words and words[0].lower() == ".subckt":
            raise NetlistError(f"subcircuit {name} holds a nested .subckt")
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise NetlistError(f"no complete subcircuit {name} in the netlist")


def fins(line):
    found = NFIN.search(line)
    if not found:
        raise NetlistError(f"device without a plain nfin: {line.strip()}")
    value = float(found.group(1))
    if value < 1 or value != int(value):
        raise NetlistError(f"device with {value} fins: {line.strip()}")
    return int(value)


def offset(seed, path, nfin, scale=1.0):
    """Threshold offset (V) of one device, Gaussian with sigma 15 mV over sqrt(nfin).

    Each device draws from a generator seeded by the seed and its own path, so that a device
    keeps its offset when others are added or reordered. The normal deviate is made from
    random() by Box and Muller, because random() is the one stream that Python keeps fixed
    across versions."""
    generator = random.Random(f"{seed}/{path.lower()}")
    first, second = 1.0 - generator.random(), generator.random()
    deviate = math.sqrt(-2.0 * math.log(first)) * math.cos(2.0 * math.pi * second)
    return scale * SIGMA_ONE_FIN / math.sqrt(nfin) * deviate


def mismatched(lines, name, seed, prefix, scale=1.0):
    """Copy of a subcircuit under a new name with delvtrand on every BSIM-CMG device.

    Returns the text and the offsets by device path (prefix and device name)."""
    header = lines[0].split()
    copy = [" ".join([header[0], name, *header[2:]])]
    offsets = {}
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0][0] not in "nN":
            copy.append(line)
            continue
        if DELVTRAND.search(line):
            raise NetlistError(f"device already carries delvtrand: {line.strip()}")
        path = f"{prefix}.{words[0]}".lower()
        value = offset(seed, path, fins(line), scale)
        offsets[path] = value
        copy.append(f"{line.rstrip()} delvtrand={value:.6e}")
    if not offsets:
        raise NetlistError(f"subcircuit {header[1]} has no device to carry mismatch")
    copy.append(f".ends {name}")
    return "\n".join(copy) + "\n", offsets


def ring_copy(lines, name, stage):
    """Copy of the ring under a new name, each stage instance x... calling its own stage_x... copy.

    Returns the text and the stage instance names in order."""
    header = lines[0].split()
    copy = [" ".join([header[0], name, *header[2:]])]
    instances = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == stage.lower():
            instances.append(words[0].lower())
            copy.append(" ".join([*words[:-1], f"{stage}_{words[0].lower()}"]))
        else:
            copy.append(line)
    if not instances:
        raise NetlistError(f"subcircuit {header[1]} has no {stage} instance")
    copy.append(f".ends {name}")
    return "\n".join(copy) + "\n", instances


def mismatch_text(cells, ring, seed, scale=1.0, stage="ring_stage", buffer="outbuf", top="ring"):
    """Subcircuits ring_m and outbuf_m for one seed, every stage and the buffer with their own offsets.

    cells is the text that holds the stage and buffer cells, ring the text of the ring. Returns the
    text and the offsets by device path as instantiated in the bench (xring.x0.n1, xbuf.n1)."""
    ring_text, instances = ring_copy(subcircuit(ring, top), f"{top}_m", stage)
    stage_lines = subcircuit(cells, stage)
    parts, offsets = [f"* threshold mismatch, seed {seed}, sigma {1e3 * scale * SIGMA_ONE_FIN:g} mV "
                      "for one fin over sqrt(nfin)"], {}
    for instance in instances:
        text, found = mismatched(stage_lines, f"{stage}_{instance}", seed, f"xring.{instance}", scale)
        parts.append(text)
        offsets |= found
    text, found = mismatched(subcircuit(cells, buffer), f"{buffer}_m", seed, "xbuf", scale)
    parts += [text, ring_text]
    offsets |= found
    return "\n".join(parts), offsets
