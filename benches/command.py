#!/usr/bin/env python3
# ------------------------------------------------------------------------
# command.py    deck assembly and figures for command testbenches
# ------------------------------------------------------------------------
"""Shared steps of the testbenches that signoff runs as commands: reading the
run's corner from the environment, writing a deck around the corner's header
and cell netlist, running ngspice in the run folder and reading the figures
that the deck wrote."""

import math
import os
import re
import subprocess

# ngspice settings of every run; the models need HSPICE compatibility
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*Error.*measure\s+(\w+)", re.IGNORECASE)
ERROR = re.compile(r"^\s*(Error|Fatal)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------ run settings

def environment(names=("HEADER", "NETLIST", "DIR", "VDD", "VDDD")):
    """The SIGNOFF_ variables of the run, by their short names."""
    found = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise BenchError(f"SIGNOFF_{name} is not set")
        found[name] = value
    return found


def number(settings, name):
    try:
        value = float(settings[name])
    except KeyError:
        raise BenchError(f"no value for {name}")
    except ValueError:
        raise BenchError(f"{name} is not a number: {settings[name]}")
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def header_params(path):
    """The .param lines of the corner's header, in their order."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    return [line for line in lines if PARAM.match(line)]


# ------------------------------------------------------------------ decks

def copy_level(source, target, root):
    """Copies an xschem level, with $ROOT made the project's own path."""
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {source}: {error}")
    with open(target, "w") as handle:
        handle.write(text.replace("$ROOT", root))


def compose(template, header, netlist, params=None):
    """A deck from a testbench template: its title, the corner's header and
    cells, the template's body, the run's own parameters, and the header's
    parameters once more at the end. ngspice takes the last value of a
    parameter, so the corner overrides the template's defaults."""
    try:
        with open(template) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {template}: {error}")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    own = [f".param {name}={value}" for name, value in (params or {}).items()]
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    deck += body + own + header_params(header) + [".end", ""]
    return "\n".join(deck)


# ------------------------------------------------------------------ runs

def run_ngspice(folder, deck, name="run", may_fail=()):
    """Runs a deck in batch mode in the folder. Fails on a non-zero exit, on an
    error line, and on a failed measure that the deck does not expect."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        code = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if code != 0:
        raise BenchError(f"ngspice exited with {code}, see {log}")
    check_log(log, may_fail)
    return log


def check_log(path, may_fail=()):
    with open(path, errors="replace") as handle:
        for line in handle:
            measure = FAILED_MEASURE.match(line)
            if measure and measure.group(1).lower() in {name.lower() for name in may_fail}:
                continue
            if ERROR.match(line):
                raise BenchError(f"{path}: {line.strip()}")


def read_figures(path, required):
    """The "name = number" lines that a deck wrote; every required name must be
    there, once, with a finite value."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"{path}: not a figure: {line.strip()}")
        name, text = match.groups()
        if name in figures:
            raise BenchError(f"{path}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}: {name} is not a number: {text}")
        if not math.isfinite(value):
            raise BenchError(f"{path}: {name} is not finite")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------ records

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    by vector name; the first column is time and must not go back."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(rows) < 3:
        raise BenchError(f"{path}: {max(len(rows) - 1, 0)} rows")
    header = rows[0]
    if header[0] != "time":
        raise BenchError(f"{path}: no header line starting with time")
    columns = {name: [] for name in header}
    if len(columns) != len(header):
        raise BenchError(f"{path}: repeated column names")
    last = -math.inf
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: not finite")
        if values[0] < last:
            raise BenchError(f"{path}:{number}: time goes back")
        last = values[0]
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


def cut(columns, names, start, stop):
    """Rows of the named columns from start to stop, with time counted from
    start. The last row before start is kept at time zero, so that the cut
    record begins at the level that the waveform had there."""
    times = columns["time"]
    if not times or times[0] > start or times[-1] < stop:
        raise BenchError(f"record from {times[0] if times else 0:g} s to {times[-1] if times else 0:g} s does not hold {start:g} s to {stop:g} s")
    first = max(index for index, time in enumerate(times) if time <= start)
    rows = []
    for index in range(first, len(times)):
        if times[index] > stop:
            break
        time = max(times[index] - start, 0.0)
        if rows and time <= rows[-1][0]:
            continue
        rows.append([time] + [columns[name][index] for name in names])
    return rows


def pwl_points(rows, tolerance):
    """The (time, value) rows of a waveform without the points inside its flat
    stretches: a point stays where the value moves by more than the tolerance
    to either neighbour, and so do the first and the last."""
    if len(rows) < 2:
        raise BenchError(f"{len(rows)} points of waveform")
    kept = [rows[0]]
    for before, row, after in zip(rows, rows[1:], rows[2:]):
        if abs(row[1] - before[1]) > tolerance or abs(after[1] - row[1]) > tolerance:
            kept.append(row)
    kept.append(rows[-1])
    return [(row[0], row[1]) for row in kept]


def pwl_source(name, positive, negative, points):
    """A voltage source line with a PWL wave, continued over as many lines as
    it needs."""
    lines = [f"{name} {positive} {negative} pwl("]
    for time, value in points:
        lines.append(f"+ {time:.9e} {value:.6e}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"
