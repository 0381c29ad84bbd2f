# ============================================================================
# tracking.py  DC tracking of the dc and wake benches from their bitstreams
# ============================================================================
# Each deck writes v(bs) to a wrdata file and prints its windows, period,
# supply and input level in its log. The bits are read at mid-period, as a
# decimation filter reads them. The mean of the bs waveform is not used: the
# retiming flip-flop's output falls 80 ps to 170 ps later after the clock
# than it rises, and each transition adds that difference to the time at
# high (doc/design_notes.rst, 4.14).

import argparse
import sys
from pathlib import Path

import numpy as np

from . import bitstream, ngspice

CLOCKS       = 512               # bits in each window, as the specification names
FIRST_CLOCKS = 128               # wake bench: the first part of its window, a diagnostic
RELEASE_CLOCKS = 4               # wake bench: DAC current averaged before int_rst falls
FINAL_CLOCKS = (384, 512)        # and over these clocks after ready, its final value
DC_NAMES     = ("dc_window_pos_s", "dc_window_neg_s", "dc_period_s", "dc_vdd_v", "dc_level")
WAKE_NAMES   = ("t_ready", "wake_period_s", "wake_vdd_v", "wake_level")


class TrackingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------


def deck_values(text, names):
    """The last value that the deck's log prints as 'name = value' for each name."""
    try:
        return ngspice.parse_figures(text, list(names))
    except ngspice.SpiceError as error:
        raise TrackingError(f"deck's log: {error}") from None


def _checked(values, period, vdd, level):
    if values[period] <= 0 or values[vdd] <= 0:
        raise TrackingError("the deck's period and supply must be positive")
    if not 0 < values[level] <= 1:
        raise TrackingError(f"input level {values[level]} is not within (0, 1] of full scale")


def read_columns(path, count):
    """Time and count waveforms of a wrdata file written with one scale."""
    try:
        return ngspice.read_wrdata(path, count=count)
    except ngspice.SpiceError as error:
        raise TrackingError(str(error)) from None


def _bits(time, value, start, deck, period, vdd, count, what):
    try:
        return bitstream.bits_from_waveform(time, value, start, deck[vdd] / 2,
                                            period=deck[period], count=count)
    except bitstream.MeasurementError as error:
        raise TrackingError(f"{what}: {error}") from None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def dc_figures(time, value, deck):
    """Bitstream means of the dc bench's two windows, +level then -level, and
    their errors in % FS."""
    _checked(deck, "dc_period_s", "dc_vdd_v", "dc_level")
    if not deck["dc_window_pos_s"] < deck["dc_window_neg_s"]:
        raise TrackingError("the positive window must come first")
    pos = _bits(time, value, deck["dc_window_pos_s"], deck, "dc_period_s", "dc_vdd_v", CLOCKS, "positive window")
    neg = _bits(time, value, deck["dc_window_neg_s"], deck, "dc_period_s", "dc_vdd_v", CLOCKS, "negative window")
    level = deck["dc_level"]
    error_pos = bitstream.tracking_error_pct(pos, level)
    error_neg = bitstream.tracking_error_pct(neg, -level)
    return {
        "mean_pos":       bitstream.mean(pos),
        "mean_neg":       bitstream.mean(neg),
        "err_pos_pct_fs": error_pos,
        "err_neg_pct_fs": error_neg,
        "err_pct_fs":     max(error_pos, error_neg),
    }


def wake_figures(time, value, deck):
    """Tracking error over the 512 clocks from the rise of ready, and over the
    first 128 of them, in % FS."""
    _checked(deck, "wake_period_s", "wake_vdd_v", "wake_level")
    start, level = deck["t_ready"], deck["wake_level"]
    track = _bits(time, value, start, deck, "wake_period_s", "wake_vdd_v", CLOCKS, "window after ready")
    return {
        "track_mean":        bitstream.mean(track),
        "track_err_pct_fs":  bitstream.tracking_error_pct(track, level),
        "first_err_pct_fs":  bitstream.tracking_error_pct(track[:FIRST_CLOCKS], level),
    }


def _window_mean(time, value, start, stop):
    """Mean of a piecewise-linear waveform over start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, np.asarray(value, dtype=float))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def dac_release_figures(time, int_rst, source, sink, deck):
    """The DAC source's and sink's currents over the clocks before int_rst
    falls, against their mean late in the tracking window, in %. The figure
    is the larger error of the two, by size."""
    _checked(deck, "wake_period_s", "wake_vdd_v", "wake_level")
    period = deck["wake_period_s"]
    time, int_rst = np.asarray(time, dtype=float), np.asarray(int_rst, dtype=float)
    # The sequencer's bridge drives int_rst only after the first time step,
    # so the record may open with int_rst low for a few ps before it is held.
    high = int_rst > deck["wake_vdd_v"] / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    held = 0 if high[0] else (rises[0] + 1 if rises.size else None)
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    falls = falls[falls >= held] if held is not None else falls[:0]
    if falls.size == 0:
        raise TrackingError("int_rst is never held and then released")
    index = falls[0]
    released = time[index] + (time[index + 1] - time[index]) * \
        (int_rst[index] - deck["wake_vdd_v"] / 2) / (int_rst[index] - int_rst[index + 1])
    before = (released - RELEASE_CLOCKS * period, released)
    final = tuple(deck["t_ready"] + clocks * period for clocks in FINAL_CLOCKS)
    if before[0] < time[0] or final[1] > time[-1]:
        raise TrackingError("the record does not cover the release and the end of the window")
    figures = {"dac_release_s": released}
    for name, current in (("source", source), ("sink", sink)):
        at_release = abs(_window_mean(time, current, *before))
        at_end = abs(_window_mean(time, current, *final))
        if at_end <= 0:
            raise TrackingError(f"the DAC {name} carries no current at the end of the window")
        figures[f"dac_{name}_end_a"] = at_end
        figures[f"dac_{name}_release_pct"] = 100 * (at_release / at_end - 1)
    figures["dac_release_err_pct"] = max((figures["dac_source_release_pct"], figures["dac_sink_release_pct"]),
                                         key=abs)
    return figures


def _log(folder, log):
    path = Path(folder) / log
    if not path.is_file():
        raise TrackingError(f"{path}: no such log")
    return path.read_text(errors="replace")


def measure_dc(folder, waveform="bs.txt", log="run.log"):
    deck = deck_values(_log(folder, log), DC_NAMES)
    time, (value,) = read_columns(Path(folder) / waveform, 1)
    return dc_figures(time, value, deck)


def measure_wake(folder, waveform="wake.txt", log="run.log", dac="wake_dac.txt"):
    deck = deck_values(_log(folder, log), WAKE_NAMES)
    # wake.txt: pd, ready, bs, x1, x2, supply current
    time, columns = read_columns(Path(folder) / waveform, 6)
    figures = wake_figures(time, columns[2], deck)
    # wake_dac.txt: int_rst, DAC source and sink currents
    time, columns = read_columns(Path(folder) / dac, 3)
    figures.update(dac_release_figures(time, *columns, deck))
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC tracking of the dc and wake benches from their bitstreams")
    parser.add_argument("bench", choices=("dc", "wake"))
    parser.add_argument("folder", help="the run's folder, with run.log and the bench's wrdata file")
    arguments = parser.parse_args(argv)
    try:
        values = (measure_dc if arguments.bench == "dc" else measure_wake)(arguments.folder)
    except TrackingError as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
