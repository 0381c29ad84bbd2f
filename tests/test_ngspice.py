# ============================================================================
# test_ngspice.py  ngspice logs, figures and waveform files
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import bitstream, ngspice  # noqa: E402
from rotsa.ngspice import SpiceError  # noqa: E402

CASES = ROOT / "tests" / "cases"
WAVE_T0 = 3e-9    # from tests/cases/make_cases.py


# ----------------------------------------------------------------------------
# Logs and printed figures
# ----------------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
rin_ohm = 19978.5
sum_tau_s           =  1.39478e-09 from=  1.05000e-09 to=  3.95000e-08
c1_f = 1.0E-12
c1_f = 1.72167E-12
Total iterations = 2015
"""


def test_figures_read_last_value():
    figures = ngspice.parse_figures(LOG, ["rin_ohm", "sum_tau_s", "c1_f"])
    assert figures == {"rin_ohm": 19978.5, "sum_tau_s": 1.39478e-09, "c1_f": 1.72167e-12}


def test_missing_figure_raises():
    with pytest.raises(SpiceError, match="r2_ohm missing"):
        ngspice.parse_figures(LOG, ["r2_ohm"])


@pytest.mark.parametrize("line", ["sum_gbw_hz = ", "sum_gbw_hz = abc", "sum_gbw_hz = nan"])
def test_garbled_figure_raises(line):
    with pytest.raises(SpiceError, match="sum_gbw_hz"):
        ngspice.parse_figures(LOG + line + "\n", ["sum_gbw_hz"])


def test_figure_name_is_matched_whole():
    with pytest.raises(SpiceError, match="missing"):
        ngspice.parse_figures("sum_a1_2mhz = 0.34\n", ["sum_a1"])


@pytest.mark.parametrize("line", [
    "Error: measure  sum_gbw_hz  when(WHEN) : out of interval",
    "Error: &sum_a0: no such variable.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Warning from checkvalid: vector sum_a1 is not available or has zero length.",
    "Warning: source stepping failed",
])
def test_ngspice_errors_raise(line):
    with pytest.raises(SpiceError):
        ngspice.check_log(LOG + line + "\n")


def test_clean_log_passes():
    ngspice.check_log(LOG + "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n")


def test_cell_redefined_only_when_supplied():
    log = "Warning: redefinition of .subckt core, ignored\n"
    ngspice.check_log(log, cells=["ota_int1", "core"])
    with pytest.raises(SpiceError, match="core"):
        ngspice.check_log(log, cells=["ota_int1"])


def test_defined_cells():
    netlist = "* cells\n.subckt core a b\n.ends\n.SUBCKT ota_int1 inp inn\n.ends\n"
    assert ngspice.defined_cells(netlist) == ["core", "ota_int1"]


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------


def load_bits(name):
    text = (CASES / name).read_text().strip()
    return np.array([1 if char == "1" else -1 for char in text], dtype=np.int8)


def test_one_scale_file_gives_time_and_waveforms_in_order():
    time, (clock, value) = ngspice.read_wrdata(CASES / "wave.wrdata", count=2)
    assert time[0] == 0.0 and time.size == clock.size == value.size
    assert clock.max() == pytest.approx(1.8) and value[:2].tolist() == [0.0, 0.0]
    bits = bitstream.bits_from_waveform(time, value, WAVE_T0, threshold=0.9)
    assert np.array_equal(bits, load_bits("wave.bits"))
    # the clock read as the bitstream gives other bits, so the order matters
    assert not np.array_equal(bitstream.bits_from_waveform(time, clock, WAVE_T0, threshold=0.9),
                              load_bits("wave.bits"))


def test_line_of_names_is_read_past():
    time, (value,) = ngspice.read_wrdata(CASES / "wave_names.wrdata", count=1)
    bits = bitstream.bits_from_waveform(time, value, WAVE_T0, threshold=0.9)
    assert np.array_equal(bits, load_bits("wave.bits"))


def test_wrong_count_of_waveforms_raises():
    with pytest.raises(SpiceError, match="expected time and 3"):
        ngspice.read_wrdata(CASES / "wave.wrdata", count=3)


def test_names_need_a_line_of_names():
    with pytest.raises(SpiceError, match="names"):
        ngspice.read_wrdata(CASES / "wave.wrdata", names=["v(bs)"])


def test_missing_file_raises():
    with pytest.raises(SpiceError, match="no such"):
        ngspice.read_wrdata(CASES / "absent.wrdata")


def test_empty_file_raises():
    with pytest.raises(SpiceError, match="no data"):
        ngspice.read_wrdata(CASES / "empty.wrdata")


def test_garbled_line_raises_with_its_number():
    with pytest.raises(SpiceError, match=":41:"):
        ngspice.read_wrdata(CASES / "garbled.wrdata")


def test_row_of_other_width_raises(tmp_path):
    path = tmp_path / "ragged.wrdata"
    path.write_text(" 0 1 2\n 1e-9 1 2\n 2e-9 1\n")
    with pytest.raises(SpiceError, match=":3:"):
        ngspice.read_wrdata(path)


WRDATA = """ time              v(clk)            vin              
 0.0000000000e+00  0.0000000000e+00 -9.9409513654e-04 
 2.0000000000e-13 -6.0605760166e-11 -9.9409513803e-04 
 4.0000000000e-13  1.0000000000e-01 -9.9409513803e-04 
"""


def test_waveforms_are_read_by_name(tmp_path):
    path = tmp_path / "fastloop.wrdata"
    path.write_text(WRDATA)
    wave = ngspice.read_wrdata(path, names=["vin", "v(clk)"])
    assert wave["time"].tolist() == [0.0, 2e-13, 4e-13]
    assert wave["v(clk)"][2] == pytest.approx(0.1)


@pytest.mark.parametrize("change, message", [
    ((" time ", " t "), "names"),
    (("vin  ", "vout "), "no column"),
    (("-9.9409513803e-04 \n 4", "-9.94O9513803e-04 \n 4"), "not a row"),
    (("4.0000000000e-13", "1.0000000000e-13"), "not increasing"),
])
def test_garbled_waveforms_raise(tmp_path, change, message):
    path = tmp_path / "fastloop.wrdata"
    path.write_text(WRDATA.replace(*change))
    with pytest.raises(SpiceError, match=message):
        ngspice.read_wrdata(path, names=["vin", "v(clk)"])


# ----------------------------------------------------------------------------
# Decks run outside signoff's own benches
# ----------------------------------------------------------------------------


def test_flatten_inlines_includes_and_drops_cells(tmp_path):
    (tmp_path / "cells.inc").write_text(".subckt core a b\nR1 a b 1\n.ends\n.subckt keep a\n.ends keep\n")
    (tmp_path / "deck.sp").write_text("* title\n.include cells.inc\nX1 n1 n2 core\n.end\n")
    text = ngspice.flatten(tmp_path / "deck.sp", {"core"})
    assert ".subckt core" not in text and "R1" not in text
    assert ".subckt keep a" in text and "X1 n1 n2 core" in text
    (tmp_path / "broken.sp").write_text("* title\n.include nothere.inc\n")
    with pytest.raises(SpiceError):
        ngspice.flatten(tmp_path / "broken.sp", set())


def test_corner_deck_puts_the_corner_first_and_replaces_root(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck.sp  a bench\n.subckt core a\n.ends\n"
                                      "shell sh $ROOT/benches/cputime.sh\n.end\n")
    path = ngspice.corner_deck(tmp_path / "deck.sp", tmp_path / "run.sp", "h.spice", "n.spice", ["core"],
                               {"tstop": 1e-6}, ["VX x 0 0"])
    lines = path.read_text().splitlines()
    assert lines[:3] == ["* deck.sp  a bench", ".include h.spice", ".include n.spice"]
    assert f"shell sh {ngspice.ROOT}/benches/cputime.sh" in lines and "$ROOT" not in path.read_text()
    assert lines[-3:] == [".param tstop = 1e-06", "VX x 0 0", ".end"]
    assert ".subckt core a" not in lines

