import dataclasses

import numpy as np
import pytest
from scipy.linalg import expm

from nascent_clock import model

# The architecture plan's sampled-loop table (Loop dynamics): gain, 2% settling, overshoot
PLAN_TABLE = [(0.6, 18, 23), (0.7, 17, 21), (0.85, 16, 19), (1.0, 15, 18), (1.2, 14, 17), (1.6, 13, 18)]


@pytest.mark.parametrize("gain, settle, overshoot", PLAN_TABLE)
def test_the_plan_table_is_reproduced(gain, settle, overshoot):
    figures = model.step_figures(model.plan_loop(gain))
    assert abs(figures["settle_cycles"] - settle) <= 1
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=1.5)
    assert figures["final_s"] == pytest.approx(50e-12, rel=1e-3)


def test_only_the_product_of_the_detector_factors_counts():
    base = model.plan_loop()
    doubled_kpd = dataclasses.replace(base, kpd_v_per_rad=2 * base.kpd_v_per_rad)
    doubled_gm = dataclasses.replace(base, gm_a_per_v=2 * base.gm_a_per_v)
    assert model.step_response(doubled_kpd, 50e-12) == pytest.approx(model.step_response(doubled_gm, 50e-12), rel=1e-9)


def test_half_the_gain_rings_longer():
    nominal = model.step_figures(model.plan_loop(1.0))
    half = model.step_figures(model.plan_loop(0.38))
    assert half["settle_cycles"] > nominal["settle_cycles"] + 5
    assert half["overshoot_pct"] > nominal["overshoot_pct"] + 5


def test_a_pulse_outside_the_cycle_fails():
    with pytest.raises(ValueError):
        model.step_response(dataclasses.replace(model.plan_loop(), pulse_delay_s=40e-9), 50e-12)


def test_a_lag_in_the_tuning_path_adds_overshoot():
    overshoots = [model.step_figures(dataclasses.replace(model.plan_loop(), tuning_lag_s=lag))["overshoot_pct"]
                  for lag in (0, 2e-9, 5e-9, 10e-9)]
    assert overshoots == sorted(overshoots)
    assert overshoots[-1] > overshoots[0] + 3


def test_a_vanishing_lag_and_delay_give_the_loop_without_them():
    base = model.plan_loop()
    tiny = dataclasses.replace(base, tuning_lag_s=1e-14, tuning_delay_s=1e-14)
    assert model.step_response(tiny, 50e-12) == pytest.approx(model.step_response(base, 50e-12), rel=1e-5, abs=1e-16)


def _phase_after_a_held_control_step(loop, volts, time):
    # v1 = v2 = volts, so the filter stays put, and the tuning path starts from rest
    state = np.zeros(6)
    state[:2] = volts
    return (expm(loop.dynamics() * time) @ state)[-1]


def test_the_pole_follows_its_closed_form():
    loop = dataclasses.replace(model.plan_loop(), tuning_lag_s=4e-9)
    gain = 2 * np.pi * loop.kvco_hz_per_v * 0.01
    for time in (1e-9, 4e-9, 20e-9):
        expected = gain * (time - 4e-9 * (1 - np.exp(-time / 4e-9)))
        assert _phase_after_a_held_control_step(loop, 0.01, time) == pytest.approx(expected, rel=1e-9)


def test_the_delay_holds_the_phase_back_by_its_length():
    # Once the transients have gone, a step through a pole tau and a delay T has moved the
    # phase as a direct step applied tau + T later.
    loop = dataclasses.replace(model.plan_loop(), tuning_lag_s=2e-9, tuning_delay_s=1.5e-9)
    gain = 2 * np.pi * loop.kvco_hz_per_v * 0.01
    assert _phase_after_a_held_control_step(loop, 0.01, 60e-9) == pytest.approx(gain * (60e-9 - 3.5e-9), rel=1e-6)
    delay_only = dataclasses.replace(model.plan_loop(), tuning_delay_s=3e-9)
    assert _phase_after_a_held_control_step(delay_only, 0.01, 60e-9) == pytest.approx(gain * 57e-9, rel=1e-6)


def test_the_delay_adds_overshoot_as_a_pole_does():
    base = model.plan_loop()
    pole = model.step_figures(dataclasses.replace(base, tuning_lag_s=4e-9))["overshoot_pct"]
    split = model.step_figures(dataclasses.replace(base, tuning_lag_s=2e-9, tuning_delay_s=2e-9))["overshoot_pct"]
    none = model.step_figures(base)["overshoot_pct"]
    assert split > none + 1
    assert split == pytest.approx(pole, abs=1.0)


def test_a_negative_lag_fails():
    with pytest.raises(ValueError):
        model.step_response(dataclasses.replace(model.plan_loop(), tuning_delay_s=-1e-9), 50e-12)


CORNER = {
    "sampler_sweep.kpd_v_per_rad": 0.312, "sscore_dc.gm_ua_per_v": 102.6, "refbuf_timing.pulse_width_ns": 1.45,
    "refbuf_timing.pulse_delay_ns": 4.8, "vco_tune_lag.filter_r_kohm": 37.0, "vco_tune_lag.filter_c1_pf": 5.4,
    "vco_tune_lag.filter_c2_pf": 0.42, "vco_sweep.kvco_mhz_per_v": 60.6, "vco_tune_lag.ring_lag_pole_ns": 2.2,
    "vco_tune_lag.ring_lag_delay_ns": 2.1, "vco_tune_lag.ring_pole_ns": 5.3,
}


def test_the_corner_loop_takes_each_factor_in_si_units():
    loop = model.corner_loop(CORNER)
    assert loop.charge_per_radian == pytest.approx(0.312 * 102.6e-6 * 1.45e-9)
    assert (loop.resistor_ohm, loop.c1_f, loop.c2_f) == pytest.approx((37e3, 5.4e-12, 0.42e-12))
    assert (loop.kvco_hz_per_v, loop.pulse_delay_s) == pytest.approx((60.6e6, 4.8e-9))
    assert (loop.tuning_lag_s, loop.tuning_delay_s) == pytest.approx((2.2e-9, 2.1e-9))
    assert model.corner_loop(CORNER, lag=False).tuning_lag_s == 0


@pytest.mark.parametrize("key", sorted(CORNER))
def test_a_missing_factor_fails(key):
    if key == "vco_tune_lag.ring_pole_ns":
        with pytest.raises(KeyError):
            model.predict({name: value for name, value in CORNER.items() if name != key})
        return
    with pytest.raises(model.measure.MeasurementError):
        model.corner_loop({name: value for name, value in CORNER.items() if name != key})


@pytest.mark.parametrize("garbled", ["nan", "fast", -1.0, 0.0, None])
def test_a_garbled_factor_fails(garbled):
    with pytest.raises(model.measure.MeasurementError):
        model.corner_loop(dict(CORNER, **{"sscore_dc.gm_ua_per_v": garbled}))


def test_a_zero_delay_is_a_factor_like_any_other():
    assert model.corner_loop(dict(CORNER, **{"vco_tune_lag.ring_lag_delay_ns": 0.0})).tuning_delay_s == 0


def test_the_prediction_reads_the_figures_of_the_runs(tmp_path):
    for key, value in CORNER.items():
        bench, figure = key.split(".")
        log = tmp_path / "spec" / bench / "typ_temp_27.0_vdd_1.8" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with log.open("a") as handle:
            handle.write(f"vsample             =  1.0e-01\n{figure} = {value}\n")
    figures = model.read_figures(tmp_path, "typ")
    assert figures == pytest.approx(CORNER)
    results, _ = model.predict(figures)
    assert results["pole_delay"]["overshoot_pct"] > results["no_lag"]["overshoot_pct"] + 1
    assert model.main(["typ", str(tmp_path)]) == 0
    assert model.main(["slow_cold", str(tmp_path)]) == 1


def test_a_figure_printed_twice_with_two_values_fails(tmp_path):
    log = tmp_path / "spec" / "sscore_dc" / "typ" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("gm_ua_per_v = 102.6\ngm_ua_per_v = 99.1\n")
    with pytest.raises(model.measure.MeasurementError):
        model.read_figures(tmp_path, "typ")
