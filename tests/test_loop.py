import numpy as np
import pytest

from nascent_clock import loop, measure

RESET_S = 300e-9
RELEASE_S = 4.45e-6

# the case's own settings (tests/cases/loop_known.cir)
REFERENCE_HZ = 32e6
KVCO = 60e6
FREE_HZ = 386e6
CLOSE_S = 4.45e-6
TAU_S = 200e-9
STOP_S = 5.8e-6


@pytest.fixture(scope="module")
def runs(run_case):
    ripple_worse = run_case("loop_known.cir", "ripple_worse.raw")
    return {"ripple_worse": ripple_worse, "timing_worse": ripple_worse.parent / "timing_worse.raw"}


def spur_from_ripple(ripple_v):
    return 20 * np.log10(KVCO * ripple_v / (2 * REFERENCE_HZ))


def spur_from_tone(tone_s):
    return 20 * np.log10(np.pi * 12 * REFERENCE_HZ * tone_s)


def expected_lock_cycles():
    """First cycle from which every cycle's mean frequency is within 0.05% and its control
    within 5 mV of final, from the case's formula, counted from reset as the bench counts."""
    period = 1 / REFERENCE_HZ
    vlock = 0.9 + (12 * REFERENCE_HZ - FREE_HZ) / KVCO
    count = int(np.floor((STOP_S - RESET_S) / period + 1e-9))
    starts = RESET_S + period * np.arange(count)
    grid = starts[:, None] + period * (np.arange(4000) + 0.5)[None, :] / 4000
    control = np.where(grid > CLOSE_S, vlock + (0.9 - vlock) * np.exp(-(grid - CLOSE_S) / TAU_S), 0.9)
    frequency = FREE_HZ + KVCO * (control - 0.9)
    mean_frequency, mean_control = frequency.mean(axis=1), control.mean(axis=1)
    final = mean_control[-16:].mean()
    settled = (np.abs(mean_frequency / (12 * REFERENCE_HZ) - 1) <= 5e-4) & (np.abs(mean_control - final) <= 5e-3)
    return int(np.nonzero(~settled)[0][-1] + 2)


def test_spur_takes_the_ripple_reading_when_it_is_worse(runs):
    figures = loop.mc(runs["ripple_worse"], 1.8, RESET_S, RELEASE_S)
    assert figures["spur_ripple_dbc"] == pytest.approx(spur_from_ripple(10e-3), abs=0.1)
    assert figures["spur_timing_dbc"] == pytest.approx(spur_from_tone(0.5e-12), abs=0.5)
    assert figures["spur_dbc"] == figures["spur_ripple_dbc"]


def test_spur_takes_the_timing_reading_when_it_is_worse(runs):
    figures = loop.mc(runs["timing_worse"], 1.8, RESET_S, RELEASE_S)
    assert figures["spur_ripple_dbc"] == pytest.approx(spur_from_ripple(0.5e-3), abs=0.2)
    assert figures["spur_timing_dbc"] == pytest.approx(spur_from_tone(5e-12), abs=0.1)
    assert figures["spur_dbc"] == figures["spur_timing_dbc"]


@pytest.mark.parametrize("name", ["ripple_worse", "timing_worse"])
def test_residual_kvco_and_code_of_a_known_vco(runs, name):
    figures = loop.mc(runs[name], 1.8, RESET_S, RELEASE_S)
    assert figures["residual_mhz"] == pytest.approx((FREE_HZ - 12 * REFERENCE_HZ) / 1e6, abs=0.05)
    assert figures["kvco_mhz_per_v"] == pytest.approx(KVCO / 1e6, rel=0.01)
    assert figures["band_code"] == 37


def test_ripple_is_the_peak_amplitude(runs):
    figures = loop.mc(runs["ripple_worse"], 1.8, RESET_S, RELEASE_S)
    assert figures["ripple_mv"] == pytest.approx(10, rel=0.02)


def test_lock_cycle_of_a_known_settling(runs):
    figures = loop.lock(runs["ripple_worse"], 1.8, RESET_S)
    assert figures["lock_cycles"] == expected_lock_cycles()
    assert figures["lock_found"] == 1


@pytest.mark.parametrize("name, worst_mv", [("ripple_worse", -7), ("timing_worse", 7)])
def test_worst_window_offset_is_picked_by_magnitude(runs, name, worst_mv):
    # +3 mV before -7 mV in one run, +7 mV before -3 mV in the other
    figures = loop.lock(runs[name], 1.8, RESET_S)
    assert figures["window_vctrl_offset_mv"] == pytest.approx(worst_mv, abs=0.01)


def test_power_of_a_known_supply_current(runs):
    # 1 mA mean drawn from 1.8 V
    figures = loop.lock(runs["ripple_worse"], 1.8, RESET_S)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-4)


def test_mc_on_a_run_without_band_bits_fails(run_case):
    with pytest.raises(measure.MeasurementError):
        loop.mc(run_case("known_step.cir", "known_step.raw"), 1.8, RESET_S, RELEASE_S)


def test_mc_released_before_the_residual_is_read_fails(runs):
    with pytest.raises(measure.MeasurementError):
        loop.mc(runs["ripple_worse"], 1.8, RESET_S, 4.3e-6)
