# ------------------------------------------------------------------------
# test_integrity.py    known answers for the latch integrity counts
# ------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import integrity  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "integrity.py")
VDDA = 1.8
VDDD = 1.62
EDGE = 0.1e-9


# ------------------------------------------------------------------ synthetic runs

def waveform(times, toggles, supply, start=0.0):
    """Node that starts at `start` and toggles with a 0.1 ns ramp at each time."""
    toggles = sorted(toggles)
    values = []
    for time in times:
        count = sum(1 for toggle in toggles if toggle <= time)
        level = start if count % 2 == 0 else 1.0 - start
        if count and time - toggles[count - 1] < EDGE:
            share = (time - toggles[count - 1]) / EDGE
            level = (1.0 - level) + (2 * level - 1.0) * share
        values.append(level * supply)
    return values


def grid(toggle_sets, end):
    """Time points: coarse, plus fine ones around every toggle."""
    points = {index * 5e-9 for index in range(int(end / 5e-9) + 1)}
    for toggles in toggle_sets:
        for time in toggles:
            points.update(time + step * EDGE / 4 for step in range(-1, 6))
    return sorted(point for point in points if 0 <= point <= end)


def run(firings=12, period=200e-9, osc_delay=3e-9, toggle_delay=1e-9, end=None,
        drop_osc=(), extra_osc=(), drop_toggle=(), extra_toggle=()):
    """A comparator firing every half-period from 1 us, OSC toggling after each,
    each toggle flip-flop following its OSC edge. Events are dropped or added by
    index or time."""
    fire = [1e-6 + index * period / 2 for index in range(firings)]
    osc = [time + osc_delay for index, time in enumerate(fire) if index not in drop_osc]
    osc = sorted(osc + list(extra_osc))
    rising = osc[0::2]
    falling = osc[1::2]
    toggle_rise = [time + toggle_delay for index, time in enumerate(rising) if ("rise", index) not in drop_toggle]
    toggle_fall = [time + toggle_delay for index, time in enumerate(falling) if ("fall", index) not in drop_toggle]
    toggle_rise += [time for sense, time in extra_toggle if sense == "rise"]
    toggle_fall += [time for sense, time in extra_toggle if sense == "fall"]
    clock = sorted(fire + [time + 20e-9 for time in fire])
    end = end if end is not None else fire[-1] + period / 2
    times = grid([clock, osc, toggle_rise, toggle_fall], end)
    nodes = {
        "clock": waveform(times, clock, VDDA),
        "osc": waveform(times, osc, VDDA),
        "tog_rise": waveform(times, toggle_rise, VDDD, start=1.0),
        "tog_fall": waveform(times, toggle_fall, VDDD),
    }
    return times, nodes


def counts(times, nodes):
    return integrity.integrity(times, nodes, VDDA, VDDD)


# ------------------------------------------------------------------ counts

def test_clean_run_counts_nothing():
    figures = counts(*run())
    assert figures["comparator_firings"] == 12
    assert figures["osc_edges"] == 12
    assert figures["fdc_toggles"] == 12
    assert figures["comparator_miss"] == 0
    assert figures["fdc_miss"] == 0


def test_missed_osc_toggle_is_counted():
    figures = counts(*run(drop_osc={5}))
    assert figures["comparator_miss"] == 1
    assert figures["fdc_miss"] == 0


def test_extra_osc_edge_is_counted():
    figures = counts(*run(extra_osc=[1e-6 + 4 * 100e-9 + 40e-9]))
    assert figures["comparator_miss"] == 1


def test_missed_toggle_is_counted():
    figures = counts(*run(drop_toggle={("rise", 2)}))
    assert figures["fdc_miss"] == 1
    assert figures["comparator_miss"] == 0


def test_extra_toggle_is_counted():
    figures = counts(*run(extra_toggle=[("fall", 1e-6 + 7 * 100e-9 + 60e-9)]))
    assert figures["fdc_miss"] == 1
    assert figures["comparator_miss"] == 0


def test_both_counts_are_kept_apart():
    figures = counts(*run(drop_osc={3, 8}, drop_toggle={("fall", 1)}))
    assert (figures["comparator_miss"], figures["fdc_miss"]) == (2, 1)
    figures = counts(*run(drop_osc={3}, drop_toggle={("fall", 1), ("rise", 4)}))
    assert (figures["comparator_miss"], figures["fdc_miss"]) == (1, 2)


def test_toggle_on_the_wrong_edge_is_counted():
    # each toggle answering the other sense's OSC edge, 100 ns after its own
    times, nodes = run(toggle_delay=101e-9)
    assert counts(times, nodes)["fdc_miss"] > 0


def test_late_osc_edge_is_counted():
    assert counts(*run(osc_delay=60e-9))["comparator_miss"] > 0
    assert counts(*run(osc_delay=30e-9))["comparator_miss"] == 0


def test_edge_in_flight_at_the_end_is_not_counted():
    # last firing 2 ns before the end, its OSC edge not yet there
    times, nodes = run(firings=12)
    last_firing = 1e-6 + 11 * 100e-9
    end = last_firing + 2e-9
    keep = [index for index, time in enumerate(times) if time <= end]
    cut = [times[index] for index in keep]
    sliced = {node: [values[index] for index in keep] for node, values in nodes.items()}
    figures = counts(cut, sliced)
    assert figures["comparator_firings"] == 12
    assert figures["osc_edges"] == 11
    assert figures["comparator_miss"] == 0
    assert figures["fdc_miss"] == 0


def test_missing_response_long_before_the_end_is_counted():
    figures = counts(*run(drop_osc={11}, end=1e-6 + 11 * 100e-9 + 80e-9))
    assert figures["comparator_miss"] == 1


def test_power_down_start_gives_no_edge():
    # at rest until the first firing, one toggle settling from mid-rail
    times, nodes = run(firings=4)
    nodes["tog_fall"][:3] = [0.5 * VDDD, 0.3 * VDDD, 0.1 * VDDD]
    figures = counts(times, nodes)
    assert figures["osc_edges"] == 4
    assert figures["fdc_toggles"] == 4
    assert figures["comparator_miss"] == 0
    assert figures["fdc_miss"] == 0


def test_osc_edge_before_any_firing_is_counted():
    times, nodes = run(extra_osc=[0.5e-6])
    assert counts(times, nodes)["comparator_miss"] == 1


def slow_edge(times, start, rise, supply):
    """A node at rest that rises linearly from `start` over `rise` seconds."""
    return [supply * min(max((time - start) / rise, 0.0), 1.0) for time in times]


def test_edge_is_timed_where_it_leaves_the_first_level():
    times = [index * 0.1e-9 for index in range(200)]
    rising, falling = integrity.edges(times, slow_edge(times, 5e-9, 6e-9, VDDA), VDDA)
    assert falling == []
    assert rising == [pytest.approx(7.4e-9, abs=1e-12)]
    falling_values = [VDDA - value for value in slow_edge(times, 5e-9, 6e-9, VDDA)]
    rising, falling = integrity.edges(times, falling_values, VDDA)
    assert rising == []
    assert falling == [pytest.approx(7.4e-9, abs=1e-12)]


def test_edge_short_of_the_full_swing_counts():
    times = [index * 0.1e-9 for index in range(200)]
    values = [0.62 * value for value in slow_edge(times, 5e-9, 1e-9, VDDA)]
    assert len(integrity.edges(times, values, VDDA)[0]) == 1
    values = [0.58 * value for value in slow_edge(times, 5e-9, 1e-9, VDDA)]
    assert integrity.edges(times, values, VDDA) == ([], [])


def test_latch_moving_inside_a_slow_clock_edge_is_not_counted():
    # the clock takes 6 ns from rest to VDDA; OSC starts to move at mid-rail,
    # 0.6 ns before the clock reaches HIGH (60 %), and again for the next firing
    times = [index * 0.05e-9 for index in range(6000)]
    clock = [max(a, b) for a, b in zip(slow_edge(times, 10e-9, 6e-9, VDDA),
                                       slow_edge(times, 160e-9, 6e-9, VDDA))]
    clock = [value if time < 40e-9 or time >= 160e-9 else 0.0 for time, value in zip(times, clock)]
    osc = [value if time < 163e-9 else VDDA - VDDA * min((time - 163e-9) / 0.2e-9, 1.0)
           for time, value in zip(times, slow_edge(times, 13e-9, 0.2e-9, VDDA))]
    nodes = {"clock": clock, "osc": osc,
             "tog_rise": slow_edge(times, 14e-9, 0.2e-9, VDDD),
             "tog_fall": [0.0 if time < 164e-9 else VDDD for time in times]}
    figures = counts(times, nodes)
    assert (figures["comparator_firings"], figures["osc_edges"]) == (2, 2)
    assert figures["comparator_miss"] == 0
    assert figures["fdc_miss"] == 0
    # OSC edges 8 ns before each clock edge starts: the first comes before any
    # firing, the second is outside the first firing's latency, and the
    # second firing has no answer (2 + 1 + 1)
    early = [value if time < 152e-9 else VDDA - VDDA * min((time - 152e-9) / 0.2e-9, 1.0)
             for time, value in zip(times, slow_edge(times, 2e-9, 0.2e-9, VDDA))]
    nodes["osc"] = early
    assert counts(times, nodes)["comparator_miss"] == 4


def test_misses_known_answers():
    assert integrity.misses([10, 20, 30], [11, 21, 31], 40, 5) == 0
    assert integrity.misses([10, 20, 30], [11, 31], 40, 5) == 1
    assert integrity.misses([10, 20, 30], [11, 12, 21, 31], 40, 5) == 1
    assert integrity.misses([10, 20, 30], [5, 11, 21, 31], 40, 5) == 1
    assert integrity.misses([10, 20, 30], [11, 21], 32, 5) == 0
    assert integrity.misses([10, 20, 30], [11, 21], 36, 5) == 1
    assert integrity.misses([], [3], 10, 5) == 1
    # a response inside the same solver step, stamped just before its cause
    assert integrity.misses([10, 20], [9.5, 21], 40, 5, early=1) == 0
    assert integrity.misses([10, 20], [8, 21], 40, 5, early=1) == 2


# ------------------------------------------------------------------ files

def write_record(path, times, nodes, names=None):
    names = names or ["v(xdut.xcore.xosc.clock)", "v(xdut.xcore.osc)",
                      "v(xdut.xcore.xfdc.tog_rise)", "v(xdut.xcore.xfdc.tog_fall)"]
    order = ["clock", "osc", "tog_rise", "tog_fall"]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for index, time in enumerate(times):
            values = " ".join(f"{nodes[node][index]:.8e}" for node in order)
            handle.write(f" {time:.8e} {values}\n")


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env=environment)


def figures_of(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().split("\n"))}


def test_command_prints_counts(tmp_path):
    path = tmp_path / "integrity.txt"
    write_record(path, *run(drop_osc={5}, drop_toggle={("rise", 1), ("fall", 3)}))
    result = run_script(str(path), "--vdda", str(VDDA), "--vddd", str(VDDD))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["comparator_miss"] == 1
    assert figures["fdc_miss"] == 2


def test_command_reads_run_folder(tmp_path):
    write_record(tmp_path / "integrity.txt", *run())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDDA), SIGNOFF_VDDD=str(VDDD))
    result = run_script(environment=environment)
    assert result.returncode == 0, result.stderr
    assert figures_of(result)["comparator_firings"] == 12


def test_missing_file_fails(tmp_path):
    result = run_script(str(tmp_path / "none.txt"), "--vdda", "1.8", "--vddd", "1.8")
    assert result.returncode != 0
    assert "comparator_miss" not in result.stdout


def test_missing_supply_fails(tmp_path):
    path = tmp_path / "integrity.txt"
    write_record(path, *run())
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    assert run_script(str(path), "--vdda", "1.8", environment=environment).returncode != 0


@pytest.mark.parametrize("damage", ["nan", "short row", "no header", "missing node", "time back", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    path = tmp_path / "integrity.txt"
    times, nodes = run()
    if damage == "missing node":
        write_record(path, times, nodes, names=["v(clock)", "v(osc)", "v(tog_rise)", "v(other)"])
    else:
        write_record(path, times, nodes)
    lines = path.read_text().split("\n")
    if damage == "nan":
        lines[30] = " 1.0e-6 nan 0 0 0"
    elif damage == "short row":
        lines[30] = " ".join(lines[30].split()[:3])
    elif damage == "no header":
        lines = lines[1:]
    elif damage == "time back":
        lines[30], lines[31] = lines[31], lines[30]
    elif damage == "empty":
        lines = []
    path.write_text("\n".join(lines))
    result = run_script(str(path), "--vdda", "1.8", "--vddd", "1.8")
    assert result.returncode != 0
    assert "fdc_miss" not in result.stdout


# ------------------------------------------------------------------ oscillator alone

def write_oscillator(path, times, nodes, names=("v(xosc.clock)", "v(osc)")):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for index, time in enumerate(times):
            handle.write(f" {time:.8e} {nodes['clock'][index]:.8e} {nodes['osc'][index]:.8e}\n")


def test_comparator_only_counts_a_record_without_toggles(tmp_path):
    path = tmp_path / "integrity.txt"
    write_oscillator(path, *run(drop_osc={4}))
    result = run_script(str(path), "--vdda", str(VDDA), "--comparator-only")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["comparator_firings"] == 12
    assert figures["comparator_miss"] == 1
    assert "fdc_miss" not in figures


def test_full_count_of_a_record_without_toggles_fails(tmp_path):
    path = tmp_path / "integrity.txt"
    write_oscillator(path, *run())
    assert run_script(str(path), "--vdda", "1.8", "--vddd", "1.8").returncode != 0


def test_comparator_only_needs_the_oscillator(tmp_path):
    path = tmp_path / "integrity.txt"
    write_oscillator(path, *run(), names=("v(xosc.clock)", "v(other)"))
    assert run_script(str(path), "--vdda", "1.8", "--comparator-only").returncode != 0
