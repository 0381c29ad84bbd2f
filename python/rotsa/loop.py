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
    fn: float = 0.0        # summer natural frequency, cycles per clock, as applied at this rc
    zeta: float = 0.0      # summer damping, with fn

    def __post_init__(self):
        for name in ("rc", "tau", "lag", "hold", "fn", "zeta"):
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
        if self.fn < 0.0 or self.zeta < 0.0:
            raise ValueError(f"run fn and zeta must not be negative: {self.fn}, {self.zeta}")
        if (self.fn > 0.0) != (self.zeta > 0.0):
            raise ValueError(f"run fn and zeta come together: {self.fn}, {self.zeta}")
        if self.fn > 0.0 and self.lag > 0.0:
            raise ValueError("a run has a summer lag or a second-order summer, not both")

    @property
    def order(self):
        """States of the summer's response: 0 ideal, 1 lag, 2 second order."""
        return 2 if self.fn > 0.0 else (1 if self.lag > 0.0 else 0)


def simulate(loop, runs, clocks, summer=False):
    """Bitstreams (+-1) of a batch of runs, one row each, and v if summer.

    frequency is in cycles per clock. The comparator samples v at n (left
    limit), the DAC pulse of sample n spans [n + 1 + tau, n + 2 + tau], and
    the track-and-hold holds v(n) from n + hold to n + 1 + hold. A run with
    a summer lag or a second-order summer samples v through that response;
    without one, v is the ideal sum and hold makes no difference to it.
    """
    groups = {}
    for index, run in enumerate(runs):
        groups.setdefault(run.order, []).append(index)
    if len(groups) == 1:
        function = _simulate_ideal if runs[0].order == 0 else _simulate_response
        return function(loop, runs, clocks, summer)

    bits = np.empty((len(runs), clocks))
    sampled = np.empty((len(runs), clocks)) if summer else None
    for order, group in groups.items():
        function = _simulate_ideal if order == 0 else _simulate_response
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
# Summer response
# ----------------------------------------------------------------------------

# With a summer response the state is (z1, z2, w), where w holds the
# response's states less their particular solution and v = v_p + w[0]
# follows the ideal sum
#
#   s = a0 u + a1 xi1 + a2 xi2 + k0 (u - y - g1 xi2) - kf vh
#
# through a first-order lag, dv/dt = (s - v) / lag, or a second-order
# response, v'' + 2 zeta wn v' + wn^2 v = wn^2 s. Between events y and vh
# are constant, so each segment is exact.


def summer_matrices(run):
    """(a, b) of the summer's response in clocks at the run's rc; v is the first state."""
    if run.order == 2:
        omega = 2.0 * np.pi * run.fn
        return np.array([[0.0, 1.0], [-omega ** 2, -2.0 * run.zeta * omega]]), np.array([0.0, omega ** 2])
    if run.order == 1:
        return np.array([[-1.0 / run.lag]]), np.array([1.0 / run.lag])
    raise ValueError("an ideal summer has no response")


def _response_system(loop, run):
    response_a, response_b = summer_matrices(run)
    order = len(response_b)
    a = np.zeros((2 + order, 2 + order))
    b = np.zeros((2 + order, 2))
    a[0, 1] = -loop.g1 / run.rc
    a[1, 0] = 1.0 / run.rc
    a[2:, 2:] = response_a
    a[2:, 0] = response_b * loop.a1
    a[2:, 1] = response_b * (loop.a2 - loop.k0 * loop.g1)
    b[0, 0] = -1.0 / run.rc
    b[2:, 0] = -response_b * loop.k0
    b[2:, 1] = -response_b * loop.kf
    return a, b


def _response_step(system, duration):
    """Exact propagation of (z1, z2, w) over `duration` with y and vh held."""
    a, b = system
    size = len(a)
    augmented = np.zeros((size + 2, size + 2))
    augmented[:size, :size] = a
    augmented[:size, size:] = b
    m = linalg.expm(augmented * duration)
    return m[:size, :size], m[:size, size:]


def response_clock_matrices(loop, run):
    """Phi and the gains of (y_old, y_new, vh_old, vh_new) over one clock.

    y_old drives the DAC before tau and y_new after; vh_old is held before
    hold and vh_new, the sample taken at the start of the clock, after.
    """
    system = _response_system(loop, run)
    size = len(system[0])
    edges = sorted({0.0, run.tau, run.hold, 1.0})
    phi = np.eye(size)
    gamma = np.zeros((size, 4))
    for start, stop in zip(edges[:-1], edges[1:]):
        step_phi, step_psi = _response_step(system, stop - start)
        phi = step_phi @ phi
        gamma = step_phi @ gamma
        gamma[:, 0 if start < run.tau else 1] += step_psi[:, 0]
        gamma[:, 2 if start < run.hold else 3] += step_psi[:, 1]
    return phi, gamma


def _response_forced(loop, run, phasor, omega):
    """Phasors of xi1, xi2 and the response's states for the input phasor."""
    a = np.array([[0.0, -loop.g1], [1.0, 0.0]]) / run.rc
    b = np.array([1.0, 0.0]) / run.rc
    state = np.linalg.solve(1j * omega * np.eye(2) - a, b * phasor)
    ideal = ((loop.a0 + loop.k0) * phasor + loop.a1 * state[0]
             + (loop.a2 - loop.k0 * loop.g1) * state[1])
    response_a, response_b = summer_matrices(run)
    response = np.linalg.solve(1j * omega * np.eye(len(response_b)) - response_a, response_b * ideal)
    return np.concatenate([state, response]), ideal


def _response_start(loop, run, forced, ideal):
    """(z1, z2, w) at n = 0: integrators at zero, summer settled on the ideal sum.

    The ideal sum at 0- has y_old = 1 and no held sample.
    """
    z1, z2 = -np.real(forced[:2])
    settled = np.real(ideal) + loop.a1 * z1 + (loop.a2 - loop.k0 * loop.g1) * z2 - loop.k0
    response_a, response_b = summer_matrices(run)
    resting = -np.linalg.solve(response_a, response_b * settled)
    return np.concatenate([[z1, z2], resting - np.real(forced[2:])])


def _simulate_response(loop, runs, clocks, summer):
    count = len(runs)
    size = 2 + runs[0].order
    phi = np.empty((count, size, size))
    gamma = np.empty((count, size, 4))
    drive = np.empty((count, clocks))
    state = np.empty((count, size))
    times = np.arange(clocks, dtype=float)

    for index, run in enumerate(runs):
        phi[index], gamma[index] = response_clock_matrices(loop, run)
        omega = 2 * np.pi * run.frequency
        forced, ideal = _response_forced(loop, run, input_phasor(run.amplitude, run.frequency), omega)
        drive[index] = np.real(forced[2] * np.exp(1j * omega * times))
        state[index] = _response_start(loop, run, forced, ideal)

    x = [state[:, i].copy() for i in range(size)]
    p = [[phi[:, i, j] for j in range(size)] for i in range(size)]
    g = [[gamma[:, i, j] for j in range(4)] for i in range(size)]

    y_old = np.full(count, 1.0)
    y_new = np.full(count, -1.0)
    held = np.zeros(count)
    bits = np.empty((count, clocks))
    sampled = np.empty((count, clocks)) if summer else None

    for n in range(clocks):
        v = drive[:, n] + x[2]
        y = np.where(v >= 0.0, 1.0, -1.0)
        bits[:, n] = y
        if summer:
            sampled[:, n] = v
        x = [sum(p[i][j] * x[j] for j in range(size))
             + g[i][0] * y_old + g[i][1] * y_new + g[i][2] * held + g[i][3] * v
             for i in range(size)]
        held = v
        y_old, y_new = y_new, y
    return (bits, sampled) if summer else bits


def _trace_response(loop, run, clocks, substeps):
    edges = sorted(set(np.linspace(0.0, 1.0, substeps + 1)) | {run.tau, run.hold})
    segments = [(start, stop) for start, stop in zip(edges[:-1], edges[1:]) if stop > start]
    system = _response_system(loop, run)
    step = {}
    for start, stop in segments:
        if (stop - start) not in step:
            step[stop - start] = _response_step(system, stop - start)

    omega = 2 * np.pi * run.frequency
    forced, ideal = _response_forced(loop, run, input_phasor(run.amplitude, run.frequency), omega)

    def observe(t, s):
        total = s + np.real(forced * np.exp(1j * omega * t))
        return total[:2], total[2]

    s = _response_start(loop, run, forced, ideal)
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
    if run.order > 0:
        return _trace_response(loop, run, clocks, substeps)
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


def ntf(loop, rc=1.0, tau=0.0, quantizer_gain=1.0, lag=0.0, hold=0.0, fn=0.0, zeta=0.0):
    """Zeros, poles and gain of the NTF.

    State q[n] = (z1, z2, y[n-1], y[n-2], vh[n-1]) and y[n] = k v[n] + e[n],
    with the summer response's states after z2 when there is one.
    """
    run = Run(rc, tau, 0.0, 0.0, lag=lag, hold=hold, fn=fn, zeta=zeta)
    if run.order > 0:
        return _ntf_response(loop, run, quantizer_gain)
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


def _ntf_response(loop, run, quantizer_gain):
    # q[n] = (z1, z2, w, y[n-1], y[n-2], vh[n-1]) and v[n] = w[0][n]
    phi, gamma = response_clock_matrices(loop, run)
    size = len(phi)
    c = np.zeros(size + 3)
    c[2] = 1.0
    a = np.zeros((size + 3, size + 3))
    a[:size, :size] = phi
    a[:size, 2] += gamma[:, 3]
    a[:size, size] = gamma[:, 1]
    a[:size, size + 1] = gamma[:, 0]
    a[:size, size + 2] = gamma[:, 2]
    a[size] = quantizer_gain * c
    a[size + 1, size] = 1.0
    a[size + 2] = c
    b = np.zeros(size + 3)
    b[size] = 1.0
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
