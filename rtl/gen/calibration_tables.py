#!/usr/bin/env python3
"""Calibration table generator"""

import argparse
import math
from pathlib import Path

import numpy as np

REFERENCE_HZ = 400e6
C2_OVER_C1 = 1.5 / 80
# The ring's varactors load vctrl by a typical 250 fF (cvar_ff of the ring's short bench at tt),
# which adds to the 0.5 pF of C3. Left out, the zero reads about 4% high in the closed loop.
VARACTOR_F = 250e-15
C3_OVER_C1 = (0.5e-12 + VARACTOR_F) / 80e-12
R3_OVER_R1 = 2.0
NOMINAL_ZERO = 2.0 * math.pi / (2.0 * math.pi * 4e3 * 80e-12) / REFERENCE_HZ
SEGMENTS = 32
FRACTION_BITS = 24
# Slopes of the predistortion fields against the gain reach about 160, so they keep 16 bits
SLOPE_FRACTION_BITS = 16
ZERO_FRACTION_BITS = 28
# Segments of 2^-11 from 2^-8, about 0.5 to 2.5 times the nominal zero, so the index is a bit field
ZERO_LOW = 2.0**-8
ZERO_HIGH = ZERO_LOW + SEGMENTS * 2.0**-11
TARGET_HZ = (9.5e6, 10e6, 10.5e6)
SHAPING_HZ = 25e6
PREDISTORTION_FIELDS = ("PAIR_C0", "PAIR_C1", "SLOW_C0", "SLOW_C1", "SLOW_A1", "SLOW_A2")


def network():
    """Loop filter nodes (C1, vcp, vctrl) with R1 = C1 = 1, in modal form."""
    c2, c3 = C2_OVER_C1, C3_OVER_C1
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
    return rates, weights


def step_terms(rates, zero):
    decay = np.exp(zero * rates)
    mean = np.array([1.0] + [(math.exp(zero * r) - 1.0) / (zero * r) for r in rates[1:]])
    return decay, mean


def closed_loop(gain, zero, frequency_hz):
    """Reference-to-output phase response of the sampled loop at one frequency."""
    rates, weights = network()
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


def closed_loop_matrix(gain, zero):
    """One reference cycle of the closed loop: three modes and the output phase."""
    rates, weights = network()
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


def predistortion_sections(gain, zero, shaping_hz=SHAPING_HZ):
    """Two sections of the set-point filter for a loop of this gain and zero.

    The first puts zeros on the fast closed-loop pair over the pole pair of the shaping
    filter. The second puts a zero on the slow closed-loop pole and one at half the reference,
    over the loop zero and the real pole of the shaping filter. Each has a DC gain of one.
    """
    if not (gain > 0 and zero > 0 and math.isfinite(gain) and math.isfinite(zero)):
        raise ValueError(f"loop gain {gain} and zero {zero} must be positive")
    poles = np.linalg.eigvals(closed_loop_matrix(gain, zero))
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


def predistortion_fields(gain, zero):
    """Loaded fields of the two sections, in the form y = x + C(z)/A(z) x."""
    (b0, a0), (b1, a1) = predistortion_sections(gain, zero)
    values = (b0[0] - a0[0], b0[1] - a0[1], b1[0] - a1[0], b1[1] - a1[1], a1[1], a1[2])
    return dict(zip(PREDISTORTION_FIELDS, values))


def bandwidth(gain, zero):
    """Closed-loop -3 dB frequency in Hz."""
    low, high = 1e5, 1e5
    while abs(closed_loop(gain, zero, high)) >= 1.0 / math.sqrt(2.0):
        low, high = high, high * 1.25
        if high > REFERENCE_HZ / 2:
            raise ValueError("no -3 dB point below half the reference")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(closed_loop(gain, zero, middle)) >= 1.0 / math.sqrt(2.0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def gain_for(target_hz, zero):
    low, high = 0.005, 1.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if bandwidth(middle, zero) < target_hz:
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


def write_package(path):
    rates, weights = network()
    step = (ZERO_HIGH - ZERO_LOW) / SEGMENTS
    rows = []
    for index in range(SEGMENTS + 1):
        zero = ZERO_LOW + index * step
        decay, mean = step_terms(rates, zero)
        gains = [gain_for(target, zero) for target in TARGET_HZ]
        fields = predistortion_fields(gains[1], zero)
        above = predistortion_fields(gains[1] * 1.005, zero)
        below = predistortion_fields(gains[1] * 0.995, zero)
        slopes = [(above[name] - below[name]) / (0.01 * gains[1]) for name in PREDISTORTION_FIELDS]
        rows.append([decay[1], decay[2], mean[1], mean[2]] + gains
                    + [fields[name] for name in PREDISTORTION_FIELDS] + slopes)
    names = ["DECAY1", "DECAY2", "MEAN1", "MEAN2", "GAIN_LOW", "GAIN_TARGET", "GAIN_HIGH"]
    names += list(PREDISTORTION_FIELDS) + [f"{name}_SLOPE" for name in PREDISTORTION_FIELDS]
    slope_columns = len(names) - len(PREDISTORTION_FIELDS)
    lines = [
        "// Generated by rtl/gen/calibration_tables.py, do not edit by hand",
        "",
        "// Each user takes a few of these constants, so unused ones are not flagged",
        "/* verilator lint_off UNUSEDPARAM */",
        "package bogle_calibration_tables_pkg;",
        "",
        f"  localparam int FRACTION_BITS = {FRACTION_BITS};",
        f"  localparam int SLOPE_FRACTION_BITS = {SLOPE_FRACTION_BITS};",
        f"  localparam int ZERO_FRACTION_BITS = {ZERO_FRACTION_BITS};",
        f"  localparam int SEGMENTS = {SEGMENTS};",
        f"  localparam int ZERO_LOW = {fixed(ZERO_LOW, ZERO_FRACTION_BITS)};",
        f"  localparam int ZERO_STEP = {fixed(step, ZERO_FRACTION_BITS)};",
        f"  localparam int NOMINAL_GAIN = {fixed(84e-6 * 1.2e9 * 4e3 / 10 / REFERENCE_HZ)};",
        f"  localparam int NOMINAL_ZERO = {fixed(NOMINAL_ZERO, ZERO_FRACTION_BITS)};",
        "",
        "  // Modal weights of the pump charge on vctrl",
    ]
    for i, weight in enumerate(weights):
        lines.append(f"  localparam longint WEIGHT{i} = {fixed(weight)};")
    lines += ["", "  // Table columns"]
    for column, name in enumerate(names):
        lines.append(f"  localparam logic [4:0] {name} = 5'd{column};")
    lines += [
        "",
        "  // Mode decay, mean over a cycle, the gains for 9.5, 10 and 10.5 MHz, and the predistortion",
        "  // fields at the 10 MHz gain with their slopes against the gain, per zero",
        "  function automatic logic signed [31:0] table_entry(input logic [4:0] column, input logic [5:0] index);",
        "    unique case ({column, index})",
    ]
    for column, name in enumerate(names):
        for index, row in enumerate(rows):
            bits = SLOPE_FRACTION_BITS if column >= slope_columns else FRACTION_BITS
            lines.append(f"      {{{name}, 6'd{index}}}: return {signed_literal(fixed(row[column], bits))};")
    lines += [
        "      default: return 32'sd0;",
        "    endcase",
        "  endfunction",
    ]
    lines += ["", "endpackage", "/* verilator lint_on UNUSEDPARAM */", ""]
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=Path(__file__).with_name("bogle_calibration_tables_pkg.sv"))
    args = parser.parse_args()
    nominal_gain = 84e-6 * 1.2e9 * 4e3 / 10 / REFERENCE_HZ
    print(f"nominal loop bandwidth {bandwidth(nominal_gain, NOMINAL_ZERO) / 1e6:.3f} MHz")
    write_package(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
