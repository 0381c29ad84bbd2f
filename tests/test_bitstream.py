# ============================================================================
# test_bitstream.py  Bitstream measurement against synthetic cases
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import bitstream, ngspice  # noqa: E402
from rotsa.bitstream import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1.0 / 128e6

# values from tests/cases/make_cases.py
WAVE_T0 = 3e-9
NOISE_SCALE = 2 ** 14
TONE_AMPLITUDE = 0.5
NOISE_SIGMA = 0.0064


def wave():
    """Time and bits of wave.wrdata, whose first waveform is the clock."""
    time, (clock, value) = ngspice.read_wrdata(CASES / "wave.wrdata", count=2)
    return time, value


def load_bits(name):
    text = (CASES / name).read_text().strip()
    return np.array([1 if char == "1" else -1 for char in text], dtype=np.int8)


# ----------------------------------------------------------------------------
# Density and tracking
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name, level", [("dc_pos.bits", 0.3), ("dc_neg.bits", -0.55)])
def test_mean_of_first_order_stream(name, level):
    # a first-order loop's mean over N bits is within 2/N of its input
    assert bitstream.mean(load_bits(name)) == pytest.approx(level, abs=2.0 / 4096)


def test_tracking_error_in_percent_of_full_scale():
    bits = load_bits("dc_pos.bits")
    assert bitstream.tracking_error_pct(bits, 0.3) < 0.05
    # +0.3 read against +0.2 is 0.1 of the full-scale peak of 1, so 10% FS
    assert bitstream.tracking_error_pct(bits, 0.2) == pytest.approx(10.0, abs=0.1)
    assert bitstream.tracking_error_pct(bits, -0.3) == pytest.approx(60.0, abs=0.1)


def test_worst_tracking_error_either_order():
    good = (load_bits("dc_pos.bits"), 0.3)
    bad = (load_bits("dc_neg.bits"), -0.45)
    assert bitstream.worst_tracking_error_pct([good, bad]) == pytest.approx(10.0, abs=0.1)
    assert bitstream.worst_tracking_error_pct([bad, good]) == pytest.approx(10.0, abs=0.1)


def test_worst_tracking_error_needs_cases():
    with pytest.raises(MeasurementError):
        bitstream.worst_tracking_error_pct([])


# ----------------------------------------------------------------------------
# Waveform reading and sampling
# ----------------------------------------------------------------------------


def test_bits_from_waveform_match_stream():
    time, value = wave()
    bits = bitstream.bits_from_waveform(time, value, WAVE_T0, threshold=0.9)
    expected = load_bits("wave.bits")
    assert bits.size == expected.size
    assert np.array_equal(bits, expected)


def test_bits_are_positive_high():
    time, value = wave()
    bits = bitstream.bits_from_waveform(time, value, WAVE_T0, threshold=0.9)
    assert bitstream.mean(bits) == pytest.approx(0.3, abs=2.0 / 256)


def test_sampling_instant_is_mid_clock():
    # a start one clock late drops the first bit
    time, value = wave()
    bits = bitstream.bits_from_waveform(time, value, WAVE_T0 + PERIOD, threshold=0.9, count=100)
    assert np.array_equal(bits, load_bits("wave.bits")[1:101])


def test_too_few_samples_raises():
    time, (clock, value) = ngspice.read_wrdata(CASES / "short.wrdata", count=2)
    with pytest.raises(MeasurementError, match="requested"):
        bitstream.bits_from_waveform(time, value, WAVE_T0, threshold=0.9, count=bitstream.POINTS)


def test_empty_waveform_raises():
    with pytest.raises(MeasurementError):
        bitstream.bits_from_waveform([], [], 0.0, threshold=0.9)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------


def test_tone_bin():
    assert bitstream.tone_bin(500e3, 2 ** 15) == 128
    assert bitstream.tone_bin(500e3, 2 ** 13) == 32


def test_sndr_of_tone_in_known_noise():
    samples = np.load(CASES / "tone_noise.npy") / NOISE_SCALE
    noise_bins = 513 - bitstream.DC_BINS - (2 * bitstream.SIGNAL_BINS + 1)
    noise = NOISE_SIGMA ** 2 * noise_bins / (samples.size / 2)
    expected = 10 * np.log10(TONE_AMPLITUDE ** 2 / 2 / noise)
    assert bitstream.sndr_db(samples, tone_hz=500e3) == pytest.approx(expected, abs=0.5)


def test_sndr_finds_tone_by_itself():
    samples = np.load(CASES / "tone_noise.npy") / NOISE_SCALE
    assert bitstream.sndr_db(samples) == bitstream.sndr_db(samples, tone_hz=500e3)


def test_sndr_of_tone_and_spur_excludes_dc():
    # the spur is 40 dB under the tone; 0.3 of DC leaks into bins 0 to 3 only
    samples = np.load(CASES / "tone_spur.npy")
    assert bitstream.sndr_db(samples, tone_hz=500e3) == pytest.approx(40.0, abs=0.01)


def test_sndr_is_sign_and_offset_free():
    samples = np.load(CASES / "tone_spur.npy")
    assert bitstream.sndr_db(-samples, tone_hz=500e3) == pytest.approx(40.0, abs=0.01)


def test_sndr_tone_outside_band_raises():
    samples = np.load(CASES / "tone_noise.npy") / NOISE_SCALE
    with pytest.raises(MeasurementError, match="outside the band"):
        bitstream.sndr_db(samples, tone_hz=3e6)
    with pytest.raises(MeasurementError, match="outside the band"):
        bitstream.sndr_db(samples, tone_hz=0.0)


def test_sndr_too_few_samples_raises():
    with pytest.raises(MeasurementError, match="at least"):
        bitstream.sndr_db(load_bits("wave.bits"))


def test_sndr_empty_raises():
    with pytest.raises(MeasurementError, match="empty"):
        bitstream.sndr_db([])


# ----------------------------------------------------------------------------
# Amplitude sweep
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("table, peak, amplitude", [
    ({-3: 40.0, -2: 45.0, -1: 44.0}, 45.0, -2.0),
    ({-3: 46.0, -2: 45.0, -1: 44.0}, 46.0, -3.0),
    ({-3: 44.0, -2: 45.0, -1: 46.0}, 46.0, -1.0),
])
def test_sweep_returns_peak_either_order(table, peak, amplitude):
    found, at, steps = bitstream.amplitude_sweep(lambda level: table[int(level)], -3, -1)
    assert (found, at) == (peak, amplitude)
    assert [step[0] for step in steps] == [-3.0, -2.0, -1.0]


def test_sweep_on_a_measured_tone():
    samples = np.load(CASES / "tone_spur.npy")
    spur = samples - 0.3 - 0.5 * np.sin(2 * np.pi * 16 * np.arange(samples.size) / samples.size)

    def measure(level):
        tone = 10 ** (level / 20) * np.sin(2 * np.pi * 16 * np.arange(samples.size) / samples.size)
        return bitstream.sndr_db(tone + spur, tone_hz=500e3)

    found, at, _ = bitstream.amplitude_sweep(measure, -12, 0)
    assert at == 0.0
    assert found == pytest.approx(20 * np.log10(1.0 / 0.005), abs=0.01)


def test_sweep_backwards_raises():
    with pytest.raises(MeasurementError):
        bitstream.amplitude_sweep(lambda level: 0.0, 0, -3)
