#!/usr/bin/env python3
"""Logic bench: the real logic closed around the real-number model"""

import argparse
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import bench as model_bench  # noqa: E402
import fit  # noqa: E402
import logic_cases  # noqa: E402
import logic_log  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "logic" / "typical"
MISSES = HERE / "known_misses.txt"
PROBE = HERE / "divider_count_probe.sv"
RUN_TIMEOUT_S = 900

# Cases run four at a time, each a single-threaded model run
JOBS = int(os.environ.get("BOGLE_LOGIC_JOBS", "4"))


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"logic bench: {text}", file=sys.stderr, flush=True)


# Parameters of the typical corner

def typical_params(folder):
    """Fit the model to the typical block figures in tests/cases/logic/typical."""
    try:
        params = fit.fit(TYPICAL / "ring", TYPICAL / "pump", TYPICAL / "subsampler", 1.0, 1.0)
    except fit.FitError as error:
        raise BenchError(f"the typical parameters do not fit: {error}") from None
    fit.write_params(folder / "params.txt", params)
    return params


def loop_of(params):
    curves = model_bench.band_curves(params)

    def band_frequency(band, vctrl):
        return fit.polynomial(curves[band], vctrl) * 1e9

    def kv_hz_per_v(band, vctrl):
        return fit.slope(curves[band], vctrl) * 1e9

    def lock_vctrl(band, frequency_hz):
        return fit.lock_vctrl(curves[band], frequency_hz / 1e9)

    def icp_a(trim, vctrl, iu_scale, high_range):
        up, down = model_bench.pump_ua(params, trim, vctrl, iu_scale, high_range)
        return 0.5 * (up + down) * 1e-6

    return logic_cases.Loop(band_frequency, kv_hz_per_v, lock_vctrl, icp_a, params["r1_ohm"], params["c1_f"])


# Build

def build(folder, params):
    """Build the model around the real logic, with the modulator-input check where the top allows it."""
    top = ROOT / "rtl" / "bogle_digital.sv"
    if not top.exists():
        raise BenchError(f"{top} is missing, and the logic bench runs only on the real logic")
    os.environ["BOGLE_MODEL_LOGIC"] = "real"
    kind, sources = model_bench.logic_sources()
    tables = model_bench.corner_tables(params, folder)
    sources = [tables if path.name == model_bench.TABLES_PACKAGE else path for path in sources]
    missing = [str(path) for path in sources if not path.exists()]
    missing += [str(ROOT / "model" / name) for name in model_bench.MODEL_SOURCES if not (ROOT / "model" / name).exists()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    text = top.read_text()
    modulator_check = bool(re.search(r"logic\s+\[19:0\]\s+modulator_input", text)
                           and re.search(r"logic\s+mash_enable", text))
    objects = folder / "obj"

    # Compile at -O2: the 33 runs take about 16% less time than at -O1, which outweighs the
    # 20 s longer build
    command = ["verilator", "--binary", "--timing", "-O3", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-Wno-ZERODLY", "--x-initial-edge", "--timescale", "1ps/1fs", "--top-module",
               "bogle_model", "-Mdir", str(objects), "-CFLAGS", "-O2"]
    command += ["-DBOGLE_MODULATOR_VISIBLE"] if modulator_check else []
    command += [str(path) for path in sources] + [str(ROOT / "model" / name) for name in model_bench.MODEL_SOURCES]
    command += [str(PROBE)]
    say(f"building the model around the {kind} logic in {objects}")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    binary = objects / "Vbogle_model"
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"the model did not build, see {folder / 'build.log'}")
    if not modulator_check:
        say("the logic top has no modulator_input and mash_enable, so the modulator-input check is off")
    return binary, modulator_check


# Known misses

def read_misses(path=MISSES):
    """Case names with their reasons, one a line: the name, then the reason."""
    if not path.exists():
        raise BenchError(f"{path} is missing")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise BenchError(f"{path}, line {number}: a listed miss needs a case name and a reason")
        misses[parts[0]] = parts[1].strip()
    return misses


# Run and judge one case

def run_case(case, binary, params, loop, folder, modulator_check, keep_logs):
    folder.mkdir(parents=True, exist_ok=True)
    config = model_bench.model_config(params, **case.settings)
    model_bench.write_config(folder / f"{case.name}.config", config)
    (folder / f"{case.name}.scenario").write_text("\n".join(case.commands + ["end"]) + "\n")
    log_path = folder / f"{case.name}.log"
    count_path = folder / f"{case.name}.count"
    for path in (log_path, count_path):
        if path.exists():
            path.unlink()
    command = [str(binary), f"+config={folder / (case.name + '.config')}",
               f"+scenario={folder / (case.name + '.scenario')}", f"+log={log_path}"]
    if case.counts:
        command.append(f"+count_log={count_path}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{case.name}: the model run took over {RUN_TIMEOUT_S} s") from None
    (folder / f"{case.name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{case.name}: the model stopped with status {result.returncode}, "
                         f"see {folder / (case.name + '.out')}")
    try:
        log = logic_log.read_log(log_path)
        context = {"modulator_check": modulator_check}
        if case.counts:
            if not count_path.exists():
                raise BenchError(f"{case.name}: the model wrote no count log")
            context["counts"] = logic_log.parse_counts(count_path.read_text())
    except logic_log.LogError as error:
        raise BenchError(f"{case.name}: garbled log: {error}") from None

    # A check that cannot run fails its case
    try:
        problems, summary = case.judge(log, loop, context)
    except logic_log.LogError as error:
        problems, summary = [f"check could not run: {error}"], ""
    if not problems and not keep_logs:
        log_path.unlink()
        if count_path.exists():
            count_path.unlink()
    return problems, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder, used when $SIGNOFF_DIR is not set")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--keep-logs", action="store_true", help="keep the logs of passing cases")
    args = parser.parse_args()
    start = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        sys.exit("logic bench: give a work folder, or set $SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    cases = logic_cases.all_cases()
    if args.case:
        unknown = set(args.case) - {case.name for case in cases}
        if unknown:
            sys.exit(f"logic bench: no case named {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case.name in args.case]
    failures = []
    try:
        misses = read_misses()
        params = typical_params(folder)
        say("model parameters fitted to the tt short forms of one model bench run (tests/cases/logic/typical), "
            "not to a fresh bench run")
        loop = loop_of(params)
        binary, modulator_check = build(folder, params)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
            runs = [pool.submit(run_case, case, binary, params, loop, folder / "cases", modulator_check,
                                args.keep_logs) for case in cases]

            # Report in the order of the cases, each once it and those before it are done
            for index, (case, run) in enumerate(zip(cases, runs), start=1):
                say(f"case {index} of {len(cases)}: {case.name}, {case.about}")
                try:
                    problems, summary = run.result()
                except (BenchError, model_bench.BenchError):
                    for later in runs:
                        later.cancel()
                    raise
                if problems:
                    listed = case.name in misses
                    failures.append((case.name, listed))
                    note = f" (listed miss: {misses[case.name]})" if listed else ""
                    print(f"FAIL {case.name}: {'; '.join(problems)}{note}", flush=True)
                else:
                    note = " (listed as a miss, which it no longer is)" if case.name in misses else ""
                    print(f"PASS {case.name}: {summary}{note}", flush=True)
    except (BenchError, model_bench.BenchError) as error:
        sys.exit(f"logic bench: cannot run: {error}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"cases = {len(cases)}")
    print(f"unlisted_failures = {sum(1 for _, listed in failures if not listed)}")
    print(f"listed_misses = {sum(1 for _, listed in failures if listed)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
