# ============================================================================
# coeffs.py  Loop coefficient search and component realization
# ============================================================================

import os

# One BLAS thread per process, because the search runs two worker processes
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse
import math
import sys
import time
import tomllib
from dataclasses import astuple, dataclass
from multiprocessing import Pool
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import bitstream
from .loop import Loop, Run, effective_gain, ntf, ntf_impulse, ntf_response, simulate, trace

ROOT         = Path(__file__).resolve().parents[2]
LOOP_FILE    = Path(__file__).with_name("loop.toml")
SUMMER_FILE  = Path(__file__).with_name("summer.toml")
NETLIST_FILE = ROOT / "netlist" / "coeffs.spice"
DOC_FILE     = ROOT / "doc" / "coefficients.rst"
GENERATOR    = "python3 -m rotsa.coeffs"

# ----------------------------------------------------------------------------
# Operating grid
# ----------------------------------------------------------------------------

CLOCK_HZ          = bitstream.CLOCK_HZ
PERIOD_S          = bitstream.PERIOD_S
TONE_HZ           = 500e3
RC_FACTORS        = (0.75, 1.00, 1.25)
DELAYS            = (1.00, 1.15, 1.30)    # clocks, comparator edge to DAC edge
NOMINAL_RC        = 1.00
NOMINAL_DELAY     = 1.15
SETTLE            = 256                   # clocks dropped before the FFT
SEARCH_POINTS     = 2 ** 13
FINAL_POINTS      = bitstream.POINTS
SEARCH_AMPLITUDES = range(-10, 0)         # dBFS
FINAL_AMPLITUDES  = range(-15, 1)         # dBFS
SWING_AMPLITUDE   = -6.0                  # dBFS
SWING_SETTLE      = 64
SWING_CLOCKS      = 4096
SWING_RC          = (0.75, 0.80, 1.00, 1.25)
DC_LEVELS         = (0.5, -0.5)
DC_AVERAGE_LEVELS = (0.48, 0.49, 0.50, 0.51, 0.52)
DC_SETTLE         = 64
DC_CLOCKS         = 512
NTF_FREQUENCIES   = (100e3, 500e3, 1e6, 1.15e6, 2e6, 8e6, 32e6, 64e6)

# Loop-delay cost, peak SQNR at 1.0T less that at 1.3T, bounded at each
# corner's own RC factor with the summer measured there
CORNERS      = ("tt", "ss_cold", "ff_hot")
ELD_DELAYS   = (1.00, 1.30)
ELD_LIMIT_DB = 2.0
ELD_WEIGHT   = 2.0                    # dB of worst peak per dB over the limit, in the search

# First-cut coefficients and the single summer poles of the first-cut review
FIRST_CUT   = (1.953710, 0.522277, 0.0034847, 2.701764, -0.207130, 4.25)
REVIEW_LAGS = (0.2, 0.4)              # clocks, at every RC factor

# ----------------------------------------------------------------------------
# Search budget
# ----------------------------------------------------------------------------

SEED                    = 1
WORKERS                 = 2
POPULATION              = 10      # members per coefficient
GENERATIONS             = 20
CONSTRAINED_GENERATIONS = 10
FINALISTS               = 5       # per stage, rerun at FINAL_POINTS
KF_MIN                  = 0.2     # below this the fast loop is nearly out of the circuit
KF_MAX                  = 0.7     # inner loop pole at -kf
BOUNDS = (
    (0.10, 4.00),                 # a1
    (0.02, 2.00),                 # a2
    (0.0005, 0.0100),             # g1, resonance sqrt(g1)/(2 pi) of the clock
    (-1.00, 3.00),                # k0
    (-KF_MAX, KF_MAX),            # kf
)

# Input feed-forward stage. A 1-bit mean over a short window moves in steps
# of 2/N, and the loop can lock to short patterns at levels such as 0.5, so a0
# is judged on long windows averaged over levels around +-0.5 FS.
A0_FIRST          = 1.00
A0_LAST           = 6.00
A0_STEP           = 0.05
A0_FINALISTS      = 8         # lowest DC error first, checked for SQNR and swing
SQNR_ALLOWANCE_DB = 1.0       # worst peak SQNR given up against a0 = 1 + kf
DC_FIT_LEVELS     = tuple(round(0.475 + 0.005 * step, 3) for step in range(11))
DC_FIT_SETTLE     = 512
DC_FIT_CLOCKS     = 4096

# ----------------------------------------------------------------------------
# Circuit constants
# ----------------------------------------------------------------------------

FULL_SCALE_V = 1.0                # differential peak, 2 vref
VREF_V       = 0.5
RIN          = 20e3
IDAC         = VREF_V / RIN       # Rref = Rin
SWING_LIMIT  = {"x1": 0.55, "x2": 0.45, "v": 0.55}    # V differential peak at tt
SWING_MARGIN = 0.98
R2           = 20e3

# Fast-loop core gains from benches/core_blocks.sp at tt (att ratio, th
# gain, gm of the degenerated pair). A degenerated gm tracks 1/R, so kf
# holds over RC; th_gain moves from 0.33 (ff_hot) to 0.43 (ss_cold).
ATT     = 0.250
TH_GAIN = 0.379
GM      = 42.7e-6                 # S, differential current per differential volt

# res_high_po at tt and 27 C, fitted as R = rsheet L / W + rcontacts from
# ngspice operating points at 0.1 V and 0.5 V over L = 5 um to 60 um
# (sky130.lib.spice tt). Both voltages gave the same fit.
RESISTORS = {
    #           W (um)  rsheet (ohm/sq)  rcontacts (ohm)
    "1p41": (1.41, 324.73, 277.9),
    "0p69": (0.69, 324.97, 525.7),
    "0p35": (0.35, 348.23, 963.3),
}
UNIT_MAX_L = 60.0                 # um, longer resistors are split in series

# cap_mim_m3_1 at nominal: C = ca (W + dw)(L + dw) with sw_cap_mim_ca = 2 fF/um2
# and sw_cap_mim_dw = 0.15 um, so the perimeter adds 0.3 fF per um of W + L
MIM_CA = 2e-15
MIM_DW = 0.15

GRID = 0.01                       # um, drawn L and W

# Width and series unit count of each resistor. The upper-level netlists
# hold exactly this many units in series, so a change here is a change there.
RESISTOR_LAYOUT = {
    #        width   units
    "rin":  ("1p41", 2),          # same width and unit as Rref
    "r2":   ("1p41", 2),
    "rg1":  ("0p35", 8),
    "rf":   ("0p35", 2),          # summer on one width, so its ratios hold
    "ra0":  ("0p35", 9),
    "ra1":  ("0p35", 4),
    "ra2":  ("0p35", 5),
}


# ----------------------------------------------------------------------------
# Summer
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Summer:
    lag: float             # closed-loop time constant over the RC factor, clocks
    hold: float            # fast-loop delay from the sampling edge, clocks
    corners: tuple         # (name, rc, lag, hold) at each corner's own RC factor
    scaled: bool = True    # lag applied as lag times the RC factor on the grid
    fn: float = 0.0        # second-order natural frequency times the RC factor, cycles per clock
    zeta: float = 0.0      # its damping
    responses: tuple = ()  # (fn, zeta) at each corner's own RC factor, when second order

    def fields(self, rc):
        """Run fields of the summer on the grid at RC factor rc."""
        if self.fn > 0.0:
            return {"fn": self.fn / rc if self.scaled else self.fn, "zeta": self.zeta, "hold": self.hold}
        return {"lag": self.lag * rc if self.scaled else self.lag, "hold": self.hold}

    def corner_fields(self, index):
        """Run fields of the summer as measured at corner index."""
        _, _, lag, hold = self.corners[index]
        if self.responses:
            fn, zeta = self.responses[index]
            return {"fn": fn, "zeta": zeta, "hold": hold}
        return {"lag": lag, "hold": hold}


def summer_fields(summer, rc):
    return summer.fields(rc) if summer else {}


def _number(path, name, entry, key):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: corner {name} {key} is not a number: {value!r}")
    return float(value)


def read_summer_file(path=SUMMER_FILE):
    """Measured summer response and fast-loop delay at each corner.

    The summer's time constants are Rf times capacitances, so they are
    referred to RC 1.00 by the corner's own RC factor. The grid takes the
    largest referred lag, or, where every corner gives a second-order
    response (fn_mhz and zeta), the corner whose referred natural frequency
    is lowest, with its damping.
    """
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    table = data.get("corner")
    if not isinstance(table, dict):
        raise ValueError(f"{path}: no [corner] tables")
    corners, responses = [], []
    for name in CORNERS:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise ValueError(f"{path}: corner {name} missing")
        rc, lag, hold = (_number(path, name, entry, key) for key in ("rc", "lag_clk", "hold_clk"))
        if rc <= 0.0 or lag < 0.0 or not 0.0 <= hold < 1.0:
            raise ValueError(f"{path}: corner {name} out of range: rc {rc}, lag_clk {lag}, hold_clk {hold}")
        corners.append((name, rc, lag, hold))
        if "fn_mhz" in entry or "zeta" in entry:
            fn, zeta = (_number(path, name, entry, key) for key in ("fn_mhz", "zeta"))
            if fn <= 0.0 or zeta <= 0.0:
                raise ValueError(f"{path}: corner {name} out of range: fn_mhz {fn}, zeta {zeta}")
            responses.append((fn * 1e6 / CLOCK_HZ, zeta))
    if responses and len(responses) != len(corners):
        raise ValueError(f"{path}: fn_mhz and zeta are given at some corners only")
    lag = max(lag / rc for _, rc, lag, _ in corners)
    hold = max(hold for *_, hold in corners)
    if not responses:
        return Summer(lag, hold, tuple(corners))
    referred = [fn * rc for (fn, _), (_, rc, _, _) in zip(responses, corners)]
    slowest = int(np.argmin(referred))
    return Summer(lag, hold, tuple(corners), fn=referred[slowest], zeta=responses[slowest][1],
                  responses=tuple(responses))


def ideal_summer(summer):
    """The same corners with an ideal summer and no fast-loop delay."""
    return Summer(0.0, 0.0, tuple((name, rc, 0.0, 0.0) for name, rc, _, _ in summer.corners))


def summer_record(summer):
    """Summer as written in loop.toml, for the stage that used it."""
    record = {"lag_clk": summer.lag, "hold_clk": summer.hold,
              "corners": [[name, rc, lag, hold] for name, rc, lag, hold in summer.corners]}
    if summer.responses:
        record.update({"fn_clk": summer.fn, "zeta": summer.zeta,
                       "responses": [[fn, zeta] for fn, zeta in summer.responses]})
    return record


def same_summer(first, second, tolerance=5e-5):
    """Equal to the four decimals that loop.toml keeps."""
    values = [(first.lag, second.lag), (first.hold, second.hold), (first.fn, second.fn), (first.zeta, second.zeta)]
    values += [(a, b) for one, other in zip(first.corners, second.corners) for a, b in zip(one[1:], other[1:])]
    names = [one[0] for one in first.corners] == [other[0] for other in second.corners]
    shape = len(first.responses) == len(second.responses)
    values += [(a, b) for one, other in zip(first.responses, second.responses) for a, b in zip(one, other)]
    return names and shape and all(abs(a - b) <= tolerance for a, b in values)


def summer_from_record(record):
    responses = tuple((float(fn), float(zeta)) for fn, zeta in record.get("responses", []))
    return Summer(float(record["lag_clk"]), float(record["hold_clk"]),
                  tuple((str(name), float(rc), float(lag), float(hold)) for name, rc, lag, hold in record["corners"]),
                  fn=float(record.get("fn_clk", 0.0)), zeta=float(record.get("zeta", 0.0)), responses=responses)


def describe_summer(summer):
    if summer.responses:
        return f"f_n0 = {summer.fn:.4f} per clock and zeta = {summer.zeta:.4f}"
    return f"tau_s0 = {summer.lag:.4f}T"


_SEARCH_SUMMER = None


def _search_summer():
    # read once in each worker process
    global _SEARCH_SUMMER
    if _SEARCH_SUMMER is None:
        _SEARCH_SUMMER = read_summer_file()
    return _SEARCH_SUMMER


# ----------------------------------------------------------------------------
# Peak SQNR over the grid
# ----------------------------------------------------------------------------


def grid_runs(amplitudes, frequency, summer=None):
    return [Run(rc, delay - 1.0, 10 ** (amplitude / 20), frequency, **summer_fields(summer, rc))
            for rc in RC_FACTORS for delay in DELAYS for amplitude in amplitudes]


def eld_runs(amplitudes, frequency, summer):
    return [Run(rc, delay - 1.0, 10 ** (amplitude / 20), frequency, **summer.corner_fields(index))
            for index, (_, rc, _, _) in enumerate(summer.corners) for delay in ELD_DELAYS for amplitude in amplitudes]


def _peaks(loop, runs, points, amplitudes):
    frequency = runs[0].frequency
    bits = simulate(loop, runs, points + SETTLE)
    sqnr = np.array([bitstream.sndr_db(row[SETTLE:], tone_hz=frequency * CLOCK_HZ) for row in bits])
    sqnr = sqnr.reshape(-1, len(amplitudes))
    return sqnr.max(axis=1), np.array(amplitudes, dtype=float)[sqnr.argmax(axis=1)]


def _frequency(points):
    return round(TONE_HZ / CLOCK_HZ * points) / points


def peak_table(loop, points, amplitudes, summer=None):
    """Peak SQNR and its amplitude at each (RC, delay), shape (3, 3)."""
    amplitudes = list(amplitudes)
    peaks, best = _peaks(loop, grid_runs(amplitudes, _frequency(points), summer), points, amplitudes)
    shape = (len(RC_FACTORS), len(DELAYS))
    return peaks.reshape(shape), best.reshape(shape)


def eld_table(loop, points, amplitudes, summer):
    """Peak SQNR and its amplitude at each corner and ELD_DELAYS, shape (corners, 2)."""
    amplitudes = list(amplitudes)
    peaks, best = _peaks(loop, eld_runs(amplitudes, _frequency(points), summer), points, amplitudes)
    shape = (len(summer.corners), len(ELD_DELAYS))
    return peaks.reshape(shape), best.reshape(shape)


def tables(loop, points, amplitudes, summer):
    """Nine-point table and loop-delay cost table in one batch."""
    amplitudes = list(amplitudes)
    frequency = _frequency(points)
    grid = grid_runs(amplitudes, frequency, summer)
    peaks, best = _peaks(loop, grid + eld_runs(amplitudes, frequency, summer), points, amplitudes)
    split = len(grid) // len(amplitudes)
    nine = (peaks[:split].reshape(len(RC_FACTORS), len(DELAYS)), best[:split].reshape(len(RC_FACTORS), len(DELAYS)))
    eld = (peaks[split:].reshape(len(summer.corners), len(ELD_DELAYS)),
           best[split:].reshape(len(summer.corners), len(ELD_DELAYS)))
    return nine, eld


def eld_cost(eld_peaks):
    """Worst loop-delay cost over the corners, dB (1.0T less 1.3T)."""
    return float((eld_peaks[:, 0] - eld_peaks[:, -1]).max())


def score(nine_peaks, eld_peaks):
    """Worst peak SQNR less the penalty for a loop-delay cost over its bound."""
    return float(nine_peaks.min()) - ELD_WEIGHT * max(0.0, eld_cost(eld_peaks) - ELD_LIMIT_DB)


def _cost(coefficients):
    (nine, _), (eld, _) = tables(Loop(*coefficients), SEARCH_POINTS, SEARCH_AMPLITUDES, _search_summer())
    return -score(nine, eld)


def _kf_from_unit(value):
    return math.copysign(KF_MIN + (KF_MAX - KF_MIN) * abs(value), value)


def _unit_from_kf(kf):
    return math.copysign(max(0.0, (abs(kf) - KF_MIN) / (KF_MAX - KF_MIN)), kf)


def _constrained(coefficients):
    return (*coefficients[:4], _kf_from_unit(coefficients[4]))


def _constrained_cost(coefficients):
    return _cost(_constrained(coefficients))


def _final(coefficients):
    return tables(Loop(*coefficients), FINAL_POINTS, FINAL_AMPLITUDES, _search_summer())


# ----------------------------------------------------------------------------
# Search stage
# ----------------------------------------------------------------------------


def search():
    """Two bounded searches, then the finalists rerun with the full FFT."""
    with Pool(WORKERS) as pool:
        free = differential_evolution(
            _cost, BOUNDS, popsize=POPULATION, maxiter=GENERATIONS, seed=SEED,
            workers=pool.map, updating="deferred", polish=False, tol=0.0)

        # kf held at |kf| >= KF_MIN, started from the free search's population
        start = np.array(free.population)
        start[:, 4] = [_unit_from_kf(kf) for kf in start[:, 4]]
        bounds = BOUNDS[:4] + ((-1.0, 1.0),)
        held = differential_evolution(
            _constrained_cost, bounds, init=start, maxiter=CONSTRAINED_GENERATIONS, seed=SEED,
            workers=pool.map, updating="deferred", polish=False, tol=0.0)

        finalists = [tuple(free.population[index]) for index in np.argsort(free.population_energies)[:FINALISTS]]
        finalists += [_constrained(held.population[index]) for index in np.argsort(held.population_energies)[:FINALISTS]]
        results = pool.map(_final, finalists)

    scores = [score(nine[0], eld[0]) for nine, eld in results]
    optimum = int(np.argmax(scores))
    eligible = [index for index, entry in enumerate(finalists) if abs(entry[4]) >= KF_MIN]
    realized = max(eligible, key=lambda index: scores[index])
    return {
        "optimum": Loop(*map(float, finalists[optimum])),
        "realized": Loop(*map(float, finalists[realized])),
        "optimum_worst_db": float(results[optimum][0][0].min()),
        "realized_worst_db": float(results[realized][0][0].min()),
        "optimum_eld_db": eld_cost(results[optimum][1][0]),
        "realized_eld_db": eld_cost(results[realized][1][0]),
        "evaluations": int(free.nfev + held.nfev),
        "final_evaluations": len(finalists),
        "summer": _search_summer(),
    }


def swing_peaks(loop, rc=NOMINAL_RC, delay=NOMINAL_DELAY, summer=None):
    """Peaks of xi1, xi2 and v (FS units, before scaling) at -6 dBFS 500 kHz."""
    run = Run(rc, delay - 1.0, 10 ** (SWING_AMPLITUDE / 20), TONE_HZ / CLOCK_HZ, **summer_fields(summer, rc))
    times, x1, x2, v, _ = trace(loop, run, SWING_SETTLE + SWING_CLOCKS)
    kept = times >= SWING_SETTLE
    return {"x1": float(np.abs(x1[kept]).max()),
            "x2": float(np.abs(x2[kept]).max()),
            "v": float(np.abs(v[kept]).max())}


def state_scales(loop, summer=None):
    peaks = swing_peaks(loop, summer=summer)
    return {name: SWING_MARGIN * SWING_LIMIT[name] / FULL_SCALE_V / peaks[name] for name in peaks}


def swings_within_limits(peaks, scales):
    return all(scales[name] * peaks[name] * FULL_SCALE_V <= SWING_LIMIT[name] for name in peaks)


# ----------------------------------------------------------------------------
# Input feed-forward stage
# ----------------------------------------------------------------------------


def dc_table(loop, levels, settle, clocks, summer=None):
    """Signed tracking error in % FS, shape (RC, delay, sign, level).

    Positive where the bitstream mean exceeds the input in magnitude.
    """
    runs = [Run(rc, delay - 1.0, sign * level, 0.0, **summer_fields(summer, rc))
            for rc in RC_FACTORS for delay in DELAYS for sign in (1.0, -1.0) for level in levels]
    bits = simulate(loop, runs, settle + clocks)
    errors = [100.0 * np.sign(run.amplitude) * (np.mean(row[settle:]) - run.amplitude) / bitstream.FULL_SCALE
              for row, run in zip(bits, runs)]
    return np.array(errors).reshape(len(RC_FACTORS), len(DELAYS), 2, len(levels))


def dc_fit_error(loop, summer=None):
    """Worst over the nine points and both signs of the level-averaged long-window error."""
    return float(np.abs(dc_table(loop, DC_FIT_LEVELS, DC_FIT_SETTLE, DC_FIT_CLOCKS, summer).mean(axis=3)).max())


def _checked(entry):
    loop, summer = entry
    (nine, _), (eld, _) = tables(loop, FINAL_POINTS, FINAL_AMPLITUDES, summer)
    return float(nine.min()), eld_cost(eld), swing_peaks(loop, summer=summer)


def _fit_error(entry):
    loop, summer = entry
    return dc_fit_error(loop, summer)


def feedforward(loop, scales, reference_db, reference_eld, summer):
    """a0 with the lowest DC error that keeps SQNR, loop-delay cost and swings within limits.

    The state scales stay those of the loop with a0 = 1 + kf. A larger a0
    lowers x2 at tt but raises its growth toward RC 0.75, so a rescale at tt
    would take x2 beyond the swing the ff_hot corner was budgeted for.
    """
    count = int(round((A0_LAST - A0_FIRST) / A0_STEP)) + 1
    candidates = [Loop(loop.a1, loop.a2, loop.g1, loop.k0, loop.kf, round(A0_FIRST + A0_STEP * step, 4))
                  for step in range(count)]
    with Pool(WORKERS) as pool:
        errors = pool.map(_fit_error, [(candidate, summer) for candidate in candidates])
        order = [int(index) for index in np.argsort(errors, kind="stable")[:A0_FINALISTS]]
        checks = pool.map(_checked, [(candidates[index], summer) for index in order])

    reference_error = dc_fit_error(loop, summer)
    finalists = []
    chosen = None
    for index, (worst, eld, peaks) in zip(order, checks):
        passed = (worst >= reference_db - SQNR_ALLOWANCE_DB and eld <= ELD_LIMIT_DB
                  and swings_within_limits(peaks, scales))
        finalists.append((candidates[index].a0, errors[index], worst, eld, passed))
        if passed and chosen is None:
            chosen = (candidates[index], errors[index], worst, eld)
    if chosen is None:
        chosen = (loop, reference_error, reference_db, reference_eld)
    return {
        "loop": chosen[0],
        "dc_error": chosen[1],
        "worst_db": chosen[2],
        "eld_db": chosen[3],
        "reference_a0": loop.a0,
        "reference_dc_error": reference_error,
        "reference_db": reference_db,
        "candidates": count,
        "finalists": finalists,
        "summer": summer,
    }


def write_loop_file(result, scales, fed, path=LOOP_FILE):
    def block(name, loop, worst, eld):
        return (f"[{name}]\n"
                f"a1 = {loop.a1:.6f}\n"
                f"a2 = {loop.a2:.6f}\n"
                f"g1 = {loop.g1:.7f}\n"
                f"k0 = {loop.k0:.6f}\n"
                f"kf = {loop.kf:.6f}\n"
                f"a0 = {loop.a0:.6f}\n"
                f"worst_peak_sqnr_db = {worst:.2f}\n"
                f"worst_eld_cost_db = {eld:.2f}\n")

    summer = result["summer"]
    corners = "".join(f'    ["{name}", {rc:.2f}, {lag:.4f}, {hold:.4f}],\n' for name, rc, lag, hold in summer.corners)

    def response(summer, prefix):
        if not summer.responses:
            return ""
        rows = "".join(f"    [{fn:.4f}, {zeta:.4f}],\n" for fn, zeta in summer.responses)
        return (f"{(prefix + 'fn_clk').ljust(19)}= {summer.fn:.4f}\n"
                f"{(prefix + 'zeta').ljust(19)}= {summer.zeta:.4f}\n"
                f"{(prefix + 'responses').ljust(19)}= [\n" + rows + "]\n")

    text = (
        "# ============================================================================\n"
        "# loop.toml  Normalized loop coefficients\n"
        "# ============================================================================\n"
        f"# Generated by the search and feed-forward stages of {GENERATOR} (make coeffs). Do not edit.\n"
        "\n"
        "[run]\n"
        f'generator          = "{GENERATOR}"\n'
        f"seed               = {SEED}\n"
        f"evaluations        = {result['evaluations']}\n"
        f"search_points      = {SEARCH_POINTS}\n"
        f"final_evaluations  = {result['final_evaluations']}\n"
        f"final_points       = {FINAL_POINTS}\n"
        f"search_cpu_min     = {result['cpu_min']:.1f}\n"
        f"rc_factors         = [{', '.join(f'{value:.2f}' for value in RC_FACTORS)}]\n"
        f"delays_clock       = [{', '.join(f'{value:.2f}' for value in DELAYS)}]\n"
        f"eld_delays_clock   = [{', '.join(f'{value:.2f}' for value in ELD_DELAYS)}]\n"
        f"eld_limit_db       = {ELD_LIMIT_DB:.1f}\n"
        f"eld_weight         = {ELD_WEIGHT:.1f}\n"
        "\n"
        "# Summer of the search stage, from python/rotsa/summer.toml: time constant\n"
        "# over the RC factor and fast-loop delay on the grid, and [corner, RC factor,\n"
        "# time constant, delay] in clocks at each corner for the loop-delay cost.\n"
        "# The feed-forward stage keeps its own in [feedforward].\n"
        "[summer]\n"
        f"lag_clk            = {summer.lag:.4f}\n"
        f"hold_clk           = {summer.hold:.4f}\n"
        "corners            = [\n" + corners + "]\n"
        + response(summer, "") +
        "\n"
        "# Coefficients used by the netlists (|kf| >= 0.2, a0 from the feed-forward stage)\n"
        + block("realized", fed["loop"], fed["worst_db"], fed["eld_db"]) +
        "\n"
        "# Best score at any kf, as searched (a0 = 1 + kf)\n"
        + block("optimum", result["optimum"], result["optimum_worst_db"], result["optimum_eld_db"]) +
        "\n"
        "# a0 over a grid, lowest worst-case DC error first (long window, averaged\n"
        "# over levels); the first finalist within the SQNR allowance and the swing\n"
        "# limits is taken. Finalists are [a0, DC error % FS, worst peak SQNR dB,\n"
        "# loop-delay cost dB, within the allowance and limits].\n"
        "[feedforward]\n"
        f"a0_grid            = [{A0_FIRST:.2f}, {A0_LAST:.2f}, {A0_STEP:.2f}]\n"
        f"candidates         = {fed['candidates']}\n"
        f"dc_levels          = [{', '.join(f'{value:.3f}' for value in DC_FIT_LEVELS)}]\n"
        f"dc_settle          = {DC_FIT_SETTLE}\n"
        f"dc_clocks          = {DC_FIT_CLOCKS}\n"
        f"sqnr_allowance_db  = {SQNR_ALLOWANCE_DB:.1f}\n"
        f"reference_a0       = {fed['reference_a0']:.6f}\n"
        f"reference_dc_error = {fed['reference_dc_error']:.3f}\n"
        f"reference_worst_db = {fed['reference_db']:.2f}\n"
        f"dc_error           = {fed['dc_error']:.3f}\n"
        f"summer_lag_clk     = {fed['summer'].lag:.4f}\n"
        f"summer_hold_clk    = {fed['summer'].hold:.4f}\n"
        "summer_corners     = [\n" + "".join(f'    ["{name}", {rc:.2f}, {lag:.4f}, {hold:.4f}],\n'
                                           for name, rc, lag, hold in fed["summer"].corners) + "]\n"
        + response(fed["summer"], "summer_") +
        "finalists          = [\n"
        + "".join(f"    [{a0:.2f}, {error:.3f}, {worst:.2f}, {eld:.2f}, {str(passed).lower()}],\n"
                  for a0, error, worst, eld, passed in fed["finalists"]) +
        "]\n"
        "\n"
        "# State scaling, circuit state over canonical state, set on the realized\n"
        "# loop with a0 = 1 + kf and the summer of the feed-forward stage, and kept\n"
        "[scale]\n"
        f"x1 = {scales['x1']:.6f}\n"
        f"x2 = {scales['x2']:.6f}\n"
        f"v  = {scales['v']:.6f}\n"
    )
    path.write_text(text)


def read_loop_file(path=LOOP_FILE):
    with open(path, "rb") as stream:
        data = tomllib.load(stream)

    def loop(name):
        entry = data[name]
        return Loop(entry["a1"], entry["a2"], entry["g1"], entry["k0"], entry["kf"], entry["a0"])

    return data, loop("realized"), loop("optimum"), data["scale"]


# ----------------------------------------------------------------------------
# Realization stage
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Part:
    name: str
    target: float
    realized: float
    params: tuple          # (param, value in um)
    device: str
    note: str


def _grid(value):
    return round(value / GRID) * GRID


def realize_resistor(name, target):
    width_key, units = RESISTOR_LAYOUT[name]
    width, sheet, contacts = RESISTORS[width_key]
    length = _grid((target / units - contacts) * width / sheet)
    if not 0.5 <= length <= UNIT_MAX_L:
        raise ValueError(f"{name}: unit length {length:.2f} um for {units} units, change its unit count")
    realized = units * (sheet * length / width + contacts)
    device = f"sky130_fd_pr__res_high_po_{width_key}"
    note = f"{units} x {length:.2f} um in series" if units > 1 else f"{length:.2f} um"
    return Part(name, target, realized, ((f"{name}_l", length),), device, note)


def realize_capacitor(name, target):
    side = _grid(math.sqrt(target / MIM_CA) - MIM_DW)
    realized = MIM_CA * (side + MIM_DW) ** 2
    return Part(name, target, realized, ((f"{name}_w", side), (f"{name}_l", side)),
                "sky130_fd_pr__cap_mim_m3_1", f"{side:.2f} x {side:.2f} um")


def component_targets(loop, scales):
    """Resistor and capacitor values for the canonical loop and state scales.

    x1 = s1 xi1, x2 = s2 xi2 and v = sv v_canonical (all in FS units), so
    T/(Rin C1) = s1, Rin/Rg1 = g1/s2, T/(R2 C2) = s2/s1, Rf/Ra1 = sv a1/s1,
    Rf/Ra2 = sv a2/s2, Rf/Ra0 = sv a0 and Rf Ck0/(Rin C1) = sv k0.
    """
    s1, s2, sv = scales["x1"], scales["x2"], scales["v"]
    rf = abs(loop.kf) / (GM * TH_GAIN * ATT)
    c1 = PERIOD_S / (RIN * s1)
    return {
        "rin": RIN,
        "c1": c1,
        "rg1": RIN * s2 / loop.g1,
        "r2": R2,
        "c2": PERIOD_S * s1 / (s2 * R2),
        "rf": rf,
        "ra0": rf / (sv * abs(loop.a0)),
        "ra1": rf * s1 / (sv * abs(loop.a1)),
        "ra2": rf * s2 / (sv * abs(loop.a2)),
        "ck0": sv * abs(loop.k0) * RIN * c1 / rf,
    }


def realize(loop, scales):
    targets = component_targets(loop, scales)
    return [realize_capacitor(name, value) if name.startswith("c") else realize_resistor(name, value)
            for name, value in targets.items()]


def _sign(value):
    return "+" if value >= 0 else "- (crossed pair)"


def netlist_text(loop, scales, parts):
    lines = [
        "* " + "=" * 76,
        "* coeffs.spice  Loop component sizes",
        "* " + "=" * 76,
        f"* Generated by {GENERATOR} (make coeffs) from python/rotsa/loop.toml.",
        "* Do not edit.",
        "*",
        f"* a1 {loop.a1:.4f}  a2 {loop.a2:.4f}  g1 {loop.g1:.6f}  k0 {loop.k0:.4f}"
        f"  kf {loop.kf:.4f}  a0 {loop.a0:.4f}",
        f"* scale x1 {scales['x1']:.5f}  x2 {scales['x2']:.5f}  v {scales['v']:.5f}",
        f"* signs  a1 {_sign(loop.a1)}  a2 {_sign(loop.a2)}  k0 {_sign(loop.k0)}  kf {_sign(loop.kf)}"
        f"  a0 {_sign(loop.a0)}",
        f"* kf = Rf GM TH_GAIN ATT with GM {GM * 1e6:.1f} uS, TH_GAIN {TH_GAIN}, ATT {ATT}",
        "*",
        f"* {'part':<8s}{'device':<36s}{'target':>12s} {'realized':>12s} {'unit':<5s}layout",
    ]
    params = []
    for part in parts:
        unit = "F" if part.name.startswith("c") else "ohm"
        for param, value in part.params:
            params.append(f".param {param:<8s} = {value:8.2f}")
        lines.append(f"* {part.name:<8s}{part.device:<36s}{part.target:12.5g} {part.realized:12.5g} {unit:<5s}{part.note}")
    return "\n".join(lines + ["*"] + params) + "\n"


def write_netlist(path=NETLIST_FILE, loop_file=LOOP_FILE):
    text = realization_text(loop_file)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def realization_text(loop_file=LOOP_FILE):
    _, loop, _, scales = read_loop_file(loop_file)
    return netlist_text(loop, scales, realize(loop, scales))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def dc_errors(loop, summer=None):
    """Tracking error in % FS at each (RC, delay) and DC level, shape (3, 3, 2)."""
    runs = [Run(rc, delay - 1.0, level, 0.0, **summer_fields(summer, rc))
            for rc in RC_FACTORS for delay in DELAYS for level in DC_LEVELS]
    bits = simulate(loop, runs, DC_SETTLE + DC_CLOCKS)
    errors = [bitstream.tracking_error_pct(row[DC_SETTLE:], run.amplitude) for row, run in zip(bits, runs)]
    return np.array(errors).reshape(len(RC_FACTORS), len(DELAYS), len(DC_LEVELS))


def ntf_summary(loop, summer=None):
    """NTF at tt with the quantizer gain seen at -6 dBFS."""
    frequency = round(TONE_HZ / CLOCK_HZ * FINAL_POINTS) / FINAL_POINTS
    run = Run(NOMINAL_RC, NOMINAL_DELAY - 1.0, 10 ** (SWING_AMPLITUDE / 20), frequency,
              **summer_fields(summer, NOMINAL_RC))
    bits, sampled = simulate(loop, [run], FINAL_POINTS + SETTLE, summer=True)
    gain = effective_gain(bits[0, SETTLE:], sampled[0, SETTLE:])
    zeros, poles, scale = ntf(loop, NOMINAL_RC, NOMINAL_DELAY - 1.0, gain, run.lag, run.hold, run.fn, run.zeta)
    magnitude = ntf_response(zeros, poles, scale, np.array(NTF_FREQUENCIES) / CLOCK_HZ)
    impulse = ntf_impulse(zeros, poles, scale, 4)
    return gain, zeros, poles, magnitude, impulse


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def _peak_rows(peaks, amplitudes):
    rows = []
    for i, rc in enumerate(RC_FACTORS):
        cells = [f"{rc:.2f}"]
        for j, _ in enumerate(DELAYS):
            cells.append(f"{peaks[i, j]:.1f} ({amplitudes[i, j]:+.0f})")
        rows.append(cells)
    return rows


def _complex(value):
    if abs(value.imag) < 1e-9:
        return f"{value.real:.4f}"
    return f"{value.real:.4f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.4f}"


def _swing_table(entry):
    coefficients, factors, summer = entry
    loop = Loop(*coefficients)
    return {rc: swing_peaks(loop, rc, summer=summer) for rc in factors}


def _report_tables(entry):
    coefficients, summer, points, amplitudes = entry
    return tables(Loop(*coefficients), points, amplitudes, summer)


def loop_summer(data):
    """Summer that the search stage used, from loop.toml."""
    return summer_from_record(data["summer"])


def feedforward_summer(data):
    """Summer that the feed-forward stage used, from loop.toml."""
    record = data["feedforward"]
    return summer_from_record({key[len("summer_"):]: value for key, value in record.items() if key.startswith("summer_")})


def report(loop_file=LOOP_FILE):
    data, realized, optimum, scales = read_loop_file(loop_file)
    run = data["run"]
    fed = data["feedforward"]
    searched = loop_summer(data)
    fed_summer = feedforward_summer(data)
    measured = read_summer_file()
    ideal = ideal_summer(measured)
    first_cut = Loop(*FIRST_CUT)
    review = [Summer(lag, 0.0, ideal.corners, scaled=False) for lag in REVIEW_LAGS]
    reference = Loop(realized.a1, realized.a2, realized.g1, realized.k0, realized.kf)
    same = astuple(realized) == astuple(optimum)
    jobs = [(astuple(realized), measured, FINAL_POINTS, FINAL_AMPLITUDES),
            (astuple(realized), ideal, FINAL_POINTS, FINAL_AMPLITUDES),
            (astuple(optimum), measured, FINAL_POINTS, FINAL_AMPLITUDES),
            (astuple(first_cut), ideal, SEARCH_POINTS, SEARCH_AMPLITUDES)]
    jobs += [(astuple(first_cut), summer, SEARCH_POINTS, SEARCH_AMPLITUDES) for summer in review]
    with Pool(WORKERS) as pool:
        results = pool.map(_report_tables, jobs)
        swings, reference_swings = pool.map(
            _swing_table, [(astuple(realized), SWING_RC, measured), (astuple(reference), SWING_RC, measured)])
    (nine, eld), (nine_ideal, eld_ideal), (nine_optimum, eld_optimum) = results[:3]
    first_cut_ideal = results[3][0]
    first_cut_review = [result[0] for result in results[4:]]

    gain, zeros, poles, magnitude, impulse = ntf_summary(realized, measured)
    errors = dc_errors(realized, measured)
    averaged = dc_table(realized, DC_AVERAGE_LEVELS, DC_SETTLE, DC_CLOCKS, measured).mean(axis=3)
    reference_averaged = dc_table(reference, DC_AVERAGE_LEVELS, DC_SETTLE, DC_CLOCKS, measured).mean(axis=3)
    parts = realize(realized, scales)
    header = ["RC"] + [f"{delay:.2f}T" for delay in DELAYS]

    text = []
    add = text.append
    add(f".. Generated by {GENERATOR} (make coeffs). Do not edit.")
    add("")
    add("Loop coefficients")
    add("=================")
    add("")
    add("1. Loop")
    add("-------")
    add("")
    add("The loop is CIFF with two active-RC integrators, a resonator g1 from x2 into the first "
        "integrator, k0 by a capacitor that differentiates x1 into the summer, and the fast loop, "
        "which samples v on the comparator edge, holds it for one clock and subtracts kf times "
        "the held sample at the summer. The DAC pulse for comparator sample n spans "
        "(n + 1)T + tau to (n + 2)T + tau, so the loop delay is 1T + tau. With time in clocks "
        "and both integrators at unit gain per clock at nominal RC, the loop is")
    add("")
    add(".. math::")
    add("")
    add("   \\dot\\xi_1 = (u - y - g_1 \\xi_2) / r_{RC}, \\qquad \\dot\\xi_2 = \\xi_1 / r_{RC}")
    add("")
    add("   v = a_0 u + a_1 \\xi_1 + a_2 \\xi_2 + k_0 (u - y - g_1 \\xi_2) - k_f v_h")
    add("")
    add("where u is the input over FS, y is the DAC level (+-1) and v_h the held sample. "
        "The k0 term does not scale with RC because it is the ratio Rf Ck0 / (Rin C1). "
        "The summer is not ideal. The comparator and the track-and-hold sample its closed-loop "
        "response to the sum above, and the held sample reaches the summer a fast-loop delay t_h "
        "after the sampling edge. The model integrates the integrators and the summer exactly between events.")
    add("")
    if measured.responses:
        add("The summer's response is second order, with natural frequency f_n and damping zeta. "
            "Its time constants are Rf times capacitances, so f_n scales with the RC factor like "
            "the integrators.")
        add("")
        add(".. math::")
        add("")
        add("   \\ddot v + 2 \\zeta \\omega_n \\dot v + \\omega_n^2 v = \\omega_n^2 v_{ideal}, "
            "\\qquad \\omega_n = 2 \\pi f_{n0} / r_{RC}")
        add("")
        add("f_n and zeta were fitted to the summer's step, its response to a current step on its "
            "virtual grounds, with the drawn core extracted (stab bench, fn_sum_clk and zeta_sum, "
            "python/rotsa/summer.toml). The delay is the time from the comparator's edge to half the "
            "step of the transconductor's output current on the schematic core (core_blocks bench, "
            "thgm_delay_clk). They are listed below with the corner's own RC factor, f_n in cycles "
            "per clock.")
        add("")
        add(_table(["Corner", "RC", "f_n (1/T)", "f_n RC (1/T)", "zeta", "t_h (T)"],
                   [[name, f"{rc:.2f}", f"{fn:.3f}", f"{fn * rc:.3f}", f"{zeta:.3f}", f"{hold:.3f}"]
                    for (name, rc, _, hold), (fn, zeta) in zip(measured.corners, measured.responses)]))
        add("")
        add(f"The grid takes the lowest, f_n0 = {measured.fn:.3f} per clock divided by the RC factor, "
            f"with its damping {measured.zeta:.3f}, and t_h = {measured.hold:.3f}T.")
    else:
        add("The summer's response is taken as a first-order lag. Its time constant is Rf times "
            "capacitances, so it scales with the RC factor like the integrators.")
        add("")
        add(".. math::")
        add("")
        add("   \\tau_s \\dot v = v_{ideal} - v, \\qquad \\tau_s = r_{RC} \\tau_{s0}")
        add("")
        add("The time constant and the delay were measured at each corner (python/rotsa/summer.toml): "
            "the time constant with the drawn core extracted and the delay on the schematic core. "
            "The time constant is the area above the summer's normalized "
            "response to a current step on its virtual grounds (stab bench, tau_sum_clk), and the delay "
            "is the time from the comparator's edge to half the step of the transconductor's output "
            "current (core_blocks bench, thgm_delay_clk). They are listed below with the corner's own RC "
            "factor.")
        add("")
        add(_table(["Corner", "RC", "tau_s (T)", "tau_s / RC (T)", "t_h (T)"],
                   [[name, f"{rc:.2f}", f"{lag:.3f}", f"{lag / rc:.3f}", f"{hold:.3f}"]
                    for name, rc, lag, hold in measured.corners]))
        add("")
        add(f"The grid takes the largest, tau_s0 = {measured.lag:.3f}T times the RC factor and "
            f"t_h = {measured.hold:.3f}T.")
    if not (same_summer(searched, measured) and same_summer(fed_summer, measured)):
        add("The summer is measured with the components that a stage returns, so each stage ran with "
            f"the measurement before it: the search with {describe_summer(searched)} and the feed-forward "
            f"stage with {describe_summer(fed_summer)} (python/rotsa/loop.toml keeps both). The values above were "
            "measured with the components of section 6.")
    add("Every table below uses the measured values.")
    add("")
    add("")
    add("Coefficients")
    add("^^^^^^^^^^^^")
    add("")
    add("The search maximized the worst peak SQNR with its summer, less "
        f"{ELD_WEIGHT:.0f} dB for each dB by which the loop-delay cost at any corner exceeded "
        f"{ELD_LIMIT_DB:.0f} dB. "
        f"The grid is RC {', '.join(f'{value:.2f}' for value in RC_FACTORS)} "
        f"and delay {', '.join(f'{value:.2f}T' for value in DELAYS)}, and the loop-delay cost is "
        f"the peak at {ELD_DELAYS[0]:.1f}T less that at {ELD_DELAYS[-1]:.1f}T at each corner's own RC "
        "factor with its own summer. "
        "It held the input feed-forward at a0 = 1 + kf, and a second stage then set a0 for DC "
        "tracking (section 5). The coefficients are listed below. The realized set is the one the "
        "netlists use, and the optimum at any kf is given as searched.")
    add("")
    coefficient_rows = []
    for name in ("a1", "a2", "g1", "k0", "kf", "a0"):
        rows = [name, f"{getattr(realized, name):.4f}" if name != "g1" else f"{realized.g1:.6f}"]
        rows.append(f"{getattr(optimum, name):.4f}" if name != "g1" else f"{optimum.g1:.6f}")
        coefficient_rows.append(rows)
    zero_hz = math.sqrt(realized.g1) / (2 * math.pi) * CLOCK_HZ
    add(_table(["Coefficient", "Realized", "Optimum at any kf"], coefficient_rows))
    add("")
    add(f"The resonator places the NTF zero pair near {zero_hz / 1e6:.2f} MHz at nominal RC.")
    add("")

    add("2. Peak SQNR")
    add("------------")
    add("")
    add(f"Each figure below is the peak SQNR in dB over input amplitudes of {min(FINAL_AMPLITUDES)} to "
        f"{max(FINAL_AMPLITUDES)} dBFS in 1 dB steps, with the amplitude of the peak in dBFS in "
        f"parentheses. The tone is {TONE_HZ / 1e3:.0f} kHz, the FFT has {FINAL_POINTS} points "
        f"with a 4-term Blackman-Harris window after {SETTLE} settling clocks, and the band is 0 to "
        f"{bitstream.BAND_HZ / 1e6:.0f} MHz at {CLOCK_HZ / 1e6:.0f} MS/s. The figures come from the "
        "behavioural loop model with an ideal 1-bit quantizer, without circuit noise, not from transistors.")
    add("")
    add("Realized loop with the measured summer (rows RC factor, columns loop delay):")
    add("")
    add(_table(header, _peak_rows(*nine)))
    add("")
    add(f"The worst of the nine is {nine[0].min():.1f} dB. A figure far above its neighbours "
        "comes from a limit cycle of the noiseless model at one amplitude, which puts the "
        "quantization noise into tones out of band. It is no margin, because circuit noise breaks such cycles.")
    add("")
    add("The same loop with an ideal summer is tabulated below.")
    add("")
    add(_table(header, _peak_rows(*nine_ideal)))
    add("")
    add(f"The worst of the nine is {nine_ideal[0].min():.1f} dB, against {nine[0].min():.1f} dB "
        "with the measured summer.")
    add("")
    add("The loop-delay cost at each corner's own RC factor is given below, with the measured "
        "summer and with an ideal one. Each peak is in dB with its amplitude in dBFS.")
    add("")
    cost_rows = []
    for index, (name, rc, lag, hold) in enumerate(measured.corners):
        row = [name, f"{rc:.2f}"]
        for peaks, amplitudes in (eld, eld_ideal):
            row += [f"{peaks[index, 0]:.1f} ({amplitudes[index, 0]:+.0f})",
                    f"{peaks[index, -1]:.1f} ({amplitudes[index, -1]:+.0f})",
                    f"{peaks[index, 0] - peaks[index, -1]:+.1f}"]
        cost_rows.append(row)
    delay_names = [f"{ELD_DELAYS[0]:.1f}T", f"{ELD_DELAYS[-1]:.1f}T"]
    add(_table(["Corner", "RC"] + [f"{name}, measured" for name in delay_names] + ["Cost, measured"]
               + [f"{name}, ideal" for name in delay_names] + ["Cost, ideal"], cost_rows))
    add("")
    add(f"The worst cost with the measured summer is {eld_cost(eld[0]):.1f} dB against the "
        f"{ELD_LIMIT_DB:.0f} dB bound of the search ({eld_cost(eld_ideal[0]):.1f} dB with an ideal summer). "
        "A peak far above its neighbours is again a limit cycle of the noiseless model, so this "
        "difference of two peaks moves by several dB between neighbouring coefficient sets and "
        "needs circuit noise in the model before it can carry a fault.")
    add("")
    if not same:
        add(f"The optimum at any kf (kf = {optimum.kf:.3f}, a0 = 1 + kf) with the measured summer is "
            f"tabulated below. Its worst figure is {nine_optimum[0].min():.1f} dB and its worst loop-delay "
            f"cost {eld_cost(eld_optimum[0]):.1f} dB. The realized loop holds |kf| at {KF_MIN} or more, "
            f"which keeps the fast loop in the circuit, and its a0 was raised from {fed['reference_a0']:.3f} "
            f"to {realized.a0:.2f} for DC tracking (section 5).")
        add("")
        add(_table(header, _peak_rows(*nine_optimum)))
        add("")

    add("The first-cut coefficients (a1 {:.4f}, a2 {:.4f}, g1 {:.6f}, k0 {:.4f}, kf {:.4f}, a0 {:.2f}) "
        "are kept below for the case of the first-cut review, a single summer pole of fixed time "
        "constant at every RC factor, at {} points and {} to {} dBFS as in that review.".format(
            *FIRST_CUT, SEARCH_POINTS, min(SEARCH_AMPLITUDES), max(SEARCH_AMPLITUDES)))
    add("")
    review_rows = [["ideal", f"{first_cut_ideal[0].min():.1f}"]]
    review_rows += [[f"{lag:.1f}T", f"{table[0].min():.1f}"] for lag, table in zip(REVIEW_LAGS, first_cut_review)]
    add(_table(["Summer pole", "Worst of the nine (dB)"], review_rows))
    add("")
    add(f"With the {REVIEW_LAGS[-1]:.1f}T pole the nine points are:")
    add("")
    add(_table(header, _peak_rows(*first_cut_review[-1])))
    add("")

    add("3. Noise transfer function")
    add("--------------------------")
    add("")
    add(f"The equivalent discrete-time NTF is taken with the measured summer at RC {NOMINAL_RC:.2f} and delay {NOMINAL_DELAY:.2f}T "
        f"with the quantizer gain that the 1-bit loop shows at {SWING_AMPLITUDE:.0f} dBFS, "
        f"k = {gain:.3f} (least-squares fit of y to v). Its impulse response starts "
        f"{', '.join(f'{value:.3f}' for value in impulse)}, so h1 = 0 as the loop delay requires. "
        "The poles and zeros in z are listed below.")
    add("")
    pz_rows = [["Zero", _complex(value), f"{abs(value):.4f}"] for value in sorted(zeros, key=lambda x: (-abs(x), x.imag))]
    pz_rows += [["Pole", _complex(value), f"{abs(value):.4f}"] for value in sorted(poles, key=lambda x: (-abs(x), x.imag))]
    add(_table(["Kind", "Location", "Magnitude"], pz_rows))
    add("")
    add("The NTF magnitude at a few frequencies is given below.")
    add("")
    add(_table(["Frequency (MHz)", "abs(NTF) (dB)"],
               [[f"{frequency / 1e6:.2f}", f"{20 * math.log10(value):.1f}"]
                for frequency, value in zip(NTF_FREQUENCIES, magnitude)]))
    add("")

    add("4. Swings")
    add("---------")
    add("")

    def volts(peaks, name):
        return scales[name] * peaks[name] * FULL_SCALE_V

    add(f"The states are scaled on the loop with a0 = 1 + kf and the summer of the feed-forward stage, so that at RC {NOMINAL_RC:.2f}, delay "
        f"{NOMINAL_DELAY:.2f}T and a {SWING_AMPLITUDE:.0f} dBFS {TONE_HZ / 1e3:.0f} kHz sine its peaks are "
        f"{SWING_MARGIN:.0%} of {SWING_LIMIT['x1']:.2f} V (x1), {SWING_LIMIT['x2']:.2f} V (x2) and "
        f"{SWING_LIMIT['v']:.2f} V (v). The scaling is kept for the realized a0. The table gives the peak "
        f"differential swings of the realized loop in volts over {SWING_CLOCKS} clocks after "
        f"{SWING_SETTLE} settling clocks, with 16 points per clock and both sides of every step of v, "
        "at each RC factor, with the measured summer.")
    add("")
    swing_rows = []
    for rc in SWING_RC:
        swing_rows.append([f"{rc:.2f}"] + [f"{volts(swings[rc], name):.3f}" for name in ("x1", "x2", "v")])
    add(_table(["RC", "x1 (V)", "x2 (V)", "v (V)"], swing_rows))
    add("")
    add(f"With a0 = 1 + kf, x2 would peak at {volts(reference_swings[NOMINAL_RC], 'x2'):.3f} V at RC "
        f"{NOMINAL_RC:.2f} and {volts(reference_swings[0.80], 'x2'):.3f} V at RC 0.80. The larger a0 "
        "takes part of the input off the integrators, so x2 falls at tt, but its growth toward RC 0.75 "
        f"is larger ({swings[0.80]['x2'] / swings[NOMINAL_RC]['x2']:.2f} at RC 0.80 against "
        f"{reference_swings[0.80]['x2'] / reference_swings[NOMINAL_RC]['x2']:.2f}). A rescale of x2 to its "
        "tt target would therefore raise it beyond the swing budgeted for the ff_hot corner.")
    add("")

    add("5. DC tracking")
    add("--------------")
    add("")

    def linear_stf(a0):
        resonator = realized.a2 / realized.g1
        return (a0 + resonator) / ((1 + realized.kf) / gain + resonator)

    add(f"The tracking error of the model with the measured summer is the bitstream mean over {DC_CLOCKS} clocks after {DC_SETTLE} "
        "settling clocks, from reset, less the input, in % of FS (the full-scale peak, 1 in the +-1 scale). "
        "Each cell of the first table gives the magnitude of the error at +0.5 FS and at -0.5 FS.")
    add("")
    def error_table(values, style):
        return _table(header, [[f"{rc:.2f}"] + [f"{values[i, j, 0]:{style}} / {values[i, j, 1]:{style}}"
                                                for j, _ in enumerate(DELAYS)] for i, rc in enumerate(RC_FACTORS)])

    add(error_table(errors, ".2f"))
    add("")
    add(f"The worst is {errors.max():.2f}% FS. One step of the mean over {DC_CLOCKS} clocks is "
        f"{200 / DC_CLOCKS:.2f}% FS, and at exactly 0.5 FS the loop can lock to a short periodic pattern, "
        "so a single window is coarse. The second table gives the error in the same window averaged over "
        f"input magnitudes of {', '.join(f'{value:.2f}' for value in DC_AVERAGE_LEVELS)} FS, signed "
        "positive where the mean exceeds the input in magnitude, at the positive and the negative levels.")
    add("")
    add(error_table(averaged, "+.2f"))
    add("")
    add(f"The worst averaged error is {np.abs(averaged).max():.2f}% FS, against "
        f"{np.abs(reference_averaged).max():.2f}% FS with a0 = 1 + kf. That a0 gives STF(DC) = 1 only for a "
        f"quantizer gain of one, and with the gain of {gain:.3f} seen at {SWING_AMPLITUDE:.0f} dBFS the "
        f"linearized STF(DC) is {linear_stf(fed['reference_a0']):.3f}. The second stage therefore set a0 "
        f"on a grid of {fed['candidates']} values from {A0_FIRST:.2f} to {A0_LAST:.2f} in steps of "
        f"{A0_STEP:.2f}. Each was rated by its worst error over the nine points and both signs, with the "
        f"mean taken over {DC_FIT_CLOCKS} clocks after {DC_FIT_SETTLE} settling clocks and averaged over "
        f"{len(DC_FIT_LEVELS)} magnitudes from {min(DC_FIT_LEVELS):.3f} to {max(DC_FIT_LEVELS):.3f} FS. "
        f"The {len(fed['finalists'])} lowest were checked in order, and the first whose worst peak SQNR "
        f"was within {SQNR_ALLOWANCE_DB:.1f} dB of the loop with a0 = 1 + kf, whose loop-delay cost was within "
        f"{ELD_LIMIT_DB:.0f} dB and whose swings at tt met their targets was taken, all with the summer of "
        "the feed-forward stage. The finalists are listed below.")
    add("")
    add(_table(["a0", "DC error (% FS)", "Worst peak SQNR (dB)", "Loop-delay cost (dB)", "Taken"],
               [[f"{a0:.2f}", f"{error:.3f}", f"{worst:.2f}", f"{eld:.2f}",
                 "yes" if abs(a0 - realized.a0) < 1e-9 else ""]
                for a0, error, worst, eld, _ in fed["finalists"]]))
    add("")
    add(f"The taken a0 = {realized.a0:.2f} rates {fed['dc_error']:.2f}% FS, against "
        f"{fed['reference_dc_error']:.2f}% FS for a0 = 1 + kf, and gives a linearized STF(DC) of "
        f"{linear_stf(realized.a0):.3f}. What remains comes from the quantizer gain, which moves with RC "
        "and delay, so no single a0 nulls the error at all nine points.")
    add("")

    add("6. Components")
    add("-------------")
    add("")
    add(f"Rin is {RIN / 1e3:.0f} kOhm and the DAC unit current is vref / Rref = {IDAC * 1e6:.0f} uA with "
        f"Rref equal to Rin (same width and unit). kf = Rf GM TH_GAIN ATT with GM = {GM * 1e6:.0f} uS, "
        f"TH_GAIN = {TH_GAIN} and ATT = {ATT}. Resistors are res_high_po sized from R = rsheet L / W + "
        "rcontacts, fitted to ngspice operating points at tt. Capacitors are cap_mim_m3_1 with "
        f"C = {MIM_CA * 1e15:.0f} fF/um2 (W + {MIM_DW} um)(L + {MIM_DW} um). The values are listed below, "
        "per side of each differential path.")
    add("")
    component_rows = []
    for part in parts:
        resistor = not part.name.startswith("c")
        target = f"{part.target / 1e3:.2f} k" if resistor else f"{part.target * 1e12:.4f} p"
        made = f"{part.realized / 1e3:.2f} k" if resistor else f"{part.realized * 1e12:.4f} p"
        component_rows.append([part.name, part.device.replace("sky130_fd_pr__", ""), target, made,
                               f"{100 * (part.realized / part.target - 1):+.2f}", part.note])
    add(_table(["Part", "Device", "Target", "Realized", "Error (%)", "Layout"], component_rows))
    add("")

    add("7. Run")
    add("------")
    add("")
    add(f"The search stage ran two bounded differential-evolution searches (seed {run['seed']}, "
        f"{run['evaluations']} evaluations of the nine-point grid and the three loop-delay cost points "
        f"at {run['search_points']} points and "
        f"{min(SEARCH_AMPLITUDES)} to {max(SEARCH_AMPLITUDES)} dBFS), the first over any kf and the second "
        f"with |kf| >= {KF_MIN}, then reran {run['final_evaluations']} finalists at {run['final_points']} "
        f"points. The feed-forward stage then rated {fed['candidates']} values of a0 for DC tracking and "
        f"checked {len(fed['finalists'])} of them at {run['final_points']} points. Both choices are kept "
        "in python/rotsa/loop.toml. The two stages took "
        f"{run['search_cpu_min']:.0f} CPU minutes with {WORKERS} worker processes. Every table above was made by "
        f"`make coeffs` ({GENERATOR}) from that file and python/rotsa/summer.toml, with the behavioural loop model.")
    add("")

    document = "\n".join(text)
    DOC_FILE.parent.mkdir(parents=True, exist_ok=True)
    DOC_FILE.write_text(document)
    return document


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Loop coefficients and component sizes")
    stage = parser.add_mutually_exclusive_group()
    stage.add_argument("--no-search", action="store_true", help="report and realize from loop.toml")
    stage.add_argument("--realize", action="store_true", help="write netlist/coeffs.spice only")
    stage.add_argument("--feedforward", action="store_true",
                       help="rerun the feed-forward stage on the searched loop with python/rotsa/summer.toml")
    arguments = parser.parse_args(argv)

    started = time.time()
    if arguments.realize:
        print(write_netlist(), end="")
        return 0

    if arguments.feedforward:
        result, _ = searched_result()
        measured = read_summer_file()
        scales = state_scales(result["realized"], measured)
        with Pool(WORKERS) as pool:
            (nine, _), (eld, _) = pool.map(_report_tables, [(astuple(result["realized"]), measured,
                                                             FINAL_POINTS, FINAL_AMPLITUDES)])[0]
        fed = feedforward(result["realized"], scales, float(nine.min()), eld_cost(eld), measured)
        result["cpu_min"] += _cpu_minutes()
        write_loop_file(result, scales, fed)
        print(f"feed-forward: a0 {fed['loop'].a0:.2f} of {fed['candidates']} candidates, "
              f"DC error {fed['dc_error']:.2f}% FS, worst peak {fed['worst_db']:.1f} dB, "
              f"loop-delay cost {fed['eld_db']:.1f} dB")
    elif not arguments.no_search:
        result = search()
        scales = state_scales(result["realized"], result["summer"])
        fed = feedforward(result["realized"], scales, result["realized_worst_db"], result["realized_eld_db"],
                          result["summer"])
        result["cpu_min"] = _cpu_minutes()
        write_loop_file(result, scales, fed)
        print(f"search: {result['evaluations']} + {result['final_evaluations']} evaluations, "
              f"worst peak {result['realized_worst_db']:.1f} dB realized, "
              f"{result['optimum_worst_db']:.1f} dB optimum")
        print(f"feed-forward: a0 {fed['loop'].a0:.2f} of {fed['candidates']} candidates, "
              f"DC error {fed['dc_error']:.2f}% FS, worst peak {fed['worst_db']:.1f} dB, "
              f"loop-delay cost {fed['eld_db']:.1f} dB")

    print(report())
    print(write_netlist(), end="")
    print(f"wall time {time.time() - started:.0f} s, CPU time {_cpu_minutes():.1f} min")
    return 0


def searched_result(loop_file=LOOP_FILE):
    """The search stage's record in loop.toml, as search() returns it."""
    data, realized, optimum, scales = read_loop_file(loop_file)
    run = data["run"]
    reference = Loop(realized.a1, realized.a2, realized.g1, realized.k0, realized.kf)
    return {
        "optimum": optimum,
        "realized": reference,
        "optimum_worst_db": data["optimum"]["worst_peak_sqnr_db"],
        "optimum_eld_db": data["optimum"]["worst_eld_cost_db"],
        "evaluations": run["evaluations"],
        "final_evaluations": run["final_evaluations"],
        "summer": loop_summer(data),
        "cpu_min": run["search_cpu_min"],
    }, scales


def _cpu_minutes():
    """CPU time of this process and its finished workers."""
    used = os.times()
    return (used.user + used.system + used.children_user + used.children_system) / 60.0


if __name__ == "__main__":
    sys.exit(main())
