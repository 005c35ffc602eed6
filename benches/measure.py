#!/usr/bin/env python3
# ------------------------------------------------------------------------
# measure.py    figures from bench waveform files
# ------------------------------------------------------------------------
"""Reads the columns that the benches write with ngspice's wrdata and prints
figures as "name = number" lines."""

import math
import os
import sys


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
    for (ramp_a, error_a), (ramp_b, error_b) in zip(points, points[1:]):
        if error_a == 0:
            return ramp_a
        if (error_a > 0) != (error_b > 0):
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
        else:
            print("usage: measure.py offset [WAVEFORMS SETTINGS]", file=sys.stderr)
            return 2
    except (MeasureError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
