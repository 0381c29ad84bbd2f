# ============================================================================
# plots.py  Datasheet curves from model and transistor runs
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from . import bitstream, model, ngspice


def _axes(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    return plt, figure, axes


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Peak SNDR against amplitude, from sndr bench run folders
# ----------------------------------------------------------------------------


def sndr_curve(runs, path):
    """runs: [(label, run folder holding sine.txt)]."""
    plt, figure, axes = _axes("Model SNDR in 2 MHz, 500 kHz tone, 32768 points",
                              "Input amplitude (dBFS)", "SNDR (dB)")
    for label, folder in runs:
        _, _, table = model.peak_sndr(model.read_records(Path(folder) / "sine.txt"))
        levels, values = zip(*table)
        axes.plot(levels, values, marker="o", markersize=3, label=label)
    axes.axhline(56, color="gray", linestyle="--", linewidth=0.8, label="limit 56 dB")
    axes.legend(fontsize=8)
    _save(plt, figure, path)


# ----------------------------------------------------------------------------
# DC tracking against input level, on the model
# ----------------------------------------------------------------------------

DC_LEVELS = np.round(np.arange(-0.9, 0.901, 0.1), 2)


def dc_sweep(blocks_file, run_dir):
    """Bitstream mean error over 512 clocks after 64 at each DC level (model)."""
    parameters = model.parameters(model.read_blocks(blocks_file))
    binary = model.build(run_dir, parameters)
    errors = []
    for level in DC_LEVELS:
        records = model.run(binary, Path(run_dir) / f"dc_{level:+.2f}.txt",
                            [f"+clocks={model.DC_CLOCKS}", f"+settle={model.DC_SETTLE}",
                             f"+dc={level}", f"+reset_clocks={model.DC_RELEASE}"])
        errors.append(100.0 * (records[0]["bits"].mean() - level) / bitstream.FULL_SCALE)
    return DC_LEVELS, np.array(errors)


def dc_curve(levels, errors, transistor_points, path):
    plt, figure, axes = _axes("DC tracking, 512 clocks after 64",
                              "Input (FS)", "Mean - input (% FS)")
    axes.plot(levels, errors, marker="o", markersize=3, label="model, tt")
    if transistor_points:
        x, y = zip(*transistor_points)
        axes.plot(x, y, linestyle="none", marker="s", color="black", label="transistors, tt")
    axes.axhline(2, color="gray", linestyle="--", linewidth=0.8)
    axes.axhline(-2, color="gray", linestyle="--", linewidth=0.8, label="limit +-2% FS at +-0.5 FS")
    axes.legend(fontsize=8)
    _save(plt, figure, path)


# ----------------------------------------------------------------------------
# Wake-up waveform, from the wake bench's wrdata file
# ----------------------------------------------------------------------------


def wake_curve(wrdata, path, stop_us=2.0):
    # wake.txt: pd, ready, bs, x1, x2, supply current
    time, columns = ngspice.read_wrdata(wrdata, count=6)
    kept = time <= stop_us * 1e-6
    time = time[kept]
    pd, ready, bs, x1, x2, current = (column[kept] for column in columns)

    # supply current averaged over one clock, on a uniform grid
    grid = np.arange(time[0], time[-1], model.PERIOD_S / 20)
    averaged = np.convolve(np.interp(grid, time, -current), np.ones(20) / 20, mode="valid")
    grid = grid[10:10 + averaged.size]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    axes[0].set_title("Wake-up at tt, +0.5 FS input (extracted core)", fontsize=10)
    axes[0].plot(time * 1e6, pd, label="pd", linewidth=0.9)
    axes[0].plot(time * 1e6, ready, label="ready", linewidth=0.9)
    axes[0].set_ylabel("V")
    axes[1].plot(time * 1e6, x1, label="x1", linewidth=0.6)
    axes[1].plot(time * 1e6, x2, label="x2", linewidth=0.6)
    axes[1].set_ylabel("Differential (V)")
    axes[2].plot(grid * 1e6, averaged * 1e3, color="black", linewidth=0.8)
    axes[2].set_ylabel("Supply (mA)")
    axes[2].set_xlabel("Time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8, loc="center right")
    axes[1].legend(fontsize=8, loc="upper right")
    _save(plt, figure, path)


# ----------------------------------------------------------------------------
# Bitstream spectra, transistors against the model
# ----------------------------------------------------------------------------


def _dbfs(bits):
    power = bitstream.spectrum(bits)
    window = bitstream.windows.blackmanharris(len(bits), sym=False)
    reference = (np.sum(window) / 2) ** 2
    frequency = np.arange(power.size) * bitstream.CLOCK_HZ / len(bits)
    return frequency[1:] / 1e6, 10 * np.log10(power[1:] / reference + 1e-30)


def spectra_curve(corners, path):
    """corners: [(name, transistor wrdata, model record)], 4096-point records."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(len(corners), 1, figsize=(6, 2.6 * len(corners)), sharex=True)
    axes = np.atleast_1d(axes)
    for axis, (name, wrdata, record) in zip(axes, corners):
        time, (value,) = ngspice.read_wrdata(wrdata, count=1)
        transistor = bitstream.bits_from_waveform(time, value, TRANSISTOR_T0, TRANSISTOR_THRESHOLD,
                                                  count=SPECTRUM_POINTS)
        modelled = model.read_records(record)[0]["bits"]
        if modelled.size != SPECTRUM_POINTS:
            raise model.ModelError(f"{record}: {modelled.size} bits, {SPECTRUM_POINTS} expected")
        for bits, label, width in ((transistor, "transistors", 0.7), (modelled, "model", 0.5)):
            sndr = bitstream.sndr_db(bits, tone_hz=model.TONE_HZ)
            axis.semilogx(*_dbfs(bits), linewidth=width, label=f"{label}, {sndr:.1f} dB")
        axis.axvline(bitstream.BAND_HZ / 1e6, color="gray", linestyle="--", linewidth=0.8)
        axis.set_ylim(-130, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(f"{name}, -6 dBFS 500 kHz, 4096 points, SNDR in 2 MHz", fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=8, loc="lower right")
    axes[-1].set_xlabel("Frequency (MHz)")
    _save(plt, figure, path)


TRANSISTOR_T0        = 6.25e-7     # first bit of benches/main.sp's record
TRANSISTOR_THRESHOLD = 0.9
SPECTRUM_POINTS      = 4096


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.plots")
    commands = parser.add_subparsers(dest="plot", required=True)
    sndr = commands.add_parser("sndr", help="SNDR against amplitude from sndr run folders")
    sndr.add_argument("runs", nargs="+", help="LABEL=FOLDER")
    sndr.add_argument("--png", required=True)
    dc = commands.add_parser("dc", help="DC tracking against input level on the model")
    dc.add_argument("--blocks", required=True)
    dc.add_argument("--out", required=True)
    dc.add_argument("--transistor", action="append", default=[], metavar="LEVEL=ERROR_PCT")
    dc.add_argument("--png", required=True)
    spectra = commands.add_parser("spectra", help="main bench's spectra, transistors against the model")
    spectra.add_argument("corners", nargs="+", help="NAME=TRANSISTOR_WRDATA,MODEL_RECORD")
    spectra.add_argument("--png", required=True)
    wake = commands.add_parser("wake", help="wake-up waveform from the wake bench")
    wake.add_argument("wrdata")
    wake.add_argument("--png", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.plot == "sndr":
            runs = [entry.split("=", 1) for entry in arguments.runs]
            if any(len(entry) != 2 for entry in runs):
                raise model.ModelError("runs are LABEL=FOLDER")
            sndr_curve(runs, arguments.png)
        elif arguments.plot == "dc":
            points = [tuple(float(part) for part in entry.split("=", 1)) for entry in arguments.transistor]
            levels, errors = dc_sweep(arguments.blocks, arguments.out)
            for level, error in zip(levels, errors):
                print(f"  {level:+.2f} FS  {error:+.3f} % FS")
            dc_curve(levels, errors, points, arguments.png)
        elif arguments.plot == "spectra":
            corners = []
            for entry in arguments.corners:
                name, _, files = entry.partition("=")
                parts = files.split(",")
                if not name or len(parts) != 2:
                    raise model.ModelError("corners are NAME=TRANSISTOR_WRDATA,MODEL_RECORD")
                corners.append((name, *parts))
            spectra_curve(corners, arguments.png)
        else:
            wake_curve(arguments.wrdata, arguments.png)
    except (model.ModelError, bitstream.MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
