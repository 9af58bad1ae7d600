"""Phase-domain model of the sampled loop.

At each reference edge the sampler holds K_PD times the VCO's phase error, and a pulse
of width T_pulse a little later lets the transconductor put Q = Gm * V_held * T_pulse
into the filter (R in series with C1, C2 across). Between pulses the filter relaxes and
the VCO integrates its control voltage, dtheta/dt = 2 pi Kvco (v2 - v2_lock), seen
through the tuning path's own first-order lag where it has one.
"""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from . import measure

REFERENCE_HZ = 32e6
MULTIPLIER = 12


@dataclass
class Loop:
    kpd_v_per_rad: float
    gm_a_per_v: float
    pulse_s: float
    resistor_ohm: float
    c1_f: float
    c2_f: float
    kvco_hz_per_v: float
    pulse_delay_s: float = 5e-9
    tuning_lag_s: float = 0.0
    reference_hz: float = REFERENCE_HZ
    multiplier: int = MULTIPLIER

    @property
    def charge_per_radian(self):
        return self.kpd_v_per_rad * self.gm_a_per_v * self.pulse_s

    def dynamics(self):
        """State matrix between pulses of (v1, v2, v_tune, theta): C1 node, control node,
        the tuning path's copy of the control node, and VCO phase. With no lag the copy
        follows v2 at once."""
        r, c1, c2 = self.resistor_ohm, self.c1_f, self.c2_f
        gain = 2 * np.pi * self.kvco_hz_per_v
        if self.tuning_lag_s > 0:
            lag = 1 / self.tuning_lag_s
            return np.array([
                [-1 / (r * c1), 1 / (r * c1), 0, 0],
                [1 / (r * c2), -1 / (r * c2), 0, 0],
                [0, lag, -lag, 0],
                [0, 0, gain, 0],
            ])
        return np.array([
            [-1 / (r * c1), 1 / (r * c1), 0, 0],
            [1 / (r * c2), -1 / (r * c2), 0, 0],
            [0, 0, 0, 0],
            [0, gain, 0, 0],
        ])


def step_response(loop, step_s, cycles=80, step_cycle=8, points_per_cycle=48, sine_detector=True):
    """Mean output timing in each reference cycle (s) after the reference is delayed by step_s.

    The output timing is the VCO phase over 2 pi f_vco, averaged over the cycle's
    points_per_cycle instants as the transistor benches average a cycle's edges.
    """
    period = 1 / loop.reference_hz
    vco_hz = loop.multiplier * loop.reference_hz
    if not 0 <= loop.pulse_delay_s < period:
        raise ValueError("the pulse must come within the reference cycle")
    substep = expm(loop.dynamics() * period / points_per_cycle)
    pulse_point = int(np.ceil(loop.pulse_delay_s * points_per_cycle / period))

    state = np.zeros(4)
    timing = np.zeros(cycles)
    for cycle in range(cycles):
        reference_phase = 2 * np.pi * vco_hz * step_s * (cycle >= step_cycle)
        error = state[3] - reference_phase
        detected = np.sin(error) if sine_detector else error
        charge = -loop.charge_per_radian * detected
        phases = np.zeros(points_per_cycle)
        for point in range(points_per_cycle):
            if point == pulse_point:
                state[1] += charge / loop.c2_f
            phases[point] = state[3]
            state = substep @ state
        timing[cycle] = np.mean(phases) / (2 * np.pi * vco_hz)
    return timing


def step_figures(loop, step_s=50e-12, cycles=80, step_cycle=8):
    """Settling and overshoot of the model's step, read as the transistor bench reads its own."""
    timing = step_response(loop, step_s, cycles, step_cycle)
    return measure.step_figures(timing, step_cycle, step_s)


def plan_loop(gain=1.0):
    """The architecture plan's nominal loop, with its loop gain scaled by gain."""
    return Loop(kpd_v_per_rad=1.2 * gain, gm_a_per_v=25e-6, pulse_s=1.5e-9, resistor_ohm=37e3,
                c1_f=5.4e-12, c2_f=0.27e-12, kvco_hz_per_v=60e6)
