"""Lock, settling, spur and frequency figures from transient waveforms.

Times are in seconds, voltages in volts. Every function raises MeasurementError
rather than return a figure it could not measure.
"""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("a waveform's time runs backwards")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level, linearly interpolated."""
    time, value = _checked(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycle_edges(start, period, count):
    """Boundaries of count consecutive reference cycles from start."""
    if period <= 0 or count < 1:
        raise MeasurementError("cycles need a positive period and a count of one or more")
    return start + period * np.arange(count + 1)


def mean_periods(edge_times, boundaries):
    """Mean period of each window, over the intervals that start inside it; nan where it has too few edges.

    A window's period runs from its first edge to the first edge of the next window, so
    every interval of the run, the one across each boundary included, counts in exactly
    one window. The last window of a run with no edge after it uses its own edges only.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    periods = np.full(len(boundaries) - 1, np.nan)
    for k, (low, high) in enumerate(zip(boundaries[:-1], boundaries[1:])):
        inside = np.nonzero((edge_times >= low) & (edge_times < high))[0]
        if inside.size == 0:
            continue
        following = inside[-1] + 1
        if following < edge_times.size:
            periods[k] = (edge_times[following] - edge_times[inside[0]]) / inside.size
        elif inside.size >= 2:
            periods[k] = (edge_times[inside[-1]] - edge_times[inside[0]]) / (inside.size - 1)
    return periods


def window_period(edge_times, start, stop):
    """Mean period over one whole window: (last edge - first edge) / (edges - 1)."""
    edge_times = np.asarray(edge_times, dtype=float)
    inside = edge_times[(edge_times >= start) & (edge_times < stop)]
    if inside.size < 3:
        raise MeasurementError(f"fewer than three edges between {start:.4g} s and {stop:.4g} s")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def window_means(time, value, boundaries):
    """Time average of the waveform over each window."""
    time, value = _checked(time, value)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise MeasurementError("an averaging window reaches outside the waveform")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    area = np.interp(boundaries, time, cumulative)
    # np.interp of the running integral is exact at samples and linear between them,
    # which is the trapezoid rule's own assumption.
    return np.diff(area) / np.diff(boundaries)


def lock_figures(periods, control_means, final_period, nominal_period, period_tolerance=5e-4,
                 control_tolerance=5e-3, final_cycles=16):
    """Final period error, final control voltage and the first cycle of the settled run.

    final_period is the mean period over the final window as a whole. A cycle is settled
    when its mean period is within period_tolerance of nominal and its mean control
    voltage within control_tolerance of the mean over the last final_cycles cycles, and
    the run is settled from the first cycle after which every cycle is.
    """
    periods = np.asarray(periods, dtype=float)
    control_means = np.asarray(control_means, dtype=float)
    if periods.shape != control_means.shape or periods.size < final_cycles + 1:
        raise MeasurementError(f"lock needs more than {final_cycles} cycles of periods and control means")
    if not np.all(np.isfinite(periods[-final_cycles:])) or not np.isfinite(final_period):
        raise MeasurementError("the VCO has no edges in the final cycles")
    final_control = float(np.mean(control_means[-final_cycles:]))
    settled = (np.abs(periods / nominal_period - 1) <= period_tolerance) & \
              (np.abs(control_means - final_control) <= control_tolerance)
    settled &= np.isfinite(periods)
    first = None
    if settled[-1]:
        unsettled = np.nonzero(~settled)[0]
        first = int(unsettled[-1] + 1) if unsettled.size else 0
    return {
        "period_s": float(final_period),
        "period_error_pct": abs(final_period / nominal_period - 1) * 100,
        "control_v": final_control,
        "first_settled": first,
    }


def mean_frequency(edge_times, start, stop):
    """Mean frequency of the edges between start and stop."""
    edge_times = np.asarray(edge_times, dtype=float)
    inside = edge_times[(edge_times >= start) & (edge_times < stop)]
    if inside.size < 3:
        raise MeasurementError(f"fewer than three edges between {start:.4g} s and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the component at frequency over a whole number of its periods."""
    time, value = _checked(time, value)
    cycles = (stop - start) * frequency
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
        raise MeasurementError("a tone is read over a whole number of its periods")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the tone window reaches outside the waveform")
    samples = int(round(cycles)) * 256
    grid = start + (stop - start) * np.arange(samples) / samples
    resampled = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.mean(resampled * phasor)))


def phase_tone_amplitude(edge_times, frequency, start, stop):
    """Peak timing deviation of the edges at frequency, after their mean period is taken out."""
    edge_times = np.asarray(edge_times, dtype=float)
    cycles = (stop - start) * frequency
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
        raise MeasurementError("a phase tone is read over a whole number of its periods")
    inside = edge_times[(edge_times >= start) & (edge_times < stop)]
    if inside.size < 8:
        raise MeasurementError("too few edges to read a phase tone")
    index = np.arange(inside.size)
    slope, offset = np.polyfit(index, inside, 1)
    deviation = inside - (offset + slope * index)
    # Edges are uniform in time to within the deviation, so the sum is a plain DFT bin.
    phasor = np.exp(-2j * np.pi * frequency * (inside - start))
    return float(2 * abs(np.mean(deviation * phasor)))


def spur_from_ripple(ripple_v, kvco_hz_per_v, reference_hz):
    """Reference spur in dBc from control ripple at the reference and the VCO gain."""
    if ripple_v <= 0 or kvco_hz_per_v <= 0:
        raise MeasurementError("ripple and Kvco must be positive to give a spur")
    return float(20 * np.log10(kvco_hz_per_v * ripple_v / (2 * reference_hz)))


def spur_from_timing(deviation_s, vco_hz):
    """Reference spur in dBc from a peak timing deviation of the VCO edges at the reference."""
    if deviation_s <= 0:
        raise MeasurementError("a timing deviation must be positive to give a spur")
    return float(20 * np.log10(2 * np.pi * vco_hz * deviation_s / 2))


def slope(x, y):
    """Least-squares slope of y against x; fails where x barely moves."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    keep = np.isfinite(x) & np.isfinite(y)
    x, y = x[keep], y[keep]
    if x.size < 3:
        raise MeasurementError("a slope needs three points or more")
    if np.ptp(x) <= 0:
        raise MeasurementError("a slope needs x to move")
    return float(np.polyfit(x, y, 1)[0])


def edge_offsets(edge_times, period, origin):
    """Each edge's delay against an ideal grid of the given period that starts at origin, unwrapped."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise MeasurementError("offsets need two edges or more")
    index = np.round((edge_times - origin) / period)
    offsets = edge_times - origin - index * period
    return np.unwrap(offsets * 2 * np.pi / period) * period / (2 * np.pi)


def cycle_offsets(edge_times, boundaries, period, origin=0.0):
    """Mean delay of the edges in each window against an ideal grid of the given period; nan where none fall."""
    edge_times = np.asarray(edge_times, dtype=float)
    offsets = edge_offsets(edge_times, period, origin)
    means = np.full(len(boundaries) - 1, np.nan)
    for k, (low, high) in enumerate(zip(boundaries[:-1], boundaries[1:])):
        inside = (edge_times >= low) & (edge_times < high)
        if np.any(inside):
            means[k] = float(np.mean(offsets[inside]))
    return means


def step_figures(offsets_per_cycle, step_index, step_s, band=0.02, before_cycles=8, drift_limit_s=0.2e-12,
                 after_cycles=40, final_cycles=8):
    """Settling cycles and overshoot of the output timing after a known reference step.

    offsets_per_cycle holds the output's mean timing in each reference cycle, and the
    reference moves by step_s at the start of cycle step_index. The response is read
    against the known step, never against its own tail, from the mean of the
    before_cycles cycles before it. Those cycles must not drift: the mean of their
    second half may differ from that of their first half by drift_limit_s at most, which
    lets a pattern that repeats every other cycle through but not a trend. settle_cycles counts the cycles from the step until
    the response stays within band of the step; where it is still outside within the run's
    final_cycles cycles, the figure is a lower bound and settled is 0. final_s is the
    output's shift over the last final_cycles cycles.
    """
    offsets = np.asarray(offsets_per_cycle, dtype=float)
    if step_s == 0:
        raise MeasurementError("a step of zero has no response to read")
    if step_index < before_cycles:
        raise MeasurementError(f"a step needs {before_cycles} settled cycles before it")
    if offsets.size < step_index + after_cycles:
        raise MeasurementError(f"a step needs {after_cycles} cycles after it")
    if not np.all(np.isfinite(offsets[step_index - before_cycles:])):
        raise MeasurementError("the response has a cycle with no edges")
    quiet = offsets[step_index - before_cycles:step_index]
    half = before_cycles // 2
    drift = abs(float(np.mean(quiet[half:]) - np.mean(quiet[:half])))
    if drift > drift_limit_s:
        raise MeasurementError(f"the output drifted {drift * 1e12:.3g} ps over the {before_cycles} cycles "
                               f"before the step, more than {drift_limit_s * 1e12:.3g} ps")
    before = float(np.mean(quiet))
    response = (offsets[step_index:] - before) / step_s
    outside = np.nonzero(np.abs(response - 1) > band)[0]
    settle = int(outside[-1] + 1) if outside.size else 0
    settled = not (outside.size and outside[-1] >= response.size - final_cycles)
    overshoot = max(0.0, float(np.max(response) - 1)) * 100
    final = float(np.mean(offsets[-final_cycles:])) - before
    return {"settle_cycles": settle, "settled": int(settled), "overshoot_pct": overshoot,
            "final_s": final, "drift_s": drift}
