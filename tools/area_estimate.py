#!/usr/bin/env python3
"""Analog area estimate from fins and capacitors"""

import argparse
import pathlib
import re
import sys

# Placement estimate on ASAP7, nothing drawn
# A device of n fins with its own diffusion break spans n + 2 fin pitches by two poly pitches, and
# the wiring and wells of an analog block about double the devices' own area.
FIN_PITCH_UM = 0.027
POLY_PITCH_UM = 0.054
WIRING = 2.0

# Loop-filter capacitors as thin-oxide MOS capacitors, resistors as meanders
CAP_FF_PER_UM2 = 10.0
RES_UM2_PER_KOHM = 2.0

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^\{?\s*([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?\s*(?:\*\s*([a-z]+))?\s*\}?$", re.I)


class AreaError(Exception):
    pass


def value(text, parameters):
    """A value such as {80p*cscale}, 4k or 1.5e-12, with the named parameter put in."""
    match = VALUE.match(text.strip())
    if not match:
        raise AreaError(f"cannot read the value {text!r}")
    number = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if match.group(3):
        if match.group(3) not in parameters:
            raise AreaError(f"the value {text!r} needs the parameter {match.group(3)}")
        number *= parameters[match.group(3)]
    return number


def subcircuits(paths):
    """Body lines of every .subckt, by name, with continuation lines joined."""
    found = {}
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        name = None
        for line in lines:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, found[words[1]] = words[1], []
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name:
                found[name].append(words)
    return found


def tally(name, library, parameters, depth=0):
    """Devices, fins, capacitance (F) and resistance (ohm) inside one subcircuit, wire loads left out."""
    if name not in library:
        raise AreaError(f"subcircuit {name} is not in the netlists")
    if depth > 20:
        raise AreaError(f"subcircuit {name} nests too deep")
    total = {"devices": 0, "fins": 0, "device_um2": 0.0, "farad": 0.0, "ohm": 0.0}
    for words in library[name]:
        kind = words[0][0].upper()
        options = dict(word.split("=", 1) for word in words if "=" in word)
        multiple = int(float(options.get("m", "1")))
        if kind == "N":
            if "nfin" not in options:
                raise AreaError(f"device {words[0]} in {name} has no nfin")
            fins = int(options["nfin"]) * multiple
            total["devices"] += multiple
            total["fins"] += fins
            total["device_um2"] += multiple * (int(options["nfin"]) + 2) * FIN_PITCH_UM * 2 * POLY_PITCH_UM
        elif kind == "C":
            if "wires" not in words[3]:
                total["farad"] += value(words[3], parameters) * multiple
        elif kind == "R":
            total["ohm"] += value(words[3], parameters) * multiple
        elif kind == "X":
            pins = [word for word in words[1:] if "=" not in word]
            inner = tally(pins[-1], library, parameters, depth + 1)
            for key in total:
                total[key] += inner[key]
        else:
            raise AreaError(f"line {' '.join(words)} in {name} is no device this estimate knows")
    return total


def area_um2(total):
    return (total["device_um2"] * WIRING + total["farad"] / 1e-15 / CAP_FF_PER_UM2
            + total["ohm"] / 1e3 * RES_UM2_PER_KOHM)


def blocks(top, library, parameters):
    """Each instance of the top subcircuit with its tally."""
    result = []
    for words in library.get(top, []):
        if words[0][0].upper() == "X":
            pins = [word for word in words[1:] if "=" not in word]
            result.append((words[0], pins[-1], tally(pins[-1], library, parameters)))
    if not result:
        raise AreaError(f"the top {top} holds no blocks")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="SPICE files holding the subcircuits")
    parser.add_argument("--top", default="pll")
    args = parser.parse_args()
    parameters = {"cscale": 1.0, "rscale": 1.0}
    try:
        rows = blocks(args.top, subcircuits(args.netlists), parameters)
    except (AreaError, OSError) as error:
        sys.exit(f"area estimate: {error}")
    print("| Block | Cell | Devices | Fins | Capacitors (pF) | Resistors (kOhm) | Area, estimate (um2) |")
    print("|---|---|---|---|---|---|---|")
    whole = 0.0
    for instance, cell, total in rows:
        area = area_um2(total)
        whole += area
        print(f"| {instance} | {cell} | {total['devices']} | {total['fins']} | {total['farad'] * 1e12:.2f} | "
              f"{total['ohm'] / 1e3:.1f} | {area:.0f} |")
    print(f"| all | {args.top} | | | | | {whole:.0f} |")


if __name__ == "__main__":
    main()
