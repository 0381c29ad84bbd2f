# ============================================================================
# summer_step.py  Summer step figures and second-order fit
# ============================================================================
# The stab bench writes the summer's differential output after a current
# step on its virtual grounds (sumstep.txt) and prints the step's times in
# its log. The response is normalized to the step, and a second-order step
# of natural frequency f_n and damping zeta is fitted to it by least squares
# over a fixed grid, refined a fixed number of times around the best point.

import argparse
import sys
from pathlib import Path

import numpy as np

from . import ngspice

STEP_NAMES  = ("sum_step_t0_s", "sum_step_before_s", "sum_step_final_s", "sum_step_period_s")
FN_RANGE_HZ = (10e6, 3e9)
ZETA_RANGE  = (0.05, 5.0)
GRID        = 41
REFINEMENTS = 6
FIT_POINTS  = 400
MIN_STEP    = 1e-6


class StepError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Second-order step
# ----------------------------------------------------------------------------


def second_order_step(time, fn_hz, zeta):
    """Unit step of wn^2 / (s^2 + 2 zeta wn s + wn^2) from time 0, for arrays
    of fn_hz and zeta broadcast against time."""
    time = np.maximum(np.asarray(time, dtype=float), 0.0)
    wn = 2 * np.pi * np.asarray(fn_hz, dtype=float)
    zeta = np.asarray(zeta, dtype=float)
    root = np.sqrt((zeta ** 2 - 1).astype(complex))
    first, second = wn * (-zeta + root), wn * (-zeta - root)
    near = np.abs(first - second) < 1e-6 * wn
    gap = np.where(near, 1.0, first - second)
    general = 1 + (second * np.exp(first * time) - first * np.exp(second * time)) / gap
    critical = 1 - (1 + wn * time) * np.exp(-wn * time)
    return np.where(near, critical, general.real)


def fit_second_order(time, response):
    """(fn_hz, zeta, rms) of the second-order step nearest the normalized
    response, time measured from the step."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    log_fn = np.log(FN_RANGE_HZ)
    log_zeta = np.log(ZETA_RANGE)
    best = None
    for _ in range(REFINEMENTS + 1):
        fn_axis = np.exp(np.linspace(*log_fn, GRID))
        zeta_axis = np.exp(np.linspace(*log_zeta, GRID))
        fn, zeta = np.meshgrid(fn_axis, zeta_axis, indexing="ij")
        model = second_order_step(time[None, None, :], fn[..., None], zeta[..., None])
        cost = np.mean((model - response) ** 2, axis=2)
        i, j = np.unravel_index(np.argmin(cost), cost.shape)
        best = (float(fn_axis[i]), float(zeta_axis[j]), float(np.sqrt(cost[i, j])))
        # next grid: two cells either side of the best point
        fn_cell = (log_fn[1] - log_fn[0]) / (GRID - 1)
        zeta_cell = (log_zeta[1] - log_zeta[0]) / (GRID - 1)
        log_fn = (np.log(best[0]) - 2 * fn_cell, np.log(best[0]) + 2 * fn_cell)
        log_zeta = (np.log(best[1]) - 2 * zeta_cell, np.log(best[1]) + 2 * zeta_cell)
    return best


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def step_figures(time, value, deck):
    """Overshoot, error one clock after the step, and the fit, from the
    differential output and the times the deck printed."""
    t0, before, final, period = (deck[name] for name in STEP_NAMES)
    if not before < t0 < t0 + period < final:
        raise StepError(f"step times out of order: before {before:.4g} s, t0 {t0:.4g} s, "
                        f"period {period:.4g} s, final {final:.4g} s")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[0] > before or time[-1] < final:
        raise StepError(f"waveform covers {time[0]:.4g} s to {time[-1]:.4g} s, "
                        f"not {before:.4g} s to {final:.4g} s")
    start = float(np.interp(before, time, value))
    end = float(np.interp(final, time, value))
    if abs(end - start) < MIN_STEP:
        raise StepError(f"no step: {start:.6g} V before, {end:.6g} V at the end")

    inside = (time >= t0) & (time <= final)
    response = (value[inside] - start) / (end - start)
    even = np.linspace(t0, final, FIT_POINTS)
    fn_hz, zeta, rms = fit_second_order(even - t0, (np.interp(even, time, value) - start) / (end - start))
    return {
        "overshoot_sum_pct": 100 * (float(response.max()) - 1),
        "err1t_sum_pct":     100 * (float(np.interp(t0 + period, time, value) - start) / (end - start) - 1),
        "fn_sum_mhz":        fn_hz / 1e6,
        "fn_sum_clk":        fn_hz * period,
        "zeta_sum":          zeta,
        "fit_rms_sum_pct":   100 * rms,
    }


def measure(folder, waveform="sumstep.txt", log="run.log"):
    folder = Path(folder)
    path = folder / log
    if not path.is_file():
        raise StepError(f"{path}: no such log")
    try:
        deck = ngspice.parse_figures(path.read_text(errors="replace"), list(STEP_NAMES))
        time, (value,) = ngspice.read_wrdata(folder / waveform, count=1)
    except ngspice.SpiceError as error:
        raise StepError(str(error)) from None
    return step_figures(time, value, deck)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summer step figures of the stab bench")
    parser.add_argument("folder", help="the run's folder, with run.log and sumstep.txt")
    arguments = parser.parse_args(argv)
    try:
        values = measure(arguments.folder)
    except StepError as error:
        print(f"summer_step: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
