# ------------------------------------------------------------------------
# test_fdc_delays.py    Liberty lookups for the event-driven FDC
# ------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import fdc_delays  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "fdc_delays.py")
SMALL = os.path.join(HERE, "cases", "fdc_delays_small.lib")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")


@pytest.fixture(scope="module")
def small():
    return fdc_delays.read_library(SMALL, ["inv_1", "xor2_1"])


# ------------------------------------------------------------------ tables

def test_grid_point(small):
    delay = fdc_delays.arc(small, "inv_1", "Y", "A", 0.01, 0.002)
    assert delay["cell_fall"] == pytest.approx(0.20)
    assert delay["cell_rise"] == pytest.approx(0.25)
    assert delay["rise_transition"] == pytest.approx(0.06)


def test_interpolation_along_each_index(small):
    along_load = fdc_delays.arc(small, "inv_1", "Y", "A", 0.01, 0.003)
    assert along_load["cell_fall"] == pytest.approx(0.30)
    along_slew = fdc_delays.arc(small, "inv_1", "Y", "A", 0.035, 0.001)
    assert along_slew["cell_fall"] == pytest.approx(0.15)
    both = fdc_delays.arc(small, "inv_1", "Y", "A", 0.06, 0.0015)
    assert both["cell_fall"] == pytest.approx(0.25)


def test_extrapolation_beyond_the_grid(small):
    below = fdc_delays.arc(small, "inv_1", "Y", "A", 0.01, 0.0005)
    above = fdc_delays.arc(small, "inv_1", "Y", "A", 0.21, 0.004)
    assert below["cell_fall"] == pytest.approx(0.05)
    assert above["cell_fall"] == pytest.approx(0.80)


def test_worst_group_of_each_sense(small):
    # rise is worst in the first group, fall in the second
    delay = fdc_delays.arc(small, "xor2_1", "X", "A", 0.01, 0.001)
    assert delay["cell_rise"] == pytest.approx(0.10)
    assert delay["cell_fall"] == pytest.approx(0.50)


def test_pin_capacitance(small):
    assert fdc_delays.pin_capacitance(small, "inv_1", "A") == pytest.approx(0.0020)
    assert small["temperature"] == 25.0


def test_blend_in_temperature_both_ways():
    cold, hot = {"delay": 0.60}, {"delay": 0.74}
    assert fdc_delays.blend([cold, hot], [-40, 100], 0)["delay"] == pytest.approx(0.64)
    assert fdc_delays.blend([hot, cold], [100, -40], 0)["delay"] == pytest.approx(0.64)
    assert fdc_delays.blend([cold, hot], [-40, 100], 70)["delay"] == pytest.approx(0.71)
    assert fdc_delays.blend([cold], [25], 27)["delay"] == 0.60


# ------------------------------------------------------------------ kit

@pytest.fixture(scope="module")
def kit_tt():
    return fdc_delays.read_library(os.path.join(KIT, "sky130_fd_sc_hd__tt_025C_1v80.lib"), ["dfxtp_1"])


def test_kit_table(kit_tt):
    # dfxtp_1 CLK to Q fall at its first grid point, and halfway to the next in both indices
    grid = fdc_delays.arc(kit_tt, "dfxtp_1", "Q", "CLK", 0.01, 0.0005)
    assert grid["cell_fall"] == pytest.approx(0.2652426, abs=1e-7)
    middle = fdc_delays.arc(kit_tt, "dfxtp_1", "Q", "CLK", (0.01 + 0.0230506) / 2, (0.0005 + 0.00131045) / 2)
    assert middle["cell_fall"] == pytest.approx((0.2652426 + 0.2704631 + 0.2698856 + 0.2750948) / 4, abs=1e-7)


def test_corner_order():
    figures = {corner: fdc_delays.corner_figures(KIT, corner) for corner in fdc_delays.CORNERS}
    for name in ("toggle_rise_rise", "sampler_now_fall", "xor_delay", "or_delay", "retime_rise"):
        assert figures["slow"][name] > 1.5 * figures["tt"][name] > 1.5 * 1.2 * figures["fast"][name]
    assert 0.2 < figures["tt"]["toggle_rise_rise"] < 0.45


# ------------------------------------------------------------------ garbled input

@pytest.mark.parametrize("damage", [
    ("0.30, 0.40, 0.60", "0.30, 0.40, x"),
    ("0.30, 0.40, 0.60", "0.30, 0.40"),
    ('index_2("0.001, 0.002, 0.004");\n                    values("0.15', 'values("0.15'),
    ('timing_sense : "negative_unate";', 'timing_sense : "negative_unate"'),
    ("nom_temperature : 25.0;", ""),
])
def test_garbled_liberty_fails(tmp_path, damage):
    text = open(SMALL).read()
    assert damage[0] in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(damage[0], damage[1], 1))
    with pytest.raises(fdc_delays.LibertyError):
        library = fdc_delays.read_library(str(path), ["inv_1"])
        for slew in (0.01, 0.11):
            fdc_delays.arc(library, "inv_1", "Y", "A", slew, 0.002)


def test_truncated_liberty_fails(tmp_path):
    text = open(SMALL).read()
    path = tmp_path / "truncated.lib"
    path.write_text(text[:text.index("fall_transition")])
    with pytest.raises(fdc_delays.LibertyError):
        fdc_delays.read_library(str(path), ["inv_1"])


def test_missing_liberty_or_cell_fails(tmp_path):
    with pytest.raises(fdc_delays.LibertyError):
        fdc_delays.read_library(str(tmp_path / "none.lib"), ["inv_1"])
    with pytest.raises(fdc_delays.LibertyError):
        fdc_delays.read_library(SMALL, ["inv_2"])
    small = fdc_delays.read_library(SMALL, ["inv_1"])
    with pytest.raises(fdc_delays.LibertyError):
        fdc_delays.arc(small, "inv_1", "Y", "B", 0.01, 0.002)


# ------------------------------------------------------------------ cell text

CELL = "* head\n.subckt x\n" + fdc_delays.BEGIN + "\nold\n" + fdc_delays.END + "\n.ends\n"


def test_block_is_replaced():
    text = fdc_delays.replace_block(CELL, [".param a = 1"])
    assert "old" not in text
    assert fdc_delays.BEGIN + "\n.param a = 1\n" + fdc_delays.END in text
    assert text.startswith("* head") and text.endswith(".ends\n")


def test_cell_without_markers_fails():
    with pytest.raises(fdc_delays.LibertyError):
        fdc_delays.replace_block("* no markers\n", [])
    with pytest.raises(fdc_delays.LibertyError):
        fdc_delays.replace_block(CELL + fdc_delays.BEGIN + "\n", [])


def test_parameters_pick_the_corner_by_supply():
    figures = {"slow": {"xor_rise": 0.3}, "tt": {"xor_rise": 0.2}, "fast": {"xor_rise": 0.1}}
    line, = fdc_delays.parameter_lines(figures)
    assert line.replace(" ", "") == ".paramxor_rise={vddd<1.71?300.0p:vddd>1.89?100.0p:200.0p}"


def test_command_writes_the_cell(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--liberty", KIT], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line for line in path.read_text().split("\n") if line.startswith(".param")]
    assert len(lines) == 19
    assert all("vddd < 1.71" in line for line in lines)


def test_command_fails_on_missing_liberty(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    result = subprocess.run([sys.executable, SCRIPT, str(path), "--liberty", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert path.read_text() == CELL
