# ============================================================================
# powerdown.py  Power-down supply current with the sequencer's cells
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from . import blocks, cputime, ngspice

ROOT       = Path(__file__).resolve().parents[2]
LOOP_DECK  = ROOT / "benches" / "pd.sp"
SEQ_DECK   = ROOT / "benches" / "pd_seq.sp"

TIMING     = ("pd_period_s", "pd_release_s", "pd_rise_s", "pd_stop_s")
WINDOW_S   = (1e-6, 5e-6)    # after pd rises
CONV_FROM  = 114             # clocks after the release, as ready rises
AGREE      = 0.5             # clocks between the RTL's and the cells' outputs
LOW, HIGH  = 0.1, 0.9        # share of vdd for a held 0 and 1
REPLAY_V   = 0.03            # cells' drive against the recorded one
DRIVE_V    = 0.02            # corners of the replayed drive against the record


class PowerDownError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------------


def rising_edges(time, value, level, start, stop):
    """Number of upward crossings of level in start < t <= stop."""
    edges = blocks.crossings(time, value, level, rising=True)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def one_crossing(time, value, level, rising, start, stop, name):
    """The single crossing of level in start to stop; none or several is an error."""
    found = blocks.crossings(time, value, level, rising=rising)
    found = found[(found >= start) & (found <= stop)]
    if found.size != 1:
        edge = "rise" if rising else "fall"
        raise PowerDownError(f"{name}: {found.size} {edge}s between {start:.4g} s and {stop:.4g} s, one expected")
    return float(found[0])


def held(time, value, start, stop, low, high, name):
    """Raise unless value stays within low to high over start to stop."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise PowerDownError(f"{name}: no samples between {start:.4g} s and {stop:.4g} s")
    lowest, highest = float(value[inside].min()), float(value[inside].max())
    if lowest < low or highest > high:
        raise PowerDownError(f"{name} leaves {low:.3g} V to {high:.3g} V between {start:.4g} s and "
                             f"{stop:.4g} s ({lowest:.3g} V to {highest:.3g} V)")


def mean(time, value, start, stop):
    try:
        return blocks.window_mean(time, value, start, stop)
    except blocks.BlocksError as error:
        raise PowerDownError(str(error)) from None


def corners(time, value, tolerance):
    """Indices of the fewest samples, first and last included, whose straight
    joins stay within tolerance of every sample between them."""
    def fits(start, stop):
        inner = slice(start + 1, stop)
        line = value[start] + (value[stop] - value[start]) * (time[inner] - time[start]) / (time[stop] - time[start])
        return bool(np.all(np.abs(value[inner] - line) <= tolerance))

    kept, start, last = [0], 0, len(time) - 1
    while start < last:
        reach = 1
        while start + 2 * reach <= last and fits(start, start + 2 * reach):
            reach *= 2
        low, high = start + reach, min(start + 2 * reach, last + 1)
        while high - low > 1:
            middle = (low + high) // 2
            if fits(start, middle):
                low = middle
            else:
                high = middle
        kept.append(low)
        start = low
    return np.array(kept)


def pwl_source(name, node, time, value, tolerance=DRIVE_V):
    """A PWL voltage source that replays a recorded waveform within tolerance."""
    index = corners(time, value, tolerance)
    pairs = [f"{time[k]:.12g} {value[k]:.6g}" for k in index]
    lines = [f"{name} {node} 0 PWL("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    lines.append("+ )")
    return lines


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def figures(loop, seq, timing, vdd):
    """Figures from the loop run's and the cells' run's waveforms.

    loop holds the macro's v(clk_seq), v(pd), v(int_rst), v(ready) and i(v1),
    with the sequencer as RTL; seq holds the cells' own drive, outputs and
    i(vseq). Currents into a supply's positive pin are negative."""
    period, release, rise, stop = (timing[name] for name in TIMING)
    half = vdd / 2
    window = (rise + WINDOW_S[0], rise + WINDOW_S[1])
    if window[1] > stop:
        raise PowerDownError(f"the run stops at {stop:.4g} s, before the window's end {window[1]:.4g} s")
    for name, wave in (("loop", loop), ("cells", seq)):
        if wave["time"][-1] < window[1]:
            raise PowerDownError(f"the {name} run ends at {wave['time'][-1]:.4g} s, before {window[1]:.4g} s")

    # replay against the recorded drive
    for node in ("v(clk_seq)", "v(pd)"):
        recorded = np.interp(seq["time"], loop["time"], loop[node])
        error = float(np.max(np.abs(seq[node] - recorded)))
        if error > REPLAY_V:
            raise PowerDownError(f"cells' {node} is {error:.3g} V off the recorded drive")

    # state: released and ready before pd rises, cleared after
    times = {}
    for name, wave in (("rtl", loop), ("cells", seq)):
        t, v = wave["time"], wave
        times[name] = (one_crossing(t, v["v(int_rst)"], half, False, release, rise, f"{name} int_rst"),
                       one_crossing(t, v["v(ready)"], half, True, release, rise, f"{name} ready"))
        held(t, v["v(ready)"], times[name][1] + period, rise, HIGH * vdd, 1.1 * vdd, f"{name} ready")
        held(t, v["v(int_rst)"], times[name][0] + period, rise, -0.1 * vdd, LOW * vdd, f"{name} int_rst")
        held(t, v["v(ready)"], window[0], stop, -0.1 * vdd, LOW * vdd, f"{name} ready")
        held(t, v["v(int_rst)"], window[0], stop, HIGH * vdd, 1.1 * vdd, f"{name} int_rst")
    for index, output in enumerate(("int_rst", "ready")):
        apart = abs(times["rtl"][index] - times["cells"][index]) / period
        if apart > AGREE:
            raise PowerDownError(f"cells' {output} is {apart:.2f} clocks from the RTL's")

    # clock edges after pd rises, as delivered and as the cells saw them
    edges = rising_edges(loop["time"], loop["v(clk_seq)"], half, rise, stop)
    seen = rising_edges(seq["time"], seq["v(clk_seq)"], half, rise, stop)
    if seen != edges:
        raise PowerDownError(f"the cells saw {seen} clk_seq edges after pd rose, the macro delivered {edges}")

    conv = (release + CONV_FROM * period, rise)
    macro_pd = mean(loop["time"], loop["i(v1)"], *window)
    cells_pd = mean(seq["time"], seq["i(vseq)"], *window)
    macro_conv = mean(loop["time"], loop["i(v1)"], *conv)
    cells_conv = mean(seq["time"], seq["i(vseq)"], *conv)
    return {
        "idd_ua":          -1e6 * (macro_pd + cells_pd),
        "idd_seq_ua":      -1e6 * cells_pd,
        "seq_clock_edges": edges,
        "rst_clocks":      (times["cells"][0] - release) / period,
        "ready_clocks":    (times["cells"][1] - release) / period,
        "idd_conv_ma":     -1e3 * (macro_conv + cells_conv),
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def write_deck(source, path, corner, cells, params=None, extra=()):
    """A bench deck inlined, with the corner's header and netlist ahead of it,
    the cells that signoff supplies left out and extra lines at its end."""
    try:
        return ngspice.corner_deck(source, path, corner.header, corner.netlist, cells, params, extra)
    except ngspice.SpiceError as error:
        raise PowerDownError(str(error)) from None


def waveforms(path, names):
    try:
        return ngspice.read_wrdata(path, names=names)
    except ngspice.SpiceError as error:
        raise PowerDownError(str(error)) from None


def run(run_dir, corner):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cells = ngspice.defined_cells(corner.netlist.read_text())
    try:
        log = ngspice.run(write_deck(LOOP_DECK, run_dir / "pd_loop.sp", corner, cells), cells, "pd")
        timing = ngspice.parse_figures(log, TIMING)
        nodes = ["v(clk_seq)", "v(pd)", "v(int_rst)", "v(ready)"]
        loop = waveforms(run_dir / "pd_loop.txt", nodes + ["i(v1)"])
        drive = (pwl_source("VCLK", "clk_seq", loop["time"], loop["v(clk_seq)"])
                 + pwl_source("VPD", "pd", loop["time"], loop["v(pd)"]))
        ngspice.run(write_deck(SEQ_DECK, run_dir / "pd_seq.sp", corner, cells,
                               {"tstop": timing["pd_stop_s"]}, drive), cells, "pd")
    except ngspice.SpiceError as error:
        raise PowerDownError(str(error)) from None
    seq = waveforms(run_dir / "pd_seq.txt", nodes + ["i(vseq)"])
    return figures(loop, seq, timing, corner.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.powerdown",
                                     description="pd bench: the macro in power-down with the sequencer's cells")
    parser.add_argument("out", help="folder for the decks, their logs and waveforms")
    arguments = parser.parse_args(argv)
    try:
        corner = blocks.corner_from_environment()
        values = run(arguments.out, corner)
    except (PowerDownError, ngspice.SpiceError, OSError) as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1
    print("\n".join(blocks.printed(values)))
    cputime.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
