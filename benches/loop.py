#!/usr/bin/env python3
# ------------------------------------------------------------------------
# loop.py    whole-loop testbench: conversion and supply rejection
# ------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command  # noqa: E402
import integrity  # noqa: E402

TEMPLATE = "benches/loop.sp"
LEVEL = "build/xschem/dogwood.spice"
MAY_FAIL = ("tready_meas", "tmark")

FIRST = ["converted_na", "error_na", "drift_na", "ripple_mv", "residual_mv"]
SECOND = ["converted2_na", "error2_na", "drift2_na", "ripple2_mv", "shift_na"]


def main():
    try:
        settings = command.environment(("HEADER", "NETLIST", "DIR", "VDD", "VDDD", "IIN"))
        folder = settings["DIR"]
        iin = command.number(settings, "IIN")
        vdda = command.number(settings, "VDD")
        vddd = command.number(settings, "VDDD")

        # The supply square runs where the psrr row takes it, at 0 and +8 nA.
        square = 1 if iin >= 0 else 0

        command.copy_level(LEVEL, os.path.join(folder, "dogwood.spice"), os.getcwd())
        deck = command.compose(TEMPLATE, settings["HEADER"], settings["NETLIST"], {"square": square})
        figures_path = os.path.join(folder, "figures.txt")
        if os.path.exists(figures_path):
            os.remove(figures_path)
        command.run_ngspice(folder, deck, may_fail=MAY_FAIL)
        figures = command.read_figures(figures_path, FIRST + (SECOND if square else []))

        times, nodes = integrity.read_record(os.path.join(folder, "integrity.txt"))
        counts = integrity.integrity(times, nodes, vdda, vddd)
    except (command.BenchError, integrity.IntegrityError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    command.print_figures(figures)
    command.print_figures(counts)
    return 0


if __name__ == "__main__":
    sys.exit(main())
