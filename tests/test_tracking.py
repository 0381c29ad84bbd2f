# ============================================================================
# test_tracking.py  Bitstream tracking of the dc and wake benches
# ============================================================================

import numpy as np
import pytest

from rotsa import tracking

T = 7.8125e-9
VDD = 1.8


def waveform(bits, start, rise_s=400e-12, fall_s=400e-12, edge_s=50e-12):
    """A bs waveform holding bit n over clock n after start, switching rise_s
    or fall_s after each clock edge, with linear edges of edge_s."""
    time, value = [0.0], [0.0]
    level = 0.0
    for n, bit in enumerate(bits):
        target = VDD if bit > 0 else 0.0
        if target != level:
            at = start + n * T + (rise_s if target > level else fall_s)
            time += [at, at + edge_s]
            value += [level, target]
            level = target
    time.append(start + (len(bits) + 1) * T)
    value.append(level)
    return np.array(time), np.array(value)


def pattern(ones, count=512):
    """count bits with ones of every four clocks high (ones 3: mean +0.5)."""
    return [1 if n % 4 < ones else -1 for n in range(count)]


def dc_deck(pos_s, neg_s):
    return {"dc_window_pos_s": pos_s, "dc_window_neg_s": neg_s, "dc_period_s": T, "dc_vdd_v": VDD,
            "dc_level": 0.5}


def dc_wave(pos_bits, neg_bits, **edges):
    """Both windows in one record, the negative one 64 clocks after the first."""
    bits = [-1] * 80 + pos_bits + [-1] * 64 + neg_bits + [-1] * 8
    time, value = waveform(bits, 0.0, **edges)
    return time, value, dc_deck(80 * T, (80 + 512 + 64) * T)


def test_dc_known_answer():
    time, value, deck = dc_wave(pattern(3), pattern(1))
    figures = tracking.dc_figures(time, value, deck)
    assert figures["mean_pos"] == pytest.approx(0.5)
    assert figures["mean_neg"] == pytest.approx(-0.5)
    assert figures["err_pct_fs"] == pytest.approx(0.0)


def test_dc_one_bit_is_two_in_512():
    pos = pattern(3)
    pos[0] = -1                       # one bit less: mean 0.5 - 2/512
    time, value, deck = dc_wave(pos, pattern(1))
    figures = tracking.dc_figures(time, value, deck)
    assert figures["err_pos_pct_fs"] == pytest.approx(100 * 2 / 512)
    assert figures["err_neg_pct_fs"] == pytest.approx(0.0)


def test_dc_bits_ignore_unequal_edges_that_move_the_waveform_mean():
    # the flip-flop's output falling 170 ps later than it rises, as at ss_cold
    time, value, deck = dc_wave(pattern(3), pattern(1), rise_s=600e-12, fall_s=770e-12)
    figures = tracking.dc_figures(time, value, deck)
    assert figures["err_pct_fs"] == pytest.approx(0.0)
    start, stop = deck["dc_window_pos_s"], deck["dc_window_pos_s"] + 512 * T
    grid = np.linspace(start, stop, 400001)
    wave_mean = 2 * np.mean(np.interp(grid, time, value)) / VDD - 1
    assert wave_mean - 0.5 == pytest.approx(2 * 0.25 * 170e-12 / T, rel=0.05)


def test_dc_swapped_input_sign_is_caught():
    time, value, deck = dc_wave(pattern(1), pattern(3))
    figures = tracking.dc_figures(time, value, deck)
    assert figures["err_pos_pct_fs"] == pytest.approx(100.0)
    assert figures["err_neg_pct_fs"] == pytest.approx(100.0)


@pytest.mark.parametrize("worse", ["pos", "neg"])
def test_dc_worst_of_unequal_errors_in_both_orders(worse):
    pos, neg = pattern(3), pattern(1)
    if worse == "pos":
        pos[0:3] = [-1, -1, -1]       # 3 bits off
        neg[1] = 1                    # 1 bit off
    else:
        pos[0] = -1
        neg[1:4] = [1, 1, 1]
    time, value, deck = dc_wave(pos, neg)
    figures = tracking.dc_figures(time, value, deck)
    assert figures["err_pct_fs"] == pytest.approx(100 * 6 / 512)
    assert figures[f"err_{worse}_pct_fs"] == figures["err_pct_fs"]


def test_dc_window_beyond_the_record_fails():
    time, value, deck = dc_wave(pattern(3), pattern(1)[:400])
    with pytest.raises(tracking.TrackingError, match="negative window"):
        tracking.dc_figures(time, value, deck)


def test_dc_windows_out_of_order_fail():
    time, value, deck = dc_wave(pattern(3), pattern(1))
    deck["dc_window_pos_s"], deck["dc_window_neg_s"] = deck["dc_window_neg_s"], deck["dc_window_pos_s"]
    with pytest.raises(tracking.TrackingError, match="first"):
        tracking.dc_figures(time, value, deck)


def test_wake_window_starts_at_ready():
    ready = 154 * T + 80e-12
    bits = [-1] * 154 + pattern(3, 520)
    time, value = waveform(bits, 0.0)
    deck = {"t_ready": ready, "wake_period_s": T, "wake_vdd_v": VDD, "wake_level": 0.5}
    figures = tracking.wake_figures(time, value, deck)
    assert figures["track_err_pct_fs"] == pytest.approx(0.0)
    # ready two clocks early takes in two low bits of the settling, and
    # leaves out a high and a low bit of the pattern
    deck["t_ready"] = ready - 2 * T
    figures = tracking.wake_figures(time, value, deck)
    assert figures["track_err_pct_fs"] == pytest.approx(100 * 2 / 512)
    assert figures["first_err_pct_fs"] == pytest.approx(100 * 2 / 128)


def test_deck_values_take_the_last_line():
    text = "dc_level = 0.25\nnoise\n  dc_level            =  5.000000e-01\n"
    assert tracking.deck_values(text, ["dc_level"]) == {"dc_level": 0.5}


@pytest.mark.parametrize("text", ["", "dc_level = failed\n", "dc_level = nan\n", "dc_levels = 0.5\n"])
def test_deck_values_missing_or_garbled_fail(text):
    with pytest.raises(tracking.TrackingError):
        tracking.deck_values(text, ["dc_level"])


def write_run(folder, deck, time, value):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("".join(f"{name} = {deck[name]:.9e}\n" for name in tracking.DC_NAMES))
    np.savetxt(folder / "bs.txt", np.column_stack([time, value]))


def test_measure_dc_reads_a_run_folder(tmp_path, capsys):
    time, value, deck = dc_wave(pattern(3), pattern(1))
    write_run(tmp_path, deck, time, value)
    assert tracking.measure_dc(tmp_path)["err_pct_fs"] == pytest.approx(0.0)
    assert tracking.main(["dc", str(tmp_path)]) == 0
    assert "err_pct_fs = 0" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["no log", "no waveform", "garbled waveform", "two columns more"])
def test_measure_dc_damaged_run_fails(tmp_path, damage):
    time, value, deck = dc_wave(pattern(3), pattern(1))
    write_run(tmp_path, deck, time, value)
    if damage == "no log":
        (tmp_path / "run.log").unlink()
    elif damage == "no waveform":
        (tmp_path / "bs.txt").unlink()
    elif damage == "garbled waveform":
        with (tmp_path / "bs.txt").open("a") as stream:
            stream.write("1.0e-6 garbage\n")
    else:
        np.savetxt(tmp_path / "bs.txt", np.column_stack([time, value, value, value]))
    with pytest.raises(tracking.TrackingError):
        tracking.measure_dc(tmp_path)
    assert tracking.main(["dc", str(tmp_path)]) == 1


def test_measure_wake_reads_bs_from_its_column(tmp_path):
    # wake.txt holds pd, ready, bs, x1, x2 and the supply current after time;
    # every column but bs reads as a stream of ones, so a wrong column fails
    ready = 154 * T + 80e-12
    time, bs = waveform([-1] * 154 + pattern(3, 520), 0.0)
    high = np.full_like(time, VDD)
    np.savetxt(tmp_path / "wake.txt", np.column_stack([time, high, high, bs, high, high, high]))
    (tmp_path / "run.log").write_text(f"t_ready = {ready:.9e}\nwake_period_s = {T:.9e}\n"
                                      f"wake_vdd_v = {VDD}\nwake_level = 0.5\n")
    dac_time, int_rst, source, sink, _ = dac_record()
    np.savetxt(tmp_path / "wake_dac.txt", np.column_stack([dac_time, int_rst, source, sink]))
    assert tracking.measure_wake(tmp_path)["track_err_pct_fs"] == pytest.approx(0.0)
    np.savetxt(tmp_path / "wake.txt", np.column_stack([time, high, high, bs, high, high]))
    with pytest.raises(tracking.TrackingError, match="columns"):
        tracking.measure_wake(tmp_path)


# ----------------------------------------------------------------------------
# DAC current at int_rst release
# ----------------------------------------------------------------------------

def wake_deck(t_ready):
    return {"t_ready": t_ready, "wake_period_s": T, "wake_vdd_v": VDD, "wake_level": 0.5}


def dac_record(release_clock=90, ready_clock=154, source_at_release=25e-6, sink_at_release=25e-6):
    """int_rst falling at release_clock, and DAC currents that step to 25 uA
    there from their values at release; the source's current is negative, as
    ngspice gives a pmos drain current."""
    time = np.arange(0, (ready_clock + 520) * T, T / 8)
    released = release_clock * T + 0.37 * T
    int_rst = np.where(time < released, VDD, 0.0)
    settled = time > (release_clock + 1) * T
    source = -np.where(settled, 25e-6, source_at_release)
    sink = np.where(settled, 25e-6, sink_at_release)
    return time, int_rst, source, sink, wake_deck(ready_clock * T)


def test_dac_release_known_answer():
    time, int_rst, source, sink, deck = dac_record(source_at_release=24.5e-6, sink_at_release=25.1e-6)
    figures = tracking.dac_release_figures(time, int_rst, source, sink, deck)
    assert figures["dac_source_release_pct"] == pytest.approx(-2.0, abs=0.01)
    assert figures["dac_sink_release_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["dac_release_err_pct"] == pytest.approx(-2.0, abs=0.01)
    assert figures["dac_source_end_a"] == pytest.approx(25e-6)
    assert figures["dac_release_s"] == pytest.approx(90.37 * T, abs=T / 8)


def test_dac_release_takes_the_larger_error_in_both_orders():
    time, int_rst, source, sink, deck = dac_record(source_at_release=25.2e-6, sink_at_release=24.0e-6)
    assert tracking.dac_release_figures(time, int_rst, source, sink, deck)["dac_release_err_pct"] == \
        pytest.approx(-4.0, abs=0.01)
    time, int_rst, source, sink, deck = dac_record(source_at_release=26.0e-6, sink_at_release=24.9e-6)
    assert tracking.dac_release_figures(time, int_rst, source, sink, deck)["dac_release_err_pct"] == \
        pytest.approx(4.0, abs=0.01)


def test_dac_release_after_int_rst_is_first_driven():
    time, int_rst, source, sink, deck = dac_record(sink_at_release=24.0e-6)
    int_rst[0] = 0.0                  # the bridge's output before its first event
    figures = tracking.dac_release_figures(time, int_rst, source, sink, deck)
    assert figures["dac_release_s"] == pytest.approx(90.37 * T, abs=T / 8)
    assert figures["dac_release_err_pct"] == pytest.approx(-4.0, abs=0.01)


def test_dac_release_without_a_release_fails():
    time, int_rst, source, sink, deck = dac_record()
    with pytest.raises(tracking.TrackingError, match="released"):
        tracking.dac_release_figures(time, np.full(time.size, VDD), source, sink, deck)
    with pytest.raises(tracking.TrackingError, match="released"):
        tracking.dac_release_figures(time, np.zeros(time.size), source, sink, deck)


def test_dac_release_record_too_short_fails():
    time, int_rst, source, sink, deck = dac_record()
    keep = time < 600 * T
    with pytest.raises(tracking.TrackingError, match="cover"):
        tracking.dac_release_figures(time[keep], int_rst[keep], source[keep], sink[keep], deck)


def test_dac_release_dead_dac_fails():
    time, int_rst, source, sink, deck = dac_record()
    with pytest.raises(tracking.TrackingError, match="no current"):
        tracking.dac_release_figures(time, int_rst, source, np.zeros(time.size), deck)


def test_measure_wake_needs_the_dac_record(tmp_path):
    ready = 154 * T + 80e-12
    time, bs = waveform([-1] * 154 + pattern(3, 520), 0.0)
    high = np.full_like(time, VDD)
    np.savetxt(tmp_path / "wake.txt", np.column_stack([time, high, high, bs, high, high, high]))
    (tmp_path / "run.log").write_text(f"t_ready = {ready:.9e}\nwake_period_s = {T:.9e}\n"
                                      f"wake_vdd_v = {VDD}\nwake_level = 0.5\n")
    with pytest.raises(tracking.TrackingError, match="wake_dac.txt"):
        tracking.measure_wake(tmp_path)
    dac_time, int_rst, source, sink, _ = dac_record()
    np.savetxt(tmp_path / "wake_dac.txt", np.column_stack([dac_time, int_rst, source]))
    with pytest.raises(tracking.TrackingError, match="columns"):
        tracking.measure_wake(tmp_path)
