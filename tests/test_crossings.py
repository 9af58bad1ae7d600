import pytest

from nascent_clock import crossings

DECK = """* run at tt, 1.8 V, 27 C
.include /kit/combined/continuous/parameters_fet_tt.spice
.include /kit/combined/continuous/parameters_res_nom.spice
.include /kit/combined/continuous/parameters_cap_nom.spice
.include /kit/combined/rescap/res_typical__cap_typical.spice
.include /kit/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
"""


@pytest.mark.parametrize("passives", ["low", "high"])
def test_swap_replaces_each_passive_section(passives):
    swapped = crossings.swap_passives(DECK, passives)
    assert f"parameters_res_{passives}.spice" in swapped
    assert f"parameters_cap_{passives}.spice" in swapped
    assert f"rescap/res_{passives}__cap_{passives}.spice" in swapped
    assert f"rescap/res_{passives}__cap_{passives}__lin.spice" in swapped
    assert "nom" not in swapped and "typical" not in swapped
    assert "parameters_fet_tt.spice" in swapped


def test_swap_of_a_deck_without_its_sections_fails():
    with pytest.raises(RuntimeError):
        crossings.swap_passives(DECK.replace("parameters_cap_nom.spice", "other.spice"), "low")


def test_labels_of_the_crossing_points():
    assert crossings.label("slow_cold", "temp=85,vdd=1.9") == "slow_cold_temp_85_vdd_1.9"
    assert crossings.label("typ", None) == "typ"
    assert len(crossings.TEMPERATURE_AND_SUPPLY) == 12


def test_a_point_takes_the_corner_own_temperature_and_supply():
    assert crossings.full_point("slow_cold", None) == "temp=-40,vdd=1.7"
    assert crossings.full_point("slow_cold", "temp=85") == "temp=85,vdd=1.7"
    assert crossings.full_point("fast_hot", "vdd=1.7,temp=-40") == "temp=-40,vdd=1.7"
    assert crossings.full_point("typ", None) == "temp=27,vdd=1.8"
