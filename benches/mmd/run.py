#!/usr/bin/env python3
"""Multi-modulus divider bench"""

import os
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import count  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"mmd bench: ${name} is not set; run it through signoff")
    return value


ROOT = Path.cwd()
HEADER = Path(environment("SIGNOFF_HEADER"))
NETLIST = Path(environment("SIGNOFF_NETLIST"))
WORK = Path(environment("SIGNOFF_DIR"))
VDD = float(environment("SIGNOFF_VDD"))
CORNER = environment("SIGNOFF_CORNER")
PROCESS = environment("SIGNOFF_PROCESS")

TOGGLE_MARGIN = 1.2
NOMINAL_GHZ = 5.76
POWER_GHZ = 4.0

# ring probe at the fast end of vctrl, both ends of the band code
RING_VCTRL = 0.5
RING_BANDS = (0, 31)
RING_STOP = 3.5e-9
RING_HOLD = 0.8e-9
RING_SETTLE = 1.0e-9
RING_STEP = 1e-12
RING_COARSE_STEP = 4e-12

# divider steps, the fine one for a run that stops on the coarse one
STEP = 5e-12
FINE_STEP = 2.5e-12

# every modulus once, crossing the extension boundary on most steps
SWEEP = [15, 4, 14, 5, 13, 6, 12, 7, 11, 8, 10, 9]
# The first cycle from the start state comes out short, so a long cycle must pass before the
# short one that the first judged modulus follows. The shortest long modulus does.
WARM_UP = [8, 4]
TAIL = [4]
POWER_CYCLES = 3
# input periods beyond the presented cycles, enough for the delay to the last judged edge
END_MARGIN = 5


def log(message):
    print(message, file=sys.stderr, flush=True)


def state_file(path, moduli):
    """d_state table that steps to the next modulus on every rising fdiv edge.

    The outputs drive kit inverters, so each bit is written inverted."""
    lines = ["* modulus sequence"]
    for index, modulus in enumerate(moduli):
        following = (index + 1) % len(moduli)
        bits = " ".join("0s" if (modulus >> bit) & 1 else "1s" for bit in (3, 2, 1, 0))
        lines.append(f"{index} {bits} 0 -> {following}")
        lines.append(f"{index} {bits} 1 -> {following}")
    path.write_text("\n".join(lines) + "\n")


def start_state(vdd):
    """Hold every flop in a known state for the operating point.

    Without this the solver meets the flops half-switched, where each cell is a ring of three
    stages, and the operating point does not converge."""
    nodes = {"fdiv": 0, "xdut.clk2": 0, "xdut.modin1": vdd, "xdut.xext.fdivn": vdd,
             "xdut.xext.rclk": 0, "xdut.xext.ext": 0, "xdut.xext.extn": vdd}
    for bit in range(3):
        nodes[f"xdut.p{bit}"] = 0
        nodes[f"xdut.xext.p{bit}n"] = vdd
    for cell in range(3):
        nodes[f"xdut.fout{cell}"] = 0
        nodes[f"xdut.modout{cell}"] = 0
        nodes[f"xdut.xcell{cell}.b"] = 0
        for flop in "abm":
            nodes[f"xdut.xcell{cell}.{flop}n"] = vdd
            nodes[f"xdut.xcell{cell}.{flop}y"] = vdd
    return "\n".join(f".ic v({node})={value}" for node, value in nodes.items())


def deck(name, frequency_ghz, moduli, stop, step):
    vdd = VDD
    table = WORK / f"{name}.states"
    state_file(table, moduli)
    return f"""mmd bench {name}
.include {HEADER}
.include {NETLIST}
.include {ROOT / 'spice' / 'mmd.spice'}
* A 10 GOhm shunt on every node lets the operating point converge at -40 C, where the
* off-state flops leave nodes with almost no conductance. It draws 70 pA a node.
.options method=trap rshunt=1e10
* Plain Newton always meets a singular matrix on the devices' thermal nodes, so the
* operating point goes straight to gmin stepping.
.options noopiter

vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}

* Input clock, a sine squared by two kit inverters
* A pulse source puts four breakpoints in every period, which cost a quarter more time
* points for the same fin edges.
vclock clock0 0 sin({{vdd/2}} {{vdd/2}} {frequency_ghz * 1e9:.6e} 0 0 -90)
xclock1 0 drive clock0 clock1 INVx2_ASAP7_75t_R
xclock2 0 drive clock1 fin INVx2_ASAP7_75t_R

* modulus logic stand-in, stepped by fdiv like the real fdiv-domain registers
abridge [fdiv zero] [fdiv_d zero_d] sense
.model sense adc_bridge(in_low={0.4 * vdd:.4f} in_high={0.6 * vdd:.4f} rise_delay=5p fall_delay=5p)
vzero zero 0 0
asequence [zero_d] fdiv_d zero_d [set3 set2 set1 set0] sequence
.model sequence d_state(clk_delay=15p reset_delay=15p state_file="{table}" reset_state=0)
adrive [set3 set2 set1 set0] [setv3 setv2 setv1 setv0] drive_model
.model drive_model dac_bridge(out_low=0 out_high={vdd} t_rise=18p t_fall=18p)
xmod3 0 drive setv3 mod3 INVx2_ASAP7_75t_R
xmod2 0 drive setv2 mod2 INVx2_ASAP7_75t_R
xmod1 0 drive setv1 mod1 INVx2_ASAP7_75t_R
xmod0 0 drive setv0 mod0 INVx2_ASAP7_75t_R

xdut fin mod3 mod2 mod1 mod0 fdiv vdd 0 mmd

* PFD input and head of the logic clock tree
xload1 0 drive fdiv load1 INVx2_ASAP7_75t_R
xload2 0 drive fdiv load2 INVx2_ASAP7_75t_R

{start_state(vdd)}

.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.4e} 0 {step:.3g}
wrdata {name}.txt v(fin) v(fdiv) i(vdd)
.endc
.end
"""


def ring_deck(bands):
    """Ring with the loop's loads, one run per band code at the fast end of vctrl.

    bands maps each band code to the time step of its run."""
    lines = ["mmd bench ring probe", f".include {HEADER}", f".include {NETLIST}",
             f".include {ROOT / 'spice' / 'ring.spice'}", ".options method=trap",
             "* A 10 GOhm shunt on every node lets the ring's operating point converge. It draws 70 pA a node.",
             ".options rshunt=1e10",
             "* Plain Newton always meets a singular matrix on the devices' thermal nodes, so the",
             "* operating point goes straight to gmin stepping.",
             ".options noopiter", "",
             "vdd vdd 0 {vdd}", "vload vload 0 {vdd}", "",
             "* Band bits as static levels behind the output resistance of a kit BUFx2",
             ".param " + " ".join(f"bit{bit}=0" for bit in range(5))]
    for bit in range(5):
        lines += [f"vband{bit} drive{bit} 0 dc {{bit{bit}*vdd}}", f"rband{bit} drive{bit} band{bit} 1k"]
    lines += ["", "* vctrl behind the last loop-filter section",
              f"vset set 0 dc {RING_VCTRL}", "rfilter set vctrl {8k*rscale}", "cfilter vctrl 0 {0.5p*cscale}",
              "* The ring's varactors take charge from vctrl as the ring starts, which leaves vctrl some mV",
              "* low for about 20 ns behind 8 kOhm. A switch holds vctrl at its set value until the ring runs.",
              "sstart set vctrl start 0 start_switch",
              f"vstart start 0 pwl(0 1 {RING_HOLD:g} 1 {RING_HOLD + 20e-12:g} 0)",
              ".model start_switch sw(vt=0.5 vh=0 ron=10 roff=1e12)", "",
              "xring vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring",
              "xbuf ph0 ph2 ph4 ph6 clk_i clk_q vload 0 outbuf", "",
              "* Divider input on clk_i and its dummy on clk_q, subsampler isolation on every phase",
              "xdivider 0 vload clk_i divider_in INVx2_ASAP7_75t_R",
              "xdummy 0 vload clk_q dummy_in INVx2_ASAP7_75t_R"]
    lines += [f"xisolate{phase} 0 vload ph{phase} isolated{phase} INVx1_ASAP7_75t_R" for phase in range(8)]
    lines += ["", f".ic v(ph0)=0 v(ph4)={{vdd}} v(vctrl)={RING_VCTRL}", "",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for band, step in bands.items():
        lines += [f"alterparam bit{bit} = {band >> bit & 1}" for bit in range(5)]
        lines += ["reset", f"tran {step:g} {RING_STOP:g} 0 {step:g}",
                  f"wrdata ring_band{band}.txt v(ph0)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_probe(name, bands):
    """Frequencies (GHz) of the bands in one ngspice run, each at its own time step."""
    (WORK / f"{name}.sp").write_text(ring_deck(bands))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=WORK, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (WORK / f"{name}.log").write_text(text)
    if result.returncode != 0 or "aborted" in text or "Error:" in text or "too small" in text:
        raise RuntimeError(f"ngspice failed on the ring probe, see {name}.log")
    frequencies = {}
    for band, step in bands.items():
        table = count.read_table(WORK / f"ring_band{band}.txt")
        if table["time"][-1] < RING_STOP * 0.999:
            raise RuntimeError(f"ring band {band} stopped at {table['time'][-1]:.3e} s")
        frequencies[band] = count.ring_frequency(table, VDD, settle=RING_SETTLE) / 1e9
        log(f"ring: band {band} at vctrl {RING_VCTRL} V runs at {frequencies[band]:.3f} GHz"
            f" ({step * 1e12:g} ps steps)")
    return frequencies


def ring_fastest():
    """Band code and frequency (GHz) of the fastest band at the fast end of vctrl."""
    begun = clock.time()

    # Only the fastest band needs the fine step. Band 0 gets it first, and any other band that
    # turns out faster on the coarse step is run again on the fine one.
    steps = {band: RING_STEP if band == RING_BANDS[0] else RING_COARSE_STEP for band in RING_BANDS}
    frequencies = ring_probe("ring", steps)
    again = count.needs_fine_run(frequencies, steps, RING_STEP)
    if again is not None:
        frequencies[again] = ring_probe("ring_fine", {again: RING_STEP})[again]
    band, frequency = count.fastest(frequencies)
    log(f"ring: fastest band {band}, {frequency:.3f} GHz, probe took {clock.time() - begun:.0f} s")
    return band, frequency


def simulate(name, frequency_ghz, moduli):
    """Run one transient up to the edge that starts the last modulus and return its waveform.

    The last modulus is never judged, so only the edge that opens it is simulated."""
    period = 1e-9 / frequency_ghz
    stop = (sum(moduli[:-1]) + END_MARGIN) * period
    begun = clock.time()

    # Run again on the fine step when the coarse one ends in "timestep too small"
    for step in (STEP, FINE_STEP):
        (WORK / f"{name}.sp").write_text(deck(name, frequency_ghz, moduli, stop, step))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=WORK, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (WORK / f"{name}.log").write_text(text)
        if "too small" not in text or step == FINE_STEP:
            break
        log(f"{name}: timestep too small on {step * 1e12:g} ps steps, run again on {FINE_STEP * 1e12:g} ps")
    spent = clock.time() - begun
    if result.returncode != 0 or "aborted" in text or "failed" in text or "Error:" in text or "too small" in text:
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    table = count.read_table(WORK / f"{name}.txt")
    if table["time"][-1] < stop * 0.999:
        raise RuntimeError(f"{name} stopped at {table['time'][-1]:.3e} s of {stop:.3e} s")
    log(f"{name}: {frequency_ghz:.2f} GHz, {len(table['time'])} points, {spent:.0f} s")
    return table


def sweep(name, frequency_ghz):
    """Every modulus once at one input frequency."""
    moduli = WARM_UP + SWEEP + TAIL
    table = simulate(name, frequency_ghz, moduli)
    try:
        result = count.check_division(table, VDD, moduli[: len(WARM_UP) + len(SWEEP)], skip=len(WARM_UP))
    except count.WaveformError as error:
        # a divider that stops or loses cycles is a failed point, not a broken bench
        log(f"{name}: no usable output ({error})")
        return {"right": {modulus: False for modulus in SWEEP}, "min_pulse": 0.0}
    wrong = [modulus for modulus, good in result["right"].items() if not good]
    judged = result["counts"][len(WARM_UP): len(WARM_UP) + len(SWEEP)]
    log(f"{name}: counts {judged}, presented {SWEEP}, wrong {wrong or 'none'}, "
        f"narrowest pulse {result['min_pulse'] * 1e12:.0f} ps")
    return result


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(
        "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    begun = clock.time()
    log(f"mmd bench at {CORNER}, process {PROCESS}, vdd {VDD} V")

    # toggle target from this corner's own ring
    band, ring_ghz = ring_fastest()
    toggle_ghz = round(TOGGLE_MARGIN * ring_ghz, 2)
    log(f"toggle target {toggle_ghz:.2f} GHz, {TOGGLE_MARGIN} times band {band}")

    # every modulus at the nominal rate and at the toggle target
    nominal = sweep("nominal", NOMINAL_GHZ)
    toggle = sweep("toggle", toggle_ghz)
    moduli_ok = sum(1 for modulus in range(4, 16)
                    if nominal["right"].get(modulus) and toggle["right"].get(modulus))

    # short search from the toggle target, one halving step at the end
    if all(toggle["right"].values()):
        passed, failed, trial = toggle_ghz, None, round(toggle_ghz * 1.3, 2)
    else:
        passed, failed, trial = None, toggle_ghz, round(toggle_ghz * 0.75, 2)
    if all(sweep(f"search_{trial:.2f}", trial)["right"].values()):
        passed = max(passed or 0.0, trial)
    else:
        failed = trial
    if passed and failed:
        middle = round((passed + failed) / 2, 2)
        if all(sweep(f"search_{middle:.2f}", middle)["right"].values()):
            passed = middle

    # power and delay at the 4.0 GHz bin with modulus 10, over the second cycle
    # The second cycle's power is within 0.05% of the mean of the cycles after it at every corner.
    moduli = [10] * POWER_CYCLES
    table = simulate("power", POWER_GHZ, moduli)
    result = count.check_division(table, VDD, moduli[:-1], skip=1)
    if not all(result["right"].values()):
        raise RuntimeError(f"modulus 10 divides wrong at {POWER_GHZ} GHz: {result['counts']}")
    power = count.average_power(table, VDD, result["output_edges"], skip=1)
    delay = count.delay_to_output(result["input_edges"], result["output_edges"], 1e-9 / POWER_GHZ, skip=1)

    print(f"ring_fmax_ghz = {ring_ghz:.4f}")
    print(f"ring_band = {band}")
    print(f"toggle_ghz = {toggle_ghz:.2f}")
    print(f"moduli_ok = {moduli_ok}")
    print(f"fmax_ghz = {passed or 0.0:.2f}")
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"delay_ps = {delay * 1e12:.1f}")
    print(f"pulse_ps = {min(nominal['min_pulse'], toggle['min_pulse']) * 1e12:.0f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    log(f"bench took {clock.time() - begun:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, count.WaveformError) as error:
        log(f"mmd bench failed: {error}")
        sys.exit(1)
