import numpy as np
import pytest

from nascent_clock import measure, tune_lag

TONE_START = 760e-9
WINDOW = (800e-9, 1200e-9)
OMEGA = 2 * np.pi * np.asarray(tune_lag.TONES_HZ)
RING_HZ = 387e6

# a known path: 64 uA/V, 60 MHz/V, a 2.5 ns pole and a 1.5 ns delay; vctrl sees 37 k, 5.4 pF and 0.4 pF
TUNE = 64e-6 / (1 + 1j * OMEGA * 2.5e-9) * np.exp(-1j * OMEGA * 1.5e-9)
RAIL = 0.05 / (1 + 1j * OMEGA * 3e-9)
RING = 60e6 / (1 + 1j * OMEGA * 2.5e-9) * np.exp(-1j * OMEGA * 1.5e-9)
ZERO = 1 / (1 + 1j * OMEGA * 37e3 * 5.4e-12)
ADMITTANCE = 1j * OMEGA * 0.4e-12 + 1j * OMEGA * 5.4e-12 * ZERO
CONTROL = 0.02 * np.exp(1j * np.array([0.3, -1.1, 2.0]))


def synthetic_run(polarity, ring=RING, tune=TUNE):
    """Waveforms of the bench's run with the tones of the given sign, from the known transfers."""
    time = np.arange(0, 1.2e-6 + 5e-12, 10e-12)
    after = time >= TONE_START

    def tone(transfer):
        phasors = polarity * transfer * CONTROL
        waves = np.real(phasors[:, None] * np.exp(1j * OMEGA[:, None] * time))
        return np.where(after, np.sum(waves, axis=0), 0.0)

    theta = 2 * np.pi * RING_HZ * time + tone(2 * np.pi * ring / (1j * OMEGA))
    return {
        "time": time,
        "v(vctrl)": 0.9 + tone(np.ones(3)) + 1e-3 * np.sin(2 * np.pi * 32e6 * time),
        "i(vsense)": tone(ADMITTANCE),
        "v(xlpf.zero)": 0.9 + tone(ZERO),
        "i(tune)": 45e-6 - tone(tune) + 2e-7 * np.sin(2 * np.pi * 384e6 * time),
        "v(xdut.rail)": 0.85 + tone(RAIL),
        "v(vco_p)": 0.45 + 0.45 * np.sin(theta),
        "v(vco_n)": 0.45 - 0.45 * np.sin(theta),
    }


@pytest.fixture(scope="module")
def known():
    return tune_lag.transfers(synthetic_run(1), synthetic_run(-1), TONE_START, *WINDOW)


def test_tones_are_fitted_beside_an_offset_a_ramp_and_a_sideband():
    rng = np.random.default_rng(1)
    time = np.sort(rng.uniform(0, 400e-9, 3000))
    phasors = np.array([1.0, 0.5j, -0.25 + 0.1j])
    value = 0.3 + 2e5 * time + 0.2 * np.cos(2 * np.pi * 28.8e6 * time + 0.4)
    value += np.sum(np.real(phasors[:, None] * np.exp(1j * OMEGA[:, None] * time)), axis=0)
    fitted, residual = tune_lag.tone_phasors(time, value, tune_lag.TONES_HZ, 0, 400e-9)
    assert fitted == pytest.approx(phasors, abs=1e-9)
    assert residual < 1e-9


def test_the_known_path_is_read_back(known):
    assert known["tune"] == pytest.approx(TUNE, rel=2e-3)
    assert known["rail"] == pytest.approx(RAIL, rel=2e-3)
    assert known["ring"] == pytest.approx(RING, rel=5e-3)
    assert known["ring_hz"] == pytest.approx(RING_HZ, rel=1e-4)


def test_the_figures_of_the_known_path(known):
    ring = tune_lag.path_figures("ring", known["ring"], tune_lag.TONES_HZ, 1e-6)
    assert ring["ring_gain"] == pytest.approx(60, rel=0.01)
    assert ring["ring_lag_pole_ns"] == pytest.approx(2.5, abs=0.05)
    assert ring["ring_lag_delay_ns"] == pytest.approx(1.5, abs=0.05)
    expected = np.degrees(np.arctan(OMEGA * 2.5e-9) + OMEGA * 1.5e-9)
    measured = [ring[f"ring_lag_{label}mhz_deg"] for label in ("3p2", "10", "32")]
    assert measured == pytest.approx(expected, abs=0.2)
    assert ring["ring_delay_ns"] == pytest.approx(np.radians(expected[0]) / OMEGA[0] * 1e9, rel=0.01)
    assert tune_lag.filter_fit(*known["filter"]) == pytest.approx((37e3, 5.4e-12, 0.4e-12), rel=0.01)


def test_the_filter_is_read_through_its_own_slow_mode():
    time = np.linspace(0, 400e-9, 20001)
    zero = 0.9 + 0.01 * np.exp(-time / 200e-9)
    control = zero + 200e-9 * np.gradient(zero, time)
    current = 0.4e-12 * np.gradient(control, time) + 5.4e-12 * np.gradient(zero, time)
    assert tune_lag.filter_fit(time, control, zero, current) == pytest.approx((200e-9 / 5.4e-12, 5.4e-12, 0.4e-12), rel=0.01)


def test_one_pole_is_fitted_to_its_own_phase():
    lags = np.degrees(np.arctan(OMEGA * 4e-9))
    assert tune_lag.one_pole(tune_lag.TONES_HZ, lags) == pytest.approx(4e-9, rel=1e-4)
    assert tune_lag.one_pole(tune_lag.TONES_HZ, lags * 2) > 5e-9


def test_a_filter_that_is_a_plain_capacitor_fails():
    time = np.linspace(0, 400e-9, 20001)
    control = 0.02 * np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(measure.MeasurementError):
        tune_lag.filter_fit(time, control, control * 0, 1e-12 * np.gradient(control, time))


def test_a_swapped_sign_fails():
    with pytest.raises(measure.MeasurementError):
        tune_lag.path_figures("ring", -RING, tune_lag.TONES_HZ, 1e-6)


def test_runs_that_differ_before_the_tone_fail():
    late = synthetic_run(-1)
    late["time"] = late["time"] + 5e-12
    with pytest.raises(measure.MeasurementError):
        tune_lag.transfers(synthetic_run(1), late, TONE_START, *WINDOW)


def test_a_window_shorter_than_the_lowest_tone_fails():
    with pytest.raises(measure.MeasurementError):
        tune_lag.transfers(synthetic_run(1), synthetic_run(-1), TONE_START, 800e-9, 1000e-9)


def test_a_missing_vector_fails():
    run = synthetic_run(1)
    del run["i(tune)"]
    with pytest.raises(KeyError):
        tune_lag.transfers(run, synthetic_run(-1), TONE_START, *WINDOW)


def test_the_command_fails_without_its_raw_files(tmp_path):
    assert tune_lag.main(["--folder", str(tmp_path), "--tone-ns", "760", "--start-ns", "800", "--stop-ns", "1200"]) == 1


def test_the_command_fails_on_a_garbled_raw_file(tmp_path):
    for name in ("tune_plus.raw", "tune_minus.raw"):
        (tmp_path / name).write_bytes(b"Title: x\nNo. Variables: 1\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00")
    assert tune_lag.main(["--folder", str(tmp_path), "--tone-ns", "760", "--start-ns", "800", "--stop-ns", "1200"]) == 1
