#!/usr/bin/env python3
"""Quadrature skew bench"""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "ring"))
import mismatch  # noqa: E402
import skew_measure as measure  # noqa: E402
from run_ring import start_state  # noqa: E402

TARGET_GHZ = 4.8
SEEDS = tuple(range(1, 31))
BANDS = 32
VCTRL_LOW, VCTRL_HIGH = 0.15, 0.5

# Bands are chosen as band search chooses them, the nearer one at the bias cell's preset
VCTRL_SEARCH = 0.25
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

# Band and vctrl search
# The period is close to linear in the band code, about 4.25% of band 0 a code in a typical ring,
# which places the first bracket from one point at any corner.
FIRST_BAND = 8
PERIOD_PER_CODE = 0.0425
KV_GUESS = 1.4
ACCURACY = 0.001
SEARCH_ROUNDS = 6
VCTRL_ROUNDS = 4

# Time steps and timed edges
# The step is 1/100 of the period, as in the ring bench. Skew is read at rising edges 3 and 4 of clk_i,
# after the buffer's keepers and vctrl have settled from the start, and the period is judged from edge 2.
# At this step the skew of one cycle scatters by about 0.1 ps about the mean of a converged run, so the
# settling limit is wider. A fifth edge moved the 3 sigma figure by 0.01 ps at tt and cost a quarter more.
# The search keeps two timed periods, because the vctrl that it settles on moves by up to 3 mV within its
# accuracy with the frequencies that it reads.
STEPS_PER_CYCLE = 100
SEARCH_EDGES = (2, 4)
SKEW_EDGES = (3, 4)
SETTLE_EDGE = 2
SETTLED_SKEW = 0.5e-12
SETTLED_PERIOD = 0.005
RELEASE, DECAY = 0.5, 0.5
HOLD_SIEMENS = 0.02
CPU_LIMIT = 120

# Operating point by source stepping, with gmin stepping where that fails
# The convergence tolerances are those of the ring bench's points, which take about 4% fewer Newton
# iterations a seed than the defaults and move its skew by less than 0.001 ps.
OPTIONS = "method=trap rshunt=1e10 klu abstol=1e-10 vntol=1e-5"
STEPPED_OPTIONS = OPTIONS + " gminsteps=-1"

VECTORS = ["v(clk_i)", "v(clk_q)", "v(vctrl)"]


class BenchError(RuntimeError):
    pass


def say(message):
    print(f"skew bench: {message}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"skew bench: ${name} is not set; run it through signoff")
    return value


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + usage.ru_utime + usage.ru_stime


def timing(guess_ghz, margin, edges):
    """Maximum step and stop time (s) for a ring expected at guess_ghz within a relative margin.

    The step is sized for the fastest ring and the stop time for the slowest. Rising edge k of clk_i
    comes about k - 0.84 periods after the start, and clk_q a quarter period later."""
    period = 1e-9 / guess_ghz
    return period / (STEPS_PER_CYCLE * (1 + margin)), (edges[1] - 0.5) * period / (1 - margin)


class Bench:
    """The ring and its buffer at one corner, with the loads of the PLL."""

    def __init__(self, folder, header, netlist, root, vdd, scale):
        self.folder, self.header, self.netlist, self.root, self.vdd, self.scale = \
            folder, header, netlist, root, vdd, scale
        self.cells = Path(netlist).read_text()
        self.ring = (root / "spice" / "ring.spice").read_text()
        self.devices = 0

    def deck(self, name, band, vctrl, guess_ghz, margin, edges, options, mismatched):
        step, stop = timing(guess_ghz, margin, edges)
        period = 1e-9 / guess_ghz
        ring, buffer = ("ring_m", "outbuf_m") if mismatched else ("ring", "outbuf")
        vdd = self.vdd
        lines = [f"* quadrature skew {name}", f".include {self.header}", f".include {self.netlist}",
                 f".include {self.root / 'spice' / 'ring.spice'}", f".include {self.root / 'spice' / 'subsampler.spice'}",
                 *([f".include {name}_mismatch.spice"] if mismatched else []),
                 f".options {options}", "",
                 "vdd vdd 0 {vdd}", "",
                 "* Band code through the output resistance of a kit BUFx2"]
        for bit in range(5):
            lines += [f"vsel{bit} sel{bit} 0 dc {(band >> bit & 1) * vdd:g}", f"rdrive{bit} sel{bit} band{bit} 1k"]
        lines += ["", "* Control voltage behind the last loop-filter section, held while the ring starts",
                  f"vset set 0 dc {vctrl:.5f}", "rfilter set vctrl {8k*rscale}", "cfilter vctrl 0 {0.5p*cscale}",
                  f"bhold set vctrl i = v(set, vctrl) * {HOLD_SIEMENS:g} * exp(-max(time - {RELEASE * period:.4e}, 0)"
                  f" / {DECAY * period:.4e})", "",
                  f"xring vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 {ring}",
                  f"xbuf ph0 ph2 ph4 ph6 clk_i clk_q vdd 0 {buffer}", "",
                  "* Subsampler held off, as outside calibration and lock checks",
                  "rfref fref 0 1k", "ren en 0 1k",
                  "xsub ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fref en q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 subsampler", "",
                  "* First divider cell on clk_i and the strobe's receiver on clk_q",
                  "rmodin modin 0 1k",
                  "xdivider clk_i modin vdd divided modout vdd 0 tspc23",
                  "xnext 0 vdd divided divided_sensed INVx1_ASAP7_75t_R",
                  "xstrobe 0 vdd clk_q clk_q_sensed INVx1_ASAP7_75t_R", "",
                  *start_state(vdd),
                  f".ic v(ph0)=0 v(ph4)={vdd:g} v(vctrl)={vctrl:.5f}", "",
                  ".control",
                  f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  f"wrdata {name}.txt " + " ".join(VECTORS),
                  ".endc", ".end"]
        return "\n".join(lines) + "\n", stop

    def simulate(self, name, band, vctrl, guess_ghz, margin, edges, seed=None):
        """Record and CPU seconds of one transient.

        A run that fails after source stepping is run again with gmin stepping."""
        if seed is not None:
            text, offsets = mismatch.mismatch_text(self.cells, self.ring, seed, self.scale)
            (self.folder / f"{name}_mismatch.spice").write_text(text)
            self.devices = len(offsets)
        problem, seconds = "", 0.0
        for options in (STEPPED_OPTIONS, OPTIONS):
            text, stop = self.deck(name, band, vctrl, guess_ghz, margin, edges, options, seed is not None)
            (self.folder / f"{name}.spice").write_text(text)
            (self.folder / f"{name}.txt").unlink(missing_ok=True)
            problem, used = self.ngspice(name)
            seconds += used
            if not problem:
                try:
                    table = measure.load_table(self.folder / f"{name}.txt", VECTORS)
                except measure.MeasureError as error:
                    problem = str(error)
                else:
                    if table["time"][-1] >= 0.999 * stop:
                        return table, seconds
                    problem = f"the transient stopped at {table['time'][-1]:.4e} s of {stop:.4e} s"
        raise BenchError(f"{name}: {problem}, see {self.folder / name}.log")

    def ngspice(self, name):
        """Run one deck under a CPU limit; returns the problem found (empty if none) and its CPU seconds."""
        def limited():
            resource.setrlimit(resource.RLIMIT_CPU, (CPU_LIMIT, CPU_LIMIT + 5))

        # Reap the child with wait4 to read its own CPU time, which stays exact with seeds run at once
        log_path = self.folder / f"{name}.log"
        with open(log_path, "w") as log:
            child = subprocess.Popen(["ngspice", "-b", f"{name}.spice"], cwd=self.folder, stdout=log,
                                     stderr=subprocess.STDOUT, preexec_fn=limited)
            _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        text = log_path.read_text(errors="replace")
        if child.returncode < 0:
            return f"ngspice stopped by signal {-child.returncode} (CPU limit {CPU_LIMIT} s)", seconds
        if child.returncode:
            return f"ngspice exited {child.returncode}", seconds
        found = re.search(r"(?im)^.*(aborted|error|too small).*$", text)
        if found:
            return f"ngspice reported \"{found.group(0).strip()}\"", seconds
        return "", seconds

    def point(self, name, band, vctrl, guess_ghz, margin, edges=SEARCH_EDGES, seed=None):
        """Frequency (GHz), skew (s), skew spread over the window (s) and mean vctrl (V) of one run.

        Search runs read the frequency alone, so their skew need not have settled."""
        table, seconds = self.simulate(name, band, vctrl, guess_ghz, margin, edges, seed)
        settled = math.inf if edges == SEARCH_EDGES else SETTLED_SKEW
        try:
            frequency, skew, spread, vmean = measure.run_figures(table, self.vdd, *edges, settled, SETTLED_PERIOD,
                                                                 min(SETTLE_EDGE, edges[0]))
        except measure.MeasureError as error:
            raise BenchError(f"{name}: {error}") from None
        return {"f_ghz": frequency * 1e-9, "skew": skew, "spread": spread, "vctrl": vmean,
                "cpu_s": seconds}


# Band search
def expected_band(samples):
    """Band code (real) expected to run at the target at the search vctrl, from the bands measured there."""
    target = 1 / TARGET_GHZ
    if len(samples) == 1:
        (band, frequency), = samples.items()
        base = 1 / frequency / (1 + PERIOD_PER_CODE * band)
        return (target / base - 1) / PERIOD_PER_CODE
    (first, f1), (second, f2) = sorted(samples.items(), key=lambda item: abs(1 / item[1] - target))[:2]
    return first + (target - 1 / f1) * (second - first) / (1 / f2 - 1 / f1)


def expected_frequency(samples, band):
    """Frequency (GHz) expected of a band at the search vctrl, from the bands measured there."""
    if not samples:
        return TARGET_GHZ * (1 + PERIOD_PER_CODE * FIRST_BAND) / (1 + PERIOD_PER_CODE * band)
    if len(samples) == 1:
        (known, frequency), = samples.items()
        return frequency * (1 + PERIOD_PER_CODE * known) / (1 + PERIOD_PER_CODE * band)
    (first, f1), (second, f2) = sorted(samples.items(), key=lambda item: abs(item[0] - band))[:2]
    return 1 / (1 / f1 + (1 / f2 - 1 / f1) * (band - first) / (second - first))


def enclosing(samples):
    """Adjacent bands (faster, slower) whose frequencies at the search vctrl enclose the target, or None."""
    for band in sorted(samples):
        if band + 1 in samples and samples[band] >= TARGET_GHZ >= samples[band + 1]:
            return band, band + 1
    return None


def search_bands(bench, points):
    """Frequencies at the search vctrl by band, until two adjacent bands enclose the target."""
    samples, results = {}, {}
    wanted = {FIRST_BAND}
    for _ in range(SEARCH_ROUNDS):
        margin = 0.3 if not samples else 0.15
        for band in sorted(wanted):
            name = f"point{len(points) + 1}"
            result = bench.point(name, band, VCTRL_SEARCH, expected_frequency(samples, band), margin)
            points.append((name, band, VCTRL_SEARCH, result))
            samples[band], results[band] = result["f_ghz"], result
            say(f"{name}: band {band} at vctrl {VCTRL_SEARCH} V runs at {result['f_ghz']:.4f} GHz "
                f"({result['cpu_s']:.1f} CPU s)")
        pair = enclosing(samples)
        if pair:
            return samples, results, pair

        # Band search ends at the fastest or the slowest band when the target lies beyond it
        if samples.get(0, math.inf) < TARGET_GHZ:
            return samples, results, (0,)
        if samples.get(BANDS - 1, 0) > TARGET_GHZ:
            return samples, results, (BANDS - 1,)
        lower = max(0, min(BANDS - 2, math.floor(expected_band(samples))))
        wanted = {lower, lower + 1} - set(samples)
        if not wanted:
            break
    raise BenchError(f"no two adjacent bands enclose {TARGET_GHZ} GHz at vctrl {VCTRL_SEARCH} V: {samples}")


def search_vctrl(bench, points, band, middle):
    """Set value of vctrl at which the band runs within ACCURACY of the target and its run, or None out of reach.

    middle is the band's run at the search vctrl."""
    tried = [(VCTRL_SEARCH, middle["f_ghz"], middle)]
    for _ in range(VCTRL_ROUNDS):
        vctrl, found, result = min(tried, key=lambda item: abs(item[1] - TARGET_GHZ))
        if abs(found / TARGET_GHZ - 1) <= ACCURACY:
            return vctrl, result
        if len(tried) == 1:
            slope = KV_GUESS
        else:
            (v1, f1, _), (v2, f2, _) = sorted(tried, key=lambda item: abs(item[1] - TARGET_GHZ))[:2]
            slope = (f1 - f2) / (v1 - v2)
            if slope <= 0:
                raise BenchError(f"band {band} does not speed up with vctrl: {[item[:2] for item in tried]}")
        wanted = vctrl + (TARGET_GHZ - found) / slope
        if not VCTRL_LOW <= wanted <= VCTRL_HIGH:
            return None
        name = f"point{len(points) + 1}"
        result = bench.point(name, band, wanted, TARGET_GHZ, 0.03)
        points.append((name, band, wanted, result))
        tried.append((wanted, result["f_ghz"], result))
        say(f"{name}: band {band} at vctrl {wanted:.4f} V (measured {result['vctrl']:.4f} V) runs at "
            f"{result['f_ghz']:.4f} GHz ({result['cpu_s']:.1f} CPU s)")
    raise BenchError(f"band {band} did not reach {TARGET_GHZ} GHz within {100 * ACCURACY:g}% "
                     f"in {VCTRL_ROUNDS} runs: {[item[:2] for item in tried]}")


def search(bench):
    """Band and vctrl set value for the target, from the band that runs nearer it at the search vctrl."""
    points = []
    samples, results, pair = search_bands(bench, points)
    for band in sorted(pair, key=lambda code: (abs(samples[code] - TARGET_GHZ), code)):
        found = search_vctrl(bench, points, band, results[band])
        if found:
            return band, found[0], found[1], points
        say(f"band {band} cannot reach {TARGET_GHZ} GHz within vctrl {VCTRL_LOW} to {VCTRL_HIGH} V")
    raise BenchError(f"neither band of {pair} reaches {TARGET_GHZ} GHz")


def write_seeds(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "f_ghz", "skew_ps", "spread_ps", "vctrl", "cpu_s"])
        for seed, result in rows:
            writer.writerow([seed, f"{result['f_ghz']:.5f}", f"{result['skew'] * 1e12:.4f}",
                             f"{result['spread'] * 1e12:.4f}", f"{result['vctrl']:.5f}", f"{result['cpu_s']:.1f}"])


def main():
    parser = argparse.ArgumentParser(description="Quadrature skew bench, run through signoff.")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds of the fixed list to run")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="factor on the mismatch sigma, to show the spread follows it (1 for sign-off)")
    parser.add_argument("--jobs", type=int, default=1, help="seeds simulated at once")
    arguments = parser.parse_args()
    if not 2 <= arguments.seeds <= len(SEEDS) or arguments.scale < 0 or arguments.jobs < 1:
        sys.exit(f"skew bench: seeds must be 2 to {len(SEEDS)}, scale not negative and jobs 1 or more")

    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    root = Path.cwd().resolve()
    if not (root / "spice" / "ring.spice").exists():
        sys.exit("skew bench: start it from the project root")
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    seeds = SEEDS[:arguments.seeds]
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V, {len(seeds)} seeds, "
        f"sigma {1e3 * arguments.scale * mismatch.SIGMA_ONE_FIN:g} mV for one fin")
    if arguments.scale != 1.0:
        say(f"the mismatch sigma is scaled by {arguments.scale:g}, so these figures are no sign-off figures")

    # Find the band and vctrl for 4.8 GHz
    bench = Bench(folder, header, netlist, root, vdd, arguments.scale)
    band, vctrl, found, points = search(bench)
    say(f"band {band} runs at {found['f_ghz']:.4f} GHz with vctrl set to {vctrl:.4f} V "
        f"(measured {found['vctrl']:.4f} V) after {len(points)} runs")

    # Run the nominal ring, then every seed
    nominal = bench.point("nominal", band, vctrl, found["f_ghz"], 0.02, SKEW_EDGES)
    say(f"nominal: {nominal['f_ghz']:.4f} GHz, skew {nominal['skew'] * 1e12:.3f} ps "
        f"(moves {nominal['spread'] * 1e12:.3f} ps over the window, {nominal['cpu_s']:.1f} CPU s)")

    def run_seed(seed):
        result = bench.point(f"seed{seed:02d}", band, vctrl, nominal["f_ghz"], 0.02, SKEW_EDGES, seed)
        say(f"seed {seed}: {result['f_ghz']:.4f} GHz, skew {result['skew'] * 1e12:.3f} ps "
            f"(moves {result['spread'] * 1e12:.3f} ps, {result['cpu_s']:.1f} CPU s)")
        return result

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run_seed, seeds))
    write_seeds(folder / "skew_seeds.csv", zip(seeds, results))
    mean, sigma, figure = measure.statistics([result["skew"] for result in results])
    frequencies = [result["f_ghz"] for result in results]
    say(f"{bench.devices} devices carry mismatch; the seeds run at {min(frequencies):.4f} to "
        f"{max(frequencies):.4f} GHz; table in {folder / 'skew_seeds.csv'}")

    print(f"band_4g8 = {band}")
    print(f"vctrl_4g8 = {found['vctrl']:.4f}")
    print(f"ring_ghz = {sum(frequencies) / len(frequencies):.4f}")
    print(f"skew_nominal_ps = {nominal['skew'] * 1e12:.4f}")
    print(f"skew_mean_ps = {mean * 1e12:.4f}")
    print(f"skew_sigma_ps = {sigma * 1e12:.4f}")
    print(f"skew_largest_ps = {max(abs(result['skew']) for result in results) * 1e12:.4f}")
    print(f"skew_3sigma_ps = {figure * 1e12:.4f}")
    print(f"seeds = {len(seeds)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, mismatch.NetlistError, measure.MeasureError) as error:
        sys.exit(f"skew bench: {error}")
