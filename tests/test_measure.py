import numpy as np
import pytest

from nascent_clock import measure

VCO_HZ = 384e6
REFERENCE_HZ = 32e6
PERIOD = 1 / VCO_HZ
REFERENCE_PERIOD = 1 / REFERENCE_HZ


def clock_wave(edge_times, samples_per_period=64):
    """A sine clock through the given rising crossings, sampled unevenly."""
    edges = np.asarray(edge_times)
    time = np.linspace(edges[0] - PERIOD / 2, edges[-1] + PERIOD / 4, samples_per_period * len(edges))
    phase = np.interp(time, edges, np.arange(len(edges)), left=np.nan, right=np.nan)
    phase = np.where(np.isnan(phase), (time - edges[0]) / PERIOD, phase)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


def test_crossings_of_a_sine_fall_where_expected():
    edges = 1e-9 + PERIOD * np.arange(40)
    time, value = clock_wave(edges)
    found = measure.crossings(time, value, 0.9)
    assert found == pytest.approx(edges[1:], abs=2e-13) or found == pytest.approx(edges, abs=2e-13)


def test_falling_crossings_are_half_a_period_away():
    edges = PERIOD * np.arange(1, 30)
    time, value = clock_wave(edges)
    rising = measure.crossings(time, value, 0.9, rising=True)
    falling = measure.crossings(time, value, 0.9, rising=False)
    assert np.median(falling[:10] - rising[:10]) % PERIOD == pytest.approx(PERIOD / 2, rel=1e-3)


def test_mean_periods_per_reference_cycle():
    edges = PERIOD * 1.001 * np.arange(200)
    boundaries = measure.cycle_edges(0.0, REFERENCE_PERIOD, 5)
    periods = measure.mean_periods(edges, boundaries)
    assert periods == pytest.approx(PERIOD * 1.001, rel=1e-9)


def kicked_lock(cycles=40, kick_s=3e-12):
    """Edges of an exact 384 MHz lock whose first edge after each reference edge comes kick_s late."""
    edges = 0.5e-9 + PERIOD * np.arange(12 * cycles)
    edges[::12] += kick_s
    return edges


def test_a_kicked_lock_whose_phase_does_not_move_reads_exact():
    edges = kicked_lock()
    boundaries = measure.cycle_edges(0.0, REFERENCE_PERIOD, 39)
    periods = measure.mean_periods(edges, boundaries)
    assert periods == pytest.approx(PERIOD, rel=1e-9)
    whole = measure.window_period(edges, boundaries[-17], boundaries[-1])
    assert whole == pytest.approx(PERIOD, rel=1e-9)


def test_window_period_needs_edges():
    with pytest.raises(measure.MeasurementError):
        measure.window_period(kicked_lock(), 1.0, 2.0)


def test_window_means_remove_a_whole_ripple():
    time = np.linspace(0, 4 * REFERENCE_PERIOD, 4001)
    value = 0.9 + 0.01 * np.sin(2 * np.pi * REFERENCE_HZ * time)
    means = measure.window_means(time, value, measure.cycle_edges(0.0, REFERENCE_PERIOD, 4))
    assert means == pytest.approx(0.9, abs=1e-7)


def test_window_outside_the_waveform_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasurementError):
        measure.window_means(time, time, [0, 2e-6])


def synthetic_lock(settle_cycle, cycles=80, spike_v=7e-3, final_control=0.83, error_sign=1.0):
    """Per-cycle periods and control means that settle at a known cycle, with a spike each cycle."""
    periods = np.full(cycles, PERIOD)
    periods[:settle_cycle] = PERIOD * (1 + error_sign * 2e-3 * np.linspace(1, 0.3, settle_cycle))
    time = np.linspace(0, cycles * REFERENCE_PERIOD, cycles * 2000 + 1)
    cycle_index = np.minimum((time / REFERENCE_PERIOD).astype(int), cycles - 1)
    drift = np.where(cycle_index < settle_cycle, 0.03 * (1 - cycle_index / settle_cycle) + 0.006, 0.0)
    in_cycle = time - cycle_index * REFERENCE_PERIOD
    spike = np.where((in_cycle > 5e-9) & (in_cycle < 6.5e-9), spike_v, 0.0)
    control = final_control + drift + spike
    boundaries = measure.cycle_edges(0.0, REFERENCE_PERIOD, cycles)
    return periods, measure.window_means(time, control, boundaries)


def test_lock_is_found_at_its_cycle_despite_a_spike_every_cycle():
    periods, controls = synthetic_lock(settle_cycle=37)
    figures = measure.lock_figures(periods, controls, PERIOD, PERIOD)
    assert figures["first_settled"] == 37
    assert figures["period_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_period_error_is_absolute_for_either_sign(sign):
    periods = np.full(40, PERIOD * (1 + sign * 1e-3))
    figures = measure.lock_figures(periods, np.full(40, 0.9), periods[-1], PERIOD)
    assert figures["period_error_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["first_settled"] is None


def test_a_lock_on_the_thirteenth_harmonic_is_an_error():
    periods = np.full(40, 1 / (13 * REFERENCE_HZ))
    figures = measure.lock_figures(periods, np.full(40, 0.9), periods[-1], PERIOD)
    assert figures["period_error_pct"] == pytest.approx(100 / 13, rel=1e-6)


def test_lock_with_no_edges_at_the_end_fails():
    periods = np.full(40, PERIOD)
    periods[-3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.lock_figures(periods, np.full(40, 0.9), PERIOD, PERIOD)


def test_mean_frequency_of_known_edges():
    edges = np.arange(100) / 390e6
    assert measure.mean_frequency(edges, 0, 1e-6) == pytest.approx(390e6, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.mean_frequency(edges, 2e-6, 3e-6)


def test_tone_amplitude_is_the_peak_not_twice_it():
    time = np.sort(np.concatenate(([0, 16 * REFERENCE_PERIOD], np.random.default_rng(1).uniform(0, 16 * REFERENCE_PERIOD, 20000))))
    value = 0.85 + 3e-3 * np.sin(2 * np.pi * REFERENCE_HZ * time + 0.4) + 1e-3 * np.sin(2 * np.pi * 2 * REFERENCE_HZ * time)
    amplitude = measure.tone_amplitude(time, value, REFERENCE_HZ, 0, 16 * REFERENCE_PERIOD)
    assert amplitude == pytest.approx(3e-3, rel=0.01)


def test_phase_tone_amplitude_of_modulated_edges():
    ideal = np.arange(12 * 16) * PERIOD + 3e-12
    edges = ideal + 2e-12 * np.sin(2 * np.pi * REFERENCE_HZ * ideal) + 0.2e-15 * np.arange(ideal.size)
    deviation = measure.phase_tone_amplitude(edges, REFERENCE_HZ, 0, 16 * REFERENCE_PERIOD)
    assert deviation == pytest.approx(2e-12, rel=0.02)


def test_spur_formulas_match_the_plan():
    assert measure.spur_from_ripple(10.7e-3, 60e6, REFERENCE_HZ) == pytest.approx(-40, abs=0.05)
    assert measure.spur_from_ripple(3.4e-3, 60e6, REFERENCE_HZ) == pytest.approx(-50, abs=0.1)
    beta = 60e6 * 10.7e-3 / REFERENCE_HZ
    deviation = beta / (2 * np.pi * VCO_HZ)
    assert measure.spur_from_timing(deviation, VCO_HZ) == pytest.approx(-40, abs=0.05)
    with pytest.raises(measure.MeasurementError):
        measure.spur_from_ripple(0.0, 60e6, REFERENCE_HZ)


def test_slope_sign_and_size():
    x = np.linspace(0.8, 0.9, 11)
    assert measure.slope(x, 384e6 + 60e6 * (x - 0.85)) == pytest.approx(60e6, rel=1e-9)
    assert measure.slope(x, 384e6 - 60e6 * (x - 0.85)) == pytest.approx(-60e6, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.slope(np.full(5, 0.9), np.arange(5.0))


def second_order(cycles, step_at, zeta=0.5, natural_cycles=6.0, size=50e-12, origin=1e-10):
    k = np.arange(cycles)
    response = np.zeros(cycles)
    after = k >= step_at
    n = (k[after] - step_at).astype(float)
    wn = 2 * np.pi / natural_cycles
    wd = wn * np.sqrt(1 - zeta**2)
    response[after] = 1 - np.exp(-zeta * wn * n) * (np.cos(wd * n) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * n))
    return origin + size * response, response


@pytest.mark.parametrize("size", [50e-12, -50e-12])
def test_step_figures_of_a_known_second_order_response(size):
    offsets, response = second_order(70, 10, size=size)
    figures = measure.step_figures(offsets, 10, size)
    expected_overshoot = (np.max(response) - 1) * 100
    outside = np.nonzero(np.abs(response[10:] - 1) > 0.02)[0]
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot, rel=1e-3)
    assert figures["settle_cycles"] == outside[-1] + 1
    assert figures["final_s"] == pytest.approx(size, rel=1e-3)
    assert figures["settled"] == 1


def test_a_step_read_with_the_wrong_sign_never_settles():
    offsets, _ = second_order(70, 10, size=-50e-12)
    figures = measure.step_figures(offsets, 10, 50e-12)
    assert figures["settled"] == 0
    assert figures["overshoot_pct"] == 0


def test_a_tail_that_settles_off_the_step_is_not_settled():
    # The output ends 6% past the known 50 ps; read against its own tail it would look settled.
    offsets, _ = second_order(70, 10, size=53e-12)
    figures = measure.step_figures(offsets, 10, 50e-12)
    assert figures["settled"] == 0
    assert figures["final_s"] == pytest.approx(53e-12, rel=1e-3)
    assert figures["overshoot_pct"] > 6


def test_a_step_on_a_drifting_lock_fails():
    offsets, _ = second_order(70, 10)
    offsets = offsets + 0.1e-12 * np.arange(offsets.size)
    with pytest.raises(measure.MeasurementError, match="drifted"):
        measure.step_figures(offsets, 10, 50e-12)


def test_a_step_on_a_lock_that_alternates_every_cycle_is_read():
    offsets, _ = second_order(70, 10)
    offsets = offsets + 0.2e-12 * (-1.0) ** np.arange(offsets.size)
    figures = measure.step_figures(offsets, 10, 50e-12)
    assert figures["drift_s"] < 1e-15
    assert figures["final_s"] == pytest.approx(50e-12, abs=0.3e-12)


def test_a_step_that_never_settles_is_flagged_as_a_lower_bound():
    offsets, _ = second_order(60, 10, zeta=0.05, natural_cycles=6.0)
    figures = measure.step_figures(offsets, 10, 50e-12)
    assert figures["settled"] == 0
    assert figures["settle_cycles"] >= 50 - 8


@pytest.mark.parametrize("cycles, step_at", [(70, 4), (45, 10)])
def test_a_step_without_enough_cycles_around_it_fails(cycles, step_at):
    offsets, _ = second_order(cycles, step_at)
    with pytest.raises(measure.MeasurementError):
        measure.step_figures(offsets, step_at, 50e-12)


def test_cycle_offsets_of_a_delayed_clock():
    edges = 0.5e-9 + PERIOD * np.arange(12 * 20)
    edges[12 * 10:] += 50e-12
    boundaries = measure.cycle_edges(0.0, REFERENCE_PERIOD, 20)
    offsets = measure.cycle_offsets(edges, boundaries, PERIOD)
    assert offsets[:10] == pytest.approx(0.5e-9 - PERIOD, abs=1e-16) or offsets[:10] == pytest.approx(0.5e-9, abs=1e-16)
    assert offsets[10:] - offsets[:10].mean() == pytest.approx(50e-12, abs=1e-16)


def test_edge_offsets_follow_a_delay():
    edges = np.arange(50) * PERIOD + 10e-12
    edges[25:] += 50e-12
    offsets = measure.edge_offsets(edges, PERIOD, 0.0)
    assert offsets[:25] == pytest.approx(10e-12, abs=1e-16)
    assert offsets[25:] == pytest.approx(60e-12, abs=1e-16)


@pytest.mark.parametrize("bad", [[np.nan, 1.0, 2.0], [0.0, 1.0]])
def test_garbled_waveform_fails(bad):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(np.arange(3.0), np.array(bad), 0.5)
