"""Gain and lag of the VCO's tuning path, from a tone run on vctrl and its twin of opposite sign."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from . import measure, rawfile

TONES_HZ = (3.2e6, 10e6, 32e6)
REFERENCE_HZ = 32e6
TUNE_CURRENT = "i(tune)"
GRID_S = 20e-12


def tone_phasors(time, value, frequencies, start, stop, reference_hz=REFERENCE_HZ):
    """Complex amplitudes X (value = Re X e^(j w t)) of the tones, fitted with an offset and a ramp.

    The samples may be unevenly spaced; each counts once. The ring's load and current change
    over each reference period, so every tone also comes out mixed to the reference plus and
    minus its frequency. Those sidebands are fitted too, since they lie close enough to the
    32 MHz tone to pull it over a short window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 * len(frequencies) + 8:
        raise measure.MeasurementError("too few samples in the tone window")
    t, x = time[inside], value[inside]
    span = stop - start
    if span * min(frequencies) < 1:
        raise measure.MeasurementError("the tone window is shorter than one period of the lowest tone")
    sidebands = [reference_hz + sign * frequency for frequency in frequencies for sign in (-1, 1)]
    sidebands = [frequency for frequency in sidebands
                 if all(abs(frequency - tone) > 1 / span for tone in frequencies) and frequency > 1 / span]
    columns = [np.ones_like(t), (t - start) / span]
    for frequency in list(frequencies) + sidebands:
        columns += [np.cos(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, x, rcond=None)
    residual = x - basis @ solution
    pairs = solution[2:2 + 2 * len(frequencies)].reshape(-1, 2)
    return pairs[:, 0] - 1j * pairs[:, 1], float(np.sqrt(np.mean(residual ** 2)))


def difference_on_grid(run_plus, run_minus, name, start, stop):
    """Half the difference of one vector between the two runs, on a common even grid."""
    grid = np.arange(start, stop, GRID_S)
    for run in (run_plus, run_minus):
        time, value = measure._checked(run["time"], run[name])
        if time[0] > start or time[-1] < stop:
            raise measure.MeasurementError(f"{name} does not span the tone window")
    plus = np.interp(grid, run_plus["time"], run_plus[name])
    minus = np.interp(grid, run_minus["time"], run_minus[name])
    return grid, (plus - minus) / 2


def paired_edges(edges_plus, edges_minus, tone_start, start, stop, agree_s=1e-12):
    """Mean time and half the timing difference of each ring edge in the window, paired by count.

    Both runs are the same circuit until the tone starts, so their edges before it must agree.
    """
    edges_plus = np.asarray(edges_plus, dtype=float)
    edges_minus = np.asarray(edges_minus, dtype=float)
    before_plus = np.count_nonzero(edges_plus < tone_start)
    before_minus = np.count_nonzero(edges_minus < tone_start)
    if before_plus != before_minus or before_plus < 2:
        raise measure.MeasurementError("the two runs have different ring edges before the tone")
    if np.max(np.abs(edges_plus[:before_plus] - edges_minus[:before_plus])) > agree_s:
        raise measure.MeasurementError("the two runs differ before the tone")
    count = min(edges_plus.size, edges_minus.size)
    mean = (edges_plus[:count] + edges_minus[:count]) / 2
    half = (edges_plus[:count] - edges_minus[:count]) / 2
    inside = (mean >= start) & (mean <= stop)
    return mean[inside], half[inside]


def one_pole(frequencies, lags_deg):
    """Time constant of the single pole whose phase best fits the lags (least squares in degrees)."""
    frequencies = np.asarray(frequencies, dtype=float)
    lags = np.radians(np.asarray(lags_deg, dtype=float))
    if np.any(lags <= 0) or np.any(lags >= np.pi / 2):
        raise measure.MeasurementError("a lag outside 0 to 90 degrees fits no single pole")

    def misfit(tau):
        return np.sum((np.arctan(2 * np.pi * frequencies * tau) - lags) ** 2)

    upper = 10 * np.tan(lags.max()) / (2 * np.pi * frequencies.min())
    return float(minimize_scalar(misfit, bounds=(0, upper), method="bounded", options={"xatol": 1e-15}).x)


def filter_fit(time, control, zero, current):
    """R, C1 and C2 of the loop filter from vctrl, the node between R and C1, and the current into vctrl.

    Integrated from the window's start, R carries (vctrl - zero) into C1, so that
    integral(vctrl - zero) = R C1 zero + a, and the current into vctrl charges C2 and C1, so that
    integral(current) = C2 vctrl + C1 zero + b. C2 is every shunt capacitance on vctrl. Any
    waveform will do, the tones and the filter's own slow mode alike.
    """
    time, control, zero, current = (np.asarray(values, dtype=float) for values in (time, control, zero, current))
    step = np.diff(time)

    def integral(values):
        return np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * step)])

    def fit(columns, target, tolerance):
        basis = np.column_stack(columns + [np.ones_like(target)])
        solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
        spread = np.std(target)
        if spread <= 0 or np.std(target - basis @ solution) > tolerance * spread:
            raise measure.MeasurementError("vctrl's node does not fit R into C1 beside C2")
        return solution

    # The current into vctrl also carries the ring's kickback at 384 MHz through the tuning
    # pair's gate, about a seventh of its spread, which averages out of the fit.
    time_constant, _ = fit([zero], integral(control - zero), 0.02)
    c2, c1, _ = fit([control, zero], integral(current), 0.25)
    if time_constant <= 0 or c1 <= 0 or c2 <= 0:
        raise measure.MeasurementError("the loop filter fits with a value that is not positive")
    return float(time_constant / c1), float(c1), float(c2)


def pole_and_delay(frequencies, transfer):
    """Gain, pole and delay of K exp(-j w T) / (1 + j w tau) fitted to a transfer (relative error)."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer)
    gain = abs(transfer[0])

    def misfit(values):
        k, tau, delay = values[0] * gain, values[1] * 1e-9, values[2] * 1e-9
        error = k * np.exp(-1j * omega * delay) / (1 + 1j * omega * tau) / transfer - 1
        return np.concatenate([error.real, error.imag])

    fit = least_squares(misfit, [1.0, 3.0, 1.0], bounds=([0.1, 0, 0], [10, 100, 100]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise measure.MeasurementError("the transfer does not fit a pole and a delay")
    return fit.x[0] * gain, fit.x[1] * 1e-9, fit.x[2] * 1e-9


def path_figures(prefix, transfer, frequencies, scale):
    """Gain at the lowest tone, lag at each tone and the two equivalent constants of one transfer."""
    transfer = np.asarray(transfer)
    lags = -np.degrees(np.angle(transfer))
    if abs(lags[0]) > 45:
        raise measure.MeasurementError(f"{prefix}: {lags[0]:.1f} degrees at the lowest tone; a swapped sign?")
    tau = one_pole(frequencies, lags)
    figures = {f"{prefix}_gain": abs(transfer[0]) * np.hypot(1, 2 * np.pi * frequencies[0] * tau) * scale}
    for frequency, lag in zip(frequencies, lags):
        label = f"{frequency / 1e6:g}".replace(".", "p")
        figures[f"{prefix}_lag_{label}mhz_deg"] = float(lag)
    figures[f"{prefix}_delay_ns"] = float(np.radians(lags[0]) / (2 * np.pi * frequencies[0]) * 1e9)
    figures[f"{prefix}_pole_ns"] = tau * 1e9
    _, pole, delay = pole_and_delay(frequencies, transfer)
    figures[f"{prefix}_lag_pole_ns"] = pole * 1e9
    figures[f"{prefix}_lag_delay_ns"] = delay * 1e9
    return figures


def transfers(run_plus, run_minus, tone_start, start, stop, frequencies=TONES_HZ):
    """Transfers from vctrl to the tuning current (A/V, the sink that falls as vctrl rises), the rail
    (V/V) and the ring frequency (Hz/V), at each tone.

    The tones' start also sets off the loop filter's own slow mode (C1 through R), which the
    tone basis can't fit over a short window. So each transfer is a ratio of two signals that
    carry that mode in the same shape: the tuning current and the rail against vctrl, and the
    ring's phase against the integral of vctrl.
    """
    grid, control = difference_on_grid(run_plus, run_minus, "v(vctrl)", tone_start, stop)
    integral = np.concatenate([[0.0], np.cumsum((control[1:] + control[:-1]) / 2) * GRID_S])
    control_phasors, _ = tone_phasors(grid, control, frequencies, start, stop)
    integral_phasors, _ = tone_phasors(grid, integral, frequencies, start, stop)
    if np.min(np.abs(control_phasors)) <= 0:
        raise measure.MeasurementError("vctrl carries no tone")

    grid, sink = difference_on_grid(run_plus, run_minus, TUNE_CURRENT, start, stop)
    tune = -tone_phasors(grid, sink, frequencies, start, stop)[0] / control_phasors
    grid, rail = difference_on_grid(run_plus, run_minus, "v(xdut.rail)", start, stop)
    rail = tone_phasors(grid, rail, frequencies, start, stop)[0] / control_phasors

    edges = []
    for run in (run_plus, run_minus):
        edges.append(measure.crossings(run["time"], run["v(vco_p)"] - run["v(vco_n)"], 0.0))
    times, delays = paired_edges(edges[0], edges[1], tone_start, start, stop)
    ring_hz = (times.size - 1) / (times[-1] - times[0])
    delay_phasors, residual = tone_phasors(times, delays, frequencies, start, stop)
    if residual > 0.05 * np.max(np.abs(delay_phasors)):
        raise measure.MeasurementError(f"the ring's timing leaves {residual * 1e12:.2f} ps unexplained by its tones")
    # A later edge is a phase behind, theta = -2 pi f_ring t, and theta = 2 pi Kvco H * integral(vctrl).
    ring = -ring_hz * delay_phasors / integral_phasors

    filter_values = {}
    for name in ("v(vctrl)", "v(xlpf.zero)", "i(vsense)"):
        grid, filter_values[name] = difference_on_grid(run_plus, run_minus, name, start, stop)
    return {"tune": tune, "rail": rail, "ring": ring, "ring_hz": ring_hz,
            "filter": (grid, filter_values["v(vctrl)"], filter_values["v(xlpf.zero)"], filter_values["i(vsense)"])}


def figures(raw_plus, raw_minus, tone_start, start, stop):
    names = ["time", "v(vctrl)", "v(vco_p)", "v(vco_n)", "v(xdut.rail)", "v(xlpf.zero)", "i(vsense)", TUNE_CURRENT]
    run_plus = rawfile.read(raw_plus, names)
    run_minus = rawfile.read(raw_minus, names)
    result = transfers(run_plus, run_minus, tone_start, start, stop)
    printed = {"ring_mhz": result["ring_hz"] / 1e6}
    printed.update(path_figures("tune", result["tune"], TONES_HZ, 1e6))
    printed.update(path_figures("rail", result["rail"], TONES_HZ, 1e3))
    printed.update(path_figures("ring", result["ring"], TONES_HZ, 1e-6))
    r, c1, c2 = filter_fit(*result["filter"])
    printed.update({"filter_r_kohm": r / 1e3, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12})
    units = {"tune_gain": "tune_gain_ua_per_v", "rail_gain": "rail_gain_mv_per_v", "ring_gain": "ring_kvco_mhz_per_v"}
    return {units.get(name, name): value for name, value in printed.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascent_clock.tune_lag")
    parser.add_argument("--folder", help="folder of tune_plus.raw and tune_minus.raw (default: $SIGNOFF_DIR)")
    parser.add_argument("--tone-ns", type=float, required=True, help="when the tones start")
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--stop-ns", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        folder = Path(options.folder if options.folder else os.environ["SIGNOFF_DIR"])
        result = figures(folder / "tune_plus.raw", folder / "tune_minus.raw", options.tone_ns * 1e-9, options.start_ns * 1e-9, options.stop_ns * 1e-9)
    except (measure.MeasurementError, rawfile.RawFileError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
