#!/usr/bin/env python3
"""Reset test of the logic top in Icarus"""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import reset_log  # noqa: E402

TOP = "bogle_digital"
CASES = ["fdiv_held", "fdiv_running"]
ADDRESSED_PORT = "reg_read_data"
ADDRESS_PORT = "reg_address"
SOURCES = [
    "rtl/gen/bogle_predistortion_pkg.sv",
    "rtl/gen/bogle_calibration_tables_pkg.sv",
    "rtl/bogle_calibration_pkg.sv",
    "rtl/bogle_predistortion.sv",
    "rtl/bogle_calibration_divider.sv",
    "rtl/bogle_clock_gate.sv",
    "rtl/bogle_calibration.sv",
    "rtl/bogle_mash.sv",
    "rtl/bogle_phase_decoder.sv",
    "rtl/bogle_divider_count.sv",
    "rtl/bogle_registers.sv",
    "rtl/bogle_sequencer.sv",
    "rtl/bogle_band_search.sv",
    "rtl/bogle_lock_detect.sv",
    "rtl/bogle_digital.sv",
]
TIME_LIMIT_S = 300


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    work.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / name for name in SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        print("reset bench: missing sources " + " ".join(missing), flush=True)
        return 1

    # Read the output bits of the top from its port list
    inputs, outputs = reset_log.read_ports((ROOT / "rtl" / f"{TOP}.sv").read_text(), TOP)
    if ADDRESSED_PORT not in outputs or ADDRESS_PORT not in inputs:
        print(f"reset bench: {TOP} has no {ADDRESSED_PORT} or {ADDRESS_PORT}", flush=True)
        return 1
    address_count = 2 ** inputs[ADDRESS_PORT]
    print(f"reset bench: {TOP} has {sum(outputs.values())} output bits in {len(outputs)} ports", flush=True)

    # Compile
    program = work / "tb_reset_digital.vvp"
    command = ["iverilog", "-g2012", "-o", str(program)] + [str(path) for path in sources] + \
              [str(HERE / "tb_reset_digital.sv")]
    print("reset bench: compiling with iverilog", flush=True)
    build = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    (work / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not program.is_file():
        print(build.stdout + build.stderr, flush=True)
        print("reset bench: iverilog failed", flush=True)
        return 1

    # Run each case from power-up
    records = []
    for case in CASES:
        print(f"reset bench: case {case}", flush=True)
        started = time.time()
        run = subprocess.run(["vvp", "-n", str(program), f"+case={case}"], capture_output=True, text=True,
                             timeout=TIME_LIMIT_S, cwd=work)
        (work / f"{case}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            print(run.stdout[-2000:] + run.stderr[-2000:], flush=True)
            print(f"reset bench: vvp exited with {run.returncode} in case {case}", flush=True)
            return 1
        try:
            case_records = reset_log.read_checks(run.stdout, case)
        except ValueError as error:
            print(f"reset bench: {error}", flush=True)
            return 1
        bad = [r for r in case_records if r["unknown"]]
        for record in bad:
            where = "" if record["address"] is None else f" at address {record['address']}"
            print(f"reset bench: {case} {record['point']}: {record['unknown']} unknown bits in "
                  f"{record['port']}{where}", flush=True)
        print(f"reset bench: {len(case_records)} checks, {sum(r['unknown'] for r in case_records)} unknown bits "
              f"({time.time() - started:.1f} s)", flush=True)
        records += case_records

    try:
        summary = reset_log.summarise(records, outputs, CASES, ADDRESSED_PORT, address_count)
    except ValueError as error:
        print(f"reset bench: {error}", flush=True)
        return 1

    print(f"reset bench: {summary['checked_bits']} of {summary['output_bits']} output bits checked in every case",
          flush=True)
    print(f"unknown_bits = {summary['unknown_bits']}")
    print(f"checked_pct = {summary['checked_pct']:.1f}")
    print(f"cpu_s = {cpu_seconds():.2f}", flush=True)
    return 1 if summary["unknown_bits"] else 0


if __name__ == "__main__":
    sys.exit(main())
