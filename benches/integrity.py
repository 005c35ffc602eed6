#!/usr/bin/env python3
# ------------------------------------------------------------------------
# integrity.py    latch integrity counts of whole-macro runs
# ------------------------------------------------------------------------
"""Reads the record that a deck writes with wrdata (wr_singlescale and
wr_vecnames set) and prints comparator_miss and fdc_miss."""

import argparse
import bisect
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command  # noqa: E402

# node (last part of its path) and the supply that it swings to
NODES = {"clock": "vdda", "osc": "vdda", "tog_rise": "vddd", "tog_fall": "vddd"}

# Edges are taken with hysteresis between 40 % and 60 % of the supply. The
# record holds only the solver's time points, so an edge can show a peak that
# falls short of its true swing by a few per cent.
LOW = 0.4
HIGH = 0.6

# A response may be stamped up to this long before its cause: when one time
# step spans both edges, the interpolated crossings cannot order them.
EARLY = 5e-9

# The oscillator's latch and the toggles respond within a few ns. A response must
# come within this time of its cause, which is shorter than the 91 ns half-period
# of the oscillator's highest frequency.
LATENCY = 50e-9


class IntegrityError(Exception):
    pass


# ------------------------------------------------------------------ input

def read_record(path, wanted=tuple(NODES)):
    """Time and the wanted nodes' columns of a wrdata file, by node name."""
    try:
        columns = command.read_wrdata(path)
    except command.BenchError as error:
        raise IntegrityError(str(error))
    found = {}
    for name in list(columns)[1:]:
        leaf = re.sub(r"^v\((.*)\)$", r"\1", name).split(".")[-1]
        if leaf in wanted:
            if leaf in found:
                raise IntegrityError(f"{path}: two columns for {leaf}")
            found[leaf] = columns[name]
    missing = [node for node in wanted if node not in found]
    if missing:
        raise IntegrityError(f"{path}: no column for {', '.join(missing)}")
    return columns["time"], found


# ------------------------------------------------------------------ counts

def edges(times, values, supply):
    """Rising and falling edge times of one node.

    An edge counts when the node swings from LOW to HIGH of the supply (or
    back), and is timed where it left the first of them: a latch starts to
    move as its clock passes its own threshold, which can come before the
    clock reaches HIGH. A node starts in the state that it
    first reaches, so the settling of the operating point gives no edge.
    Power-down holds the oscillator's latch in reset, so a record that starts
    in power-down starts with OSC at rest."""
    low, high = LOW * supply, HIGH * supply
    rising, falling = [], []
    state = None
    left_low = left_high = times[0]
    for index, value in enumerate(values):
        if index and values[index - 1] < low <= value:
            left_low = _crossing(times, values, index, low)
        if index and values[index - 1] > high >= value:
            left_high = _crossing(times, values, index, high)
        if value >= high and state is not True:
            if state is False:
                rising.append(left_low)
            state = True
        elif value <= low and state is not False:
            if state is True:
                falling.append(left_high)
            state = False
    return rising, falling


def _crossing(times, values, index, level):
    if index == 0 or values[index] == values[index - 1]:
        return times[index]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + share * (times[index] - times[index - 1])


def misses(causes, responses, end, latency=LATENCY, early=EARLY):
    """Causes not followed by exactly one response within the latency.

    Each cause opens its window `early` before its own time. A response before
    the first window, or later than the latency after the cause before it,
    counts as a miss. The last cause may lack its response
    while it is younger than the latency at the end of the record (an edge in
    flight)."""
    causes = sorted(causes)
    responses = sorted(responses)
    if not causes:
        return len(responses)
    opens = [cause - early for cause in causes]
    # responses before the first window
    count = bisect.bisect_left(responses, opens[0])
    for index, cause in enumerate(causes):
        stop = opens[index + 1] if index + 1 < len(opens) else math.inf
        due = min(cause + latency, stop)
        first = bisect.bisect_left(responses, opens[index])
        middle = bisect.bisect_left(responses, due)
        last = bisect.bisect_left(responses, stop)
        inside, outside = middle - first, last - middle
        if inside == 0 and outside == 0 and stop == math.inf and end < cause + latency:
            continue  # the last edge, still in flight at the end of the record
        count += abs(inside - 1) + outside
    return count


def comparator(times, nodes, vdda, latency=LATENCY):
    """Comparator firings against oscillator toggles."""
    firings = edges(times, nodes["clock"], vdda)[0]
    osc_rising, osc_falling = edges(times, nodes["osc"], vdda)
    return {
        "comparator_firings": len(firings),
        "osc_edges": len(osc_rising) + len(osc_falling),
        "comparator_miss": misses(firings, osc_rising + osc_falling, times[-1], latency),
    }


def integrity(times, nodes, vdda, vddd, latency=LATENCY):
    figures = comparator(times, nodes, vdda, latency)
    end = times[-1]
    osc_rising, osc_falling = edges(times, nodes["osc"], vdda)
    tog_rise = edges(times, nodes["tog_rise"], vddd)
    tog_fall = edges(times, nodes["tog_fall"], vddd)
    toggles_rise = sorted(tog_rise[0] + tog_rise[1])
    toggles_fall = sorted(tog_fall[0] + tog_fall[1])
    figures["fdc_toggles"] = len(toggles_rise) + len(toggles_fall)
    figures["fdc_miss"] = (misses(osc_rising, toggles_rise, end, latency)
                           + misses(osc_falling, toggles_fall, end, latency))
    return figures


# ------------------------------------------------------------------ command

def _supply(value, variable):
    if value is None:
        value = os.environ.get(variable)
    if value is None:
        raise IntegrityError(f"no supply level: give it or set {variable}")
    try:
        level = float(value)
    except ValueError:
        raise IntegrityError(f"{variable}: not a number: {value}")
    if not level > 0:
        raise IntegrityError(f"{variable}: {level} is not a supply")
    return level


def main(arguments):
    parser = argparse.ArgumentParser(description="latch integrity counts of a whole-macro run")
    parser.add_argument("record", nargs="?", help="wrdata file (default: integrity.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdda", help="analog supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--vddd", help="digital supply (default: $SIGNOFF_VDDD)")
    parser.add_argument("--comparator-only", action="store_true",
                        help="a record of the oscillator alone, without the FDC's toggles")
    options = parser.parse_args(arguments)
    try:
        path = options.record
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise IntegrityError("no record given and SIGNOFF_DIR is not set")
            path = os.path.join(folder, "integrity.txt")
        vdda = _supply(options.vdda, "SIGNOFF_VDD")
        if options.comparator_only:
            times, nodes = read_record(path, ("clock", "osc"))
            figures = comparator(times, nodes, vdda)
        else:
            vddd = _supply(options.vddd, "SIGNOFF_VDDD")
            times, nodes = read_record(path)
            figures = integrity(times, nodes, vdda, vddd)
    except IntegrityError as error:
        print(f"integrity.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
