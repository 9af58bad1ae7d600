"""Phase-domain model of the sampled loop.

At each reference edge the sampler holds K_PD times the VCO's phase error, and a pulse
of width T_pulse a little later lets the transconductor put Q = Gm * V_held * T_pulse
into the filter (R in series with C1, C2 across). Between pulses the filter relaxes and
the VCO integrates its control voltage, dtheta/dt = 2 pi Kvco (v2 - v2_lock), seen
through the tuning path: a pole and a delay, as the tuning-lag bench measures it.
"""

import argparse
import dataclasses
import re
import sys
from dataclasses import dataclass
from pathlib import Path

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
    tuning_delay_s: float = 0.0
    reference_hz: float = REFERENCE_HZ
    multiplier: int = MULTIPLIER

    @property
    def charge_per_radian(self):
        return self.kpd_v_per_rad * self.gm_a_per_v * self.pulse_s

    def dynamics(self):
        """State matrix between pulses of (v1, v2, x, z1, z2, theta).

        v1 is the C1 node and v2 the control node. x follows v2 through the tuning path's
        pole, dx/dt = (v2 - x) / tau, and stays at rest where there is none (v2 then drives
        what follows). The delay T is a second-order Pade all-pass, (1 - sT/2 + s^2 T^2/12)
        / (1 + sT/2 + s^2 T^2/12) = 1 - sT / (1 + sT/2 + s^2 T^2/12), built from z1 and its
        derivative z2, and theta is the VCO phase.
        """
        r, c1, c2 = self.resistor_ohm, self.c1_f, self.c2_f
        if self.tuning_lag_s < 0 or self.tuning_delay_s < 0:
            raise ValueError("the tuning path's lag and delay can't be negative")
        matrix = np.zeros((6, 6))
        matrix[0, :2] = [-1 / (r * c1), 1 / (r * c1)]
        matrix[1, :2] = [1 / (r * c2), -1 / (r * c2)]

        # pole
        path = np.eye(6)[1]
        if self.tuning_lag_s > 0:
            matrix[2, 1:3] = [1 / self.tuning_lag_s, -1 / self.tuning_lag_s]
            path = np.eye(6)[2]

        # delay
        if self.tuning_delay_s > 0:
            half, twelfth = self.tuning_delay_s / 2, self.tuning_delay_s ** 2 / 12
            matrix[3, 4] = 1
            matrix[4] = path / twelfth
            matrix[4, 3:5] -= [1 / twelfth, half / twelfth]
            path = path - 2 * half * np.eye(6)[4]

        matrix[5] = 2 * np.pi * self.kvco_hz_per_v * path
        return matrix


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

    state = np.zeros(6)
    timing = np.zeros(cycles)
    for cycle in range(cycles):
        reference_phase = 2 * np.pi * vco_hz * step_s * (cycle >= step_cycle)
        error = state[-1] - reference_phase
        detected = np.sin(error) if sine_detector else error
        charge = -loop.charge_per_radian * detected
        phases = np.zeros(points_per_cycle)
        for point in range(points_per_cycle):
            if point == pulse_point:
                state[1] += charge / loop.c2_f
            phases[point] = state[-1]
            state = substep @ state
        timing[cycle] = np.mean(phases) / (2 * np.pi * vco_hz)
    return timing


def step_figures(loop, step_s=50e-12, cycles=80, step_cycle=8):
    """Settling and overshoot of the model's step, read as the transistor bench reads its own."""
    timing = step_response(loop, step_s, cycles, step_cycle)
    return measure.step_figures(timing, step_cycle, step_s)


# Each factor of a corner's loop: the bench that measures it, the figure it prints, and the
# scale to SI units. The filter's R, C1 and C2 come from vctrl's admittance in the tuning-lag
# bench, so C2 holds every shunt capacitance on the node (the tuning cell's input among them).
FACTORS = {
    "kpd_v_per_rad": ("sampler_sweep", "kpd_v_per_rad", 1.0),
    "gm_a_per_v": ("sscore_dc", "gm_ua_per_v", 1e-6),
    "pulse_s": ("refbuf_timing", "pulse_width_ns", 1e-9),
    "pulse_delay_s": ("refbuf_timing", "pulse_delay_ns", 1e-9),
    "resistor_ohm": ("vco_tune_lag", "filter_r_kohm", 1e3),
    "c1_f": ("vco_tune_lag", "filter_c1_pf", 1e-12),
    "c2_f": ("vco_tune_lag", "filter_c2_pf", 1e-12),
    "kvco_hz_per_v": ("vco_sweep", "kvco_mhz_per_v", 1e6),
    "tuning_lag_s": ("vco_tune_lag", "ring_lag_pole_ns", 1e-9),
    "tuning_delay_s": ("vco_tune_lag", "ring_lag_delay_ns", 1e-9),
}

LAG_FIELDS = ("tuning_lag_s", "tuning_delay_s")


def corner_loop(figures, lag=True):
    """The loop of one corner from its blocks' figures, keyed "bench.figure" as the benches print them.

    A factor that is missing, not a number or not positive fails, since a prediction from a
    guessed factor would look like a real one.
    """
    values = {}
    for field, (bench, figure, scale) in FACTORS.items():
        key = f"{bench}.{figure}"
        if key not in figures:
            raise measure.MeasurementError(f"the loop needs {key}")
        try:
            value = float(figures[key])
        except (TypeError, ValueError):
            raise measure.MeasurementError(f"{key} is not a number: {figures[key]!r}") from None
        if not np.isfinite(value) or value < 0 or (value == 0 and field not in LAG_FIELDS):
            raise measure.MeasurementError(f"{key} is out of range: {figures[key]!r}")
        values[field] = value * scale
    if not lag:
        values.update(dict.fromkeys(LAG_FIELDS, 0.0))
    return Loop(**values)


def plan_loop(gain=1.0):
    """The architecture plan's nominal loop, with its loop gain scaled by gain."""
    return Loop(kpd_v_per_rad=1.2 * gain, gm_a_per_v=25e-6, pulse_s=1.5e-9, resistor_ohm=37e3,
                c1_f=5.4e-12, c2_f=0.27e-12, kvco_hz_per_v=60e6)


FIGURE_LINE = re.compile(r"^([a-z]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I | re.M)


def read_figures(folder, corner):
    """Figures that the benches of one `signoff sim` folder printed at one corner, keyed "bench.figure".

    A figure printed twice with two values fails, since we could not tell which one counts.
    """
    figures = {}
    runs = sorted(Path(folder).glob(f"spec/*/{corner}*"))
    if not runs:
        raise measure.MeasurementError(f"{folder} holds no run at {corner}")
    for run in runs:
        bench = run.parent.name
        for log in sorted(run.glob("*.log")):
            for name, value in FIGURE_LINE.findall(log.read_text(errors="replace")):
                key = f"{bench}.{name}"
                if key in figures and figures[key] != float(value):
                    raise measure.MeasurementError(f"{key} is printed as {figures[key]} and as {value}")
                figures[key] = float(value)
    return figures


def predict(figures, step_s=50e-12):
    """The 50 ps step at one corner from its blocks' figures: without the tuning path's lag,
    with its single-pole fit and with its pole and delay."""
    with_lag = corner_loop(figures)
    no_lag = corner_loop(figures, lag=False)
    single_pole = dataclasses.replace(no_lag, tuning_lag_s=float(figures["vco_tune_lag.ring_pole_ns"]) * 1e-9)
    cases = {"no_lag": no_lag, "one_pole": single_pole, "pole_delay": with_lag}
    return {name: step_figures(loop, step_s) for name, loop in cases.items()}, with_lag


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascent_clock.model")
    parser.add_argument("corner")
    parser.add_argument("folders", nargs="+", help="`signoff sim` output folders of the factor benches")
    options = parser.parse_args(argv)
    try:
        figures = {}
        for folder in options.folders:
            figures.update(read_figures(folder, options.corner))
        results, loop = predict(figures)
    except (measure.MeasurementError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"charge_per_radian_fc = {loop.charge_per_radian * 1e15:.4g}")
    for name, figures in results.items():
        print(f"{name}_settle_cycles = {figures['settle_cycles']}")
        print(f"{name}_overshoot_pct = {figures['overshoot_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
