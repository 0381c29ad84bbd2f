# ============================================================================
# test_settings.py  Replay comparison and continuous DC figure
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from rotsa import settings

CASES = Path(__file__).resolve().parent / "cases" / "settings"
T = settings.PERIOD
VDD = 1.8


def logic(edge_times, directions, stop, start_level=0.0, edge_s=50e-12):
    """A logic waveform with linear edges of edge_s centred on edge_times."""
    time, value, level = [0.0], [start_level], start_level
    for at, direction in zip(edge_times, directions):
        target = VDD if direction > 0 else 0.0
        time += [at - edge_s / 2, at + edge_s / 2]
        value += [level, target]
        level = target
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


# ----------------------------------------------------------------------------
# Waveform deviation
# ----------------------------------------------------------------------------


def test_deviation_is_a_share_of_the_reference_swing():
    time = np.linspace(0, 1e-6, 20001)
    reference = (time, 0.3 * np.sin(2 * np.pi * 5e6 * time))
    candidate = (time, reference[1] + 0.0006)
    assert settings.deviation(reference, candidate, 0, 0.9e-6) == pytest.approx(0.001, rel=1e-6)


def test_deviation_interpolates_a_sparser_candidate():
    fine = np.linspace(0, 1e-6, 100001)
    coarse = np.linspace(0, 1e-6, 1001)
    ramp = lambda t: 2.0 * t / 1e-6
    assert settings.deviation((fine, ramp(fine)), (coarse, ramp(coarse)), 0, 0.99e-6) < 1e-9


def test_deviation_needs_the_whole_span():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(settings.SettingsError):
        settings.deviation((time, time), (time[:50], time[:50]), 0, 0.9e-6)
    with pytest.raises(settings.SettingsError):
        settings.deviation((time, np.zeros_like(time)), (time, time), 0, 0.9e-6)


# ----------------------------------------------------------------------------
# Edges, their shifts and the loop delay
# ----------------------------------------------------------------------------


def test_edges_keep_direction_and_time():
    times, directions = settings.edges(*logic([20e-9, 30e-9], [1, -1], 40e-9), VDD / 2, start=0)
    assert times == pytest.approx([20e-9, 30e-9], abs=1e-15)
    assert list(directions) == [1, -1]


def test_edge_shift_takes_the_worst_of_either_direction_in_both_orders():
    base = [20e-9, 30e-9, 40e-9, 50e-9]
    ref = settings.edges(*logic(base, [1, -1, 1, -1], 60e-9), VDD / 2)
    early = settings.edges(*logic([base[0] + 3e-12, base[1] - 7e-12, base[2], base[3]], [1, -1, 1, -1], 60e-9),
                           VDD / 2)
    late = settings.edges(*logic([base[0] + 7e-12, base[1] - 3e-12, base[2], base[3]], [1, -1, 1, -1], 60e-9),
                          VDD / 2)
    assert settings.edge_shift(ref, early) == pytest.approx((7e-12, 0), abs=1e-16)
    assert settings.edge_shift(ref, late) == pytest.approx((7e-12, 0), abs=1e-16)


def test_a_missing_or_swapped_edge_is_unmatched():
    ref = settings.edges(*logic([20e-9, 30e-9], [1, -1], 40e-9), VDD / 2)
    missing = settings.edges(*logic([20e-9], [1], 40e-9), VDD / 2)
    swapped = settings.edges(*logic([20e-9, 30e-9], [-1, 1], 40e-9, start_level=VDD), VDD / 2)
    assert settings.edge_shift(ref, missing)[1] == 1
    assert settings.edge_shift(ref, swapped)[1] == 4


def test_loop_delay_counts_from_the_sampling_edge():
    rises = 50e-12 + T * np.arange(10)
    delays = settings.loop_delays(rises, [5 * T + 50e-12 + 0.06 * T, 7 * T + 50e-12 + 0.2 * T])
    assert delays == pytest.approx([1.06, 1.2])
    with pytest.raises(settings.SettingsError):
        settings.loop_delays(rises, [10e-12])


def record(shift_s=0.0, offset=0.0):
    """Replay record with one comparator, core and DAC edge each way, and
    differential waveforms; shift_s moves every edge, offset every waveform."""
    time = np.sort(np.concatenate([np.linspace(0, 40 * T, 40001), 50e-12 + T * np.arange(41)]))
    clock = np.where(np.mod(time - 50e-12, T) < T / 2, VDD, 0.0)
    columns = {"clk": clock}
    for name, at in (("comp", 21.6), ("bs", 22.06), ("qb", 22.08), ("d", 22.07), ("db", 22.09)):
        edge_times = [at * T + 50e-12 + shift_s, (at + 5) * T + 50e-12 + shift_s]
        columns[name] = np.interp(time, *logic(edge_times, [1, -1], 41 * T))
    ramp = np.sin(2 * np.pi * time / (20 * T))
    for plus, minus, size in (("x1p", "x1n", 0.35), ("x2p", "x2n", 0.1), ("vp", "vn", 0.3)):
        columns[plus] = 0.9 + size * ramp / 2 + offset / 2
        columns[minus] = 0.9 - size * ramp / 2 - offset / 2
    return time, columns


def test_compare_passes_inside_and_fails_outside_the_tolerances():
    base = record()
    figures, passed = settings.compare(base, record(shift_s=2e-12, offset=0.00005), VDD, 16 * T, 39 * T)
    assert passed is True
    settings.json.dumps(figures)
    assert figures["bs_shift_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["x2_dev_pct"] == pytest.approx(0.025, rel=1e-3)
    assert figures["loop_delay_clk"] == pytest.approx(figures["loop_delay_ref_clk"] + 2e-12 / T, abs=1e-6)
    assert not settings.compare(base, record(shift_s=6e-12), VDD, 16 * T, 39 * T)[1]
    assert not settings.compare(base, record(offset=0.00025), VDD, 16 * T, 39 * T)[1]


# ----------------------------------------------------------------------------
# Settings applied to a deck
# ----------------------------------------------------------------------------


def test_setting_sets_the_step_limit_options_and_clock():
    text = (CASES / "deck.sp").read_text()
    changed = settings.apply_setting(text, settings.Setting("x", "1n", "klu", "smooth"))
    assert re.search(r"^tran 250p 9.13890625u 0 1n$", changed, re.MULTILINE)
    assert changed.splitlines()[1] == ".options klu"
    assert "pulse" not in changed and changed.count("BCLK clk0 0 V =") == 1
    assert settings.apply_setting(text, settings.Setting("x", "", "", "pulse")) == text


def test_a_deck_with_no_or_two_tran_lines_is_refused():
    with pytest.raises(settings.SettingsError):
        settings.apply_setting((CASES / "two_tran.sp").read_text(), settings.Setting("x", "1n", "", "pulse"))
    with pytest.raises(settings.SettingsError):
        settings.apply_setting("* title\nV1 a 0 1\n.end\n", settings.Setting("x", "", "", "pulse"))
    with pytest.raises(settings.SettingsError):
        settings.apply_setting("* title\n.control\ntran 1n 1u\n.endc\n", settings.Setting("x", "", "", "smooth"))


def test_smooth_clock_crosses_where_the_pulse_clock_does():
    line = settings.smooth_clock()
    sharpness = float(re.search(r"tanh\(([0-9.]+)\*", line).group(1))
    clock = lambda t: 0.5 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * (t - 50e-12) / T)))
    time = np.linspace(0, 3 * T, 300001)
    times, directions = settings.edges(time, VDD * clock(time), VDD / 2, start=0)
    assert times[:2] == pytest.approx([50e-12, T / 2 + 50e-12], abs=1e-15)
    assert list(directions[:2]) == [1, -1]
    rising = time[(time < T / 4)]
    t10 = np.interp(0.1, clock(rising), rising)
    t90 = np.interp(0.9, clock(rising), rising)
    assert t90 - t10 == pytest.approx(80e-12, rel=1e-3)


def test_candidates_file_is_checked():
    fixed, candidates = settings.read_candidates()
    assert fixed["reference"].step == "62.5p" and fixed["signoff"].step == ""
    assert len({item.name for item in candidates}) == len(candidates)
    with pytest.raises(settings.SettingsError):
        settings.read_candidates(CASES / "bad_clock.toml")
    with pytest.raises(settings.SettingsError):
        settings.read_candidates(CASES / "missing.toml")


# ----------------------------------------------------------------------------
# DAC drive
# ----------------------------------------------------------------------------


def test_drive_level_leads_each_edge_and_stays_flat_after_the_last():
    time, value = logic([20e-9, 30e-9], [1, -1], 40e-9)
    text = settings.drive_level("datp", time, value, VDD)
    numbers = [float(item) for item in re.findall(r"[-0-9.]+e[-+]\d+|\b[0-9.]+\b", text.split("pwl(time,")[1])]
    points = list(zip(numbers[0::2], numbers[1::2]))
    centres = [(points[1][0] + points[2][0]) / 2, (points[3][0] + points[4][0]) / 2]
    assert centres == pytest.approx([20e-9 - settings.LEAD, 30e-9 - settings.LEAD], abs=1e-16)
    assert [level for _, level in points] == [0, 0, VDD, VDD, 0, 0]
    assert points[-1][0] > 0.5
    with pytest.raises(settings.SettingsError):
        settings.drive_level("datp", *logic([20e-9, 20.05e-9], [1, -1], 40e-9), VDD)


# ----------------------------------------------------------------------------
# Continuous DC figure
# ----------------------------------------------------------------------------


LOOP = settings.Loop(rin=19998.0, c1=1.7217e-12, rref=19998.0, vref=0.5)


def test_dc_scale_makes_one_flipped_bit_worth_its_x1_step():
    scale = settings.dc_scale(LOOP, 1.0, 512, T)
    x1_step = 4 * (LOOP.vref / LOOP.rref) * T / LOOP.c1      # one bit from -1 to +1
    assert scale * x1_step == pytest.approx(2 / 512)
    assert settings.dc_scale(LOOP, 1.2, 512, T) == pytest.approx(1.2 * scale)
    with pytest.raises(settings.SettingsError):
        settings.dc_scale(LOOP, 0.0, 512, T)


def test_loop_constants_come_from_the_netlist():
    loop = settings.loop_from_netlist()
    assert loop.rref == pytest.approx(loop.rin) and loop.vref == 0.5
    assert loop.rin == pytest.approx(19998.0) and loop.c1 == pytest.approx(1.7217e-12)
    with pytest.raises(settings.SettingsError):
        settings.loop_from_netlist(loop=CASES / "deck.sp")


def test_rref_strings_set_the_dac_resistance(tmp_path):
    unit = "sky130_fd_pr__res_high_po_1p41 l={rin_l} mult=1"
    text = "".join(f"XRREF{2 * n + 1} rref rref_{n} vss {unit}\nXRREF{2 * n + 2} rref_{n} vss vss {unit}\n"
                   for n in range(4))
    assert settings.resistor_units(text, "XRREF") == 8
    assert settings.resistor_strings(text, "XRREF", "rref") == 4
    (tmp_path / "loop.spice").write_text(text)
    assert settings.loop_from_netlist(loop=tmp_path / "loop.spice").rref == pytest.approx(19998.0)
    # a string hung from another string: three strings from the top, uneven
    (tmp_path / "loop.spice").write_text(text.replace("rref rref_1", "rref_0 rref_1"))
    with pytest.raises(settings.SettingsError, match="equal strings"):
        settings.loop_from_netlist(loop=tmp_path / "loop.spice")


def test_continuous_dc_adds_back_the_first_integrator():
    bits = np.array([1, 1, 1, -1] * 128)
    scale = settings.dc_scale(LOOP, 1.0, 512, T)
    assert settings.continuous_dc(bits, 1, 0.0, 0.0, 0.5, scale, 0.1) == pytest.approx(0.0, abs=1e-12)
    # x1 rising over the window: the bits fell short of the input
    assert settings.continuous_dc(bits, 1, 0.0, 0.1, 0.5, scale, 0.1) == pytest.approx(100 * scale * 0.1)
    # the next bit's DAC period reaches into the span from its edge to mid-period
    low_first = np.concatenate([[-1], bits[1:]])
    expected = 100 * ((np.mean(low_first) - 0.5) + (0.5 - 0.1) * 2 / 512)
    assert settings.continuous_dc(low_first, 1, 0.0, 0.0, 0.5, scale, 0.1) == pytest.approx(expected)


def test_continuous_dc_is_continuous_across_a_flipped_boundary_bit():
    # flipping the bit after the window moves x1 at the window's end by the
    # part of its DAC period inside the span, and the figure stays put
    scale = settings.dc_scale(LOOP, 1.0, 512, T)
    bits = np.array([1, 1, 1, -1] * 128)
    share = 0.5 - 0.08
    x1_move = -share * 4 * (LOOP.vref / LOOP.rref) * T / LOOP.c1
    low = settings.continuous_dc(bits, -1, 0.0, 0.0, 0.5, scale, 0.08)
    high = settings.continuous_dc(bits, 1, 0.0, x1_move, 0.5, scale, 0.08)
    assert high == pytest.approx(low, abs=1e-9)


def test_continuous_dc_refuses_bad_bits_and_edges():
    scale = settings.dc_scale(LOOP, 1.0, 512, T)
    with pytest.raises(settings.SettingsError):
        settings.continuous_dc(np.array([1, 0, 1]), 1, 0, 0, 0.5, scale, 0.1)
    with pytest.raises(settings.SettingsError):
        settings.continuous_dc(np.array([1, -1]), 1, 0, 0, 0.5, scale, 0.6)


def test_edge_fraction_is_the_median_position_in_the_period():
    edge_times = [k * T + 0.06 * T for k in range(3, 20, 2)] + [12.5 * T]
    time, value = logic(sorted(edge_times), [1, -1] * 4 + [1], 25 * T)
    assert settings.edge_fraction(time, value, VDD) == pytest.approx(0.06, abs=1e-9)


def dc_folder(folder, bits_pos, bits_neg, x1):
    """A dc bench run folder: bs.txt and the lines that the deck prints."""
    pos_s, neg_s = 80 * T, 656 * T
    bits = np.full(1170, -1)
    bits[80:80 + len(bits_pos)] = bits_pos
    bits[656:656 + len(bits_neg)] = bits_neg
    changes = np.nonzero(np.diff(bits))[0] + 1
    time, value = logic(changes * T + 0.06 * T, np.sign(bits[changes]), 1170 * T)
    np.savetxt(folder / "bs.txt", np.column_stack([time, value]))
    lines = [f"dc_window_pos_s = {pos_s:.10g}", f"dc_window_neg_s = {neg_s:.10g}", f"dc_period_s = {T:.10g}",
             f"dc_vdd_v = {VDD}", "dc_level = 0.5"]
    lines += [f"{name} = {value}" for name, value in zip(("x1_tp_v", "x1_tm_v", "x1_tn_v", "x1_te_v"), x1)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_dc_run_figures_of_both_windows(tmp_path):
    pos = [1, 1, 1, -1] * 128 + [1]
    neg = [-1, -1, -1, 1] * 128 + [-1]
    dc_folder(tmp_path, pos, neg, (0.0, 0.05, 0.0, -0.02))
    figures = settings.dc_run_figures(tmp_path, 1.0, LOOP)
    scale = settings.dc_scale(LOOP, 1.0, 512, T)
    assert figures["err_pos_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["dc_pos_pct"] == pytest.approx(100 * scale * 0.05, rel=1e-6)
    assert figures["dc_neg_pct"] == pytest.approx(-100 * scale * 0.02, rel=1e-6)


def test_dc_run_figures_fail_without_x1(tmp_path):
    for case in ("no_x1.log", "garbled_x1.log"):
        dc_folder(tmp_path, [1] * 513, [-1] * 513, (0, 0, 0, 0))
        (tmp_path / "run.log").write_text((CASES / case).read_text())
        with pytest.raises(settings.SettingsError):
            settings.dc_run_figures(tmp_path, 1.0, LOOP)


def test_bias_is_the_mean_and_the_spread_is_the_sample_deviation():
    mean, spread = settings.bias([0.1, -0.05, 0.25])
    assert mean == pytest.approx(0.1)
    assert spread == pytest.approx(math.sqrt(((0.0) ** 2 + 0.15 ** 2 + 0.15 ** 2) / 2))
    with pytest.raises(settings.SettingsError):
        settings.bias([0.1])
    with pytest.raises(settings.SettingsError):
        settings.bias([0.1, float("nan")])


def test_judge_dc_fails_a_bias_of_either_sign():
    def runs(pos, neg):
        return {f"r{k}": {"cpu_s": 1.0, "ref_dc_pos_pct": 0.2, "ref_dc_neg_pct": -0.1,
                          "cand_dc_pos_pct": 0.2 + p, "cand_dc_neg_pct": -0.1 + n}
                for k, (p, n) in enumerate(zip(pos, neg))}
    setting = settings.Setting("x", "1n", "", "pulse")
    assert settings.judge_dc(runs([0.05, 0.1, -0.02], [0.0, 0.01, -0.01]), setting)["summary"]["passed"]
    assert not settings.judge_dc(runs([0.15, 0.12, 0.1], [0.0, 0.01, -0.01]), setting)["summary"]["passed"]
    assert not settings.judge_dc(runs([0.0, 0.01, -0.01], [-0.15, -0.12, -0.1]), setting)["summary"]["passed"]


def test_verdict_keeps_only_settings_that_pass_at_every_corner(tmp_path):
    def replay(corner, results):
        folder = tmp_path / "replay" / corner
        folder.mkdir(parents=True)
        entries = {name: {"cpu_s": 10.0, "x1_dev_pct": 0.01, "passed": passed} for name, passed in results.items()}
        document = {"corner": corner, "vdd": VDD, "reference": {"options": "reltol=1e-5", "step": "62.5p", "cpu_s": 300.0},
                    "settings": entries}
        (folder / "replay.json").write_text(settings.json.dumps(document))
    replay("tt", {"a": True, "b": True, "tighter": True})
    replay("ff_hot", {"a": False, "b": True, "tighter": True})
    lines, passed = settings.verdict(tmp_path)
    assert passed == ["b"]
    assert any(line.rstrip().endswith("a fail") for line in lines)
    with pytest.raises(settings.SettingsError):
        settings.verdict(tmp_path / "empty")


def test_choose_keeps_the_order_and_never_returns_the_reference():
    fixed, candidates = settings.read_candidates()
    assert [item.name for item in settings.choose(fixed, candidates, ["klu", "signoff", "reference"])] == ["klu", "signoff"]
    assert settings.choose(fixed, candidates, [])[0].name == "tighter"
    with pytest.raises(settings.SettingsError):
        settings.choose(fixed, candidates, ["nonesuch"])
