#!/usr/bin/env python3
"""Plot one conversion's integrator nodes"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_wave(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 5:
                raise SystemExit(f"{path}:{number}: expected time, out, y, vcm and done")
            try:
                rows.append([float(value) for value in fields])
            except ValueError:
                raise SystemExit(f"{path}:{number}: not a number")
    if len(rows) < 100:
        raise SystemExit(f"{path}: too few points for a conversion")
    return rows


def interpolate(times, values, at):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_conversion.py WAVE PNG")
    rows = read_wave(sys.argv[1])
    print(f"plot_conversion: {len(rows)} points from {sys.argv[1]}")

    # OUT and Y against VCM, in mV
    time_us = [row[0] * 1e6 for row in rows]
    out_mv = [(row[1] - row[3]) * 1e3 for row in rows]
    y_mv = [(row[2] - row[3]) * 1e3 for row in rows]
    done = [row[4] for row in rows]
    vhalf = 0.5 * max(done)
    done_us = next((t for t, d in zip(time_us, done) if d > vhalf), None)

    # sample OUT at the end of each phi2 (CLK rises at 0.5 us + k us)
    ends_us = [k + 0.5 - 0.01 for k in range(int(time_us[-1]))]
    ends_us = [t for t in ends_us if time_us[0] <= t <= time_us[-1]]
    out_end_mv = [interpolate(time_us, out_mv, t) for t in ends_us]

    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axes.plot(time_us, out_mv, linewidth=0.3, color="lightsteelblue", label="OUT - VCM")
    axes.plot(time_us, y_mv, linewidth=0.3, color="navajowhite", label="Y - VCM")
    axes.plot(ends_us, out_end_mv, ".", markersize=2.5, color="tab:blue", label="OUT - VCM, end of phi2")
    if done_us is not None:
        axes.axvline(done_us, color="gray", linestyle="--", linewidth=0.8, label="DONE rises")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("mV")
    axes.set_title("Conversion at 3C1/4, tt, extracted core", fontsize=10)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot_conversion: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
