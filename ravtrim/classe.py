"""Class-E design space with on-resistance and a finite DC-feed inductor"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm


@dataclass
class DesignPoint:
    q: float
    m: float
    k_c: float
    k_l: float
    k_p: float
    k_x: float
    drain_efficiency: float
    peak_ratio: float


def _segment(a_matrix, b_matrix, duration):
    # exact zero-order-hold discretisation of dx/dt = A x + B u with a held input vector
    size = a_matrix.shape[0]
    inputs = b_matrix.shape[1]
    block = np.zeros((size + inputs, size + inputs))
    block[:size, :size] = a_matrix * duration
    block[:size, size:] = b_matrix * duration
    full = expm(block)
    return full[:size, :size], full[:size, size:]


def solve(q, m, steps=400):
    """Solve one (q, m) point in units of omega = C = VDD = 1.

    The drain node holds the shunt C, the feed inductor L = 1/q^2 from VDD and
    the switch resistance m during the first half period. The load current is
    the sinusoid a cos(t) + b sin(t) leaving the node, as in Analysis and
    Performance Evaluation of High Efficiency Amplifiers for 5G and Wi-Fi
    Waveforms, section 4.2. ZVS and ZDVS at t = 2 pi fix a and b.
    """
    inductance = 1.0 / q**2
    period = 2 * math.pi
    half = period / 2
    dt = period / steps

    # state x = [v, i_l], inputs u = [vdd, cos t, sin t] applied as a fine staircase
    def matrices(on):
        a_matrix = np.array([[-(1.0 / m if on else 0.0), 1.0], [-1.0 / inductance, 0.0]])
        return a_matrix

    def propagate(x0, source):
        # source = (vdd, a, b); integrate one period, return states at every step
        states = [np.array(x0, dtype=float)]
        x = np.array(x0, dtype=float)
        for k in range(steps):
            t = (k + 0.5) * dt
            on = t < half
            a_matrix = matrices(on)
            drive = np.array([[0.0], [source[0] / inductance]])
            load = -(source[1] * math.cos(t) + source[2] * math.sin(t))
            drive[0, 0] += load
            phi, gamma = _segment(a_matrix, drive, dt)
            x = phi @ x + gamma[:, 0]
            states.append(x)
        return np.array(states)

    # periodic response is linear in (x0, vdd, a, b): build it from unit runs
    def end_state(x0, source):
        return propagate(x0, source)[-1]

    zero = np.zeros(2)
    monodromy = np.column_stack([end_state(e, (0, 0, 0)) for e in np.eye(2)])
    forced = [end_state(zero, s) for s in ((1, 0, 0), (0, 1, 0), (0, 0, 1))]
    inverse = np.linalg.inv(np.eye(2) - monodromy)
    periodic = [inverse @ f for f in forced]

    # ZVS: v(0) = 0; ZDVS: i_l(0) - load(0) = 0 at the end of the off phase
    # v0 = sum_k s_k periodic_k[0]; dv/dt(2pi^-) = i_l0 - a
    rows = np.array([[periodic[1][0], periodic[2][0]],
                     [periodic[1][1] - 1.0, periodic[2][1]]])
    rhs = -np.array([periodic[0][0], periodic[0][1]])
    a, b = np.linalg.solve(rows, rhs)
    x0 = periodic[0] + a * periodic[1] + b * periodic[2]
    states = propagate(x0, (1.0, a, b))
    times = np.arange(steps + 1) * dt
    voltage = states[:, 0]

    # fundamental of v against the load current a cos t + b sin t
    mid_v = 0.5 * (voltage[1:] + voltage[:-1])
    mid_t = times[:-1] + dt / 2
    v_cos = np.sum(mid_v * np.cos(mid_t)) * dt / math.pi
    v_sin = np.sum(mid_v * np.sin(mid_t)) * dt / math.pi
    current = complex(a, -b)
    phasor = complex(v_cos, -v_sin)
    impedance = phasor / current
    resistance, reactance = impedance.real, impedance.imag

    p_out = 0.5 * abs(current) ** 2 * resistance
    p_dc = np.mean(0.5 * (states[1:, 1] + states[:-1, 1]))
    return DesignPoint(
        q=q, m=m,
        k_c=resistance,
        k_l=inductance / resistance,
        k_p=p_out * resistance,
        k_x=reactance / resistance,
        drain_efficiency=p_out / p_dc,
        peak_ratio=float(np.max(voltage)),
    )


if __name__ == "__main__":
    for q in (0.0001, 0.8, 1.0, 1.2, 1.3, 1.412, 1.5):
        for m in (0.02, 0.1, 0.2):
            point = solve(q, m)
            print(f"q={q:.3f} m={m:.2f} KC={point.k_c:.3f} KL={point.k_l:.3f} KP={point.k_p:.3f} "
                  f"KX={point.k_x:.3f} eta={point.drain_efficiency:.3f} peak={point.peak_ratio:.2f}")
