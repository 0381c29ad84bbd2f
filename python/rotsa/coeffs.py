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
    "rg1":  ("0p35", 6),
    "rf":   ("0p35", 1),          # summer on one width, so its ratios hold
    "ra0":  ("0p35", 6),
    "ra1":  ("0p35", 3),
    "ra2":  ("0p35", 3),
}


# ----------------------------------------------------------------------------
# Peak SQNR over the grid
# ----------------------------------------------------------------------------


def grid_runs(amplitudes, frequency):
    return [Run(rc, delay - 1.0, 10 ** (amplitude / 20), frequency)
            for rc in RC_FACTORS for delay in DELAYS for amplitude in amplitudes]


def peak_table(loop, points, amplitudes):
    """Peak SQNR and its amplitude at each (RC, delay), shape (3, 3)."""
    amplitudes = list(amplitudes)
    frequency = round(TONE_HZ / CLOCK_HZ * points) / points
    bits = simulate(loop, grid_runs(amplitudes, frequency), points + SETTLE)
    sqnr = np.array([bitstream.sndr_db(row[SETTLE:], tone_hz=frequency * CLOCK_HZ) for row in bits])
    sqnr = sqnr.reshape(len(RC_FACTORS), len(DELAYS), len(amplitudes))
    best = sqnr.argmax(axis=2)
    return sqnr.max(axis=2), np.array(amplitudes, dtype=float)[best]


def _cost(coefficients):
    peaks, _ = peak_table(Loop(*coefficients), SEARCH_POINTS, SEARCH_AMPLITUDES)
    return -float(peaks.min())


def _kf_from_unit(value):
    return math.copysign(KF_MIN + (KF_MAX - KF_MIN) * abs(value), value)


def _unit_from_kf(kf):
    return math.copysign(max(0.0, (abs(kf) - KF_MIN) / (KF_MAX - KF_MIN)), kf)


def _constrained(coefficients):
    return (*coefficients[:4], _kf_from_unit(coefficients[4]))


def _constrained_cost(coefficients):
    return _cost(_constrained(coefficients))


def _final(coefficients):
    return peak_table(Loop(*coefficients), FINAL_POINTS, FINAL_AMPLITUDES)


# ----------------------------------------------------------------------------
# Search stage
# ----------------------------------------------------------------------------


def search():
    """Two bounded searches, then the finalists rerun with the full FFT."""
    started = time.process_time()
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
        tables = pool.map(_final, finalists)

    worst = [float(peaks.min()) for peaks, _ in tables]
    optimum = int(np.argmax(worst))
    eligible = [index for index, entry in enumerate(finalists) if abs(entry[4]) >= KF_MIN]
    realized = max(eligible, key=lambda index: worst[index])
    return {
        "optimum": Loop(*map(float, finalists[optimum])),
        "realized": Loop(*map(float, finalists[realized])),
        "optimum_worst_db": worst[optimum],
        "realized_worst_db": worst[realized],
        "evaluations": int(free.nfev + held.nfev),
        "final_evaluations": len(finalists),
        "cpu_s": time.process_time() - started,
    }


def swing_peaks(loop, rc=NOMINAL_RC, delay=NOMINAL_DELAY):
    """Peaks of xi1, xi2 and v (FS units, before scaling) at -6 dBFS 500 kHz."""
    run = Run(rc, delay - 1.0, 10 ** (SWING_AMPLITUDE / 20), TONE_HZ / CLOCK_HZ)
    times, x1, x2, v, _ = trace(loop, run, SWING_SETTLE + SWING_CLOCKS)
    kept = times >= SWING_SETTLE
    return {"x1": float(np.abs(x1[kept]).max()),
            "x2": float(np.abs(x2[kept]).max()),
            "v": float(np.abs(v[kept]).max())}


def state_scales(loop):
    peaks = swing_peaks(loop)
    return {name: SWING_MARGIN * SWING_LIMIT[name] / FULL_SCALE_V / peaks[name] for name in peaks}


def swings_within_limits(peaks, scales):
    return all(scales[name] * peaks[name] * FULL_SCALE_V <= SWING_LIMIT[name] for name in peaks)


# ----------------------------------------------------------------------------
# Input feed-forward stage
# ----------------------------------------------------------------------------


def dc_table(loop, levels, settle, clocks):
    """Signed tracking error in % FS, shape (RC, delay, sign, level).

    Positive where the bitstream mean exceeds the input in magnitude.
    """
    runs = [Run(rc, delay - 1.0, sign * level, 0.0)
            for rc in RC_FACTORS for delay in DELAYS for sign in (1.0, -1.0) for level in levels]
    bits = simulate(loop, runs, settle + clocks)
    errors = [100.0 * np.sign(run.amplitude) * (np.mean(row[settle:]) - run.amplitude) / bitstream.FULL_SCALE
              for row, run in zip(bits, runs)]
    return np.array(errors).reshape(len(RC_FACTORS), len(DELAYS), 2, len(levels))


def dc_fit_error(loop):
    """Worst over the nine points and both signs of the level-averaged long-window error."""
    return float(np.abs(dc_table(loop, DC_FIT_LEVELS, DC_FIT_SETTLE, DC_FIT_CLOCKS).mean(axis=3)).max())


def _checked(loop):
    peaks, _ = _final(astuple(loop))
    return float(peaks.min()), swing_peaks(loop)


def feedforward(loop, scales, reference_db):
    """a0 with the lowest DC error that keeps SQNR within the allowance and the swings within limits.

    The state scales stay those of the loop with a0 = 1 + kf. A larger a0
    lowers x2 at tt but raises its growth toward RC 0.75, so a rescale at tt
    would take x2 beyond the swing the ff_hot corner was budgeted for.
    """
    count = int(round((A0_LAST - A0_FIRST) / A0_STEP)) + 1
    candidates = [Loop(loop.a1, loop.a2, loop.g1, loop.k0, loop.kf, round(A0_FIRST + A0_STEP * step, 4))
                  for step in range(count)]
    with Pool(WORKERS) as pool:
        errors = pool.map(dc_fit_error, candidates)
        order = [int(index) for index in np.argsort(errors, kind="stable")[:A0_FINALISTS]]
        checks = pool.map(_checked, [candidates[index] for index in order])

    reference_error = dc_fit_error(loop)
    finalists = []
    chosen = None
    for index, (worst, peaks) in zip(order, checks):
        passed = worst >= reference_db - SQNR_ALLOWANCE_DB and swings_within_limits(peaks, scales)
        finalists.append((candidates[index].a0, errors[index], worst, passed))
        if passed and chosen is None:
            chosen = (candidates[index], errors[index], worst)
    if chosen is None:
        chosen = (loop, reference_error, reference_db)
    return {
        "loop": chosen[0],
        "dc_error": chosen[1],
        "worst_db": chosen[2],
        "reference_a0": loop.a0,
        "reference_dc_error": reference_error,
        "reference_db": reference_db,
        "candidates": count,
        "finalists": finalists,
    }


def write_loop_file(result, scales, fed, path=LOOP_FILE):
    def block(name, loop, worst):
        return (f"[{name}]\n"
                f"a1 = {loop.a1:.6f}\n"
                f"a2 = {loop.a2:.6f}\n"
                f"g1 = {loop.g1:.7f}\n"
                f"k0 = {loop.k0:.6f}\n"
                f"kf = {loop.kf:.6f}\n"
                f"a0 = {loop.a0:.6f}\n"
                f"worst_peak_sqnr_db = {worst:.2f}\n")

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
        f"rc_factors         = [{', '.join(f'{value:.2f}' for value in RC_FACTORS)}]\n"
        f"delays_clock       = [{', '.join(f'{value:.2f}' for value in DELAYS)}]\n"
        "\n"
        "# Coefficients used by the netlists (|kf| >= 0.2, a0 from the feed-forward stage)\n"
        + block("realized", fed["loop"], fed["worst_db"]) +
        "\n"
        "# Best worst-case peak SQNR at any kf, as searched (a0 = 1 + kf)\n"
        + block("optimum", result["optimum"], result["optimum_worst_db"]) +
        "\n"
        "# a0 over a grid, lowest worst-case DC error first (long window, averaged\n"
        "# over levels); the first finalist within the SQNR allowance and the swing\n"
        "# limits is taken. Finalists are [a0, DC error % FS, worst peak SQNR dB,\n"
        "# within the allowance and limits].\n"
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
        "finalists          = [\n"
        + "".join(f"    [{a0:.2f}, {error:.3f}, {worst:.2f}, {str(passed).lower()}],\n"
                  for a0, error, worst, passed in fed["finalists"]) +
        "]\n"
        "\n"
        "# State scaling, circuit state over canonical state, set on the realized\n"
        "# loop with a0 = 1 + kf and kept\n"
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


def dc_errors(loop):
    """Tracking error in % FS at each (RC, delay) and DC level, shape (3, 3, 2)."""
    runs = [Run(rc, delay - 1.0, level, 0.0) for rc in RC_FACTORS for delay in DELAYS for level in DC_LEVELS]
    bits = simulate(loop, runs, DC_SETTLE + DC_CLOCKS)
    errors = [bitstream.tracking_error_pct(row[DC_SETTLE:], run.amplitude) for row, run in zip(bits, runs)]
    return np.array(errors).reshape(len(RC_FACTORS), len(DELAYS), len(DC_LEVELS))


def ntf_summary(loop):
    """NTF at tt with the quantizer gain seen at -6 dBFS."""
    frequency = round(TONE_HZ / CLOCK_HZ * FINAL_POINTS) / FINAL_POINTS
    run = Run(NOMINAL_RC, NOMINAL_DELAY - 1.0, 10 ** (SWING_AMPLITUDE / 20), frequency)
    bits, summer = simulate(loop, [run], FINAL_POINTS + SETTLE, summer=True)
    gain = effective_gain(bits[0, SETTLE:], summer[0, SETTLE:])
    zeros, poles, scale = ntf(loop, NOMINAL_RC, NOMINAL_DELAY - 1.0, gain)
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
    coefficients, factors = entry
    loop = Loop(*coefficients)
    return {rc: swing_peaks(loop, rc) for rc in factors}


def report(loop_file=LOOP_FILE):
    data, realized, optimum, scales = read_loop_file(loop_file)
    run = data["run"]
    fed = data["feedforward"]
    reference = Loop(realized.a1, realized.a2, realized.g1, realized.k0, realized.kf)
    with Pool(WORKERS) as pool:
        tables = pool.map(_final, [astuple(realized), astuple(optimum)])
        swings, reference_swings = pool.map(
            _swing_table, [(astuple(realized), SWING_RC), (astuple(reference), SWING_RC)])
    same = astuple(realized) == astuple(optimum)

    gain, zeros, poles, magnitude, impulse = ntf_summary(realized)
    errors = dc_errors(realized)
    averaged = dc_table(realized, DC_AVERAGE_LEVELS, DC_SETTLE, DC_CLOCKS).mean(axis=3)
    reference_averaged = dc_table(reference, DC_AVERAGE_LEVELS, DC_SETTLE, DC_CLOCKS).mean(axis=3)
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
        f"The search stage maximized the worst peak SQNR over RC {', '.join(f'{value:.2f}' for value in RC_FACTORS)} "
        f"and delay {', '.join(f'{value:.2f}T' for value in DELAYS)}. "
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
    add("Realized loop (rows RC factor, columns loop delay):")
    add("")
    add(_table(header, _peak_rows(*tables[0])))
    add("")
    add(f"The worst of the nine is {tables[0][0].min():.1f} dB. A figure far above its neighbours "
        "comes from a limit cycle of the noiseless model at one amplitude, which puts the "
        "quantization noise into tones out of band. It is no margin, because circuit noise breaks such cycles.")
    add("")
    if not same:
        add(f"The optimum at any kf (kf = {optimum.kf:.3f}, a0 = 1 + kf) is tabulated below. "
            f"With a0 = 1 + kf in both loops, holding |kf| at {KF_MIN} or more keeps the fast loop in "
            f"the circuit and costs {tables[1][0].min() - fed['reference_worst_db']:.1f} dB of the worst "
            f"figure ({fed['reference_worst_db']:.1f} dB against {tables[1][0].min():.1f} dB). Raising a0 "
            f"from {fed['reference_a0']:.3f} to {realized.a0:.2f} for DC tracking costs a further "
            f"{fed['reference_worst_db'] - tables[0][0].min():.1f} dB.")
        add("")
        add(_table(header, _peak_rows(*tables[1])))
        add("")
        add(f"The worst of the nine is {tables[1][0].min():.1f} dB.")
        add("")

    add("3. Noise transfer function")
    add("--------------------------")
    add("")
    add(f"The equivalent discrete-time NTF is taken at RC {NOMINAL_RC:.2f} and delay {NOMINAL_DELAY:.2f}T "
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

    add(f"The states are scaled on the loop with a0 = 1 + kf, so that at RC {NOMINAL_RC:.2f}, delay "
        f"{NOMINAL_DELAY:.2f}T and a {SWING_AMPLITUDE:.0f} dBFS {TONE_HZ / 1e3:.0f} kHz sine its peaks are "
        f"{SWING_MARGIN:.0%} of {SWING_LIMIT['x1']:.2f} V (x1), {SWING_LIMIT['x2']:.2f} V (x2) and "
        f"{SWING_LIMIT['v']:.2f} V (v). The scaling is kept for the realized a0. The table gives the peak "
        f"differential swings of the realized loop in volts over {SWING_CLOCKS} clocks after "
        f"{SWING_SETTLE} settling clocks, with 16 points per clock and both sides of every step of v, "
        "at each RC factor.")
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

    add(f"The ideal tracking error is the bitstream mean over {DC_CLOCKS} clocks after {DC_SETTLE} "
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
        f"was within {SQNR_ALLOWANCE_DB:.1f} dB of the loop with a0 = 1 + kf and whose swings at tt met "
        "their targets was taken. The finalists are listed below.")
    add("")
    add(_table(["a0", "DC error (% FS)", "Worst peak SQNR (dB)", "Taken"],
               [[f"{a0:.2f}", f"{error:.3f}", f"{worst:.2f}", "yes" if abs(a0 - realized.a0) < 1e-9 else ""]
                for a0, error, worst, _ in fed["finalists"]]))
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
        f"{run['evaluations']} evaluations of the nine-point grid at {run['search_points']} points and "
        f"{min(SEARCH_AMPLITUDES)} to {max(SEARCH_AMPLITUDES)} dBFS), the first over any kf and the second "
        f"with |kf| >= {KF_MIN}, then reran {run['final_evaluations']} finalists at {run['final_points']} "
        f"points. The feed-forward stage then rated {fed['candidates']} values of a0 for DC tracking and "
        f"checked {len(fed['finalists'])} of them at {run['final_points']} points. Both choices are kept "
        "in python/rotsa/loop.toml. Every table above was made by "
        f"`make coeffs` ({GENERATOR}) from that file, with the behavioural loop model.")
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
    arguments = parser.parse_args(argv)

    started = time.time()
    if arguments.realize:
        print(write_netlist(), end="")
        return 0

    if not arguments.no_search:
        result = search()
        scales = state_scales(result["realized"])
        fed = feedforward(result["realized"], scales, result["realized_worst_db"])
        write_loop_file(result, scales, fed)
        print(f"search: {result['evaluations']} + {result['final_evaluations']} evaluations, "
              f"worst peak {result['realized_worst_db']:.1f} dB realized, "
              f"{result['optimum_worst_db']:.1f} dB optimum")
        print(f"feed-forward: a0 {fed['loop'].a0:.2f} of {fed['candidates']} candidates, "
              f"DC error {fed['dc_error']:.2f}% FS, worst peak {fed['worst_db']:.1f} dB")

    print(report())
    print(write_netlist(), end="")
    print(f"wall time {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
