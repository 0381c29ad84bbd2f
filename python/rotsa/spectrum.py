# ============================================================================
# spectrum.py  Bitstream spectrum plot and SNDR
# ============================================================================

import argparse
import sys

import numpy as np

from . import bitstream, ngspice


def plot(bits, sndr, path, clock_hz=bitstream.CLOCK_HZ):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = bitstream.spectrum(bits)
    window = bitstream.windows.blackmanharris(len(bits), sym=False)
    # full-scale sine (amplitude 1) reads 0 dBFS at its peak bin
    reference = (np.sum(window) / 2) ** 2
    frequency = np.arange(power.size) * clock_hz / len(bits)
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.semilogx(frequency[1:] / 1e6, 10 * np.log10(power[1:] / reference + 1e-30), linewidth=0.6)
    axes.axvline(bitstream.BAND_HZ / 1e6, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-160, 10)
    axes.set_title(f"Bitstream spectrum, {len(bits)} points, SNDR {sndr:.1f} dB in 2 MHz")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.spectrum",
                                     description="SNDR and spectrum of a bitstream waveform (ngspice wrdata)")
    parser.add_argument("wrdata", help="wrdata file written with one scale")
    parser.add_argument("--column", type=int, default=0, help="waveform of the bitstream, counted after the time")
    parser.add_argument("--t0", type=float, required=True, help="clock edge of the first bit, s")
    parser.add_argument("--threshold", type=float, required=True, help="logic threshold, V")
    parser.add_argument("--points", type=int, default=bitstream.POINTS)
    parser.add_argument("--tone", type=float, default=None, help="tone frequency, Hz")
    parser.add_argument("--png", default="spectrum.png")
    arguments = parser.parse_args(argv)

    try:
        time, waveforms = ngspice.read_wrdata(arguments.wrdata)
        if not 0 <= arguments.column < len(waveforms):
            raise bitstream.MeasurementError(f"{arguments.wrdata}: no waveform {arguments.column}")
        value = waveforms[arguments.column]
        bits = bitstream.bits_from_waveform(time, value, arguments.t0, arguments.threshold,
                                            count=arguments.points)
        sndr = bitstream.sndr_db(bits, tone_hz=arguments.tone)
    except (OSError, bitstream.MeasurementError, ngspice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.2f}")
    plot(bits, sndr, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
