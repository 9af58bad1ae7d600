import numpy as np
import pytest

from nascent_clock import rawfile


@pytest.fixture(scope="module")
def rc_raw(run_case):
    return run_case("rc_step.cir", "rc_step.raw")


def test_rc_step_reaches_63_percent_at_one_time_constant(rc_raw):
    vectors = rawfile.read(rc_raw, ["time", "v(out)"])
    value = np.interp(1e-6, vectors["time"], vectors["v(out)"])
    assert value == pytest.approx(1 - np.exp(-1), rel=0.01)


def test_branch_current_is_negative_while_sourcing(rc_raw):
    vectors = rawfile.read(rc_raw)
    current = vectors.get("i(v1)", vectors.get("v1#branch"))
    assert current is not None
    assert np.interp(0.5e-6, vectors["time"], current) == pytest.approx(-np.exp(-0.5) / 1e3, rel=0.02)


def test_missing_vector_fails(rc_raw):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(rc_raw, ["v(nowhere)"])


def test_truncated_file_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_text_without_data_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)
