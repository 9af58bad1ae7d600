from pathlib import Path

import pytest

from nascent_clock import vco_passives as vp

HEADER = (Path(__file__).parent / "fixtures" / "vco_header_typ.spice").read_text()


def test_reads_and_swaps_the_passives():
    assert vp.passives(HEADER) == "nom"
    low = vp.swapped_header(HEADER, "low")
    assert vp.passives(low) == "low"
    assert "rescap/res_low__cap_low.spice" in low and "rescap/res_low__cap_low__lin.spice" in low
    assert "typical" not in low and "_nom" not in low
    assert "parameters_fet_tt" in low and ".temp 27" in low
    assert vp.passives(vp.swapped_header(low, "high")) == "high"


def test_runs_the_opposite_passives():
    assert vp.swaps("high") == ["low"]
    assert vp.swaps("low") == ["high"]
    assert vp.swaps("nom") == ["low", "high"]


@pytest.mark.parametrize("broken", [
    HEADER.replace("parameters_cap_nom", "parameters_cap_high"),
    HEADER.replace("rescap/res_typical__cap_typical__lin.spice", ""),
    HEADER.replace("parameters_res_nom.spice", ""),
])
def test_a_header_without_one_passive_corner_fails(broken):
    with pytest.raises(vp.BenchError):
        vp.passives(broken)


def test_reads_every_figure():
    output = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(vp.FIGURES)) + "\nother = 3\n"
    assert vp.figures(output) == {name: index + 0.5 for index, name in enumerate(vp.FIGURES)}


@pytest.mark.parametrize("output", [
    "f0_mhz = 410\n",
    "".join(f"{name} = 1\n" for name in vp.FIGURES).replace("kvco_per_f = 1", "kvco_per_f = nan?"),
    "",
])
def test_a_missing_or_garbled_figure_fails(output):
    with pytest.raises(vp.BenchError):
        vp.figures(output)
