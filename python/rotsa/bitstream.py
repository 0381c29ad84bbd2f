# ============================================================================
# bitstream.py  Bitstream mean, SNDR and DC tracking
# ============================================================================

import numpy as np
from scipy.signal import windows

CLOCK_HZ    = 128e6
PERIOD_S    = 1.0 / CLOCK_HZ
BAND_HZ     = 2e6
POINTS      = 2 ** 15
MIN_POINTS  = 1024
DC_BINS     = 4      # bins 0 to 3, the DC main lobe of the window
SIGNAL_BINS = 4      # tone bin +-4, main lobe of the window
FULL_SCALE  = 1.0    # full-scale peak (2 vref differential) is 1 in the +-1 bit scale


class MeasurementError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Bits from a waveform
# ----------------------------------------------------------------------------


def bits_from_waveform(time, value, t0, threshold, period=PERIOD_S, count=None):
    """+-1 bits read at t0 + (n + 0.5) period, 1 where value exceeds threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size == 0:
        raise MeasurementError("empty waveform")
    available = int(np.floor((time[-1] - t0) / period - 0.5)) + 1
    if count is None:
        count = available
    if t0 < time[0] or count < 1 or count > available:
        raise MeasurementError(f"waveform from {time[0]:.4g} s to {time[-1]:.4g} s holds {max(available, 0)} "
                               f"bits after t0 = {t0:.4g} s, {count} requested")
    instants = t0 + (np.arange(count) + 0.5) * period
    return np.where(np.interp(instants, time, value) > threshold, 1, -1).astype(np.int8)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------


def _as_stream(bits, minimum=1):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("empty bitstream")
    if bits.size < minimum:
        raise MeasurementError(f"{bits.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(bits)):
        raise MeasurementError("bitstream holds non-finite values")
    return bits


def mean(bits):
    return float(np.mean(_as_stream(bits)))


def tracking_error_pct(bits, level):
    """|mean - level| in % of full scale (level in the +-1 scale)."""
    return 100.0 * abs(mean(bits) - level) / FULL_SCALE


def worst_tracking_error_pct(cases):
    """Largest tracking error of (bits, level) pairs."""
    cases = list(cases)
    if not cases:
        raise MeasurementError("no tracking cases")
    return max(tracking_error_pct(bits, level) for bits, level in cases)


def spectrum(bits):
    """One-sided power spectrum of the Blackman-Harris windowed stream."""
    bits = _as_stream(bits, MIN_POINTS)
    window = windows.blackmanharris(bits.size, sym=False)
    return np.abs(np.fft.rfft(bits * window)) ** 2


def tone_bin(tone_hz, points, clock_hz=CLOCK_HZ):
    return int(round(tone_hz / clock_hz * points))


def sndr_db(bits, tone_hz=None, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """SNDR in 0 to band_hz, DC bins excluded.

    With no tone_hz the largest in-band bin above the DC bins is the tone.
    """
    bits = _as_stream(bits, MIN_POINTS)
    power = spectrum(bits)
    band = int(np.floor(band_hz / clock_hz * bits.size))
    if band < DC_BINS + 2 * SIGNAL_BINS + 2:
        raise MeasurementError(f"band of {band} bins is too narrow for {bits.size} points")

    if tone_hz is None:
        tone = DC_BINS + int(np.argmax(power[DC_BINS:band + 1]))
    else:
        if not 0 < tone_hz <= band_hz:
            raise MeasurementError(f"tone at {tone_hz:.6g} Hz is outside the band 0 to {band_hz:.6g} Hz")
        tone = tone_bin(tone_hz, bits.size, clock_hz)
    if tone - SIGNAL_BINS < DC_BINS or tone + SIGNAL_BINS > band:
        raise MeasurementError(f"tone bin {tone} overlaps the DC bins or the band edge")

    signal_bins = slice(tone - SIGNAL_BINS, tone + SIGNAL_BINS + 1)
    in_band = power[:band + 1].copy()
    signal = in_band[signal_bins].sum()
    in_band[:DC_BINS] = 0.0
    in_band[signal_bins] = 0.0
    noise = in_band.sum()
    if noise <= 0.0:
        raise MeasurementError("no noise in band")
    return float(10.0 * np.log10(signal / noise))


def amplitude_sweep(measure, start_db, stop_db):
    """measure(amplitude_dbfs) -> SNDR over 1 dB steps; (peak, amplitude, table)."""
    if stop_db < start_db:
        raise MeasurementError("sweep stop below its start")
    amplitudes = np.arange(int(round(start_db)), int(round(stop_db)) + 1)
    table = [(float(amplitude), float(measure(float(amplitude)))) for amplitude in amplitudes]
    amplitude, peak = max(table, key=lambda entry: entry[1])
    return peak, amplitude, table
