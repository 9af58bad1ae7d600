import numpy as np
import pytest

from nascent_clock import loop, measure, phase_step

REFERENCE_PERIOD = 1 / 32e6
PERIOD = REFERENCE_PERIOD / 12


@pytest.fixture(scope="module")
def step_raw(run_case):
    return run_case("known_step.cir", "known_step.raw")


@pytest.fixture(scope="module")
def twin_runs(run_case):
    step = run_case("known_step_twin.cir", "step.raw")
    return loop.Run(step, 1.8), loop.Run(step.parent / "twin.raw", 1.8)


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


def test_known_step_on_a_walking_lock_reads_as_its_formula(twin_runs):
    settle, overshoot = expected_response()
    figures = phase_step.step_figures(*twin_runs, 20, 50e-12)
    assert figures["settle_cycles"] == settle
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.2)
    assert figures["step_ps"] == pytest.approx(50, abs=0.05)
    assert figures["step_settled"] == 1
    assert figures["prestep_drift_ps"] < 0.01
    assert figures["twin_drift_ps"] > 0.5


def test_the_same_step_read_without_its_twin_fails_the_drift_check(twin_runs):
    step, _ = twin_runs
    offsets = measure.cycle_offsets(step.edges, step.cycles(0.0), loop.NOMINAL_PERIOD)
    with pytest.raises(measure.MeasurementError, match="drifted"):
        measure.step_figures(offsets, 20, 50e-12)


def test_a_step_without_a_walk_reads_the_same_against_a_still_twin(step_raw):
    settle, overshoot = expected_response()
    run = loop.Run(step_raw, 1.8)
    # a twin that never moves: the case's edges without the step
    twin = loop.Run(step_raw, 1.8)
    twin.edges = 0.3e-9 + loop.NOMINAL_PERIOD * np.arange(twin.edges.size)
    figures = phase_step.step_figures(run, twin, 20, 50e-12)
    assert figures["settle_cycles"] == settle
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.2)


def test_step_run_and_twin_swapped_never_settle(twin_runs):
    step, twin = twin_runs
    figures = phase_step.step_figures(twin, step, 20, 50e-12)
    assert figures["step_settled"] == 0
    assert figures["step_ps"] == pytest.approx(-50, abs=0.05)


def test_known_step_read_at_the_wrong_cycle_fails(twin_runs):
    # Eight cycles after the true step, the cycles taken as "before" are still ringing.
    with pytest.raises(measure.MeasurementError):
        phase_step.step_figures(*twin_runs, 28, 50e-12)


def test_known_step_read_against_a_step_twice_as_large(twin_runs):
    figures = phase_step.step_figures(*twin_runs, 20, 100e-12)
    assert figures["step_settled"] == 0
    assert figures["step_ps"] == pytest.approx(50, abs=0.05)


def search(code, frequency, neighbour, neighbour_frequency):
    return {"search_code": code, "search_f_mhz": frequency, "neighbour_code": neighbour,
            "neighbour_f_mhz": neighbour_frequency}


@pytest.mark.parametrize("readings, code", [
    (search(33, 385.1, 34, 382.4), 33),
    (search(33, 386.9, 34, 384.3), 34),
    (search(63, 384.2, 62, 386.5), 63),
])
def test_the_nearer_code_is_chosen(readings, code):
    chosen = phase_step.chosen_code(readings)
    assert chosen["band_code"] == code
    assert chosen["band_step_mhz"] == pytest.approx(abs(readings["search_f_mhz"] - readings["neighbour_f_mhz"]))


@pytest.mark.parametrize("readings", [
    search(0, 380.5, 1, 378.0),
    search(63, 391.0, 62, 393.4),
    search(20, 390.0, 22, 380.0),
    search(33, 385.0, 34, 385.0),
])
def test_a_code_more_than_a_band_step_from_384_mhz_fails(readings):
    with pytest.raises(measure.MeasurementError):
        phase_step.chosen_code(readings)


def test_a_search_that_printed_no_code_fails():
    with pytest.raises(measure.MeasurementError):
        phase_step.printed("search_f_mhz = 385.1\nneighbour_code = 34\n", phase_step.SEARCH_FIGURES)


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
