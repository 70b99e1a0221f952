#!/usr/bin/env python3
"""Flip figures of the harvest and single_flip benches, from the ngspice raw file that the deck writes."""

import argparse
import os
import sys

import numpy as np

SETTLE_BEFORE = 10e-9
SETTLE_AFTER = 30e-9


class MeasureError(Exception):
    pass


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            for entry in header[index + 1:index + 1 + (count or 0)]:
                fields = entry.split()
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {entry!r}")
                names.append(fields[1].lower())
    if not count or not points or len(names) != count:
        raise MeasureError(f"{path}: garbled header")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} data bytes, {8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def pick(vectors, name):
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"vector {name} missing")


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.6g} s outside the record")
    return float(np.interp(when, time, signal))


def mean_over(time, signal, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def flip_ratio(time, cp_voltage, rise, falls):
    later = falls[falls > rise]
    if len(later) == 0:
        raise MeasureError(f"flip at {rise:.6g} s never ends")
    before = value_at(time, cp_voltage, rise - SETTLE_BEFORE)
    after = value_at(time, cp_voltage, later[0] + SETTLE_AFTER)
    if before == 0:
        raise MeasureError(f"no voltage on CP before the flip at {rise:.6g} s")
    return -after / before


def harvest(vectors, vdd, t0, freq, cycles):
    time = pick(vectors, "time")
    switch = pick(vectors, "sw_on")
    cp_voltage = pick(vectors, "inp") - pick(vectors, "inn")
    rises = crossings(time, switch, vdd / 2, True)
    falls = crossings(time, switch, vdd / 2, False)
    if len(rises) == 0:
        raise MeasureError("no flip")

    period = 1.0 / freq
    start = rises[0] - 1e-6
    stop = start + cycles * period
    figures = [("flips", float(np.count_nonzero((rises >= start) & (rises < stop))))]

    power = pick(vectors, "vstore") * pick(vectors, "vist")
    figures.append(("power_uw", 1e6 * mean_over(time, power, start, stop)))
    figures.append(("idd_ua", 1e6 * mean_over(time, pick(vectors, "vidd"), start, start + period)))

    for crossing in range(2 * cycles):
        zero = t0 + crossing * period / 2
        if zero > stop:
            break
        after = rises[rises >= zero - period / 4]
        if len(after) == 0:
            raise MeasureError(f"no flip after the crossing at {zero:.6g} s")
        figures.append(("flip_lag_us", 1e6 * (after[0] - zero)))
        figures.append(("flip_ratio", flip_ratio(time, cp_voltage, after[0], falls)))
    return figures


def single_flip(vectors, vdd, t0, polarity):
    time = pick(vectors, "time")
    switch = pick(vectors, "sw_on")
    cp_voltage = pick(vectors, "inp") - pick(vectors, "inn")
    rises = crossings(time, switch, vdd / 2, True)
    falls = crossings(time, switch, vdd / 2, False)
    figures = [("flips", float(len(rises)))]
    if len(rises) == 0:
        return figures

    figures.append(("flip_lag_us", 1e6 * (rises[0] - t0)))
    figures.append(("flip_ratio", flip_ratio(time, cp_voltage, rises[0], falls)))

    # the comparator that did not fire is the one on the leg that was high
    other = pick(vectors, "det_p" if polarity > 0 else "det_n")
    armed = crossings(time, other, vdd / 2, False)
    armed = armed[armed > rises[0]]
    if len(armed):
        figures.append(("arm_us", 1e6 * (armed[0] - rises[0])))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["harvest", "single_flip"])
    parser.add_argument("raw", nargs="?", help="default: MODE.raw in $SIGNOFF_DIR")
    parser.add_argument("--t0", type=float, required=True, help="harvester current zero crossing, s")
    parser.add_argument("--freq", type=float, default=225.0)
    parser.add_argument("--cycles", type=int, default=2)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--polarity", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        raw = args.raw or os.path.join(os.environ["SIGNOFF_DIR"], f"{args.mode}.raw")
        vectors = read_raw(raw)
        if args.mode == "harvest":
            figures = harvest(vectors, vdd, args.t0, args.freq, args.cycles)
        else:
            polarity = args.polarity
            if polarity is None:
                polarity = int(float(os.environ["SIGNOFF_POLARITY"]))
            if polarity not in (1, -1):
                raise MeasureError(f"polarity {polarity} is neither 1 nor -1")
            figures = single_flip(vectors, vdd, args.t0, polarity)
    except KeyError as error:
        print(f"flipmeasure: environment variable {error} not set", file=sys.stderr)
        return 1
    except (MeasureError, ValueError) as error:
        print(f"flipmeasure: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
