# ------------------------------------------------------------------------
# test_bitstream.py    known answers for the clock-by-clock comparison
# ------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import bitstream  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "bitstream.py")
PERIOD = 1 / 6e6
SUPPLY = 1.8


def record(bits, delay=0.3e-9, edge=0.05e-9):
    """BIT that takes bits[k] just after the rising clock edge of clock k,
    half a period after k periods."""
    times, values = [0.0], [0.0]
    level = 0.0
    for index, bit in enumerate(bits):
        rise = index * PERIOD + PERIOD / 2 + delay
        times += [rise, rise + edge]
        values += [level, bit * SUPPLY]
        level = bit * SUPPLY
    times.append(len(bits) * PERIOD + PERIOD)
    values.append(level)
    return times, values


def test_sample_reads_each_clock():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    times, values = record(bits)
    assert bitstream.sample(times, values, SUPPLY, PERIOD, PERIOD, len(bits) * PERIOD) == bits


def test_sample_of_a_late_bit_fails():
    times, values = record([0, 1, 0, 1], delay=PERIOD / 2 - 0.1e-9, edge=1e-9)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.sample(times, values, SUPPLY, PERIOD, PERIOD, 4 * PERIOD)


def test_compare_known_answer():
    first = [1, 0, 1, 1, 0, 0, 1, 0]
    second = [1, 0, 0, 1, 1, 0, 1, 1]
    figures = bitstream.compare(first, second)
    assert figures["clocks"] == 8
    assert (figures["ones_first"], figures["ones_second"]) == (4, 5)
    assert figures["differing_clocks"] == 3
    assert figures["first_difference"] == 3
    assert figures["count_difference_max"] == 1


def test_compare_in_both_orders():
    first = [1, 1, 1, 0, 0, 0]
    second = [0, 0, 0, 1, 1, 1]
    assert bitstream.compare(first, second)["count_difference_max"] == 3
    assert bitstream.compare(second, first)["count_difference_max"] == 3
    assert bitstream.compare(first, first)["first_difference"] == 0


def test_compare_of_unequal_lengths_fails():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.compare([0, 1], [0, 1, 1])


def write(path, times, values):
    path.write_text(" time v(bit)\n" + "".join(f" {t:.12e} {v:.4e}\n" for t, v in zip(times, values)))


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_command_prints_the_comparison(tmp_path):
    write(tmp_path / "a.txt", *record([1, 0, 1, 1, 0, 1]))
    write(tmp_path / "b.txt", *record([1, 0, 0, 1, 1, 1]))
    result = run_script(str(tmp_path / "a.txt"), str(tmp_path / "b.txt"), "--supply", "1.8",
                        "--start", str(PERIOD), "--stop", str(6 * PERIOD))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert figures["first_difference"] == "3"
    assert figures["differing_clocks"] == "2"


@pytest.mark.parametrize("damage", ["missing", "no bit column", "short"])
def test_command_fails_on_bad_input(tmp_path, damage):
    write(tmp_path / "a.txt", *record([1, 0, 1, 1]))
    if damage == "missing":
        second = tmp_path / "none.txt"
    elif damage == "no bit column":
        second = tmp_path / "b.txt"
        second.write_text(" time v(osc)\n 0 0\n 1e-7 1.8\n 1e-6 0\n")
    else:
        second = tmp_path / "b.txt"
        write(second, *record([1, 0]))
    result = run_script(str(tmp_path / "a.txt"), str(second), "--supply", "1.8",
                        "--start", str(PERIOD), "--stop", str(4 * PERIOD))
    assert result.returncode != 0
    assert "clocks" not in result.stdout
