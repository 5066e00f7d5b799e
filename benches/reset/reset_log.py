"""Reset test log and port list reading"""

import re

CHECK = re.compile(
    r"^reset_check case=(?P<case>\w+) point=(?P<point>\w+) port=(?P<port>\w+)"
    r"(?: address=(?P<address>\d+))? width=(?P<width>\d+) unknown=(?P<unknown>\d+)$"
)
DONE = re.compile(r"^reset_done case=(?P<case>\w+)\b")
PORT = re.compile(
    r"^\s*(?P<direction>input|output)\s+(?:logic|wire|reg)?\s*(?:signed\s+)?"
    r"(?:\[(?P<msb>\d+)\s*:\s*(?P<lsb>\d+)\])?\s*(?P<name>\w+)\s*[,)]?"
)


def read_ports(text, module):
    """Widths of the inputs and outputs in the header of one module"""
    start = re.search(r"\bmodule\s+" + re.escape(module) + r"\b[^(]*\(", text)
    if not start:
        raise ValueError(f"module {module} not found")
    end = text.find(");", start.end())
    if end < 0:
        raise ValueError(f"port list of {module} is not closed")
    inputs, outputs = {}, {}
    for line in text[start.end():end].splitlines():
        line = line.split("//")[0]
        if not line.strip():
            continue
        match = PORT.match(line)
        if not match:
            raise ValueError(f"port line not understood: {line.strip()}")
        width = 1
        if match["msb"] is not None:
            width = abs(int(match["msb"]) - int(match["lsb"])) + 1
        ports = outputs if match["direction"] == "output" else inputs
        ports[match["name"]] = width
    if not outputs:
        raise ValueError(f"module {module} has no outputs")
    return inputs, outputs


def read_checks(text, case):
    """The check records of one case's log, which must end with its done line"""
    records = []
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("reset_check"):
            match = CHECK.match(line)
            if not match:
                raise ValueError(f"garbled check line: {line}")
            if match["case"] != case:
                raise ValueError(f"check line of case {match['case']} in the log of {case}")
            if done:
                raise ValueError(f"check line after the end of case {case}")
            record = {
                "case": case,
                "point": match["point"],
                "port": match["port"],
                "address": None if match["address"] is None else int(match["address"]),
                "width": int(match["width"]),
                "unknown": int(match["unknown"]),
            }
            if record["unknown"] > record["width"]:
                raise ValueError(f"more unknown bits than the port has: {line}")
            records.append(record)
        elif line.startswith("reset_done"):
            match = DONE.match(line)
            if not match or match["case"] != case:
                raise ValueError(f"garbled done line: {line}")
            done = True
        elif line.startswith("reset_error"):
            raise ValueError(line)
    if not done:
        raise ValueError(f"case {case} did not finish")
    if not records:
        raise ValueError(f"case {case} checked nothing")
    return records


def summarise(records, outputs, cases, addressed_port, address_count):
    """Unknown output bits over every check, and the share of output bits that every case checks"""
    seen = {}
    for record in records:
        port = record["port"]
        if port not in outputs:
            raise ValueError(f"checked port {port} is not an output")
        if record["width"] != outputs[port]:
            raise ValueError(f"port {port} checked at {record['width']} bits, the port list has {outputs[port]}")
        if port == addressed_port and record["address"] is None:
            raise ValueError(f"port {port} checked without an address")
        if record["address"] is not None and not 0 <= record["address"] < address_count:
            raise ValueError(f"address {record['address']} outside 0 to {address_count - 1}")
        key = (record["case"], record["point"], port, record["address"])
        if key in seen:
            raise ValueError(f"port {port} checked twice at one point of case {record['case']}")
        seen[key] = record
    unknown = sum(record["unknown"] for record in records)

    # A port counts as checked when every case checks it, at every address where it has one
    checked_bits = 0
    for port, width in outputs.items():
        needed = range(address_count) if port == addressed_port else [None]
        if all(any(case == key[0] and port == key[2] and address == key[3] for key in seen)
               for case in cases for address in needed):
            checked_bits += width
    total = sum(outputs.values())
    return {"unknown_bits": unknown, "checked_pct": 100.0 * checked_bits / total,
            "checked_bits": checked_bits, "output_bits": total}
