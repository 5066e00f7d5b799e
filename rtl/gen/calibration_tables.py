#!/usr/bin/env python3
"""Calibration table generator"""

import argparse
import functools
import math
from pathlib import Path

import numpy as np

REFERENCE_HZ = 400e6
C2_OVER_C1 = 1.5 / 80
R3_OVER_R1 = 2.0
C1_F = 80e-12
C3_F = 0.5e-12
# The ring's varactors add to C3 and do not follow the passives' spread. The committed tables take
# 140 fF, near the middle of the 119 to 166 fF that the ring bench measures over the corners, and the
# model bench makes its own at the varactor and capacitor scale that it fits at the corner.
VARACTOR_F = 140e-15
NOMINAL_ZERO = 1.0 / (4e3 * C1_F * REFERENCE_HZ)
NOMINAL_GAIN = 84e-6 * 1.2e9 * 4e3 / 10 / REFERENCE_HZ
FRACTION_BITS = 24
# Slopes of the predistortion fields against the gain reach about 160, so they keep 16 bits
SLOPE_FRACTION_BITS = 16
ZERO_FRACTION_BITS = 28
SUM_FRACTION_BITS = 8
RATIO_FRACTION_BITS = 16
TARGET_HZ = (9.5e6, 10e6, 10.5e6)
SHAPING_HZ = 25e6
PREDISTORTION_FIELDS = ("PAIR_C0", "PAIR_C1", "SLOW_C0", "SLOW_C1", "SLOW_A1", "SLOW_A2")

# Grid of the measured sums: gains a quarter octave apart from 0.2 to 3.9 times nominal, zeros an
# eighth of an octave apart from 0.55 to 1.87 times nominal
GAIN_NODES = 18
GAIN_LOWEST = 0.02
GAIN_NODES_PER_OCTAVE = 4
ZERO_NODES = 15
ZERO_LOWEST = 0.55 * NOMINAL_ZERO
ZERO_NODES_PER_OCTAVE = 8

# Measurement schedule, in reference cycles from the launch of a set-point change
SETTLE = 1024
RECORD = 512
GAP = 64
PAIRS = 32
STEP = 1.0 / 16
DITHER = 1.0 / 128
# Cycles from a set-point change to the first cycle that the decoded phase can move, and the
# windows of each record counted from there: gain, the two zero windows and the settled end
LATENCY = 7
WINDOWS = ((2, 34), (40, 168), (168, 424), (440, 504))


def c3_ratio(varactor_f=VARACTOR_F, cscale=1.0):
    """C3 with the varactors over C1, with the passives scaled by cscale."""
    return (C3_F * cscale + varactor_f) / (C1_F * cscale)


C3_OVER_C1 = c3_ratio()


def network(c3=None):
    """Loop filter nodes (C1, vcp, vctrl) with R1 = C1 = 1, in modal form."""
    return modal_network(C3_OVER_C1 if c3 is None else float(c3))


@functools.lru_cache(maxsize=8)
def modal_network(c3):
    c2 = C2_OVER_C1
    matrix = np.array([
        [-1.0, 1.0, 0.0],
        [1.0 / c2, -1.0 / c2 - 1.0 / (R3_OVER_R1 * c2), 1.0 / (R3_OVER_R1 * c2)],
        [0.0, 1.0 / (R3_OVER_R1 * c3), -1.0 / (R3_OVER_R1 * c3)],
    ])
    rates, vectors = np.linalg.eig(matrix)
    order = np.argsort(-rates.real)
    rates = rates.real[order]
    vectors = vectors.real[:, order]
    inputs = np.linalg.inv(vectors)[:, 1] / c2
    weights = vectors[2, :] * inputs
    rates[0] = 0.0
    rates.setflags(write=False)
    weights.setflags(write=False)
    return rates, weights


def step_terms(rates, zero):
    decay = np.exp(zero * rates)
    mean = np.array([1.0] + [(math.exp(zero * r) - 1.0) / (zero * r) for r in rates[1:]])
    return decay, mean


def closed_loop(gain, zero, frequency_hz, c3=None):
    """Reference-to-output phase response of the sampled loop at one frequency."""
    rates, weights = network(c3)
    decay, mean = step_terms(rates, zero)
    # State: three modes and the output phase; input: divider phase
    a = np.zeros((4, 4))
    b = np.zeros(4)
    for i in range(3):
        a[i, i] = decay[i]
        a[i, 3] = -decay[i] * zero * weights[i]
        b[i] = decay[i] * zero * weights[i]
        a[3, i] = gain * mean[i]
        a[3, 3] -= gain * mean[i] * zero * weights[i]
        b[3] += gain * mean[i] * zero * weights[i]
    a[3, 3] += 1.0
    z = np.exp(2j * math.pi * frequency_hz / REFERENCE_HZ)
    state = np.linalg.solve(z * np.eye(4) - a, b)
    return state[3]


def closed_loop_matrix(gain, zero, c3=None):
    """One reference cycle of the closed loop: three modes and the output phase."""
    rates, weights = network(c3)
    decay, mean = step_terms(rates, zero)
    a = np.zeros((4, 4))
    for i in range(3):
        a[i, i] = decay[i]
        a[i, 3] = -decay[i] * zero * weights[i]
        a[3, i] = gain * mean[i]
        a[3, 3] -= gain * mean[i] * zero * weights[i]
    a[3, 3] += 1.0
    return a


def shaping_pair(shaping_hz=SHAPING_HZ):
    """Denominator of the shaping filter's pole pair, 1 + s/w + (s/w)^2 mapped bilinearly, ascending in 1/z."""
    c = 2.0 * REFERENCE_HZ / (2.0 * math.pi * shaping_hz)
    a = np.array([1.0 + c + c * c, 2.0 - 2.0 * c * c, 1.0 - c + c * c])
    return a / a[0]


def predistortion_sections(gain, zero, shaping_hz=SHAPING_HZ, c3=None):
    """Two sections of the set-point filter for a loop of this gain and zero.

    The first puts zeros on the fast closed-loop pair over the pole pair of the shaping
    filter. The second puts a zero on the slow closed-loop pole and one at half the reference,
    over the loop zero and the real pole of the shaping filter. Each has a DC gain of one.
    """
    if not (gain > 0 and zero > 0 and math.isfinite(gain) and math.isfinite(zero)):
        raise ValueError(f"loop gain {gain} and zero {zero} must be positive")
    poles = np.linalg.eigvals(closed_loop_matrix(gain, zero, c3))
    order = np.argsort(-np.abs(poles))
    slow = poles[order[0]]
    fast = poles[order[1:3]]
    if abs(slow.imag) > 1e-12 or abs(fast[0].imag + fast[1].imag) > 1e-12:
        raise ValueError(f"closed-loop poles {poles} have no slow real pole before the fast pair")
    pair = np.real(np.poly(fast))
    lowpass = shaping_pair(shaping_hz)
    first = (pair * np.sum(lowpass) / np.sum(pair), lowpass)
    real_pole = math.exp(-2.0 * math.pi * shaping_hz / REFERENCE_HZ)
    slow_den = np.array([1.0, -(math.exp(-zero) + real_pole), math.exp(-zero) * real_pole])
    slow_num = np.convolve([1.0, -slow.real], [1.0, 1.0])
    second = (slow_num * np.sum(slow_den) / np.sum(slow_num), slow_den)
    return [first, second]


def predistortion_fields(gain, zero, c3=None):
    """Loaded fields of the two sections, in the form y = x + C(z)/A(z) x."""
    (b0, a0), (b1, a1) = predistortion_sections(gain, zero, c3=c3)
    values = (b0[0] - a0[0], b0[1] - a0[1], b1[0] - a1[0], b1[1] - a1[1], a1[1], a1[2])
    return dict(zip(PREDISTORTION_FIELDS, values))


def bandwidth(gain, zero, c3=None):
    """Closed-loop -3 dB frequency in Hz."""
    low, high = 1e5, 1e5
    while abs(closed_loop(gain, zero, high, c3)) >= 1.0 / math.sqrt(2.0):
        low, high = high, high * 1.25
        if high > REFERENCE_HZ / 2:
            raise ValueError("no -3 dB point below half the reference")
    for _ in range(36):
        middle = 0.5 * (low + high)
        if abs(closed_loop(gain, zero, middle, c3)) >= 1.0 / math.sqrt(2.0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def gain_for(target_hz, zero, c3=None):
    low, high = 0.005, 1.0
    for _ in range(36):
        middle = math.sqrt(low * high)
        if bandwidth(middle, zero, c3) < target_hz:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fixed(value, bits=FRACTION_BITS):
    return int(round(value * 2**bits))


def signed_literal(value):
    if not -2**31 <= value < 2**31:
        raise ValueError(f"table entry {value} does not fit 32 bits")
    return f"32'sd{value}" if value >= 0 else f"-32'sd{-value}"


def cycle_matrices(gain, zero, c3=None):
    """One reference cycle of the loop driven by the divider phase: x' = A x + B divider."""
    rates, weights = network(c3)
    decay, mean = step_terms(rates, zero)
    a = closed_loop_matrix(gain, zero, c3)
    b = np.append(decay * zero * weights, gain * float(np.sum(mean * zero * weights)))
    return a, b


def schedule():
    """Set-point offsets of one measurement, and the start and direction of each pair.

    Pairs step down and up in turn. The one-cycle dither is left out, because it moves the sums by
    less than 0.15%."""
    offsets = [0.0] * SETTLE
    pairs = []
    for pair in range(PAIRS):
        direction = -1 if pair % 2 == 0 else 1
        pairs.append((len(offsets), direction))
        offsets += [direction * STEP] * RECORD + [0.0] * (RECORD + GAP)
    return np.array(offsets), pairs


def measured_sums(points, c3=None):
    """Window sums that the calibration accumulates on each side, per pair, in eighths.

    Each record's window sum is taken away from the step and back from it, so that the static
    phase and the quantisation offset cancel."""
    offsets, pairs = schedule()
    divider = np.cumsum(np.concatenate([np.zeros(LATENCY), offsets[:-LATENCY]]))
    matrices = [cycle_matrices(gain, zero, c3) for gain, zero in points]
    a = np.array([m[0] for m in matrices])
    b = np.array([m[1] for m in matrices])
    state = np.zeros((len(points), 4))
    residual = np.zeros((len(points), len(offsets)))
    for cycle, target in enumerate(divider):
        residual[:, cycle] = 8.0 * (state[:, 3] - target)
        state = np.einsum("pij,pj->pi", a, state) + b * target
    sums = np.zeros((len(points), 2, len(WINDOWS)))
    for start, direction in pairs:
        side = 0 if direction < 0 else 1
        for index, (first, last) in enumerate(WINDOWS):
            away = residual[:, start + LATENCY + first:start + LATENCY + last].sum(axis=1)
            back = residual[:, start + RECORD + LATENCY + first:start + RECORD + LATENCY + last].sum(axis=1)
            sums[:, side, index] -= direction * (away - back)
    return sums / (PAIRS // 2)


def gain_node(index):
    return GAIN_LOWEST * 2.0 ** (index / GAIN_NODES_PER_OCTAVE)


def zero_node(index):
    return ZERO_LOWEST * 2.0 ** (index / ZERO_NODES_PER_OCTAVE)


def referenced(sums):
    """Window sums less the end window's in proportion to their lengths.

    A sampling instant that leads the PFD edge by a fraction of a cycle reads the ring early by that
    fraction of its frequency step, a constant error from the step on, which the end window holds too."""
    lengths = [last - first for first, last in WINDOWS]
    end = sums[..., 3] / lengths[3]
    return np.stack([sums[..., index] - lengths[index] * end for index in range(3)], axis=-1)


def grid_tables(c3=None):
    """Gain-window sum and the ratio of the zero windows at every node, from both sides."""
    points = [(gain_node(i), zero_node(j)) for i in range(GAIN_NODES) for j in range(ZERO_NODES)]
    sums = referenced(measured_sums(points, c3).mean(axis=1))
    gain_sum = sums[:, 0].reshape(GAIN_NODES, ZERO_NODES)
    ratio = (sums[:, 2] / sums[:, 1]).reshape(GAIN_NODES, ZERO_NODES)
    return gain_sum, ratio


def zero_columns(c3=None):
    """Gains for 9.5, 10 and 10.5 MHz and the predistortion fields with their slopes, per zero node."""
    rows = []
    for index in range(ZERO_NODES):
        zero = zero_node(index)
        gains = [gain_for(target, zero, c3) for target in TARGET_HZ]
        fields = predistortion_fields(gains[1], zero, c3)
        above = predistortion_fields(gains[1] * 1.005, zero, c3)
        below = predistortion_fields(gains[1] * 0.995, zero, c3)
        slopes = [(above[name] - below[name]) / (0.01 * gains[1]) for name in PREDISTORTION_FIELDS]
        rows.append(gains + [fields[name] for name in PREDISTORTION_FIELDS] + slopes)
    return rows


def case_table(name, index_bits, entries):
    lines = [f"  function automatic logic signed [31:0] {name}(input logic [{index_bits - 1}:0] index);",
             "    unique case (index)"]
    for index, value in enumerate(entries):
        lines.append(f"      {index_bits}'d{index}: return {signed_literal(value)};")
    lines += ["      default: return 32'sd0;", "    endcase", "  endfunction", ""]
    return lines


def grid_table(name, entries):
    lines = [f"  function automatic logic signed [31:0] {name}(input logic [4:0] gain, input logic [3:0] zero);",
             "    unique case ({gain, zero})"]
    for i, row in enumerate(entries):
        for j, value in enumerate(row):
            lines.append(f"      {{5'd{i}, 4'd{j}}}: return {signed_literal(value)};")
    return lines + ["      default: return 32'sd0;", "    endcase", "  endfunction", ""]


def write_package(path, c3=None, varactor_f=VARACTOR_F, cscale=1.0):
    gain_sum, ratio = grid_tables(c3)
    rows = zero_columns(c3)
    names = ["GAIN_LOW", "GAIN_TARGET", "GAIN_HIGH"]
    names += list(PREDISTORTION_FIELDS) + [f"{name}_SLOPE" for name in PREDISTORTION_FIELDS]
    slope_columns = len(names) - len(PREDISTORTION_FIELDS)
    scale = 2.0**SUM_FRACTION_BITS * PAIRS // 2
    lines = [
        "// Generated by rtl/gen/calibration_tables.py, do not edit by hand",
        f"// Varactor {varactor_f * 1e15:.1f} fF, passives scaled by {cscale:.4f}, C3 over C1 "
        f"{C3_OVER_C1 if c3 is None else c3:.6f}",
        "",
        "// Each user takes a few of these constants, so unused ones are not flagged",
        "/* verilator lint_off UNUSEDPARAM */",
        "package bogle_calibration_tables_pkg;",
        "",
        f"  localparam int FRACTION_BITS = {FRACTION_BITS};",
        f"  localparam int SLOPE_FRACTION_BITS = {SLOPE_FRACTION_BITS};",
        f"  localparam int ZERO_FRACTION_BITS = {ZERO_FRACTION_BITS};",
        f"  localparam int SUM_FRACTION_BITS = {SUM_FRACTION_BITS};",
        f"  localparam int RATIO_FRACTION_BITS = {RATIO_FRACTION_BITS};",
        f"  localparam int GAIN_NODES = {GAIN_NODES};",
        f"  localparam int ZERO_NODES = {ZERO_NODES};",
        f"  localparam int NOMINAL_GAIN = {fixed(NOMINAL_GAIN)};",
        f"  localparam int NOMINAL_ZERO = {fixed(NOMINAL_ZERO, ZERO_FRACTION_BITS)};",
        "",
        "  // Measurement schedule",
        f"  localparam int SETTLE = {SETTLE};",
        f"  localparam int RECORD = {RECORD};",
        f"  localparam int GAP = {GAP};",
        f"  localparam int PAIRS = {PAIRS};",
        f"  localparam int LATENCY = {LATENCY};",
    ]
    for index, (first, last) in enumerate(WINDOWS):
        lines += [f"  localparam int WINDOW{index}_FIRST = {first};", f"  localparam int WINDOW{index}_LAST = {last};"]
    lines += ["", "  // Columns per zero node"]
    for column, name in enumerate(names):
        lines.append(f"  localparam logic [3:0] {name} = 4'd{column};")
    lines += ["", "  // Gain and zero at each node",
              *case_table("gain_node", 5, [fixed(gain_node(i)) for i in range(GAIN_NODES)]),
              *case_table("zero_node", 4, [fixed(zero_node(j), ZERO_FRACTION_BITS) for j in range(ZERO_NODES)])]
    lines += ["  // Gain-window sum over the pairs of one side, and the ratio of the second zero window to the",
              "  // first, at each gain and zero node",
              *grid_table("sum_entry", [[fixed(value * scale, 0) for value in row] for row in gain_sum]),
              *grid_table("ratio_entry", [[fixed(value, RATIO_FRACTION_BITS) for value in row] for row in ratio]),
              "  // Gains for 9.5, 10 and 10.5 MHz, and the predistortion fields at the 10 MHz gain with their",
              "  // slopes against the gain, per zero node",
              "  function automatic logic signed [31:0] column_entry(input logic [3:0] column, input logic [3:0] zero);",
              "    unique case ({column, zero})"]
    for column, name in enumerate(names):
        for index, row in enumerate(rows):
            bits = SLOPE_FRACTION_BITS if column >= slope_columns else FRACTION_BITS
            lines.append(f"      {{{name}, 4'd{index}}}: return {signed_literal(fixed(row[column], bits))};")
    lines += ["      default: return 32'sd0;", "    endcase", "  endfunction", "",
              "endpackage", "/* verilator lint_on UNUSEDPARAM */", ""]
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=Path(__file__).with_name("bogle_calibration_tables_pkg.sv"))
    parser.add_argument("--varactor-ff", type=float, default=VARACTOR_F * 1e15,
                        help="varactor load on vctrl that the fit measured at the corner")
    parser.add_argument("--cscale", type=float, default=1.0, help="scale of the passive capacitors at the corner")
    args = parser.parse_args()
    if not (0.0 <= args.varactor_ff < 1000.0 and 0.5 <= args.cscale <= 1.5):
        raise SystemExit(f"varactor {args.varactor_ff} fF or capacitor scale {args.cscale} out of range")
    c3 = c3_ratio(args.varactor_ff * 1e-15, args.cscale)
    print(f"nominal loop bandwidth {bandwidth(NOMINAL_GAIN, NOMINAL_ZERO, c3) / 1e6:.3f} MHz, C3 over C1 {c3:.6f}")
    write_package(args.output, c3, args.varactor_ff * 1e-15, args.cscale)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
