import pytest

from nascent_clock import loop, measure, post


@pytest.fixture(scope="module")
def known_raw(run_case):
    return run_case("known_clock.cir", "known_clock.raw")


def test_known_clock_reads_as_locked(known_raw):
    figures = loop.lock_pins(known_raw, 1.8, 300e-9)
    assert figures["period_error_pct"] < 1e-3
    assert figures["period_ns"] == pytest.approx(1e3 / 384, rel=1e-5)
    assert figures["vctrl_v"] == pytest.approx(0.85, abs=1e-4)


def test_post_prints_figures(known_raw, capsys):
    assert post.main(["lock_pins", "--raw", str(known_raw), "--vdd", "1.8", "--reset-ns", "300"]) == 0
    printed = capsys.readouterr().out
    assert "period_error_pct = " in printed and "vctrl_v = 0.85" in printed


def test_post_fails_on_a_missing_file(tmp_path):
    assert post.main(["lock_pins", "--raw", str(tmp_path / "none.raw"), "--vdd", "1.8", "--reset-ns", "300"]) == 1


def test_post_fails_on_a_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 1\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    assert post.main(["lock_pins", "--raw", str(garbled), "--vdd", "1.8", "--reset-ns", "300"]) == 1


def test_lock_of_a_run_shorter_than_the_search_fails(known_raw):
    with pytest.raises(measure.MeasurementError, match="outside the waveform"):
        loop.lock(known_raw, 1.8, 300e-9)
