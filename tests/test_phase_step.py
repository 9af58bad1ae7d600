import numpy as np
import pytest

from nascent_clock import loop, measure, phase_step

REFERENCE_PERIOD = 1 / 32e6
PERIOD = REFERENCE_PERIOD / 12


@pytest.fixture(scope="module")
def step_raw(run_case):
    return run_case("known_step.cir", "known_step.raw")


def expected_response(step_cycle=20, cycles=70, zeta=0.4):
    """Per-cycle mean delay of the case's edges, from its own formula."""
    wn = 2 * np.pi * 32e6 / 8
    wd = wn * np.sqrt(1 - zeta**2)
    start = step_cycle * REFERENCE_PERIOD
    edges = 0.3e-9 + PERIOD * np.arange(12 * cycles)
    after = np.clip(edges - start, 0, None)
    delay = np.where(edges >= start, 50e-12 * (1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta * wn / wd * np.sin(wd * after))), 0)
    per_cycle = delay.reshape(cycles, 12).mean(axis=1)
    response = per_cycle[step_cycle:] / 50e-12
    outside = np.nonzero(np.abs(response - 1) > 0.02)[0]
    return outside[-1] + 1, (response.max() - 1) * 100


def test_known_step_reads_as_its_formula(step_raw):
    settle, overshoot = expected_response()
    figures = phase_step.step_figures(loop.Run(step_raw, 1.8), 20, 50e-12)
    assert figures["settle_cycles"] == settle
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.2)
    assert figures["step_ps"] == pytest.approx(50, abs=0.05)
    assert figures["step_settled"] == 1


def test_known_step_read_at_the_wrong_cycle_fails(step_raw):
    # Eight cycles after the true step, the cycles taken as "before" are still ringing.
    with pytest.raises(measure.MeasurementError):
        phase_step.step_figures(loop.Run(step_raw, 1.8), 28, 50e-12)


def test_known_step_read_against_a_step_twice_as_large(step_raw):
    figures = phase_step.step_figures(loop.Run(step_raw, 1.8), 20, 100e-12)
    assert figures["step_settled"] == 0
    assert figures["step_ps"] == pytest.approx(50, abs=0.05)


def test_parameters_read_suffixes():
    values = phase_step.parameters(".param band_code=27 step_s=50p run_cycles=116\n.param treset=300n fast=1meg\n")
    assert values == {"band_code": 27, "step_s": pytest.approx(50e-12), "run_cycles": 116,
                      "treset": pytest.approx(300e-9), "fast": pytest.approx(1e6)}


def test_deck_sets_its_parameters_and_resolves_includes():
    text = phase_step.deck("phase_step.sp", "HEADER", "NETLIST", {"step_cycle": 150})
    assert text.splitlines()[1] == ".include HEADER"
    assert "step_cycle=150 " in text
    assert "./bandsearch.vvp" in text and "$ROOT" not in text
    assert f".include {phase_step.BENCHES / 'whole_circuit.inc'}" in text


def test_deck_with_an_unknown_parameter_fails():
    with pytest.raises(phase_step.SimulationError):
        phase_step.deck("phase_step.sp", "HEADER", "NETLIST", {"no_such_parameter": 1})


def test_each_locked_corner_has_a_code():
    assert phase_step.corner_code("typ") == 33
    assert {phase_step.corner_code(name) for name in ("slow_cold", "fast_hot")} <= set(range(64))


def test_a_corner_without_a_code_fails():
    with pytest.raises(measure.MeasurementError):
        phase_step.corner_code("slow_hot")
