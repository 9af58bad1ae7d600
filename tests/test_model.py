import dataclasses

import pytest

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
