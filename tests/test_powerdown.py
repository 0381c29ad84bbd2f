# ============================================================================
# test_powerdown.py  pd bench figures and deck assembly
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import blocks, powerdown  # noqa: E402
from rotsa.powerdown import PowerDownError  # noqa: E402

T       = 7.8125e-9
VDD     = 1.98
RELEASE = 8.37 * T
RISE    = 164.373 * T
STOP    = RISE + 5.01e-6
TIMING  = {"pd_period_s": T, "pd_release_s": RELEASE, "pd_rise_s": RISE, "pd_stop_s": STOP}
CASES   = ROOT / "tests" / "cases" / "powerdown"


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------


def step(time, at, rising, edge=100e-12):
    """0 to vdd (or vdd to 0) with a linear edge centred on at."""
    ramp = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return VDD * (ramp if rising else 1.0 - ramp)


def clock(time, first, count, edge=100e-12):
    """count clock pulses with rising edges at clocks first, first + 1 and so on."""
    value = np.zeros_like(time)
    for k in range(first, first + count):
        value += step(time, k * T, True, edge) - step(time, (k + 0.5) * T, True, edge)
    return value


def run(rst=49, ready=113, late=0.0, extra_edges=0, macro=(-5e-3, -4e-6), cells=(-2e-5, -2e-6),
        cleared=True):
    """Loop and cells waveforms: int_rst falls and ready rises rst and ready
    clocks after the release (the cells late by late clocks), extra_edges
    clk_seq edges after pd rises, supply currents (conversion, power-down)."""
    time = np.linspace(0, STOP, 200001)
    pd = step(time, RELEASE, False) + step(time, RISE, True)
    clk = clock(time, 9, 155)
    clk += clock(time, 166, extra_edges)
    runs = []
    for delay, current in ((0.0, macro), (late, cells)):
        t_rst, t_ready = RELEASE + (rst + delay) * T, RELEASE + (ready + delay) * T
        int_rst = step(time, t_rst, False) + step(time, RISE + 1e-9, True)
        out = step(time, t_ready, True)
        if cleared:
            out -= step(time, RISE + 1e-9, True)
        supply = np.where(time < RISE, current[0], current[1])
        runs.append({"time": time, "v(clk_seq)": clk, "v(pd)": pd, "v(int_rst)": int_rst,
                     "v(ready)": out, "supply": supply})
    loop, seq = runs
    loop["i(v1)"], seq["i(vseq)"] = loop.pop("supply"), seq.pop("supply")
    return loop, seq


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def test_known_answer():
    values = powerdown.figures(*run(), TIMING, VDD)
    assert values["idd_ua"] == pytest.approx(6.0, abs=1e-6)
    assert values["idd_seq_ua"] == pytest.approx(2.0, abs=1e-6)
    assert values["seq_clock_edges"] == 0
    assert values["rst_clocks"] == pytest.approx(49.0, abs=1e-3)
    assert values["ready_clocks"] == pytest.approx(113.0, abs=1e-3)
    assert values["idd_conv_ma"] == pytest.approx(5.02, abs=1e-3)


def test_cells_current_is_added():
    values = powerdown.figures(*run(cells=(-2e-5, -4.2e-5)), TIMING, VDD)
    assert values["idd_ua"] == pytest.approx(46.0, abs=1e-6)
    assert values["idd_seq_ua"] == pytest.approx(42.0, abs=1e-6)


def test_current_out_of_the_supply_reads_negative():
    values = powerdown.figures(*run(macro=(-5e-3, 4e-6)), TIMING, VDD)
    assert values["idd_ua"] == pytest.approx(-2.0, abs=1e-6)


def test_clock_edges_after_pd_are_counted():
    values = powerdown.figures(*run(extra_edges=5), TIMING, VDD)
    assert values["seq_clock_edges"] == 5


def test_edges_before_pd_and_falling_edges_are_not_counted():
    time = np.linspace(0, 10, 1001)
    clk = np.where(time < 2, 0.0, 1.0)
    assert powerdown.rising_edges(time, clk, 0.5, 3.0, 10.0) == 0
    assert powerdown.rising_edges(time, clk, 0.5, 1.0, 10.0) == 1
    assert powerdown.rising_edges(time, 1.0 - clk, 0.5, 1.0, 10.0) == 0


def test_cells_seeing_other_edges_fail():
    loop, seq = run(extra_edges=3)
    seq["v(clk_seq)"] = run()[1]["v(clk_seq)"]
    with pytest.raises(PowerDownError, match="off the recorded drive"):
        powerdown.figures(loop, seq, TIMING, VDD)


def test_cells_late_against_rtl_fail():
    with pytest.raises(PowerDownError, match="clocks from the RTL"):
        powerdown.figures(*run(late=1.0), TIMING, VDD)


def test_ready_never_high_before_pd_fails():
    with pytest.raises(PowerDownError, match="ready"):
        powerdown.figures(*run(ready=170), TIMING, VDD)


def test_ready_not_cleared_fails():
    with pytest.raises(PowerDownError, match="cells ready leaves|rtl ready leaves"):
        powerdown.figures(*run(cleared=False), TIMING, VDD)


def test_short_run_fails():
    loop, seq = run()
    short = seq["time"] < RISE + 4e-6
    seq = {name: value[short] for name, value in seq.items()}
    with pytest.raises(PowerDownError, match="before"):
        powerdown.figures(loop, seq, TIMING, VDD)


# ----------------------------------------------------------------------------
# Replayed drive
# ----------------------------------------------------------------------------


def test_corners_of_a_triangle():
    time = np.linspace(0, 2, 201)
    value = np.where(time < 1, time, 2 - time)
    assert list(powerdown.corners(time, value, 1e-6)) == [0, 100, 200]
    assert list(powerdown.corners(time, value, 1.5)) == [0, 200]


def test_corners_keep_the_tolerance():
    time = np.linspace(0, 1, 5001)
    value = np.cumsum(np.random.default_rng(7).normal(0, 0.01, time.size))
    index = powerdown.corners(time, value, 0.02)
    assert index[0] == 0 and index[-1] == time.size - 1
    assert np.max(np.abs(np.interp(time, time[index], value[index]) - value)) <= 0.02
    assert len(index) < time.size / 4


def test_pwl_source_lines():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    lines = powerdown.pwl_source("VCLK", "clk_seq", time, np.array([0.0, 1.8, 1.8, 0.0]))
    assert lines == ["VCLK clk_seq 0 PWL(", "+ 0 0 1e-09 1.8 2e-09 1.8 3e-09 0", "+ )"]


# ----------------------------------------------------------------------------
# Files and decks
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", ["garbled.wrdata", "empty.wrdata", "missing.wrdata"])
def test_unreadable_waveforms_fail(name):
    with pytest.raises(PowerDownError):
        powerdown.waveforms(ROOT / "tests" / "cases" / name, ["v(clk_seq)"])


def test_deck_is_assembled(tmp_path):
    corner = blocks.Corner("ff_hot", tmp_path / "header.spice", tmp_path / "cells.spice", VDD, 125)
    path = powerdown.write_deck(CASES / "bench.sp", tmp_path / "run.sp", corner, ["core"], {"tstop": 6.3e-6},
                                ["VPD pd 0 0"])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* bench.sp")
    assert lines[1:3] == [f".include {corner.header}", f".include {corner.netlist}"]
    assert lines[-3:] == [".param tstop = 6.3e-06", "VPD pd 0 0", ".end"]
    text = "\n".join(lines)
    assert f'sim_args=["{ROOT}/build/seq/rotsa_seq.vvp"]' in text
    assert "RPART a b 1k" in text
    assert ".subckt core" not in text


def test_deck_with_missing_include_fails(tmp_path):
    corner = blocks.Corner("tt", tmp_path / "h", tmp_path / "n", 1.8, 25)
    with pytest.raises(PowerDownError, match="no such deck or include"):
        powerdown.write_deck(CASES / "broken.sp", tmp_path / "run.sp", corner, [])
