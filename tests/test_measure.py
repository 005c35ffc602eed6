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
