#!/usr/bin/env python3
"""Divider test waveforms"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 0.7
PERIOD = 400e-12
EDGE = 40e-12
DELAY = 60e-12
SUPPLY_UA = 50.0


def square(period, count, start=0.0, inverted=False):
    """Corner points of a clock with linear edges, high for half of each period."""
    points = [(0.0, VDD if inverted else 0.0)]
    low, high = (VDD, 0.0) if inverted else (0.0, VDD)
    for index in range(count):
        begin = start + index * period
        points += [(begin, low), (begin + EDGE, high),
                   (begin + period / 2, high), (begin + period / 2 + EDGE, low)]
    return points


def pulses(intervals, width):
    """Corner points of fdiv: one pulse per interval, DELAY after the input edge that ends it."""
    points = [(0.0, 0.0)]
    edge = 2 * PERIOD
    for interval in intervals:
        begin = edge + DELAY
        points += [(begin, 0.0), (begin + EDGE, VDD), (begin + width, VDD), (begin + width + EDGE, 0.0)]
        edge += interval * PERIOD
    return points


def value(points, time):
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= time <= right:
            return low if right == left else low + (high - low) * (time - left) / (right - left)
    return points[-1][1]


def write(name, fin, fdiv, supply_ua=SUPPLY_UA):
    times = sorted({round(time, 15) for time, _ in fin + fdiv})
    lines = ["time v(fin) v(fdiv) i(vdd)"]
    for time in times:
        lines.append(f"{time:.6e} {value(fin, time):.6e} {value(fdiv, time):.6e} {-supply_ua * 1e-6:.6e}")
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    # first two intervals are start-up, then every modulus of the sequence once
    presented = [15, 15, 4, 9, 12, 7, 8]
    total = sum(presented) + 6
    fin = square(PERIOD, total)
    write("divide.txt", fin, pulses(presented + [10], 2 * PERIOD))

    # the divider takes each modulus one cycle early
    early = presented[:2] + presented[3:] + [10]
    write("early.txt", fin, pulses(early + [10], 2 * PERIOD))

    # twice the input frequency behind the same output
    write("double.txt", square(PERIOD / 2, 2 * total), pulses(presented + [10], 2 * PERIOD))

    # an output pulse too narrow for the PFD
    write("narrow.txt", fin, pulses(presented + [10], 90e-12))

    # input inverted, so its rising edges fall half a period later
    write("inverted.txt", square(PERIOD, total, inverted=True), pulses(presented + [10], 2 * PERIOD))

    # broken files
    header = "time v(fin) v(fdiv) i(vdd)\n"
    rows = [f"{index}e-12 {0.1 * index:.1f} 0 0" for index in range(5)]
    garbled = rows[:2] + ["2e-12 0.2 zero 0"] + rows[3:]
    short = rows[:2] + ["2e-12 0.2 0"] + rows[3:]
    backwards = rows[:1] + [rows[2], rows[1]] + rows[3:]
    for name, body in (("garbled.txt", garbled), ("short_row.txt", short), ("backwards.txt", backwards)):
        (HERE / name).write_text(header + "\n".join(body) + "\n")
    (HERE / "no_output.txt").write_text(
        "time v(fin) i(vdd)\n" + "\n".join(f"{index}e-12 {0.1 * index:.1f} 0" for index in range(5)) + "\n")

    # supply current with the wrong sign
    write("reversed.txt", fin, pulses(presented + [10], 2 * PERIOD), supply_ua=-SUPPLY_UA)


if __name__ == "__main__":
    main()
