# ------------------------------------------------------------------------
# test_measure.py    known answers for the bench measurements
# ------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "measure.py")


# ------------------------------------------------------------------ offset ramp

def ramp_record(offset, vref=0.85, span=12e-3, step=0.1e-3, gain=2e3, lag=0):
    """Up-and-down ramp; the bits are a first-order modulator of a density that
    falls with (ramp - vref - offset), delayed by `lag` clocks."""
    count = int(round(2 * span / step))
    ramp = [vref - span + step * index for index in range(count + 1)]
    ramp += ramp[-2::-1]
    bits, accumulator, history = [], 0.0, []
    for value in ramp:
        history.append(value)
        seen = history[max(0, len(history) - 1 - lag)]
        density = min(1.0, max(0.0, 0.5 - gain * (seen - vref - offset)))
        accumulator += density
        bit = 1 if accumulator >= 1 else 0
        accumulator -= bit
        bits.append(bit)
    return ramp, bits


@pytest.mark.parametrize("offset", [-3e-3, 0.0, 2e-3, 7.5e-3])
def test_offset_of_known_crossing(offset):
    ramp, bits = ramp_record(offset, lag=3)
    found, crossed = measure.ramp_offset(ramp, bits, 0.85, 0.5, 16)
    assert crossed
    assert found == pytest.approx(offset, abs=0.15e-3)


def test_offset_sign_follows_the_crossing():
    ramp, bits = ramp_record(4e-3)
    high, _ = measure.ramp_offset(ramp, bits, 0.85, 0.5, 16)
    ramp, bits = ramp_record(-4e-3)
    low, _ = measure.ramp_offset(ramp, bits, 0.85, 0.5, 16)
    assert high > 3e-3 and low < -3e-3


def test_offset_outside_the_ramp_prints_full_span():
    ramp, bits = ramp_record(20e-3)
    found, crossed = measure.ramp_offset(ramp, bits, 0.85, 0.5, 16)
    assert not crossed
    assert found == pytest.approx(12e-3, abs=1e-9)
    ramp, bits = ramp_record(-20e-3)
    found, crossed = measure.ramp_offset(ramp, bits, 0.85, 0.5, 16)
    assert not crossed
    assert found == pytest.approx(-12e-3, abs=1e-9)


def test_offset_rejects_bits_that_are_not_bits():
    ramp, bits = ramp_record(0.0)
    bits[10] = 2
    with pytest.raises(measure.MeasureError):
        measure.ramp_offset(ramp, bits, 0.85, 0.5, 16)


# ------------------------------------------------------------------ files

def write_segments(folder, offsets, references=(0.85, 0.6, 1.1), vddd=1.8, window=8):
    """Waveforms and settings of an offset run: a stretch of calibration, then
    one up-and-down ramp about each reference with its own offset."""
    rows, settings = [], [f"segments = {len(offsets)}", f"window = {window}"]
    tclk = 1 / 6e6

    def add(dl, bit, vref):
        time = len(rows) * tclk + tclk / 2
        rows.append(f"{time:.9e} {dl:.6e} {time:.9e} {bit * vddd:.6e} {time:.9e} {vddd:.6e} {time:.9e} {vref:.6e}")

    for index in range(40):
        add(0.85, index % 2, 0.85)
    for index, (offset, vref) in enumerate(zip(offsets, references)):
        start = len(rows) * tclk
        ramp, bits = ramp_record(offset, vref=vref, step=0.4e-3, lag=3)
        for value, bit in zip(ramp, bits):
            add(value, bit, vref)
        stop = len(rows) * tclk
        settings += [f"vref_{index} = {vref}", f"start_{index} = {start:.9e}", f"stop_{index} = {stop:.9e}"]
    (folder / "ramp.txt").write_text("\n".join(rows) + "\n")
    (folder / "ramp_settings.txt").write_text("\n".join(settings) + "\n")


def run_script(*arguments, folder=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if folder else None
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().split("\n"))}


def test_offset_of_each_reference(tmp_path):
    write_segments(tmp_path, (1.2e-3, -3.6e-3, 2.4e-3))
    figures = figures_of(run_script("offset", folder=tmp_path))
    assert figures["offset_085_mv"] == pytest.approx(1.2, abs=0.3)
    assert figures["offset_060_mv"] == pytest.approx(-3.6, abs=0.3)
    assert figures["offset_110_mv"] == pytest.approx(2.4, abs=0.3)
    assert figures["offset_mv"] == pytest.approx(3.6, abs=0.3)
    assert figures["crossed_060"] == 1


@pytest.mark.parametrize("offsets, largest", [((6.0e-3, 1.0e-3, -2.0e-3), 6.0),
                                              ((-2.0e-3, 1.0e-3, -6.0e-3), 6.0)])
def test_offset_takes_the_largest_magnitude(tmp_path, offsets, largest):
    write_segments(tmp_path, offsets)
    figures = figures_of(run_script("offset", folder=tmp_path))
    assert figures["offset_mv"] == pytest.approx(largest, abs=0.3)


def test_ramp_without_crossing_prints_its_span(tmp_path):
    write_segments(tmp_path, (0.0, 20e-3, 0.0))
    figures = figures_of(run_script("offset", folder=tmp_path))
    assert figures["crossed_060"] == 0
    assert figures["offset_060_mv"] == pytest.approx(12, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(12, abs=0.01)


def test_offset_with_explicit_files(tmp_path):
    write_segments(tmp_path, (0.8e-3,), references=(0.85,))
    figures = figures_of(run_script("offset", str(tmp_path / "ramp.txt"), str(tmp_path / "ramp_settings.txt")))
    assert figures["offset_085_mv"] == pytest.approx(0.8, abs=0.3)


def test_missing_file_fails(tmp_path):
    write_segments(tmp_path, (0.0, 0.0, 0.0))
    (tmp_path / "ramp.txt").unlink()
    result = run_script("offset", folder=tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_garbled_waveform_fails(tmp_path):
    write_segments(tmp_path, (0.0, 0.0, 0.0))
    path = tmp_path / "ramp.txt"
    text = path.read_text().split("\n")
    text[60] = "1.0e-5 nan 1.0e-5 0 1.0e-5 1.8 1.0e-5 0.85"
    path.write_text("\n".join(text))
    assert run_script("offset", folder=tmp_path).returncode != 0
    path.write_text("time ramp\n" * 50)
    assert run_script("offset", folder=tmp_path).returncode != 0


def test_settings_without_a_segment_fail(tmp_path):
    write_segments(tmp_path, (0.0, 0.0, 0.0))
    path = tmp_path / "ramp_settings.txt"
    path.write_text(path.read_text().replace("start_2", "begin_2"))
    result = run_script("offset", folder=tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_run_folder_must_be_set():
    result = subprocess.run([sys.executable, SCRIPT, "offset"], capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert result.returncode != 0


# ------------------------------------------------------------------ frequency ramp

def oscillator_record(offset, vref=0.85, span=100e-3, slope=6e3, gain=7e9, target=1.5e6,
                      lag=0.0, supply=1.8, step=2e-9, down_first=False):
    """Up-and-down ramp of the electrode at 1 mV a clock and an oscillator whose
    frequency falls by `gain` Hz a volt above vref + offset, between a ceiling
    of 5 MHz and a floor of 50 kHz, seen `lag` seconds late. Its frequency
    crosses the target within a fraction of a millivolt, so one period spans
    the whole of it and the crossing is known to about a period of ramp."""
    rise = 2 * span / slope
    end = 2 * rise
    def electrode(time):
        time = min(max(time, 0.0), end)
        move = slope * (time if time < rise else end - time)
        return vref + span - move if down_first else vref - span + move
    times, ramp, osc = [], [], []
    phase, time = 0.0, 0.0
    while time <= end:
        frequency = min(5e6, max(0.05e6, target - gain * (electrode(time - lag) - vref - offset)))
        phase += frequency * step
        times.append(time)
        ramp.append(electrode(time))
        osc.append(supply if (phase % 1.0) < 0.5 else 0.0)
        time += step
    return times, ramp, osc


def top_of(times, ramp):
    """Time of the ramp's top, its bottom and its top."""
    high, top = max(zip(ramp, times))
    return top, min(ramp), high


@pytest.mark.parametrize("offset", [-8e-3, 0.0, 5e-3, 40e-3])
def test_frequency_offset_of_known_crossing(offset):
    times, ramp, osc = oscillator_record(offset, lag=100e-9)
    points = measure.frequency_points(times, ramp, osc, 1.8, 0, times[-1], 1.5e6)
    found, crossed = measure.frequency_offset(points, 0.85, 1.5e6, *top_of(times, ramp))
    assert crossed
    assert found == pytest.approx(offset, abs=1.5e-3)


def test_frequency_offset_of_a_gentle_slope_is_close():
    times, ramp, osc = oscillator_record(3e-3, gain=20e6, slope=1e3, span=30e-3)
    points = measure.frequency_points(times, ramp, osc, 1.8, 0, times[-1], 1.5e6)
    found, crossed = measure.frequency_offset(points, 0.85, 1.5e6, *top_of(times, ramp))
    assert crossed
    assert found == pytest.approx(3e-3, abs=0.25e-3)


def test_frequency_offset_sign_follows_the_crossing():
    for offset in (-6e-3, 6e-3):
        times, ramp, osc = oscillator_record(offset)
        points = measure.frequency_points(times, ramp, osc, 1.8, 0, times[-1], 1.5e6)
        found, _ = measure.frequency_offset(points, 0.85, 1.5e6, *top_of(times, ramp))
        assert (found > 0) == (offset > 0)


def test_frequency_points_read_the_period():
    times, ramp, osc = oscillator_record(0.0, gain=0.0, target=2e6)
    points = measure.frequency_points(times, ramp, osc, 1.8, 0, times[-1], 1.5e6)
    assert len(points) > 10
    assert all(frequency == pytest.approx(2e6, rel=0.01) for _, _, frequency in points)


@pytest.mark.parametrize("offset", [-3e-3, 4e-3])
def test_frequency_offset_through_a_standstill(offset):
    # The oscillator stops past the crossing and restarts on the way down, so
    # one period spans the top of the ramp; the output lags by 1 us.
    times, ramp, osc = oscillator_record(offset, lag=1e-6, gain=50e9)
    points = measure.frequency_points(times, ramp, osc, 1.8, 0, times[-1], 1.5e6)
    assert min(frequency for _, _, frequency in points) < 0.1e6
    found, crossed = measure.frequency_offset(points, 0.85, 1.5e6, *top_of(times, ramp))
    assert crossed
    assert found == pytest.approx(offset, abs=1.5e-3)


@pytest.mark.parametrize("offset, sign", [(150e-3, 1), (-150e-3, -1), (-400e-3, -1), (400e-3, 1)])
def test_frequency_ramp_without_crossing_gives_its_span(offset, sign):
    times, ramp, osc = oscillator_record(offset)
    points = measure.frequency_points(times, ramp, osc, 1.8, 0, times[-1], 1.5e6)
    found, crossed = measure.frequency_offset(points, 0.85, 1.5e6, *top_of(times, ramp))
    assert not crossed
    assert found == pytest.approx(sign * 100e-3, rel=1e-3)


def write_frequency_files(folder, offsets, vrefs=(0.85, 0.6, 1.1), down_first=False):
    rows, settings, start = [], ["segments = %d" % len(offsets), "target_hz = 1.5e6"], 0.0
    for index, (offset, vref) in enumerate(zip(offsets, vrefs)):
        times, ramp, osc = oscillator_record(offset, vref=vref, span=60e-3, lag=1e-6, down_first=down_first)
        rows += [(start + time, value, level) for time, value, level in zip(times, ramp, osc)]
        settings += [f"vref_{index} = {vref}", f"start_{index} = {start}", f"stop_{index} = {start + times[-1]}"]
        start += times[-1] + 1e-6
    waveform = folder / "ramp.txt"
    waveform.write_text(" time v(dl) v(osc)\n" + "".join(f" {t:.10e} {r:.8e} {o:.4e}\n" for t, r, o in rows))
    settings_path = folder / "ramp_settings.txt"
    settings_path.write_text("\n".join(settings) + "\n")
    return waveform, settings_path


def frequency_script(*arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT, "frequency", *arguments], capture_output=True,
                          text=True, env=environment)


@pytest.mark.parametrize("down_first", [False, True])
@pytest.mark.parametrize("offsets, largest", [((1e-3, -12e-3, 2e-3), 12.0), ((-2e-3, 1e-3, 9e-3), 9.0)])
def test_frequency_command_takes_the_largest_magnitude(tmp_path, offsets, largest, down_first):
    waveform, settings = write_frequency_files(tmp_path, offsets, down_first=down_first)
    result = frequency_script(str(waveform), str(settings), "1.8")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(figures["offset_mv"]) == pytest.approx(largest, abs=1.5)
    assert float(figures["offset_060_mv"]) == pytest.approx(offsets[1] * 1e3, abs=1.5)


def test_frequency_command_reads_run_folder(tmp_path):
    write_frequency_files(tmp_path, (1e-3, 2e-3, 30e-3))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = frequency_script(environment=environment)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(figures["offset_110_mv"]) == pytest.approx(30, abs=1.5)


@pytest.mark.parametrize("damage", ["nan", "no header", "two columns", "no target", "missing file"])
def test_frequency_command_fails_on_garbled_input(tmp_path, damage):
    waveform, settings = write_frequency_files(tmp_path, (1e-3, 2e-3, 3e-3))
    lines = waveform.read_text().split("\n")
    if damage == "nan":
        lines[40] = " 1e-6 nan 0"
    elif damage == "no header":
        lines = lines[1:]
    elif damage == "two columns":
        lines = [" ".join(line.split()[:2]) for line in lines]
    elif damage == "no target":
        settings.write_text(settings.read_text().replace("target_hz = 1.5e6\n", ""))
    elif damage == "missing file":
        waveform.unlink()
    if damage != "missing file":
        waveform.write_text("\n".join(lines))
    result = frequency_script(str(waveform), str(settings), "1.8")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_crossing_in_a_run_of_balanced_points_is_its_middle():
    points = [(0.0, 0.25), (1.0, 0.125), (2.0, 0.0), (3.0, 0.0), (4.0, 0.0), (5.0, -0.125)]
    assert measure.first_crossing(points) == pytest.approx(3.0)
    assert measure.first_crossing([(0.0, 0.1), (1.0, -0.3)]) == pytest.approx(0.25)
    assert measure.first_crossing([(0.0, 0.1), (1.0, 0.2)]) is None
