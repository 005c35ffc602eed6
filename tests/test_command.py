# ------------------------------------------------------------------------
# test_command.py    deck assembly and figure reading of command testbenches
# ------------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import command  # noqa: E402

HEADER = """* tt iin=8
.include /kit/models.spice
.option seed=1 trtol=1
.temp 27
.param vdd=1.8
.param vddd=1.8
.param iin=8
"""

TEMPLATE = """dogwood test testbench
.param vdd=1.8 vddd=1.8 iin=0 square=1
V1 a 0 {vdd}
.end
"""


# ------------------------------------------------------------------ decks

def test_header_params_in_order(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    assert command.header_params(header) == [".param vdd=1.8", ".param vddd=1.8", ".param iin=8"]


def test_compose_puts_the_corner_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    template = tmp_path / "bench.sp"
    template.write_text(TEMPLATE)
    deck = command.compose(template, header, tmp_path / "cells.spice", {"square": 0}).split("\n")
    assert deck[0] == "dogwood test testbench"
    assert deck[1] == f".include {header}"
    assert deck[2] == f".include {tmp_path / 'cells.spice'}"
    default = deck.index(".param vdd=1.8 vddd=1.8 iin=0 square=1")
    own = deck.index(".param square=0")
    corner = deck.index(".param iin=8")
    assert default < own < corner
    assert deck.index(".end") == len(deck) - 2
    assert deck.count(".end") == 1


def test_compose_without_template_fails(tmp_path):
    with pytest.raises(command.BenchError):
        command.compose(tmp_path / "none.sp", tmp_path / "header.spice", tmp_path / "cells.spice")


def test_copy_level_fills_in_the_root(tmp_path):
    source = tmp_path / "level.spice"
    source.write_text('.model seq d_cosim sim_args=["$ROOT/build/rtl/seq.vvp"]\n')
    command.copy_level(source, tmp_path / "copy.spice", "/project")
    assert (tmp_path / "copy.spice").read_text() == '.model seq d_cosim sim_args=["/project/build/rtl/seq.vvp"]\n'


def test_environment_needs_every_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.delenv("SIGNOFF_IIN", raising=False)
    assert command.environment(("DIR",)) == {"DIR": "/run"}
    with pytest.raises(command.BenchError):
        command.environment(("DIR", "IIN"))


@pytest.mark.parametrize("text", ["x", "nan", ""])
def test_number_rejects_what_is_not_a_number(text):
    with pytest.raises(command.BenchError):
        command.number({"IIN": text}, "IIN")
    assert command.number({"IIN": "-8"}, "IIN") == -8


# ------------------------------------------------------------------ logs and figures

def test_log_with_an_expected_failed_measure_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: measure  tmark  when(WHEN) : out of interval\n meas tran tmark failed!\n")
    command.check_log(log, ("tmark",))
    with pytest.raises(command.BenchError):
        command.check_log(log, ("tready_meas",))


def test_log_with_an_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\nError: no such vector v(x)\n")
    with pytest.raises(command.BenchError):
        command.check_log(log)


def test_figures_known_values(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("converted_na = 7.95\nshift_na = 1E-02\n\nerror_na = -0.05\n")
    figures = command.read_figures(path, ["converted_na", "shift_na"])
    assert figures == {"converted_na": 7.95, "shift_na": 0.01, "error_na": -0.05}


@pytest.mark.parametrize("text", [
    "converted_na = 7.95\n",                    # shift_na missing
    "converted_na = 7.95\nshift_na = x\n",      # not a number
    "converted_na = 7.95\nshift_na = nan\n",    # not finite
    "converted_na = 7.95\nshift_na 0.1\n",      # no equals sign
    "converted_na = 7.95\nshift_na = 0.1\nshift_na = 0.2\n",
])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(command.BenchError):
        command.read_figures(path, ["converted_na", "shift_na"])


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(command.BenchError):
        command.read_figures(tmp_path / "figures.txt", [])


# ------------------------------------------------------------------ records

def write_record(path, rows, names=("time", "v(osc)", "v(clk)")):
    path.write_text(" " + " ".join(names) + "\n" + "".join(" " + " ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_wrdata_by_name(tmp_path):
    path = tmp_path / "drive.txt"
    write_record(path, [(0, 0, 1.8), (1e-9, 0.9, 1.8), (2e-9, 1.8, 0)])
    columns = command.read_wrdata(path)
    assert list(columns) == ["time", "v(osc)", "v(clk)"]
    assert columns["v(osc)"] == [0, 0.9, 1.8]


@pytest.mark.parametrize("rows", [
    [(0, 0, 1.8), (2e-9, 0.9, 1.8), (1e-9, 1.8, 0)],    # time goes back
    [(0, 0, 1.8), (1e-9, float("nan"), 1.8), (2e-9, 1.8, 0)],
    [(0, 0, 1.8)],                                       # too short
])
def test_garbled_wrdata_fails(tmp_path, rows):
    path = tmp_path / "drive.txt"
    write_record(path, rows)
    with pytest.raises(command.BenchError):
        command.read_wrdata(path)


def test_wrdata_without_header_fails(tmp_path):
    path = tmp_path / "drive.txt"
    path.write_text(" 0 0 1.8\n 1e-9 0.9 1.8\n 2e-9 1.8 0\n")
    with pytest.raises(command.BenchError):
        command.read_wrdata(path)


def test_cut_counts_time_from_its_start(tmp_path):
    columns = {"time": [0, 1, 2, 3, 4, 5], "a": [10, 11, 12, 13, 14, 15], "b": [0, 0, 1, 1, 0, 0]}
    assert command.cut(columns, ["a"], 2.5, 4) == [[0.0, 12], [0.5, 13], [1.5, 14]]
    assert command.cut(columns, ["b", "a"], 2, 3) == [[0.0, 1, 12], [1.0, 1, 13]]


def test_cut_outside_the_record_fails():
    columns = {"time": [0, 1, 2], "a": [0, 1, 2]}
    with pytest.raises(command.BenchError):
        command.cut(columns, ["a"], 1, 5)


def test_pwl_points_drop_flat_stretches():
    rows = [[0, 0.0], [1, 0.0], [2, 0.0], [3, 0.9], [4, 1.8], [5, 1.8], [6, 1.8], [7, 1.8]]
    assert command.pwl_points(rows, 1e-3) == [(0, 0.0), (2, 0.0), (3, 0.9), (4, 1.8), (7, 1.8)]


def test_pwl_points_need_a_waveform():
    with pytest.raises(command.BenchError):
        command.pwl_points([[0, 1.0]], 1e-3)


def test_pwl_source_lists_every_point():
    text = command.pwl_source("VOSC", "osc_s", "0", [(0, 0.0), (1e-9, 1.8)])
    assert text.split("\n")[0] == "VOSC osc_s 0 pwl("
    assert "+ 1.000000000e-09 1.800000e+00" in text
    assert text.rstrip().endswith("+ )")
