#!/usr/bin/env python3
# ============================================================================
# make_cases.py  Generates the synthetic test cases
# ============================================================================
# Every file at the top level of tests/cases except this one is written by
# this script, with fixed seeds. Rerun it from anywhere: python3
# tests/cases/make_cases.py. The folders flow_run and routed hold hand-written
# flow reports and netlists.

from pathlib import Path

import numpy as np

HERE   = Path(__file__).resolve().parent
PERIOD = 1.0 / 128e6
VDD    = 1.8

# ----------------------------------------------------------------------------
# Case parameters (the tests use the same numbers)
# ----------------------------------------------------------------------------

DC_LEVELS       = {"dc_pos": 0.3, "dc_neg": -0.55}
DC_BITS         = 4096
WAVE_LEVEL      = 0.3
WAVE_BITS       = 256
WAVE_T0         = 3e-9
WAVE_EDGE       = 100e-12
TONE_POINTS     = 2 ** 15
TONE_BIN        = 128            # 500 kHz at 128 MS/s
TONE_AMPLITUDE  = 0.5
NOISE_SIGMA     = 0.0064
NOISE_SEED      = 7
NOISE_SCALE     = 2 ** 14        # int16 counts per unit
SPUR_POINTS     = 2 ** 12
SPUR_TONE_BIN   = 16             # 500 kHz
SPUR_BIN        = 24             # tone + 8, wholly outside the signal bins
SPUR_AMPLITUDE  = 0.005
SPUR_DC         = 0.3
LOGIC_FAILURES  = 3              # count in the sequencer bench's log
LOGIC_COUNT     = 2              # count printed by the stand-in bench


def first_order(level, count):
    """+-1 stream of a first-order modulator at a DC level."""
    state, bits = 0.0, np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = 1 if state >= 0.0 else -1
        bits[n] = bit
        state += level - bit
    return bits


def write_bits(path, bits):
    path.write_text("".join("1" if bit > 0 else "0" for bit in bits) + "\n")


def waveform(bits):
    """Rail-to-rail waveform with linear edges, one bit per clock after WAVE_T0."""
    times, values = [0.0], [0.0]
    level = 0.0
    for n, bit in enumerate(bits):
        target = VDD if bit > 0 else 0.0
        start = WAVE_T0 + n * PERIOD
        times += [start, start + WAVE_EDGE]
        values += [level, target]
        level = target
    times.append(WAVE_T0 + len(bits) * PERIOD)
    values.append(level)
    return np.array(times), np.array(values)


def write_wrdata(path, time, columns, names=None):
    """As ngspice writes with wr_singlescale, and with wr_vecnames where names are given."""
    lines = []
    if names:
        lines.append(" " + "".join(f"{name:<16s}" for name in names))
    for index, moment in enumerate(time):
        lines.append(f" {moment: .8e} " + "".join(f"{column[index]: .8e} " for column in columns))
    path.write_text("\n".join(lines) + "\n")


def main():
    # streams of known density
    for name, level in DC_LEVELS.items():
        write_bits(HERE / f"{name}.bits", first_order(level, DC_BITS))

    # bit waveform, clock first and bits second
    bits = first_order(WAVE_LEVEL, WAVE_BITS)
    time, value = waveform(bits)
    clock = np.where(((time - WAVE_T0) / PERIOD) % 1.0 < 0.5, VDD, 0.0)
    write_wrdata(HERE / "wave.wrdata", time, [clock, value])
    write_wrdata(HERE / "wave_names.wrdata", time, [value], names=["time", "v(bs)"])
    write_bits(HERE / "wave.bits", bits)

    # malformed waveforms
    (HERE / "empty.wrdata").write_text("")
    text = (HERE / "wave.wrdata").read_text().splitlines()
    text[40] = " 1.2e-08 1.8 nan?"
    (HERE / "garbled.wrdata").write_text("\n".join(text[:80]) + "\n")
    short = (HERE / "wave.wrdata").read_text().splitlines()[:12]
    (HERE / "short.wrdata").write_text("\n".join(short) + "\n")

    # tone in white noise of known power, stored as int16
    rng = np.random.default_rng(NOISE_SEED)
    n = np.arange(TONE_POINTS)
    signal = TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * n / TONE_POINTS)
    noisy = signal + rng.normal(0.0, NOISE_SIGMA, TONE_POINTS)
    np.save(HERE / "tone_noise.npy", np.round(noisy * NOISE_SCALE).astype(np.int16))

    # tone, DC and one spur, no noise
    n = np.arange(SPUR_POINTS)
    spurred = (SPUR_DC + TONE_AMPLITUDE * np.sin(2 * np.pi * SPUR_TONE_BIN * n / SPUR_POINTS)
               + SPUR_AMPLITUDE * np.cos(2 * np.pi * SPUR_BIN * n / SPUR_POINTS))
    np.save(HERE / "tone_spur.npy", spurred)

    # sequencer bench logs: one good, one garbled, one with two counts
    fails = [f"FAIL {100.0 * (n + 1):12.4f} ns  release: seq.ready is 1 at the clock, expected 0"
             for n in range(LOGIC_FAILURES)]
    (HERE / "logic_bench.log").write_text("\n".join(
        ["seq_random starts with release_sync 10, count 19, int_rst 0, ready 1", *fails,
         f"failures = {LOGIC_FAILURES}", "tb.sv:1: $finish called at 100 (1fs)"]) + "\n")
    (HERE / "logic_garbled.log").write_text("\n".join([*fails, "failures = three"]) + "\n")
    (HERE / "logic_twice.log").write_text("\n".join(["failures = 0", "failures = 1"]) + "\n")

    # stand-in benches for the runner: a count, a fatal stop and no count
    for name, body in (("logic_count", f'$display("failures = {LOGIC_COUNT}");'),
                       ("logic_fatal", '$display("failures = 0");\n    $fatal(1, "stopped");'),
                       ("logic_silent", '$display("no count");')):
        (HERE / f"{name}.sv").write_text(
            f"module {name};\n  initial begin\n    {body}\n    $finish;\n  end\nendmodule\n")


if __name__ == "__main__":
    main()
