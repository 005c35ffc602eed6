#!/usr/bin/env python3
# ------------------------------------------------------------------------
# measure.py    figures from bench waveform files
# ------------------------------------------------------------------------
"""Reads the columns that the benches write with ngspice's wrdata and prints
figures as "name = number" lines."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command  # noqa: E402


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------ input

def read_columns(path, count):
    """Returns `count` lists from a wrdata file (time, value pairs per vector)."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    columns = [[] for _ in range(count)]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < count:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {count}")
        try:
            values = [float(field) for field in fields[:count]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 10:
        raise MeasureError(f"{path}: only {len(columns[0])} rows")
    return columns


# ------------------------------------------------------------------ offset ramp

def density_crossing(ramp, bits, balance, window):
    """Ramp values where the running density of `bits` crosses `balance`.

    The density is the mean of `window` bits centred on each clock. Returns the
    crossings found in the rising half and in the falling half of the ramp (in
    that order, None where a half has no crossing)."""
    if len(ramp) != len(bits) or len(ramp) < 2 * window:
        raise MeasureError("ramp and bit records differ or are too short")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError("bits must be 0 or 1")
    top = max(range(len(ramp)), key=lambda index: ramp[index])
    results = []
    for first, last in ((0, top), (top, len(ramp) - 1)):
        results.append(_half_crossing(ramp, bits, balance, window, first, last))
    return results


def _half_crossing(ramp, bits, balance, window, first, last):
    half = window // 2
    points = []
    for index in range(max(first, half), min(last, len(bits) - half) + 1):
        density = sum(bits[index - half:index - half + window]) / window
        points.append((ramp[index], density - balance))
    return first_crossing(points)


def first_crossing(points):
    """Ramp value of the first sign change of the error in (ramp, error)
    points, interpolated linearly; None without one. A density counted over a
    window takes balance exactly over a run of points, and the crossing is
    then the middle of that run."""
    for index, ((ramp_a, error_a), (ramp_b, error_b)) in enumerate(zip(points, points[1:])):
        if error_a == 0:
            last = index
            while last + 1 < len(points) and points[last + 1][1] == 0:
                last += 1
            return (ramp_a + points[last][0]) / 2
        if error_b != 0 and (error_a > 0) != (error_b > 0):
            return ramp_a + (ramp_b - ramp_a) * error_a / (error_a - error_b)
    return None


def ramp_offset(ramp, bits, vref, balance, window):
    """Offset of the electrode from vref, from an up-and-down ramp.

    The crossings of the two halves are averaged, which cancels the lag of the
    loop. A ramp without a crossing gives its full span from vref, signed
    towards the side where the crossing must lie."""
    rising, falling = density_crossing(ramp, bits, balance, window)
    if rising is not None and falling is not None:
        return (rising + falling) / 2 - vref, True
    density = sum(bits) / len(bits)
    span = max(abs(max(ramp) - vref), abs(min(ramp) - vref))
    # A higher electrode lowers the density, so a density above balance all
    # along the ramp puts the crossing above its top.
    return (span if density > balance else -span), False


# ------------------------------------------------------------------ frequency ramp

def frequency_points(times, ramp, osc, supply, start, stop, target):
    """(time, ramp, frequency) steps of the oscillator between start and stop.

    Periods run from one rising edge of OSC to the next, where OSC passes half
    the supply. Each period gives its mean frequency at both its edges, so the
    record is a staircase. The frequency moves from its ceiling to a
    standstill within a fraction of a millivolt at the electrode, so one long
    period can span most of a ramp: its middle says nothing of where the
    frequency crossed, but its edges do. A stretch without an edge at either
    end of the segment that lasts longer than a period of the target was a
    standstill below the target, and counts as a period of its own."""
    level = supply / 2
    rising = []
    for index in range(1, len(times)):
        if osc[index - 1] < level <= osc[index]:
            share = (level - osc[index - 1]) / (osc[index] - osc[index - 1])
            rising.append(times[index - 1] + share * (times[index] - times[index - 1]))
    rising = [time for time in rising if start <= time <= stop]
    if not rising or rising[0] - start > 1 / target:
        rising.insert(0, start)
    if stop - rising[-1] > 1 / target:
        rising.append(stop)
    points = []
    for first, second in zip(rising, rising[1:]):
        frequency = 1 / (second - first)
        points.append((first, _interpolate(times, ramp, first), frequency))
        points.append((second, _interpolate(times, ramp, second), frequency))
    return points


def _interpolate(times, values, time):
    index = max(1, min(len(times) - 1, _search(times, time)))
    span = times[index] - times[index - 1]
    if span <= 0:
        return values[index]
    share = (time - times[index - 1]) / span
    return values[index - 1] + share * (values[index] - values[index - 1])


def _search(times, time):
    low, high = 0, len(times)
    while low < high:
        middle = (low + high) // 2
        if times[middle] < time:
            low = middle + 1
        else:
            high = middle
    return low


def frequency_offset(points, vref, target, turn, low, high):
    """Offset of the electrode from vref where the oscillator crosses the
    target frequency, from a ramp between low and high that turns back at
    time turn; the crossings before and after the turn are averaged, which
    cancels the lag of the transconductor's output. Each is known to about one
    period of the oscillator's fast side, 0.2 us or 1.2 mV of a 6 mV/us ramp.
    A ramp without a crossing gives its full span from vref, signed towards
    the side where the crossing must lie; an oscillator that stands still all
    along lies below the target."""
    if not low < high:
        raise MeasureError(f"ramp from {low:g} V to {high:g} V")
    span = max(abs(high - vref), abs(low - vref))
    if len(points) < 2:
        return -span, False
    before = first_crossing([(ramp, frequency - target) for time, ramp, frequency in points if time <= turn])
    after = first_crossing([(ramp, frequency - target) for time, ramp, frequency in points if time >= turn])
    if before is not None and after is not None:
        return (before + after) / 2 - vref, True
    # A higher electrode lowers the frequency, so a frequency above the target
    # all along the ramp puts the crossing above its top. Each period counts
    # by its length, so a long standstill outweighs many fast periods.
    pairs = list(zip(points[0::2], points[1::2]))
    above = sum(end[0] - begin[0] for begin, end in pairs if begin[2] > target)
    below = sum(end[0] - begin[0] for begin, end in pairs if begin[2] <= target)
    return (span if above > below else -span), False


# ------------------------------------------------------------------ commands

def read_settings(path):
    """Reads the "name = number" lines that a deck wrote beside its waveforms."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if "=" in line:
                    name, _, value = line.partition("=")
                    values[name.strip()] = value.strip()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    return values


def setting(values, name, path):
    try:
        return float(values[name])
    except KeyError:
        raise MeasureError(f"{path}: no value for {name}")
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number: {values[name]}")


def figure_name(vref):
    return f"offset_{int(round(vref * 100)):03d}_mv"


def command_offset(path, settings_path):
    """Columns of the waveform file: time and value of the double-layer node,
    of BIT, of VDDD and of VREF, one sample a clock. The settings give each
    ramp's reference and the times between which it runs."""
    values = read_settings(settings_path)
    segments = int(setting(values, "segments", settings_path))
    window = int(setting(values, "window", settings_path))
    if segments < 1 or window < 2:
        raise MeasureError(f"{settings_path}: {segments} segments, window {window}")
    columns = read_columns(path, 8)
    results = []
    for index in range(segments):
        vref = setting(values, f"vref_{index}", settings_path)
        start = setting(values, f"start_{index}", settings_path)
        stop = setting(values, f"stop_{index}", settings_path)
        keep = [row for row, time in enumerate(columns[0]) if start <= time < stop]
        if len(keep) < 4 * window:
            raise MeasureError(f"{path}: only {len(keep)} samples from {start:g} s to {stop:g} s")
        ramp = [columns[1][row] for row in keep]
        bits = [1 if columns[3][row] > columns[5][row] / 2 else 0 for row in keep]
        offset, crossed = ramp_offset(ramp, bits, vref, 0.5, window)
        results.append((vref, offset, crossed))
    for vref, offset, crossed in results:
        name = figure_name(vref)
        print(f"{name.replace('offset', 'crossed').replace('_mv', '')} = {1 if crossed else 0}")
        print(f"{name} = {offset * 1e3:.4g}")
    print(f"offset_mv = {max(abs(offset) for _, offset, _ in results) * 1e3:.4g}")


def command_frequency(path, settings_path, supply):
    """Columns of the waveform file (wrdata with its header): time, the
    double-layer node and OSC. The settings give the target frequency and each
    ramp's reference and the times between which it runs."""
    values = read_settings(settings_path)
    segments = int(setting(values, "segments", settings_path))
    target = setting(values, "target_hz", settings_path)
    if segments < 1 or not target > 0:
        raise MeasureError(f"{settings_path}: {segments} segments, target {target:g} Hz")
    try:
        columns = command.read_wrdata(path)
    except command.BenchError as error:
        raise MeasureError(str(error))
    names = list(columns)
    if len(names) != 3:
        raise MeasureError(f"{path}: {len(names)} columns, expected time, ramp and OSC")
    times, ramp, osc = (columns[name] for name in names)
    results = []
    for index in range(segments):
        vref = setting(values, f"vref_{index}", settings_path)
        start = setting(values, f"start_{index}", settings_path)
        stop = setting(values, f"stop_{index}", settings_path)
        inside = [(value, time) for time, value in zip(times, ramp) if start <= time <= stop]
        if len(inside) < 10:
            raise MeasureError(f"{path}: only {len(inside)} samples from {start:g} s to {stop:g} s")
        # The ramp turns back at whichever of its ends lies inside the segment.
        high, top = max(inside)
        low, foot = min(inside)
        turn = top if inside[0][1] < top < inside[-1][1] else foot
        points = frequency_points(times, ramp, osc, supply, start, stop, target)
        offset, crossed = frequency_offset(points, vref, target, turn, low, high)
        results.append((vref, offset, crossed))
    for vref, offset, crossed in results:
        name = figure_name(vref)
        print(f"{name.replace('offset', 'crossed').replace('_mv', '')} = {1 if crossed else 0}")
        print(f"{name} = {offset * 1e3:.4g}")
    print(f"offset_mv = {max(abs(offset) for _, offset, _ in results) * 1e3:.4g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "offset":
            command_offset(arguments[1], arguments[2])
        elif len(arguments) == 1 and arguments[0] == "offset":
            folder = run_folder()
            command_offset(os.path.join(folder, "ramp.txt"), os.path.join(folder, "ramp_settings.txt"))
        elif len(arguments) == 4 and arguments[0] == "frequency":
            command_frequency(arguments[1], arguments[2], float(arguments[3]))
        elif len(arguments) == 1 and arguments[0] == "frequency":
            folder = run_folder()
            supply = os.environ.get("SIGNOFF_VDD")
            if not supply:
                raise MeasureError("SIGNOFF_VDD is not set")
            command_frequency(os.path.join(folder, "ramp.txt"), os.path.join(folder, "ramp_settings.txt"), float(supply))
        else:
            print("usage: measure.py offset [WAVEFORMS SETTINGS] | frequency [WAVEFORMS SETTINGS SUPPLY]", file=sys.stderr)
            return 2
    except (MeasureError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
