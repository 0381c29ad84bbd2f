# ============================================================================
# loop.py  Continuous-time loop with a 1-bit quantizer
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, signal

# ----------------------------------------------------------------------------
# Loop coefficients
# ----------------------------------------------------------------------------

# Time is in clocks and both integrators have unit gain per clock at nominal
# RC, so the canonical loop is
#
#   dxi1/dt = ((u - y) - g1 xi2) / rc
#   dxi2/dt = xi1 / rc
#   v       = a0 u + a1 xi1 + a2 xi2 + k0 (u - y - g1 xi2) - kf vh
#
# The k0 term is Rf Ck0 dx1/dt, so it carries the DAC, the input and the
# resonator current of int1 and does not move with a global RC spread. A run
# may put the summer's closed-loop time constant (lag) between this sum and
# the v that is sampled, and delay the held sample by hold.


@dataclass(frozen=True)
class Loop:
    a1: float
    a2: float
    g1: float
    k0: float
    kf: float
    a0: float = None

    def __post_init__(self):
        # input feed-forward defaults to 1 + kf, the value for a quantizer gain of one
        if self.a0 is None:
            object.__setattr__(self, "a0", 1.0 + self.kf)


def _step_matrices(loop, rc, tau, duration):
    """Exact propagation of the integrators over `duration` with y held."""
    a = np.array([[0.0, -loop.g1], [1.0, 0.0]]) / rc
    b = np.array([-1.0, 0.0]) / rc
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = a
    augmented[:2, 2] = b
    m = linalg.expm(augmented * duration)
    return m[:2, :2], m[:2, 2]


def clock_matrices(loop, rc, tau):
    """Phi, gamma_old, gamma_new for one clock (y old on [0, tau), new after)."""
    phi_a, psi_a = _step_matrices(loop, rc, tau, tau)
    phi_b, psi_b = _step_matrices(loop, rc, tau, 1.0 - tau)
    return phi_b @ phi_a, phi_b @ psi_a, psi_b


def _input_response(loop, rc, phasor, omega, times):
    """Input u(t) = Re(phasor e^(j omega t)) and the integrators' particular solution."""
    a = np.array([[0.0, -loop.g1], [1.0, 0.0]]) / rc
    b = np.array([1.0, 0.0]) / rc
    state = np.linalg.solve(1j * omega * np.eye(2) - a, b * phasor)
    rotation = np.exp(1j * omega * times)
    u = np.real(phasor * rotation)
    particular = np.real(np.outer(rotation, state))
    return u, particular


def input_phasor(amplitude, frequency):
    """Sine of the given amplitude (u scale), or a DC level at frequency 0."""
    if frequency == 0:
        return complex(amplitude)
    return -1j * amplitude


# ----------------------------------------------------------------------------
# Clocked simulation
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Run:
    rc: float
    tau: float
    amplitude: float
    frequency: float
    lag: float = 0.0       # summer time constant, clocks, as applied at this rc
    hold: float = 0.0      # track-and-hold and gm delay after the sampling edge, clocks

    def __post_init__(self):
        for name in ("rc", "tau", "lag", "hold"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"run {name} is not a finite number: {value!r}")
        if self.rc <= 0.0:
            raise ValueError(f"run rc must be positive: {self.rc}")
        if not 0.0 <= self.tau < 1.0:
            raise ValueError(f"run tau must lie in [0, 1): {self.tau}")
        if self.lag < 0.0:
            raise ValueError(f"run lag must not be negative: {self.lag}")
        if not 0.0 <= self.hold < 1.0:
            raise ValueError(f"run hold must lie in [0, 1): {self.hold}")


def simulate(loop, runs, clocks, summer=False):
    """Bitstreams (+-1) of a batch of runs, one row each, and v if summer.

    frequency is in cycles per clock. The comparator samples v at n (left
    limit), the DAC pulse of sample n spans [n + 1 + tau, n + 2 + tau], and
    the track-and-hold holds v(n) from n + hold to n + 1 + hold. A run with
    a summer lag samples v through that first-order lag; without one, v is
    the ideal sum and hold makes no difference to it.
    """
    lagged = [index for index, run in enumerate(runs) if run.lag > 0.0]
    ideal = [index for index, run in enumerate(runs) if run.lag == 0.0]
    if not lagged:
        return _simulate_ideal(loop, runs, clocks, summer)
    if not ideal:
        return _simulate_lagged(loop, runs, clocks, summer)

    bits = np.empty((len(runs), clocks))
    sampled = np.empty((len(runs), clocks)) if summer else None
    for group, function in ((ideal, _simulate_ideal), (lagged, _simulate_lagged)):
        result = function(loop, [runs[index] for index in group], clocks, summer)
        bits[group] = result[0] if summer else result
        if summer:
            sampled[group] = result[1]
    return (bits, sampled) if summer else bits


def _simulate_ideal(loop, runs, clocks, summer):
    count = len(runs)
    phi = np.empty((count, 2, 2))
    gamma_old = np.empty((count, 2))
    gamma_new = np.empty((count, 2))
    drive = np.empty((count, clocks))
    state = np.empty((count, 2))
    times = np.arange(clocks, dtype=float)

    for index, run in enumerate(runs):
        phi[index], gamma_old[index], gamma_new[index] = clock_matrices(loop, run.rc, run.tau)
        omega = 2 * np.pi * run.frequency
        u, particular = _input_response(loop, run.rc, input_phasor(run.amplitude, run.frequency), omega, times)
        drive[index] = ((loop.a0 + loop.k0) * u + loop.a1 * particular[:, 0]
                        + (loop.a2 - loop.k0 * loop.g1) * particular[:, 1])
        state[index] = -particular[0]

    # integrator states start at zero, so z = x - x_particular starts at -x_p(0)
    z1, z2 = state[:, 0].copy(), state[:, 1].copy()
    p11, p12, p21, p22 = phi[:, 0, 0], phi[:, 0, 1], phi[:, 1, 0], phi[:, 1, 1]
    go1, go2 = gamma_old[:, 0], gamma_old[:, 1]
    gn1, gn2 = gamma_new[:, 0], gamma_new[:, 1]
    c2 = loop.a2 - loop.k0 * loop.g1

    y_old = np.full(count, 1.0)
    y_new = np.full(count, -1.0)
    held = np.zeros(count)
    bits = np.empty((count, clocks))
    sampled = np.empty((count, clocks)) if summer else None

    for n in range(clocks):
        v = drive[:, n] + loop.a1 * z1 + c2 * z2 - loop.k0 * y_old - loop.kf * held
        y = np.where(v >= 0.0, 1.0, -1.0)
        bits[:, n] = y
        if summer:
            sampled[:, n] = v
        held = v
        z1, z2 = (p11 * z1 + p12 * z2 + go1 * y_old + gn1 * y_new,
                  p21 * z1 + p22 * z2 + go2 * y_old + gn2 * y_new)
        y_old, y_new = y_new, y
    return (bits, sampled) if summer else bits


# ----------------------------------------------------------------------------
# Summer lag
# ----------------------------------------------------------------------------

# With a summer lag the state is (z1, z2, w), where w is the lag's state less
# its particular solution, and v = v_p + w follows the ideal sum through
#
#   dv/dt = (a0 u + a1 xi1 + a2 xi2 + k0 (u - y - g1 xi2) - kf vh - v) / lag
#
# Between events y and vh are constant, so each segment is exact.


def _lag_system(loop, rc, lag):
    a = np.zeros((3, 3))
    b = np.zeros((3, 2))
    a[0, 1] = -loop.g1 / rc
    a[1, 0] = 1.0 / rc
    a[2] = (loop.a1 / lag, (loop.a2 - loop.k0 * loop.g1) / lag, -1.0 / lag)
    b[0, 0] = -1.0 / rc
    b[2] = (-loop.k0 / lag, -loop.kf / lag)
    return a, b


def _lag_step(system, duration):
    """Exact propagation of (z1, z2, w) over `duration` with y and vh held."""
    a, b = system
    augmented = np.zeros((5, 5))
    augmented[:3, :3] = a
    augmented[:3, 3:] = b
    m = linalg.expm(augmented * duration)
    return m[:3, :3], m[:3, 3:]


def lag_clock_matrices(loop, rc, tau, lag, hold):
    """Phi and the gains of (y_old, y_new, vh_old, vh_new) over one clock.

    y_old drives the DAC before tau and y_new after; vh_old is held before
    hold and vh_new, the sample taken at the start of the clock, after.
    """
    system = _lag_system(loop, rc, lag)
    edges = sorted({0.0, tau, hold, 1.0})
    phi = np.eye(3)
    gamma = np.zeros((3, 4))
    for start, stop in zip(edges[:-1], edges[1:]):
        step_phi, step_psi = _lag_step(system, stop - start)
        phi = step_phi @ phi
        gamma = step_phi @ gamma
        gamma[:, 0 if start < tau else 1] += step_psi[:, 0]
        gamma[:, 2 if start < hold else 3] += step_psi[:, 1]
    return phi, gamma


def _lag_forced(loop, rc, lag, phasor, omega):
    """Phasors of xi1, xi2 and the lagged v for the input phasor."""
    a = np.array([[0.0, -loop.g1], [1.0, 0.0]]) / rc
    b = np.array([1.0, 0.0]) / rc
    state = np.linalg.solve(1j * omega * np.eye(2) - a, b * phasor)
    ideal = ((loop.a0 + loop.k0) * phasor + loop.a1 * state[0]
             + (loop.a2 - loop.k0 * loop.g1) * state[1])
    return np.array([state[0], state[1], ideal / (1.0 + 1j * omega * lag)]), ideal


def _lag_start(loop, forced, ideal):
    """(z1, z2, w) at n = 0: integrators at zero, summer settled on the ideal sum.

    The ideal sum at 0- has y_old = 1 and no held sample.
    """
    z1, z2 = -np.real(forced[:2])
    settled = np.real(ideal) + loop.a1 * z1 + (loop.a2 - loop.k0 * loop.g1) * z2 - loop.k0
    return np.array([z1, z2, settled - np.real(forced[2])])


def _simulate_lagged(loop, runs, clocks, summer):
    count = len(runs)
    phi = np.empty((count, 3, 3))
    gamma = np.empty((count, 3, 4))
    lagged_drive = np.empty((count, clocks))
    state = np.empty((count, 3))
    times = np.arange(clocks, dtype=float)

    for index, run in enumerate(runs):
        phi[index], gamma[index] = lag_clock_matrices(loop, run.rc, run.tau, run.lag, run.hold)
        omega = 2 * np.pi * run.frequency
        forced, ideal = _lag_forced(loop, run.rc, run.lag, input_phasor(run.amplitude, run.frequency), omega)
        lagged_drive[index] = np.real(forced[2] * np.exp(1j * omega * times))
        state[index] = _lag_start(loop, forced, ideal)

    z1, z2, w = state[:, 0].copy(), state[:, 1].copy(), state[:, 2].copy()
    p = [[phi[:, i, j] for j in range(3)] for i in range(3)]
    g = [[gamma[:, i, j] for j in range(4)] for i in range(3)]

    y_old = np.full(count, 1.0)
    y_new = np.full(count, -1.0)
    held = np.zeros(count)
    bits = np.empty((count, clocks))
    sampled = np.empty((count, clocks)) if summer else None

    for n in range(clocks):
        v = lagged_drive[:, n] + w
        y = np.where(v >= 0.0, 1.0, -1.0)
        bits[:, n] = y
        if summer:
            sampled[:, n] = v
        z1, z2, w = [p[i][0] * z1 + p[i][1] * z2 + p[i][2] * w
                     + g[i][0] * y_old + g[i][1] * y_new + g[i][2] * held + g[i][3] * v
                     for i in range(3)]
        held = v
        y_old, y_new = y_new, y
    return (bits, sampled) if summer else bits


def _trace_lagged(loop, run, clocks, substeps):
    edges = sorted(set(np.linspace(0.0, 1.0, substeps + 1)) | {run.tau, run.hold})
    segments = [(start, stop) for start, stop in zip(edges[:-1], edges[1:]) if stop > start]
    system = _lag_system(loop, run.rc, run.lag)
    step = {}
    for start, stop in segments:
        if (stop - start) not in step:
            step[stop - start] = _lag_step(system, stop - start)

    omega = 2 * np.pi * run.frequency
    forced, ideal = _lag_forced(loop, run.rc, run.lag, input_phasor(run.amplitude, run.frequency), omega)

    def particular(t):
        return np.real(forced * np.exp(1j * omega * t))

    def observe(t, s):
        total = s + particular(t)
        return total[:2], total[2]

    s = _lag_start(loop, forced, ideal)
    y_old, y_new, held = 1.0, -1.0, 0.0
    times, states, summed, bits = [], [], [], []
    for n in range(clocks):
        x, v = observe(n, s)
        times.append(float(n))
        states.append(x)
        summed.append(v)
        y = 1.0 if v >= 0.0 else -1.0
        bits.append(y)
        sample = v
        for start, stop in segments:
            dac = y_old if start < run.tau else y_new
            hold = held if start < run.hold else sample
            x, v = observe(n + start, s)
            times.append(n + start)
            states.append(x)
            summed.append(v)
            phi, psi = step[stop - start]
            s = phi @ s + psi @ np.array([dac, hold])
            x, v = observe(n + stop, s)
            times.append(n + stop)
            states.append(x)
            summed.append(v)
        held = sample
        y_old, y_new = y_new, y
    states = np.array(states)
    return np.array(times), states[:, 0], states[:, 1], np.array(summed), np.array(bits)


def trace(loop, run, clocks, substeps=16):
    """Fine-grained waveforms of one run: times, xi1, xi2, v and the bits.

    Points are taken at substeps per clock and on both sides of every DAC
    edge and track-and-hold update, so peaks of v include its steps.
    """
    if run.lag > 0.0:
        return _trace_lagged(loop, run, clocks, substeps)
    edges = sorted(set(np.linspace(0.0, 1.0, substeps + 1)) | {run.tau})
    segments = [(start, stop) for start, stop in zip(edges[:-1], edges[1:]) if stop > start]
    step = {}
    for start, stop in segments:
        if (stop - start) not in step:
            step[stop - start] = _step_matrices(loop, run.rc, run.tau, stop - start)

    omega = 2 * np.pi * run.frequency
    phasor = input_phasor(run.amplitude, run.frequency)
    a = np.array([[0.0, -loop.g1], [1.0, 0.0]]) / run.rc
    b = np.array([1.0, 0.0]) / run.rc
    forced = np.linalg.solve(1j * omega * np.eye(2) - a, b * phasor)

    def particular(t):
        rotation = np.exp(1j * omega * t)
        return np.real(phasor * rotation), np.real(forced * rotation)

    def summer(t, z, dac, held):
        u, xp = particular(t)
        x = z + xp
        v = (loop.a0 * u + loop.a1 * x[0] + loop.a2 * x[1]
             + loop.k0 * (u - dac - loop.g1 * x[1]) - loop.kf * held)
        return x, v

    z = -particular(0.0)[1]
    y_old, y_new, held = 1.0, -1.0, 0.0
    times, states, summed, bits = [], [], [], []
    for n in range(clocks):
        x, v = summer(n, z, y_old, held)
        times.append(float(n))
        states.append(x)
        summed.append(v)
        y = 1.0 if v >= 0.0 else -1.0
        bits.append(y)
        held = v
        for start, stop in segments:
            dac = y_old if start < run.tau else y_new
            x, v = summer(n + start, z, dac, held)
            times.append(n + start)
            states.append(x)
            summed.append(v)
            phi, psi = step[stop - start]
            z = phi @ z + psi * dac
            x, v = summer(n + stop, z, dac, held)
            times.append(n + stop)
            states.append(x)
            summed.append(v)
        y_old, y_new = y_new, y
    states = np.array(states)
    return np.array(times), states[:, 0], states[:, 1], np.array(summed), np.array(bits)


# ----------------------------------------------------------------------------
# Equivalent discrete-time NTF
# ----------------------------------------------------------------------------


def ntf(loop, rc=1.0, tau=0.0, quantizer_gain=1.0, lag=0.0, hold=0.0):
    """Zeros, poles and gain of the NTF.

    State q[n] = (z1, z2, y[n-1], y[n-2], vh[n-1]) and y[n] = k v[n] + e[n],
    with the summer lag's state w after z2 when there is a lag.
    """
    if lag > 0.0:
        return _ntf_lagged(loop, rc, tau, quantizer_gain, lag, hold)
    phi, gamma_old, gamma_new = clock_matrices(loop, rc, tau)
    c = np.array([loop.a1, loop.a2 - loop.k0 * loop.g1, 0.0, -loop.k0, -loop.kf])
    a = np.zeros((5, 5))
    a[:2, :2] = phi
    a[:2, 2] = gamma_new
    a[:2, 3] = gamma_old
    a[2] = quantizer_gain * c
    a[3, 2] = 1.0
    a[4] = c
    b = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    zeros, poles, gain = signal.ss2zpk(a, b[:, None], quantizer_gain * c[None, :], np.array([[1.0]]))
    return _cancel(zeros, poles) + (gain,)


def _ntf_lagged(loop, rc, tau, quantizer_gain, lag, hold):
    # q[n] = (z1, z2, w, y[n-1], y[n-2], vh[n-1]) and v[n] = w[n]
    phi, gamma = lag_clock_matrices(loop, rc, tau, lag, hold)
    c = np.array([0.0, 0.0, 1.0, 0.0, 0.0, 0.0])
    a = np.zeros((6, 6))
    a[:3, :3] = phi
    a[:3, 2] += gamma[:, 3]
    a[:3, 3] = gamma[:, 1]
    a[:3, 4] = gamma[:, 0]
    a[:3, 5] = gamma[:, 2]
    a[3] = quantizer_gain * c
    a[4, 3] = 1.0
    a[5] = c
    b = np.array([0.0, 0.0, 0.0, 1.0, 0.0, 0.0])
    zeros, poles, gain = signal.ss2zpk(a, b[:, None], quantizer_gain * c[None, :], np.array([[1.0]]))
    return _cancel(zeros, poles) + (gain,)


def _cancel(zeros, poles, tolerance=1e-6):
    zeros, poles = list(zeros), list(poles)
    kept = []
    for zero in zeros:
        match = [index for index, pole in enumerate(poles) if abs(pole - zero) < tolerance]
        if match:
            poles.pop(match[0])
        else:
            kept.append(zero)
    return np.array(kept), np.array(poles)


def ntf_response(zeros, poles, gain, frequencies):
    """|NTF| at frequencies in cycles per clock."""
    z = np.exp(2j * np.pi * np.asarray(frequencies))
    numerator = np.prod([z - zero for zero in zeros], axis=0) if len(zeros) else 1.0
    denominator = np.prod([z - pole for pole in poles], axis=0) if len(poles) else 1.0
    return np.abs(gain * numerator / denominator)


def effective_gain(bits, summer):
    """Least-squares gain k of y = k v + e."""
    return float(np.sum(bits * summer) / np.sum(summer * summer))


def ntf_impulse(zeros, poles, gain, count):
    numerator = np.real(gain * np.poly(zeros))
    denominator = np.real(np.poly(poles))
    numerator = np.concatenate([np.zeros(len(denominator) - len(numerator)), numerator])
    impulse = np.zeros(count)
    impulse[0] = 1.0
    return signal.lfilter(numerator, denominator, impulse)
