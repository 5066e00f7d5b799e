#!/usr/bin/env python3
# Kit cell netlists for ngspice

import argparse
import os
import pathlib
import re
import sys

NETLIST = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist"


def block(text, name, keyword):
    match = re.search(rf"^\.{keyword} {re.escape(name)} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        sys.exit(f"kit_cells: {name} not found")
    return match.group(1).split(), match.group(2)


def convert(name, cdl, spice):
    # Keep the port order of the kit's SPICE view, the devices of its CDL view
    ports, _ = block(spice, name, "subckt")
    _, body = block(cdl, name, "subckt")
    lines = [f"* {name}, transistors of the kit CDL, written by tools/kit_cells.py", f".subckt {name} {' '.join(ports)}"]
    for line in body.strip().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].upper().startswith("M") or len(fields) < 6:
            sys.exit(f"kit_cells: {name}: unexpected line '{line}'")
        nfin = [field for field in fields[6:] if field.lower().startswith("nfin=")]
        if not nfin:
            sys.exit(f"kit_cells: {name}: no fin count in '{line}'")
        count = nfin[0].split("=")[1]
        lines.append(f"N{fields[0]} {' '.join(fields[1:6])} l=20n {nfin[0]} "
                     f"asej='{count} * 0.92e-15' adej='{count} * 0.92e-15' psej='{count} * 68e-9' pdej='{count} * 68e-9'")

    # Add the wire load of every net but the supplies
    nets = list(ports)
    for line in lines[2:]:
        nets += [net for net in line.split()[1:5] if net not in nets]
    for index, net in enumerate(net for net in nets if net.upper() not in ("VDD", "VSS")):
        lines.append(f"cwire{index} {net} VSS {{0.15f*wires}}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    cdl = (NETLIST / "asap7sc7p5t_28_R.cdl").read_text()
    spice = (NETLIST / "asap7sc7p5t_28_R.sp").read_text()
    out = pathlib.Path(args.outdir)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        (out / f"{name}.spice").write_text(convert(name, cdl, spice))
        print(f"kit cell {name}")


if __name__ == "__main__":
    main()
