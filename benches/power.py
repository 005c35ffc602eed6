#!/usr/bin/env python3
# ------------------------------------------------------------------------
# power.py    active power with every cell as transistors
# ------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command  # noqa: E402
import integrity  # noqa: E402

MACRO = "benches/power.sp"
FDC = "benches/power_fdc.sp"
LEVEL = "build/xschem/dogwood_split.spice"

# The transistor FDC starts this long before the window, so that its
# flip-flops have left their operating-point states.
PERIOD = 1 / 6e6
LEAD = 20 * PERIOD
WINDOW = 480


def fdc_misses(columns, vddd):
    """Oscillator edges against the transistor FDC's toggles."""
    times = columns["time"]
    names = {re.sub(r"^v\((.*)\)$", r"\1", name).split(".")[-1]: name for name in columns}
    for node in ("osc", "tog_rise", "tog_fall"):
        if node not in names:
            raise command.BenchError(f"no column for {node}")
    osc_rising, osc_falling = integrity.edges(times, columns[names["osc"]], vddd)
    rise = integrity.edges(times, columns[names["tog_rise"]], vddd)
    fall = integrity.edges(times, columns[names["tog_fall"]], vddd)
    end = times[-1]
    return (integrity.misses(osc_rising, sorted(rise[0] + rise[1]), end)
            + integrity.misses(osc_falling, sorted(fall[0] + fall[1]), end))


def main():
    try:
        settings = command.environment()
        folder = settings["DIR"]
        vdda = command.number(settings, "VDD")
        vddd = command.number(settings, "VDDD")

        # whole macro, event FDC on its own supply
        command.copy_level(LEVEL, os.path.join(folder, "dogwood_split.spice"), os.getcwd())
        figures_path = os.path.join(folder, "figures.txt")
        if os.path.exists(figures_path):
            os.remove(figures_path)
        deck = command.compose(MACRO, settings["HEADER"], settings["NETLIST"])
        command.run_ngspice(folder, deck, name="macro")
        macro = command.read_figures(figures_path, ["power_vdda_uw", "power_interface_uw", "density", "window_start", "window_end"])
        times, nodes = integrity.read_record(os.path.join(folder, "integrity.txt"))
        counts = integrity.integrity(times, nodes, vdda, vddd)

        # transistor FDC on that run's oscillator and clock
        start = macro["window_start"] - LEAD
        stop = macro["window_end"]
        drive = command.read_wrdata(os.path.join(folder, "drive.txt"))
        osc = next(name for name in drive if name.endswith("osc)"))
        rows = command.cut(drive, [osc], start, stop)
        with open(os.path.join(folder, "osc_drive.spice"), "w") as handle:
            handle.write(command.pwl_source("VOSC", "osc_s", "0", command.pwl_points(rows, 1e-3)))
        os.rename(figures_path, os.path.join(folder, "macro_figures.txt"))
        # The bench clock rises half a period after each multiple of the period.
        clock_delay = (PERIOD / 2 - start) % PERIOD
        deck = command.compose(FDC, settings["HEADER"], settings["NETLIST"], {
            "twin": f"{LEAD:.9e}", "tend": f"{stop - start:.9e}", "clock_delay": f"{clock_delay:.9e}"})
        command.run_ngspice(folder, deck, name="fdc")
        fdc = command.read_figures(figures_path, ["power_fdc_uw", "density"])
        toggles = command.read_wrdata(os.path.join(folder, "toggles.txt"))
        fdc_alone_miss = fdc_misses(toggles, vddd)
    except (command.BenchError, integrity.IntegrityError, StopIteration) as error:
        print(f"power.py: {error or 'no oscillator column in drive.txt'}", file=sys.stderr)
        return 1

    command.print_figures({
        "power_uw": macro["power_vdda_uw"] + macro["power_interface_uw"] + fdc["power_fdc_uw"],
        "power_vdda_uw": macro["power_vdda_uw"],
        "power_interface_uw": macro["power_interface_uw"],
        "power_fdc_uw": fdc["power_fdc_uw"],
        "density": macro["density"],
        "density_fdc": fdc["density"],
        "count_difference": abs(macro["density"] - fdc["density"]) * WINDOW,
        "comparator_miss": counts["comparator_miss"],
        "fdc_miss": counts["fdc_miss"],
        "fdc_alone_miss": fdc_alone_miss,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
