"""Figures of the whole-circuit runs, read from their raw files."""

import numpy as np

from . import measure, rawfile

REFERENCE_HZ = 32e6
MULTIPLIER = 12
REFERENCE_PERIOD = 1 / REFERENCE_HZ
VCO_HZ = REFERENCE_HZ * MULTIPLIER
NOMINAL_PERIOD = 1 / VCO_HZ
FINAL_CYCLES = 16

# Reference cycles from the first reference edge after reset: two to synchronise the
# reset, sixteen to wait, then six steps of one settling, sixteen counting and one comparing.
RESET_SYNC_CYCLES = 2
WAIT_CYCLES = 16
STEP_CYCLES = 18
SEARCH_STEPS = 6


def print_figures(figures):
    """Figures as the sign-off tool reads them, one "name = value" a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def vector(vectors, name):
    """A node voltage or branch current, under any of ngspice's spellings."""
    name = name.lower()
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch", f"i({name}#branch)"):
        if key in vectors:
            return vectors[key]
    raise measure.MeasurementError(f"the run saved no vector {name}")


def first_edge_after(time_s):
    """Index of the first rising reference edge at or after time_s (the source starts at phase 0)."""
    return int(np.ceil(time_s / REFERENCE_PERIOD - 1e-9))


def count_windows(reset_s):
    """Start and end of the search's six count windows."""
    first = first_edge_after(reset_s) + RESET_SYNC_CYCLES + WAIT_CYCLES
    starts = [(first + STEP_CYCLES * step) * REFERENCE_PERIOD for step in range(SEARCH_STEPS)]
    return [(start, start + 16 * REFERENCE_PERIOD) for start in starts]


def search_end(reset_s):
    """Time of the reference edge at which the last bit is decided."""
    return count_windows(reset_s)[-1][1] + REFERENCE_PERIOD


class Run:
    """The clock output, control node, supply and band bits of one run."""

    def __init__(self, path, vdd, control="xdut.xpll.vctrl", supply="vsupply"):
        vectors = rawfile.read(path)
        self.vdd = vdd
        self.time = vector(vectors, "time")
        self.clock = vector(vectors, "clk_out")
        self.control = vector(vectors, control)
        self.supply_current = vectors.get(f"i({supply})", vectors.get(f"{supply}#branch"))
        self.bits = [vectors.get(f"v(band{bit})", vectors.get(f"band{bit}")) for bit in range(6)]
        self.edges = measure.crossings(self.time, self.clock, vdd / 2)

    def cycles(self, start_s):
        count = int(np.floor((self.time[-1] - start_s) / REFERENCE_PERIOD + 1e-9))
        return measure.cycle_edges(start_s, REFERENCE_PERIOD, count)

    def band_code(self, at_s=None):
        if any(bit is None for bit in self.bits):
            raise measure.MeasurementError("the run saved no band bits")
        index = -1 if at_s is None else int(np.searchsorted(self.time, at_s))
        return sum(int(self.bits[bit][index] > self.vdd / 2) << bit for bit in range(6))

    def power_mw(self, start_s, stop_s):
        if self.supply_current is None:
            raise measure.MeasurementError("the run saved no supply current")
        current = measure.window_means(self.time, self.supply_current, [start_s, stop_s])[0]
        return float(-current * self.vdd * 1e3)

    def lock(self, reset_s):
        boundaries = self.cycles(reset_s)
        periods = measure.mean_periods(self.edges, boundaries)
        controls = measure.window_means(self.time, self.control, boundaries)
        final_period = measure.window_period(self.edges, boundaries[-FINAL_CYCLES - 1], boundaries[-1])
        figures = measure.lock_figures(periods, controls, final_period, NOMINAL_PERIOD, final_cycles=FINAL_CYCLES)
        figures["boundaries"] = boundaries
        figures["periods"] = periods
        figures["controls"] = controls
        return figures


def lock_pins(path, vdd, reset_s):
    run = Run(path, vdd)
    figures = run.lock(reset_s)
    return {
        "period_error_pct": figures["period_error_pct"],
        "period_ns": figures["period_s"] * 1e9,
        "vctrl_v": figures["control_v"],
    }


def lock(path, vdd, reset_s):
    run = Run(path, vdd)
    figures = run.lock(reset_s)
    boundaries = figures["boundaries"]
    cycles_run = len(boundaries) - 1
    # With no settled run, the run's own length stands as a lower bound, and lock_found says so.
    settled = figures["first_settled"]
    lock_cycles = settled + 1 if settled is not None else cycles_run
    windows = count_windows(reset_s)
    window_offsets = [measure.window_means(run.time, run.control, list(window))[0] - vdd / 2 for window in windows]
    return {
        "lock_cycles": lock_cycles,
        "lock_found": int(settled is not None),
        "period_error_pct": figures["period_error_pct"],
        "vctrl_v": figures["control_v"],
        "band_code": run.band_code(),
        "power_mw": run.power_mw(boundaries[-FINAL_CYCLES - 1], boundaries[-1]),
        "window_vctrl_offset_mv": 1e3 * max(window_offsets, key=abs),
    }


def mc(path, vdd, reset_s, release_s, residual_cycles=4):
    run = Run(path, vdd)
    end = search_end(reset_s)
    residual_start = end + 2 * REFERENCE_PERIOD
    residual_stop = residual_start + residual_cycles * REFERENCE_PERIOD
    if residual_stop > release_s:
        raise measure.MeasurementError("open_loop is released before the residual is read")
    code = run.band_code(residual_start)
    if run.band_code(residual_stop) != code or run.band_code() != code:
        raise measure.MeasurementError("the band code moved after the search ended")
    residual = measure.mean_frequency(run.edges, residual_start, residual_stop) - VCO_HZ

    # Kvco from the free-running cycles at mid control and the closed loop's pull-in.
    open_cycles = measure.cycle_edges(residual_start, REFERENCE_PERIOD, residual_cycles)
    closed_cycles = run.cycles(release_s + REFERENCE_PERIOD)
    frequencies, controls = [], []
    for boundaries in (open_cycles, closed_cycles):
        frequencies.append(1 / measure.mean_periods(run.edges, boundaries))
        controls.append(measure.window_means(run.time, run.control, boundaries))
    frequencies, controls = np.concatenate(frequencies), np.concatenate(controls)
    if np.ptp(controls) < 2e-3:
        raise measure.MeasurementError("the control node moved under 2 mV, too little to read Kvco")
    kvco = measure.slope(controls, frequencies)

    stop = closed_cycles[-1]
    start = stop - FINAL_CYCLES * REFERENCE_PERIOD
    ripple = measure.tone_amplitude(run.time, run.control, REFERENCE_HZ, start, stop)
    deviation = measure.phase_tone_amplitude(run.edges, REFERENCE_HZ, start, stop)
    spur_ripple = measure.spur_from_ripple(ripple, abs(kvco), REFERENCE_HZ)
    spur_timing = measure.spur_from_timing(deviation, VCO_HZ)
    locked = measure.window_period(run.edges, start, stop)
    return {
        "residual_mhz": residual / 1e6,
        "band_code": code,
        "kvco_mhz_per_v": kvco / 1e6,
        "ripple_mv": ripple * 1e3,
        "spur_ripple_dbc": spur_ripple,
        "spur_timing_dbc": spur_timing,
        "spur_dbc": max(spur_ripple, spur_timing),
        "locked_period_error_pct": abs(locked / NOMINAL_PERIOD - 1) * 100,
    }
