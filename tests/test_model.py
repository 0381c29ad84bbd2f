# ============================================================================
# test_model.py  Model parameters, records and agreement arithmetic
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from rotsa import bitstream, model

CASES   = Path(__file__).parent / "cases"
NOMINAL = json.loads((CASES / "blocks_nominal.json").read_text())


# ----------------------------------------------------------------------------
# Fast-loop curve fit
# ----------------------------------------------------------------------------


def test_gm_fit_recovers_known_curve():
    volts = np.linspace(-0.9, 0.9, 33)
    amperes = 4.0e-6 * volts + 1.0e-7 * volts ** 2 - 3.0e-7 * volts ** 3 + 2.0e-8
    g1, g2, g3, g4, g5, offset = model.gm_fit(volts, amperes)
    assert g1 == pytest.approx(4.0e-6, rel=1e-6)
    assert g2 == pytest.approx(1.0e-7, rel=1e-5)
    assert g3 == pytest.approx(-3.0e-7, rel=1e-5)
    assert abs(g4) < 1e-12 and abs(g5) < 1e-12
    assert offset == pytest.approx(2.0e-8, rel=1e-6)


def test_gm_fit_keeps_the_sign():
    volts = np.linspace(-0.9, 0.9, 33)
    assert model.gm_fit(volts, -4.0e-6 * volts)[0] == pytest.approx(-4.0e-6)


@pytest.mark.parametrize("volts, amperes", [
    (np.linspace(-0.9, 0.9, 5), np.zeros(5)),                 # too few points
    (np.linspace(0.1, 0.9, 20), np.zeros(20)),                # one sign of v only
    (np.linspace(-0.9, 0.9, 20), np.zeros(19)),               # lengths differ
    (np.linspace(-0.9, 0.9, 20), np.full(20, np.nan)),        # not finite
])
def test_gm_fit_refuses_bad_curves(volts, amperes):
    with pytest.raises(model.ModelError):
        model.gm_fit(volts, amperes)


# ----------------------------------------------------------------------------
# Parameters and the rc_spread scale
# ----------------------------------------------------------------------------


def test_scale_moves_every_time_constant_and_keeps_k0():
    base = model.parameters(NOMINAL)
    for scale in (0.75, 1.25):
        scaled = model.parameters(NOMINAL, scale=scale)
        for name in ("C1", "C2", "SUM_RFCK0"):
            assert scaled[name] == pytest.approx(base[name] * scale)
        assert scaled["SUM_FN"] == pytest.approx(base["SUM_FN"] / scale)
        assert scaled["SUM_ZETA"] == base["SUM_ZETA"]
        for name in ("RIN", "RG1", "R2", "SUM_RF", "IDAC", "GBW1", "LOOP_DELAY"):
            assert scaled[name] == base[name]
        assert model.k0_dac_volts(scaled) == pytest.approx(model.k0_dac_volts(base))


def test_k0_dac_volts_known_answer():
    parameters = model.parameters(NOMINAL)
    expected = 2 * 50e-6 * 4.6937e-9 / 1.7217e-12
    assert model.k0_dac_volts(parameters) == pytest.approx(expected, rel=1e-9)


def test_loop_delay_is_core_plus_dac():
    parameters = model.parameters(NOMINAL)
    assert parameters["LOOP_DELAY"] == pytest.approx(8.78e-9 + 0.2e-9)
    assert model.parameters(NOMINAL, loop_delay_s=1.3 * model.PERIOD_S)["LOOP_DELAY"] == \
        pytest.approx(1.3 * model.PERIOD_S)


@pytest.mark.parametrize("change", [
    {"rin_ohm": None}, {"c1_f": "1p"}, {"sum_fn_hz": float("inf")}, {"sum_zeta": None}, {"dac_current_a": True},
    {"core_delay_s": 4e-9}, {"core_delay_s": 12e-9},
])
def test_parameters_refuse_missing_or_garbled_figures(change):
    blocks = dict(NOMINAL)
    for key, value in change.items():
        if value is None:
            del blocks[key]
        else:
            blocks[key] = value
    with pytest.raises(model.ModelError):
        model.parameters(blocks)


def test_parameters_refuse_a_bad_scale():
    with pytest.raises(model.ModelError):
        model.parameters(NOMINAL, scale=0.0)


# ----------------------------------------------------------------------------
# Records, peak and DC means
# ----------------------------------------------------------------------------


def _modulated(amplitude, points, flips, seed):
    """First-order 1-bit stream of a 500 kHz tone, with some bits flipped."""
    time = np.arange(points)
    tone = amplitude * np.sin(2 * np.pi * model.TONE_HZ * model.PERIOD_S * time)
    state, bits = 0.0, np.empty(points)
    for index, value in enumerate(tone):
        bit = 1.0 if state >= 0 else -1.0
        state += value - bit
        bits[index] = bit
    generator = np.random.default_rng(seed)
    chosen = generator.choice(points, size=flips, replace=False)
    bits[chosen] *= -1.0
    return bits


def test_peak_sndr_picks_the_better_record_in_either_order():
    clean = {"amplitude": 10 ** (-6 / 20), "bits": _modulated(0.5, 8192, 0, 1)}
    noisy = {"amplitude": 10 ** (-3 / 20), "bits": _modulated(0.7, 8192, 400, 2)}
    for records in ([clean, noisy], [noisy, clean]):
        peak, dbfs, table = model.peak_sndr(records)
        assert dbfs == pytest.approx(-6.0)
        assert peak == pytest.approx(bitstream.sndr_db(clean["bits"], tone_hz=model.TONE_HZ))
        assert len(table) == 2


def test_dc_means_use_both_windows():
    bits = np.full(64 + 512 + 64 + 512, -1.0)
    bits[64:64 + 512] = 1.0
    bits[64:64 + 128] = -1.0                      # +0.5 mean in the first window
    bits[64 + 512 + 64:64 + 512 + 64 + 128] = 1.0  # -0.5 mean in the second
    assert model.dc_means(bits) == (pytest.approx(0.5), pytest.approx(-0.5))


def test_dc_means_refuse_a_short_record():
    with pytest.raises(model.ModelError):
        model.dc_means(np.ones(1000))


def test_read_records_parses_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0110 0.5 0.1 0.2 0.3\n")
    record = model.read_records(good)[0]
    assert list(record["bits"]) == [-1.0, 1.0, 1.0, -1.0]
    assert record["amplitude"] == 0.5 and record["v"] == 0.3
    for text in ("0120 0.5 0.1 0.2 0.3\n", "0110 0.5 0.1 0.2\n", "0110 a 0.1 0.2 0.3\n", ""):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_records(bad)
    with pytest.raises(model.ModelError):
        model.read_records(tmp_path / "missing.txt")


# ----------------------------------------------------------------------------
# Agreement with the transistors
# ----------------------------------------------------------------------------


def test_agreement_takes_the_worse_sign_in_either_order():
    assert model.agreement_pct((0.50, -0.49), (0.497, -0.497)) == pytest.approx(0.7)
    assert model.agreement_pct((0.49, -0.50), (0.497, -0.497)) == pytest.approx(0.7)
    with pytest.raises(model.ModelError):
        model.agreement_pct((0.5,), (0.5, -0.5))


def test_transistor_means_parse_ngspice_lines():
    from rotsa import ngspice
    text = "mean_pos            =  4.960938e-01\nmean_neg = -4.98e-01 from= 1e-9\n"
    assert ngspice.parse_figures(text, ["mean_pos", "mean_neg"]) == {"mean_pos": 0.4960938, "mean_neg": -0.498}
    with pytest.raises(ngspice.SpiceError):
        ngspice.parse_figures("mean_pos = 0.5\n", ["mean_pos", "mean_neg"])
    with pytest.raises(ngspice.SpiceError):
        ngspice.parse_figures("mean_pos = failed\nmean_neg = 1\n", ["mean_pos", "mean_neg"])


def test_transistor_run_needs_signoffs_start_up_file(tmp_path, monkeypatch):
    from rotsa import blocks
    corner = blocks.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 25.0)
    corner.header.write_text("* header\n")
    corner.netlist.write_text(".subckt core a b\n.ends\n")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(model.ModelError, match="start-up file"):
        model.transistor_dc(tmp_path / "run", corner)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "nowhere"))
    with pytest.raises(model.ModelError, match="start-up file"):
        model.transistor_dc(tmp_path / "run", corner)


# ----------------------------------------------------------------------------
# The model itself
# ----------------------------------------------------------------------------


def test_model_tracks_both_dc_signs(tmp_path):
    parameters = model.parameters(NOMINAL)
    parameters["NOISE_VRMS"] = 0.0
    positive, negative = model.dc_record(model.build(tmp_path, parameters), tmp_path / "dc.txt")
    assert positive == pytest.approx(0.5, abs=0.01)
    assert negative == pytest.approx(-0.5, abs=0.01)
