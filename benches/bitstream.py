#!/usr/bin/env python3
# ------------------------------------------------------------------------
# bitstream.py    clock-by-clock comparison of two runs' bitstreams
# ------------------------------------------------------------------------
"""Samples BIT at each falling clock edge of two wrdata records (time and BIT,
with a header) and prints how the two bitstreams part."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command  # noqa: E402


class BitstreamError(Exception):
    pass


def sample(times, values, supply, period, start, stop):
    """BIT at each falling clock edge from start to stop. The clock rises half
    a period after each multiple of the period and falls on the multiple, so
    BIT, which moves just after the rising edge, is still at the falling one."""
    if not times or times[0] > start or times[-1] < stop:
        raise BitstreamError(f"record does not hold {start:g} s to {stop:g} s")
    bits = []
    index = 1
    edge = max(1, int(round(start / period)))
    while edge * period <= stop:
        time = edge * period
        while index < len(times) - 1 and times[index] < time:
            index += 1
        share = 0.0
        if times[index] != times[index - 1]:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
        level = values[index - 1] + min(max(share, 0.0), 1.0) * (values[index] - values[index - 1])
        if supply * 0.1 < level < supply * 0.9:
            raise BitstreamError(f"BIT at {level:.3g} V at {time:g} s, between levels")
        bits.append(1 if level > supply / 2 else 0)
        edge += 1
    return bits


def compare(first, second):
    """Clocks, ones of each, clocks that differ, the first of them (counted
    from one, 0 where none differs) and the largest difference of the running
    counts of ones."""
    if len(first) != len(second):
        raise BitstreamError(f"{len(first)} and {len(second)} clocks")
    differing = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
    running, largest = 0, 0
    for a, b in zip(first, second):
        running += a - b
        largest = max(largest, abs(running))
    return {
        "clocks": len(first),
        "ones_first": sum(first),
        "ones_second": sum(second),
        "differing_clocks": len(differing),
        "first_difference": differing[0] + 1 if differing else 0,
        "count_difference_max": largest,
    }


def read_bit(path):
    try:
        columns = command.read_wrdata(path)
    except command.BenchError as error:
        raise BitstreamError(str(error))
    names = [name for name in columns if name.endswith("bit)") or name == "bit"]
    if len(names) != 1:
        raise BitstreamError(f"{path}: expected one BIT column, found {len(names)}")
    return columns["time"], columns[names[0]]


def main(arguments):
    parser = argparse.ArgumentParser(description="compare two runs' bitstreams clock by clock")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--period", type=float, default=1 / 6e6)
    parser.add_argument("--supply", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="first clock compared, s")
    parser.add_argument("--stop", type=float, required=True, help="last clock compared, s")
    options = parser.parse_args(arguments)
    try:
        if not (options.period > 0 and options.supply > 0 and options.start < options.stop):
            raise BitstreamError("period, supply or window out of range")
        bits = []
        for path in (options.first, options.second):
            times, values = read_bit(path)
            bits.append(sample(times, values, options.supply, options.period, options.start, options.stop))
        figures = compare(*bits)
    except BitstreamError as error:
        print(f"bitstream.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
