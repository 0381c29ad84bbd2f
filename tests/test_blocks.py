# ============================================================================
# test_blocks.py  Block characterization parsing and arithmetic
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import blocks  # noqa: E402
from rotsa.blocks import BlocksError  # noqa: E402

T = blocks.CLOCK_S
VDD = 1.8


# ----------------------------------------------------------------------------
# RC factor and DAC current
# ----------------------------------------------------------------------------

COEFFS_TABLE = """* part    device                                    target     realized unit layout
* rin     sky130_fd_pr__res_high_po_1p41             20000        19998 ohm  2 x 42.21 um in series
* c1      sky130_fd_pr__cap_mim_m3_1            1.7218e-12   1.7217e-12 F    29.19 x 29.19 um
"""


def test_nominal_parts_from_the_coeffs_table():
    assert blocks.nominal_parts(COEFFS_TABLE) == {"rin": 19998.0, "c1": 1.7217e-12}


def test_nominal_parts_of_the_project():
    parts = blocks.nominal_parts(blocks.COEFFS.read_text())
    assert parts["rin"] == pytest.approx(19998)
    assert parts["c1"] == pytest.approx(1.7217e-12)


def test_rc_factor():
    nominal = blocks.nominal_parts(COEFFS_TABLE)
    assert blocks.rc_factor(19998 * 1.02, 1.7217e-12 * 0.99, nominal) == pytest.approx(1.0098)
    assert blocks.rc_factor(19998 * 2, 1.7217e-12, nominal) == pytest.approx(2.0)


def test_rc_factor_needs_its_parts():
    with pytest.raises(BlocksError, match="c1"):
        blocks.rc_factor(2e4, 1.7e-12, {"rin": 19998.0})
    with pytest.raises(BlocksError, match="positive"):
        blocks.rc_factor(-2e4, 1.7e-12, blocks.nominal_parts(COEFFS_TABLE))


def test_dac_current_is_positive_as_designed():
    assert blocks.dac_current(-50e-6, 49.8e-6) == pytest.approx(49.9e-6)


def test_dac_current_swapped_raises():
    with pytest.raises(BlocksError, match="d high"):
        blocks.dac_current(50e-6, -50e-6)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------


def test_band_power_of_white_and_flicker_noise():
    frequency = np.logspace(3, np.log10(2.5e6), 41)
    assert blocks.band_power(frequency, np.full(41, 10e-9), 1e3, 2e6) == pytest.approx(1e-16 * (2e6 - 1e3))
    flicker = np.sqrt(1e-12 / frequency)
    assert blocks.band_power(frequency, flicker, 1e3, 2e6) == pytest.approx(1e-12 * math.log(2e3))


def test_band_power_needs_the_band():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(BlocksError, match="covers"):
        blocks.band_power(frequency, np.ones(31), 1e3, 2e6)


def test_device_totals_keep_devices_and_drop_generators():
    names = ["frequency", "onoise_spectrum", "inoise_spectrum",
             "onoise.m.xamp1.xm1.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xamp1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
             "onoise.m.xamp1.xm1.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise_r.xloop.xint1.xrinp1.x0.rbody",
             "onoise_r.xloop.xint1.xrinp1.x0.rbody_thermal",
             "onoise_rclk", "onoise_rclk_thermal"]
    assert set(blocks.device_totals(names, "onoise")) == {
        "m.xamp1.xm1.msky130_fd_pr__nfet_01v8_lvt", "r.xloop.xint1.xrinp1.x0.rbody", "rclk"}


def noise_run(points=31):
    frequency = np.logspace(3, np.log10(2.5e6), points)
    gain = 100.0 / (1 + frequency / 1e5)
    rin = np.full(points, 12e-9) * gain
    dac = np.full(points, 30e-9) * gain
    other = np.sqrt(1e-12 / frequency) * gain
    return {
        "frequency": frequency,
        "onoise_spectrum": np.sqrt(rin ** 2 + dac ** 2 + other ** 2),
        "inoise_spectrum": np.sqrt(rin ** 2 + dac ** 2 + other ** 2) / gain,
        "onoise_r.xloop.xint1.xrinp1.x0.rbody": rin,
        "onoise_r.xloop.xint1.xrinp1.x0.rbody_thermal": rin,
        "onoise.m.xloop.xdac.xmn1.msky130_fd_pr__nfet_01v8": dac,
        "onoise.m.xloop.xdac.xmn1.msky130_fd_pr__nfet_01v8.id": dac,
        "onoise.m.xamp2.xm4.msky130_fd_pr__pfet_01v8": other,
        "onoise.m.xamp2.xm4.msky130_fd_pr__pfet_01v8.1overf": other,
    }


def test_input_noise_refers_each_group_to_the_input():
    groups = {"rin": r"\.xrin", "dac": r"\.xdac\.", "first": r"\.xloop\."}
    shares = blocks.input_noise(noise_run(), groups, 1e3, 2e6)
    band = 2e6 - 1e3
    assert shares["rin"] == pytest.approx(12e-9 * math.sqrt(band))
    assert shares["dac"] == pytest.approx(30e-9 * math.sqrt(band))
    assert shares["first"] == pytest.approx(math.sqrt(12e-9 ** 2 + 30e-9 ** 2) * math.sqrt(band))
    assert shares["all"] == pytest.approx(math.sqrt(shares["first"] ** 2 + 1e-12 * math.log(2e3)))


def test_generator_noise_of_a_group():
    raw = noise_run()
    assert blocks.generator_noise(raw, r"\.xamp2\.", "1overf", 1e3, 2e6) == \
        pytest.approx(math.sqrt(1e-12 * math.log(2e3)))
    assert blocks.generator_noise(raw, r"\.xdac\.", "1overf", 1e3, 2e6) == 0.0


def test_input_noise_that_does_not_add_up_raises():
    raw = noise_run()
    raw["onoise.m.xloop.xdac.xmn1.msky130_fd_pr__nfet_01v8"] = raw["onoise.m.xloop.xdac.xmn1.msky130_fd_pr__nfet_01v8"] * 2
    with pytest.raises(BlocksError, match="adds up"):
        blocks.input_noise(raw, {"dac": r"\.xdac\."}, 1e3, 2e6)


def test_input_noise_group_without_devices_raises():
    with pytest.raises(BlocksError, match="matches"):
        blocks.input_noise(noise_run(), {"ota1": r"\.xamp1\."}, 1e3, 2e6)


def split_run():
    """The dac group of noise_run with a reference amplifier device beside
    the DAC's sink: 20 nV/rtHz and 30 nV/rtHz at the input."""
    raw = noise_run()
    gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
    amp = np.full(gain.size, 20e-9) * gain
    raw["onoise.m.xloop.xref.xma1.msky130_fd_pr__pfet_01v8_lvt"] = amp
    raw["onoise_spectrum"] = np.sqrt(raw["onoise_spectrum"] ** 2 + amp ** 2)
    raw["inoise_spectrum"] = raw["onoise_spectrum"] / gain
    return raw


def test_split_noise_gives_each_part_its_own_share():
    band = 2e6 - 1e3
    parts = blocks.split_noise(split_run(), blocks.NOISE_GROUPS["dac"], blocks.DAC_PARTS, 1e3, 2e6)
    assert parts["ref_amp"] == pytest.approx(20e-9 * math.sqrt(band))
    assert parts["dac_sources"] == pytest.approx(30e-9 * math.sqrt(band))
    assert parts["ref_filter"] == parts["ref_master"] == parts["ref_bias"] == 0.0


def test_split_noise_parts_of_the_schematic_devices():
    names = {"m.xloop.xref.xma2.msky130_fd_pr__pfet_01v8_lvt": "ref_amp",
             "m.xloop.xref.xmt.msky130_fd_pr__pfet_01v8": "ref_amp",
             "m.xloop.xref.xmpo.msky130_fd_pr__pfet_01v8": "ref_amp",
             "r.xloop.xref.xrp.x0.rbody": "ref_filter",
             "m.xloop.xref.xmsn2.msky130_fd_pr__pfet_01v8": "ref_filter",
             "m.xloop.xref.xm0.msky130_fd_pr__pfet_01v8": "ref_master",
             "m.xloop.xref.xmnc0.msky130_fd_pr__nfet_01v8_lvt": "ref_master",
             "m.xloop.xref.xms0.msky130_fd_pr__nfet_01v8": "ref_master",
             "m.xloop.xref.xms1.msky130_fd_pr__pfet_01v8": "ref_master",
             "r.xloop.xrref7.x0.rbody": "ref_master",
             "m.xloop.xref.xmb4.msky130_fd_pr__pfet_01v8": "ref_bias",
             "m.xloop.xref.xmdn.msky130_fd_pr__nfet_01v8": "ref_bias",
             "m.xloop.xref.xmkp.msky130_fd_pr__pfet_01v8": "ref_bias",
             "m.xloop.xref.xmks3.msky130_fd_pr__nfet_01v8": "ref_bias",
             "m.xloop.xref.xmkr10.msky130_fd_pr__nfet_01v8": "ref_bias",
             "m.xloop.xref.xmkq.msky130_fd_pr__pfet_01v8": "ref_bias",
             "m.xloop.xref.xmr1.msky130_fd_pr__nfet_01v8": "ref_bias",
             "m.xloop.xref.xmqp.msky130_fd_pr__pfet_01v8": "ref_bias",
             "m.xloop.xref.xmqd3.msky130_fd_pr__nfet_01v8": "ref_bias",
             "r.xloop.xref.xrq2.x0.rbody": "ref_bias",
             "m.xloop.xref.xmrn.msky130_fd_pr__nfet_01v8": "ref_bias",
             "m.xloop.xref.xmru1.msky130_fd_pr__pfet_01v8": "ref_bias",
             "m.xloop.xdac.xmp1.msky130_fd_pr__pfet_01v8": "dac_sources"}
    for device, part in names.items():
        owners = [name for name, pattern in blocks.DAC_PARTS.items() if re.search(pattern, device)]
        assert owners == [part], device


def test_split_noise_device_in_no_part_raises():
    raw = split_run()
    raw["onoise.m.xloop.xref.xnew.msky130_fd_pr__nfet_01v8"] = raw["onoise.m.xloop.xref.xma1.msky130_fd_pr__pfet_01v8_lvt"]
    with pytest.raises(BlocksError, match="0 parts"):
        blocks.split_noise(raw, blocks.NOISE_GROUPS["dac"], blocks.DAC_PARTS, 1e3, 2e6)


def test_split_noise_device_in_two_parts_raises():
    parts = dict(blocks.DAC_PARTS, everything=r"\.xloop\.")
    with pytest.raises(BlocksError, match="2 parts"):
        blocks.split_noise(split_run(), blocks.NOISE_GROUPS["dac"], parts, 1e3, 2e6)


def test_split_noise_without_the_group_raises():
    with pytest.raises(BlocksError, match="matches"):
        blocks.split_noise(noise_run(), r"\.xref\.", {"ref_amp": r"\.xma"}, 1e3, 2e6)


def test_remainder_of_disjoint_shares():
    assert blocks.remainder(5.0, [3.0]) == pytest.approx(4.0)
    assert blocks.remainder(5.0, [4.0, 3.0]) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(BlocksError, match="exceed"):
        blocks.remainder(5.0, [4.0, 3.1])


RAW = """Title: * blocks_loop.sp  loop deck at tt
Date: Sun Dec 20 15:29:13  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000000000000e+03
\t5.139061032623713e-06
\t2.627959513719465e-13
 1\t1.122018454301963e+03
\t4.5e-06
\t2.5e-13
"""


def test_rawfile_is_read(tmp_path):
    path = tmp_path / "loop_noise.raw"
    path.write_text(RAW)
    raw = blocks.read_raw(path)
    assert list(raw) == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert raw["frequency"][1] == pytest.approx(1122.018454301963)
    assert raw["onoise_spectrum"][0] == pytest.approx(2.627959513719465e-13)


@pytest.mark.parametrize("change", [
    ("No. Points: 2", "No. Points: 3"),
    ("\t4.5e-06", "\t4.5e-0x"),
    ("Flags: real", "Flags: complex"),
    ("Values:\n", ""),
])
def test_garbled_rawfile_raises(tmp_path, change):
    path = tmp_path / "loop_noise.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(BlocksError):
        blocks.read_raw(path)


def test_missing_rawfile_raises(tmp_path):
    with pytest.raises(BlocksError, match="no such"):
        blocks.read_raw(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------------


def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert blocks.crossings(time, value, 1.0).tolist() == [0.5, 1.5, 2.5]
    assert blocks.crossings(time, value, 1.0, rising=True).tolist() == [0.5, 2.5]
    assert blocks.crossings(time, value, 1.0, rising=False).tolist() == [1.5]
    assert blocks.first_crossing(time, value, 1.0, 1.0) == 1.5
    assert blocks.last_crossing(time, value, 1.0, 0.0, 2.0) == 1.5


def test_crossing_absent_raises():
    with pytest.raises(BlocksError):
        blocks.first_crossing(np.array([0.0, 1.0]), np.array([0.0, 0.5]), 1.0, 0.0)


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 4.0])
    value = np.array([0.0, 4.0])
    assert blocks.window_mean(time, value, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(BlocksError, match="outside"):
        blocks.window_mean(time, value, 1.0, 5.0)


@pytest.mark.parametrize("decisions, offset", [
    ([-1, -1, 1, 1, 1], 0.3e-3),
    ([-1, -1, -1, -1, 1], 0.7e-3),
])
def test_comparator_offset(decisions, offset):
    levels = [0.0, 0.2e-3, 0.4e-3, 0.6e-3, 0.8e-3]
    found, resolution = blocks.comparator_offset(levels, decisions)
    assert found == pytest.approx(offset)
    assert resolution == pytest.approx(0.1e-3)


@pytest.mark.parametrize("decisions, message", [
    ([1, 1, -1, -1, -1], "not one flip"),
    ([-1, 1, -1, 1, 1], "not one flip"),
    ([1, 1, 1, 1, 1], "below"),
    ([-1, -1, -1, -1, -1], "above"),
    ([-1, 0, 1, 1, 1], "must be"),
])
def test_comparator_offset_bad_decisions_raise(decisions, message):
    with pytest.raises(BlocksError, match=message):
        blocks.comparator_offset([0.0, 0.2e-3, 0.4e-3, 0.6e-3, 0.8e-3], decisions)


@pytest.mark.parametrize("before, after", [(-0.4, 0.4), (0.4, -0.4)])
def test_hold_memory_either_step(before, after):
    memory = 0.02
    first = (1 - memory) * after + memory * before
    second = (1 - memory) * after + memory * first
    assert blocks.hold_memory(before, first, second) == pytest.approx(memory)


def test_hold_memory_without_step_raises():
    with pytest.raises(BlocksError):
        blocks.hold_memory(0.1, 0.1, 0.1)


def test_hold_feedthrough():
    assert blocks.hold_feedthrough(-0.4, -0.2, 0.4) == pytest.approx(0.25)
    assert blocks.hold_feedthrough(0.4, 0.2, -0.4) == pytest.approx(0.25)


# ----------------------------------------------------------------------------
# Fast-loop figures from a synthetic run of the fastloop deck
# ----------------------------------------------------------------------------
# An ideal core: the comparator decides sign(v - OFFSET) on edge k and d
# follows DELAY after edge k + 1; the hold keeps MEMORY of its last sample,
# moves by FEEDTHROUGH of the next step of v during the last ns of the clock, and
# the current is GM times the held value, HOLD after the edge. The DAC
# current follows d by DAC_DELAY.

OFFSET, DELAY, MEMORY, FEEDTHROUGH = -0.15e-3, 0.5e-9, 0.02, 0.2
GM, HOLD, DAC_DELAY, EDGE_1 = 4e-6, 0.3e-9, 20e-12, 1e-9
STEP = 10e-12


def synthetic_levels():
    levels = [(-1e-3 if k % 2 == 0 else 1e-3) for k in range(6)] + [-0.4, -0.4, 0.4, 0.4, 0.4, -0.9]
    coarse = [-0.9 + j * 0.05625 for j in range(33)]
    fine = [m * 1e-3 for m in np.arange(-1.0, 1.0001, 0.2)]
    return levels + coarse[:16] + fine + coarse[17:] + [0.9]


def synthetic_run(sign=1):
    levels = synthetic_levels()
    edges = EDGE_1 + T * np.arange(len(levels) + 1)
    time = np.arange(0, edges[-1] - 0.1e-9, STEP)
    k = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(levels) - 1)
    phase = time - edges[k]

    clock = np.where((phase >= 0) & (phase < 0.45 * T) & (time >= edges[0]), VDD, 0.0)
    # each level is applied 0.2 ns after the falling edge before its edge
    applied = np.searchsorted(edges - 4.1e-9, time, side="right") - 1
    vin = np.array(levels)[np.clip(applied, 0, len(levels) - 1)]

    held, value = [], 0.0
    for level in levels:
        value = (1 - MEMORY) * level + MEMORY * value
        held.append(value)
    held = np.array(held)
    next_level = np.array(levels[1:] + levels[-1:])
    vth = held[k] + np.where(phase > T - 1.1e-9, FEEDTHROUGH * (next_level[k] - np.array(levels)[k]), 0.0)
    vth = np.where(phase < HOLD, np.r_[held[:1], held[:-1]][k], vth)
    igm = GM * vth

    decisions = np.where(np.array(levels) > OFFSET, 1, -1) * sign
    state = np.r_[decisions[:1], decisions][k]            # decision of edge k - 1
    state = np.where(phase < DELAY, np.r_[decisions[:1], decisions[:1], decisions][k], state)
    d = np.where(state > 0, VDD, 0.0)
    dac_state = np.where(phase < DELAY + DAC_DELAY, np.r_[decisions[:1], decisions[:1], decisions][k],
                         np.r_[decisions[:1], decisions][k])
    return {"time": time, "v(clk)": clock, "v(d)": d, "v(db)": VDD - d, "vin": vin, "vth": vth,
            "igm": igm, "igm_cm": np.full(time.size, 1.5e-6), "idac": -50e-6 * dac_state}


def test_fastloop_figures_of_an_ideal_core():
    figures = blocks.fastloop_figures(synthetic_run(), VDD)
    levels = synthetic_levels()
    assert len(figures["gm_curve_v"]) == blocks.STAIR_LEVELS
    assert figures["gm_curve_v"] == pytest.approx(levels[blocks.STAIR_FIRST:blocks.STAIR_FIRST + blocks.STAIR_LEVELS])
    assert figures["gm_curve_v"][blocks.ZERO_EDGE - blocks.STAIR_FIRST] == pytest.approx(0.0, abs=1e-12)
    slope = np.polyfit(figures["gm_curve_v"], figures["gm_curve_a"], 1)[0]
    assert slope == pytest.approx(GM, rel=0.05)
    assert figures["gm_cm_a"] == pytest.approx(1.5e-6)
    assert figures["hold_memory"] == pytest.approx(MEMORY, abs=5e-4)
    assert figures["hold_feedthrough"] == pytest.approx(FEEDTHROUGH, abs=0.01)
    assert figures["hold_delay_s"] == pytest.approx(HOLD, abs=2 * STEP)
    assert figures["comp_offset_v"] == pytest.approx(-0.1e-3)
    assert figures["comp_offset_res_v"] == pytest.approx(0.1e-3)
    assert figures["core_delay_s"] == pytest.approx(T + DELAY, abs=2 * STEP)
    assert figures["dac_delay_s"] == pytest.approx(DAC_DELAY, abs=2 * STEP)


def test_fastloop_with_d_inverted_raises():
    with pytest.raises(BlocksError, match="d is not high"):
        blocks.fastloop_figures(synthetic_run(sign=-1), VDD)


def test_fastloop_short_run_raises():
    wave = synthetic_run()
    short = {name: value[:len(value) // 2] for name, value in wave.items()}
    with pytest.raises(BlocksError, match="clock edges"):
        blocks.fastloop_figures(short, VDD)


# ----------------------------------------------------------------------------
# Environment and printing
# ----------------------------------------------------------------------------


def test_corner_from_environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}
    corner = blocks.corner_from_environment("tt", environ)
    assert (corner.name, corner.vdd, corner.temp) == ("tt", 1.8, 25.0)
    with pytest.raises(BlocksError, match="ss_cold"):
        blocks.corner_from_environment("ss_cold", environ)
    with pytest.raises(BlocksError, match="SIGNOFF_HEADER"):
        blocks.corner_from_environment(None, {key: value for key, value in environ.items()
                                              if key != "SIGNOFF_HEADER"})


def test_printed_lists_item_by_item():
    assert blocks.printed({"rc_factor": 0.999, "gm_curve_v": [-0.9, 0.9]}) == [
        "rc_factor = 0.999", "gm_curve_v_00 = -0.9", "gm_curve_v_01 = 0.9"]
