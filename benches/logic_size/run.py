#!/usr/bin/env python3
"""Flip-flop count of the logic in Yosys"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

TOP = "bogle_digital"
CALIBRATION = "bogle_calibration"
REQUIRED = ["rtl/bogle_digital.sv", "rtl/bogle_calibration.sv", "rtl/bogle_calibration_pkg.sv"]
TIME_LIMIT_S = 600

# Cell kinds
FLOP_CELLS = {"$dff", "$dffe", "$adff", "$adffe", "$aldff", "$aldffe", "$sdff", "$sdffe", "$sdffce",
              "$dffsr", "$dffsre", "$ff"}
LATCH_CELLS = {"$dlatch", "$adlatch", "$dlatchsr", "$sr"}
MEMORY_CELLS = {"$mem", "$mem_v2"}
LOOSE_MEMORY_CELLS = {"$memrd", "$memrd_v2", "$memwr", "$memwr_v2", "$meminit", "$meminit_v2"}
LOGIC_CELLS = {
    "$add", "$alu", "$and", "$bmux", "$buf", "$bweqx", "$bwmux", "$concat", "$connect", "$demux", "$div",
    "$divfloor", "$eq", "$eqx", "$fa", "$ge", "$gt", "$lcu", "$le", "$logic_and", "$logic_not", "$logic_or",
    "$lt", "$lut", "$macc", "$macc_v2", "$mod", "$modfloor", "$mul", "$mux", "$ne", "$neg", "$nex", "$not",
    "$or", "$pmux", "$pos", "$pow", "$reduce_and", "$reduce_bool", "$reduce_or", "$reduce_xnor",
    "$reduce_xor", "$shift", "$shiftx", "$shl", "$shr", "$slice", "$sop", "$sshl", "$sshr", "$sub",
    "$tribuf", "$xnor", "$xor", "$scopeinfo", "$print", "$check", "$assert", "$assume", "$cover",
    "$specify2", "$specify3", "$specrule",
}
FINE_FLOP_PREFIXES = ("$_DFF_", "$_DFFE_", "$_DFFSR_", "$_DFFSRE_", "$_SDFF_", "$_SDFFE_", "$_SDFFCE_",
                      "$_ALDFF_", "$_ALDFFE_", "$_FF_")
FINE_LATCH_PREFIXES = ("$_DLATCH_", "$_DLATCHSR_", "$_SR_")
FINE_LOGIC_CELLS = {"$_AND_", "$_ANDNOT_", "$_AOI3_", "$_AOI4_", "$_BUF_", "$_MUX_", "$_MUX4_", "$_MUX8_",
                    "$_MUX16_", "$_NAND_", "$_NMUX_", "$_NOR_", "$_NOT_", "$_OAI3_", "$_OAI4_", "$_OR_",
                    "$_ORNOT_", "$_TBUF_", "$_XNOR_", "$_XOR_"}


class SizeError(RuntimeError):
    pass


def say(text):
    print(f"logic size: {text}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Sources

def find_sources(root):
    """Packages first, generated ones ahead of the others, then every module file."""
    rtl = Path(root) / "rtl"
    missing = [name for name in REQUIRED if not (Path(root) / name).is_file()]
    if missing:
        raise SizeError(f"missing sources {' '.join(missing)}")
    generated = sorted((rtl / "gen").glob("*_pkg.sv"))
    if not generated:
        raise SizeError(f"no packages in {rtl / 'gen'}")
    packages = sorted(rtl.glob("*_pkg.sv"))
    modules = sorted(path for path in rtl.glob("*.sv") if path not in packages)
    return generated + packages + modules


def declared_modules(sources):
    names = set()
    for path in sources:
        names.update(re.findall(r"^\s*module\s+(\w+)", path.read_text(), re.MULTILINE))
    return names


# Yosys

def yosys_script(sources, top, netlist_path, stat_path):
    # Keep the hierarchy in read_slang, which otherwise inlines every instance into the top and leaves no
    # module to count on its own. The option is marked experimental, and a crash fails the bench.
    files = " ".join(str(path) for path in sources)
    return "\n".join([
        f"read_slang --keep-hierarchy --top {top} {files}",
        f"synth -top {top} -run begin:fine",
        f"tee -q -o {stat_path} stat -width",
        f"write_json {netlist_path}",
    ]) + "\n"


def run_yosys(sources, top, folder, limit_s=TIME_LIMIT_S):
    """Synthesise to coarse cells with the hierarchy kept, and return the JSON netlist and the time taken."""
    if shutil.which("yosys") is None:
        raise SizeError("yosys is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "netlist.json"
    log_path = folder / "yosys.log"
    for path in (netlist_path, log_path):
        if path.exists():
            path.unlink()
    script = folder / "size.ys"
    script.write_text(yosys_script(sources, top, netlist_path, folder / "stat.txt"))

    # Bound the run
    started = time.monotonic()
    try:
        result = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True, timeout=limit_s)
    except subprocess.TimeoutExpired as timeout:
        output = timeout.stdout or b""
        log_path.write_bytes(output if isinstance(output, bytes) else output.encode())
        raise SizeError(f"Yosys took over {limit_s:g} s and was stopped, see {log_path}") from None
    seconds = time.monotonic() - started
    log_path.write_text(result.stdout + result.stderr)

    # Stop on any error
    lines = (result.stdout + result.stderr).splitlines()
    errors = [line for line in lines if "error" in line.lower()]
    if result.returncode != 0 or any(line.startswith("ERROR") for line in errors):
        print("\n".join(errors[:12] or lines[-20:]), flush=True)
        raise SizeError(f"Yosys exited with {result.returncode}, see {log_path}")
    if not netlist_path.is_file():
        raise SizeError(f"Yosys wrote no {netlist_path}")
    warnings = sum(1 for line in result.stdout.splitlines() if "warning:" in line.lower())
    return netlist_path, seconds, warnings


# Netlist

def read_netlist(text):
    try:
        modules = json.loads(text)["modules"]
    except (ValueError, KeyError, TypeError) as error:
        raise SizeError(f"the netlist does not parse: {error}") from None
    if not isinstance(modules, dict) or not modules:
        raise SizeError("the netlist holds no modules")
    return modules


def definition(module):
    """Module name before the instance path that read_slang appends, or inside a $paramod name."""
    if module.startswith("$paramod"):
        parts = module.split("\\")
        return parts[1] if len(parts) > 1 else module
    return module.split("$", 1)[0]


def number(cell_name, cell, key):
    value = cell.get("parameters", {}).get(key)
    if isinstance(value, int) and value >= 0:
        return value
    if isinstance(value, str) and value and set(value) <= {"0", "1"}:
        return int(value, 2)
    raise SizeError(f"cell {cell_name} ({cell.get('type')}) has no usable {key}: {value!r}")


def clocked_read_ports(cell_name, cell):
    ports = number(cell_name, cell, "RD_PORTS")
    enables = cell.get("parameters", {}).get("RD_CLK_ENABLE", "")
    if ports == 0:
        return 0
    if isinstance(enables, int):
        enables = format(enables, f"0{ports}b")
    if not isinstance(enables, str) or len(enables) != ports or set(enables) - {"0", "1"}:
        raise SizeError(f"memory {cell_name} has RD_CLK_ENABLE {enables!r} for {ports} read ports")
    return enables.count("1")


def module_contents(name, module, modules):
    """Own storage bits of one module and the modules it instantiates."""
    contents = {"flops": 0, "memory": 0, "latches": 0, "rom": 0, "children": []}
    if "1" in str(module.get("attributes", {}).get("blackbox", "0")):
        raise SizeError(f"module {name} is a black box, so its flops are unknown")
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type")
        if not isinstance(kind, str):
            raise SizeError(f"cell {cell_name} in {name} has no type")
        if not kind.startswith("$"):
            if kind not in modules:
                raise SizeError(f"{name} instantiates {kind}, which the netlist does not hold")
            contents["children"].append((cell_name, kind))
        elif kind in FLOP_CELLS:
            contents["flops"] += number(cell_name, cell, "WIDTH")
        elif kind in LATCH_CELLS:
            contents["latches"] += number(cell_name, cell, "WIDTH")
        elif kind in MEMORY_CELLS:
            # Count a written memory as flops, and a table with no write port as logic
            width = number(cell_name, cell, "WIDTH")
            words = number(cell_name, cell, "SIZE")
            if number(cell_name, cell, "WR_PORTS"):
                contents["flops"] += width * words
                contents["memory"] += width * words
            else:
                contents["rom"] += width * words
            contents["flops"] += width * clocked_read_ports(cell_name, cell)
        elif kind in LOOSE_MEMORY_CELLS:
            raise SizeError(f"{kind} cell {cell_name} in {name} was not collected into a memory")
        elif kind.startswith(FINE_FLOP_PREFIXES):
            contents["flops"] += 1
        elif kind.startswith(FINE_LATCH_PREFIXES):
            contents["latches"] += 1
        elif kind not in LOGIC_CELLS and kind not in FINE_LOGIC_CELLS:
            raise SizeError(f"cell {cell_name} in {name} has the unknown type {kind}")
    return contents


# Hierarchy

def tally(modules, top, block):
    """Walk every instance under the top, and sum bits for the whole and for each instance of the block."""
    if top not in modules:
        raise SizeError(f"the netlist has no module {top}")
    contents = {}
    table = {}
    figures = {"logic_flops": 0, "block_flops": 0, "memory_bits": 0, "latches": 0, "rom_bits": 0}
    blocks = []

    def walk(name, path, inside):
        if name in path:
            raise SizeError(f"module {name} instantiates itself through {' '.join(path)}")
        if name not in contents:
            contents[name] = module_contents(name, modules[name], modules)
        own = contents[name]
        here = inside or definition(name) == block
        if here and not inside:
            blocks.append(name)
        total = own["flops"]
        for _, child in own["children"]:
            total += walk(child, path + [name], here)

        # Add this instance
        figures["logic_flops"] += own["flops"]
        figures["memory_bits"] += own["memory"]
        figures["latches"] += own["latches"]
        figures["rom_bits"] += own["rom"]
        if here:
            figures["block_flops"] += own["flops"]
        row = table.setdefault(definition(name), {"instances": 0, "flops": 0, "memory": 0, "latches": 0,
                                                  "rom": 0, "below": 0})
        row["instances"] += 1
        for key in ("flops", "memory", "latches", "rom"):
            row[key] += own[key]
        row["below"] += total
        return total

    walk(top, [], False)
    if not blocks:
        raise SizeError(f"{top} holds no instance of {block}")
    return figures, table


def format_table(table):
    lines = [f"{'module':<32} {'instances':>9} {'flops':>7} {'memory':>7} {'latches':>7} {'rom':>7} "
             f"{'with_submodules':>15}"]
    for module in sorted(table, key=lambda name: -table[name]["below"]):
        row = table[module]
        lines.append(f"{module:<32} {row['instances']:>9} {row['flops']:>7} {row['memory']:>7} "
                     f"{row['latches']:>7} {row['rom']:>7} {row['below']:>15}")
    return lines


def write_csv(table, path):
    lines = ["module,instances,flops,memory_bits,latches,rom_bits,flops_with_submodules"]
    for module in sorted(table):
        row = table[module]
        lines.append(f"{module},{row['instances']},{row['flops']},{row['memory']},{row['latches']},"
                     f"{row['rom']},{row['below']}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_size").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sources = find_sources(ROOT)
        say(f"reading {len(sources)} files: " + " ".join(str(path.relative_to(ROOT)) for path in sources))
        say(f"Yosys synthesises {TOP} to coarse cells with its hierarchy kept (limit {TIME_LIMIT_S} s)")
        netlist_path, seconds, warnings = run_yosys(sources, TOP, folder)
        say(f"Yosys took {seconds:.1f} s with {warnings} warnings, log in {folder / 'yosys.log'}")
        figures, table = tally(read_netlist(netlist_path.read_text()), TOP, CALIBRATION)
        unused = sorted(declared_modules(sources) - set(table))
    except (SizeError, OSError) as error:
        say(f"cannot count: {error}")
        return 1

    # Report the table
    for line in format_table(table):
        say(line)
    write_csv(table, folder / "modules.csv")
    if unused:
        say(f"declared but not under {TOP}: {' '.join(unused)}")
    if figures["rom_bits"]:
        say(f"{figures['rom_bits']} bits of tables with no write port become logic and are not counted as flops")

    print(f"calibration_flops = {figures['block_flops']}")
    print(f"logic_flops = {figures['logic_flops']}")
    print(f"memory_bits = {figures['memory_bits']}")
    print(f"latches = {figures['latches']}")
    print(f"rom_bits = {figures['rom_bits']}")
    print(f"yosys_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
