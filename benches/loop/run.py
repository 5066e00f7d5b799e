#!/usr/bin/env python3
# Loop bench

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "ring"))
import measure  # noqa: E402
import tuning  # noqa: E402

ROOT = pathlib.Path.cwd()
FREF = 400e6
NINT = 10
PHASE_ERROR = 50e-12
CHECK_ERROR = 20e-12
CHECK_CYCLES = 10
HOLD_RELEASE = 5e-9
LOCK_CYCLES = 20
STEP_CYCLES = 24
PRESET_ATTEMPTS = 4
PRESET_PPM = 50
NOMINAL_ICP_UA = 84.0
NOMINAL_KV = 1.2
OPTIONS = os.environ.get("BOGLE_SPICE_OPTIONS", "method=gear klu")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Analog blocks that a behavioural stand-in can replace
BLOCKS = ("pfd", "chargepump", "loopfilter", "bias", "ring", "outbuf", "mmd", "subsampler")
HIERARCHY = {"ring": "spice/ring.spice", "mmd": "spice/mmd.spice", "subsampler": "spice/subsampler.spice"}
SETTLING_STAND_INS = ("ring", "outbuf", "subsampler")


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"loop: not run by signoff, {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def block_bench(script, folder):
    folder.mkdir(parents=True, exist_ok=True)

    # Reuse an earlier run's block bench while working on the loop alone
    earlier = os.environ.get("BOGLE_REUSE_BENCHES")
    if earlier:
        source = pathlib.Path(earlier) / folder.name
        for name in ("bench.log", "ring_tuning.csv"):
            if (source / name).exists():
                (folder / name).write_text((source / name).read_text())
        say(f"block bench taken from {source}")
        return figures((folder / "bench.log").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"loop: {script} failed, see {folder}/bench.log")
    return figures(result.stdout)


def trim_codes(ranges, band, kv_4g, unit_ua):
    # Scale the pump for 10 MHz from the nominal loop at N = 8, 10 and 12
    # Bandwidth goes as Icp x Kv / N, so the pump current for N at frequency f is the nominal
    # current scaled by 1.2 GHz/V over Kv(f) and by N / 10. Away from 4.0 GHz only the band
    # ends are simulated, so Kv there is the band's mean slope scaled by the ratio of local to
    # mean slope found at 4.0 GHz.
    mean_4g = (ranges[band][1] - ranges[band][0]) / 0.35
    codes = {}
    for frequency, modulus in ((3.2, 8), (4.0, 10), (4.8, 12)):
        if modulus == 10:
            kv = kv_4g
        else:
            chosen = tuning.choose_band(ranges, frequency)
            kv = (ranges[chosen][1] - ranges[chosen][0]) / 0.35 * kv_4g / mean_4g
        codes[modulus] = int(round(NOMINAL_ICP_UA * NOMINAL_KV / kv * modulus / 10 / unit_ua - 10))
    return codes


def preset(work):
    # Run this corner's ring and pump benches
    say("ring bench of this corner")
    ring = block_bench("benches/ring/run_ring.py", work / "ring")
    say("pump bench of this corner")
    pump = block_bench("benches/pump/run.py", work / "pump")
    for name in ("band_4g", "vctrl_4g", "kv_ghz_per_v"):
        if name not in ring:
            sys.exit(f"loop: ring bench printed no {name}")
    if "iu_ua" not in pump:
        sys.exit("loop: pump bench printed no iu_ua")
    table = tuning.read_table(work / "ring" / "ring_tuning.csv")

    ranges = tuning.band_ranges(table, 0.15, 0.5)
    band = int(ring["band_4g"])
    codes = trim_codes(ranges, band, ring["kv_ghz_per_v"], pump["iu_ua"])
    return {"band": band, "vctrl": ring["vctrl_4g"], "trim": codes[10], "kv": ring["kv_ghz_per_v"],
            "unit": pump["iu_ua"], "codes": codes, "table": table}


def fitted_ring(work, table, band):
    # Fit the band's tuning curve for the stand-in ring
    points = [(vctrl, frequency) for code, vctrl, frequency in table if code == band]
    if len(points) < 4:
        sys.exit(f"loop: band {band} has {len(points)} tuning points, a cubic needs 4")
    vctrl, frequency = np.array(points).T
    fit = np.polyfit(vctrl, frequency, 3)[::-1]
    text = (ROOT / "tests/behavioural/ring.spice").read_text()
    line = ".param fit0=3.58 fit1=1.2 fit2=0 fit3=0"
    if line not in text:
        sys.exit("loop: the stand-in ring has no fit parameters")
    text = text.replace(line, ".param " + " ".join(f"fit{index}={value:.6e}" for index, value in enumerate(fit)))
    (work / "stand_in" / "ring.spice").write_text(text)
    worst = np.max(np.abs(np.polyval(fit[::-1], vctrl) - frequency) / frequency) * 1e6
    say(f"stand-in ring fitted to band {band}, worst error {worst:.0f} ppm")


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def deck(env, work, library, settings, tstop, ref_delay, stand_in, hold_to, step_at):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* BOGLE loop at {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]

    # Pick transistors or stand-ins for each block
    for block in BLOCKS:
        if block in stand_in:
            lines.append(f".include {work / 'stand_in' / (block + '.spice')}")
        elif block in HIERARCHY:
            lines.append(f".include {ROOT / HIERARCHY[block]}")
    if stand_in:
        lines.append(f".include {work / 'stand_in' / 'models.spice'}")
    lines.append(f".include {ROOT / 'spice/pll.spice'}")

    # Supplies: analog blocks alone on vdd
    lines += [f"vdd vdd 0 {vdd}", f"vddio vddio 0 {vdd}"]

    # Reference through a kit buffer
    lines += [f"vref fref_src 0 pulse(0 {vdd} {ref_delay:.5e} 20p 20p {1 / FREF / 2 - 20e-12:.4e} {1 / FREF:.4e})",
              "xbref 0 vddio fref_src fref BUFx2_ASAP7_75t_R"]

    # Register outputs behind 1 kOhm: band, trim, enables
    static = {f"band{index}": bit for index, bit in zip(range(4, -1, -1), bits(settings["band"], 5))}
    static.update({f"trim{index}": bit for index, bit in zip(range(4, -1, -1), bits(settings["trim"], 5))})
    static.update({"bias_en": 1, "preset": 0})
    for name, bit in static.items():
        lines += [f"v{name} {name}_src 0 {vdd * bit}", f"r{name} {name}_src {name} 1k"]
    if hold_to < tstop:
        lines.append(f"vhold hold_src 0 pwl(0 {vdd} {hold_to:.4e} {vdd} {hold_to + 20e-12:.4e} 0)")
    else:
        lines.append(f"vhold hold_src 0 {vdd}")
    lines.append("xbhold 0 vddio hold_src hold BUFx2_ASAP7_75t_R")

    # Logic in Verilator, behind kit buffers both ways
    step = f"pwl(0 0 {step_at:.4e} 0 {step_at + 20e-12:.4e} {vdd})" if 0 < step_at < tstop else "0"
    lines += [f"vrst rst_src 0 pwl(0 0 1n 0 1.02n {vdd})", f"vstep step_src 0 {step}",
              "xbfdiv 0 vddio fdiv fdiv_buf BUFx2_ASAP7_75t_R"]
    for index in range(8):
        lines.append(f"xbq{index} 0 vddio q{index} q{index}_buf BUFx2_ASAP7_75t_R")
    sensed = ["step_src", "rst_src"] + [f"q{index}_buf" for index in range(7, -1, -1)] + ["fdiv_buf", "fref"]
    driven = ["sub_en_l", "spare_l", "mod3_l", "mod2_l", "mod1_l", "mod0_l"]
    lines.append("rspare spare_l 0 1meg")
    lines += [f"alogic_in [{' '.join(sensed)}] [{' '.join('d_' + name for name in sensed)}] to_logic",
              f"alogic [{' '.join('d_' + name for name in sensed)}] [{' '.join('d_' + name for name in driven)}] logic",
              f"alogic_out [{' '.join('d_' + name for name in driven)}] [{' '.join(driven)}] from_logic",
              f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
              f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p",
              f".model logic d_cosim simulation=\"{library}\" delay=2p"]
    for name in ("sub_en", "mod3", "mod2", "mod1", "mod0"):
        lines.append(f"xb{name} 0 vddio {name}_l {name} BUFx2_ASAP7_75t_R")

    # Loop
    lines += ["xpll fref fdiv mod3 mod2 mod1 mod0 band4 band3 band2 band1 band0",
              "+ trim4 trim3 trim2 trim1 trim0 hold bias_en preset sub_en",
              "+ q0 q1 q2 q3 q4 q5 q6 q7 clk_i clk_q vctrl vdd 0 pll",
              "cload_q clk_q 0 1f"]

    # Start at the preset with the ring kicked
    lines += [f".ic v(vctrl)={settings['vctrl']:.5f} v(xpll.vcp)={settings['vctrl']:.5f} v(xpll.ph0)=0 v(xpll.ph4)={vdd}"]
    lines += [f".options {OPTIONS}", f".tran 5p {tstop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", "run", "wrdata loop.dat v(fref) v(fdiv) v(clk_i) v(vctrl) i(vdd)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(work, name, text):
    path = work / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"aborted|Error:|timestep too small", log):
        sys.exit(f"loop: ngspice failed in {name}, see {work / (name + '.log')}")
    return log


def stand_ins(work, env, blocks):
    # Copy the stand-ins and drop their transistor twins from the netlist
    folder = work / "stand_in"
    folder.mkdir(exist_ok=True)
    source = ROOT / "tests" / "behavioural"
    for block in blocks:
        if block not in BLOCKS:
            sys.exit(f"loop: no stand-in for {block}")
        (folder / f"{block}.spice").write_text((source / f"{block}.spice").read_text())
    (folder / "models.spice").write_text((source / "models.spice").read_text())

    kept, skipping = [], False
    for line in pathlib.Path(env["SIGNOFF_NETLIST"]).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in blocks:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] == [".ends"]:
            skipping = False
    netlist = work / "cells_kept.spice"
    netlist.write_text("\n".join(kept) + "\n")
    return dict(env, SIGNOFF_NETLIST=str(netlist))


def logic_library(work):
    folder = work / "logic"
    folder.mkdir(exist_ok=True)
    build = subprocess.run(["bash", str(ROOT / "benches/loop/build_logic.sh"), str(folder)], cwd=ROOT,
                           capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    library = build.stdout.strip().splitlines()[-1] if build.stdout.strip() else ""
    if build.returncode != 0 or not pathlib.Path(library).is_file():
        sys.exit(f"loop: logic did not build, see {folder / 'build.log'}")
    say(f"logic built: {library}")
    return library


def logged(folder, start):
    rows = []
    for line in (folder / "loop_logic.log").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 5:
            sys.exit(f"loop: garbled logic log line '{line}'")
        if int(fields[0]) * 1e-12 >= start:
            rows.append([int(fields[0]), int(fields[1]), int(fields[2]), int(fields[3], 16), int(fields[4])])
    return rows


def align(env, work, library, settings, stand_in, error, name):
    # Trim the vctrl preset to 4.0 GHz and find the divider phase, with the pump held
    # The block bench and this deck integrate differently, so the ring is measured again here.
    folder = work / name / "probe"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((work / ".spiceinit").read_text())
    stop = HOLD_RELEASE + 3.2 / FREF
    vdd = float(env["SIGNOFF_VDD"])
    settings = dict(settings)
    for attempt in range(PRESET_ATTEMPTS):
        say(f"probe run at vctrl {settings['vctrl']:.5f} V in {folder}")
        simulate(folder, "probe", deck(env, work, library, settings, stop, 1.0, stand_in, 1.0, 0))
        t, (fdiv, out) = measure.load(folder / "loop.dat", ["fdiv", "clk_i"])
        ring = measure.crossings(t, out, vdd / 2, "rise")
        ring = ring[ring > 2e-9]
        if ring.size < 20:
            sys.exit("loop: the ring gave too few edges in the probe run")
        frequency = (ring.size - 1) / (ring[-1] - ring[0])
        offset = frequency / (NINT * FREF) - 1
        say(f"ring at {frequency / 1e9:.5f} GHz, {offset * 1e6:+.0f} ppm")
        if abs(offset) < PRESET_PPM * 1e-6:
            break
        settings["vctrl"] -= offset * NINT * FREF / (settings["kv"] * 1e9)
    else:
        sys.exit(f"loop: the preset stayed {offset * 1e6:+.0f} ppm off after {PRESET_ATTEMPTS} probe runs")

    edges = [edge for edge in measure.crossings(t, fdiv, vdd / 2, "rise") if edge > HOLD_RELEASE + 0.3e-9]
    if not edges:
        sys.exit("loop: the divider gave no edge in the probe run")
    delay = edges[0] - error
    while delay > 0.2e-9 + 1 / FREF:
        delay -= 1 / FREF
    say(f"divider edge at {edges[0] * 1e9:.4f} ns, reference delay {delay * 1e9:.4f} ns")
    return delay, settings


def run_loop(env, work, library, settings, stand_in, settling, lock_end):
    # Settle from the preset, hold lock, then step the modulus by 1/16
    folder = work / ("settle" if settling else "full")
    delay, settings = align(env, work, library, settings, stand_in, PHASE_ERROR, folder.name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((work / ".spiceinit").read_text())
    tstop = lock_end + STEP_CYCLES / FREF
    say(f"{folder.name} run to {tstop * 1e9:.0f} ns")
    simulate(folder, "loop", deck(env, work, library, settings, tstop, delay, stand_in, HOLD_RELEASE, lock_end))
    t, (ref, div, out, vctrl, supply) = measure.load(folder / "loop.dat", ["fref", "fdiv", "clk_i", "vctrl", "i(vdd)"])
    vdd = float(env["SIGNOFF_VDD"])
    window = t <= lock_end
    result = measure.lock(t[window], ref[window], div[window], out[window], vdd, FREF, NINT, LOCK_CYCLES)
    power = measure.power(t, supply, vdd, result.start, result.stop)
    rows = logged(folder, lock_end)
    if len(rows) < 4:
        sys.exit("loop: the logic logged no phase after the modulus step")
    response = [row[2] - rows[0][2] for row in rows]
    say(f"{folder.name}: PFD phase error over the lock window (ps): "
        + " ".join(f"{value:.2f}" for value in result.phase_errors_ps))
    say(f"{folder.name}: phase after the 1/16 modulus step (eighths of a ring cycle, one a reference cycle): "
        + " ".join(map(str, response)))
    return result, power, response, float(vctrl[window][-1]), settings["vctrl"]


def run_check(env, work, library, settings):
    # Ten reference cycles on transistors, started in lock with the reference early
    delay, settings = align(env, work, library, settings, [], CHECK_ERROR, "check")
    folder = work / "check"
    (folder / ".spiceinit").write_text((work / ".spiceinit").read_text())
    tstop = delay + (int((HOLD_RELEASE - delay) * FREF) + 1 + CHECK_CYCLES) / FREF + 0.6 / FREF
    say(f"check run to {tstop * 1e9:.2f} ns")
    simulate(folder, "loop", deck(env, work, library, settings, tstop, delay, [], HOLD_RELEASE, 0))
    t, (ref, div, out, vctrl, supply) = measure.load(folder / "loop.dat", ["fref", "fdiv", "clk_i", "vctrl", "i(vdd)"])
    vdd = float(env["SIGNOFF_VDD"])
    result = measure.check(t, ref, div, out, vctrl, vdd, HOLD_RELEASE, FREF, NINT, CHECK_CYCLES)
    power = measure.power(t, supply, vdd, result.start, result.stop)
    say(f"check: PFD phase error per cycle (ps): {' '.join(f'{value:.2f}' for value in result.errors_ps)}")
    say(f"check: {result.divider_edges} divider and {result.ring_edges} ring edges, vctrl moved {result.vctrl_rise_mv:+.3f} mV")
    return result, power, settings["vctrl"]


def main():
    env = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    mode = os.environ.get("BOGLE_LOOP", "full")
    if sys.argv[1:] == ["trim"]:
        mode = "trim"
    if mode not in ("two-run", "full", "trim"):
        sys.exit(f"loop: BOGLE_LOOP is {mode}, not two-run or full")
    lock_end = float(os.environ.get("BOGLE_LOCK_NS", "250")) * 1e-9
    settings = preset(work)
    say(f"preset: band {settings['band']}, vctrl {settings['vctrl']:.4f} V, trim {settings['trim']}"
        f" (Kv {settings['kv']:.3f} GHz/V, pump unit {settings['unit']:.3f} uA)")

    # Trim codes alone, from the block benches
    if mode == "trim":
        for modulus, code in settings["codes"].items():
            print(f"trim_n{modulus} = {code}")
        print(f"kv_ghz_per_v = {settings['kv']:.4f}")
        print(f"unit_ua = {settings['unit']:.4f}")
        return

    if mode == "full":
        # One run, every block on transistors
        library = logic_library(work)
        lock, power, response, vctrl_lock, vctrl_start = run_loop(env, work, library, settings, [], False, lock_end)
        locked = lock.locked
        say("figures below come from the full transistor run")
    else:
        # Settling run with stand-in ring, output buffer and subsampler, the ring fitted to this corner
        settling_env = stand_ins(work, env, SETTLING_STAND_INS)
        fitted_ring(work, settings["table"], settings["band"])
        library = logic_library(work)
        lock, _, response, vctrl_lock, _ = run_loop(settling_env, work, library, settings, list(SETTLING_STAND_INS),
                                                    True, lock_end)

        # Ten cycles with every block on transistors
        check, power, vctrl_start = run_check(env, work, library, settings)
        locked = int(lock.locked and check.count_ok and check.sign_ok)
        print(f"settle_locked = {lock.locked}")
        print(f"check_count_ok = {check.count_ok}")
        print(f"check_sign_ok = {check.sign_ok}")
        print(f"check_divider_edges = {check.divider_edges}")
        print(f"check_ring_edges = {check.ring_edges}")
        print(f"check_vctrl_rise_mv = {check.vctrl_rise_mv:.4f}")
        print(f"check_first_error_ps = {check.errors_ps[0]:.3f}")
        print(f"check_last_error_ps = {check.errors_ps[-1]:.3f}")

    # Report
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {settings['band']}")
    print(f"trim = {settings['trim']}")
    print(f"vctrl_bench_v = {settings['vctrl']:.4f}")
    print(f"vctrl_start_v = {vctrl_start:.4f}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"locked = {locked}")
    print(f"freq_error_ppm = {lock.freq_error_ppm:.2f}")
    print(f"phase_wander_ps = {lock.phase_wander_ps:.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"step_phase_eighths = {response[-1]}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
