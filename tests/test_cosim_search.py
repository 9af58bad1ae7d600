import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
COMPILED = ROOT / "build" / "rtl" / "bandsearch.vvp"


def product_models():
    """The bridge and logic model cards of the full top, as the circuit uses them."""
    text = (ROOT / "spice" / "nascent_clock.spice").read_text()
    cards = re.findall(r"(?m)^\.model (?:to_logic|to_analog|bandsearch_logic) .*$", text)
    if len(cards) != 3:
        raise AssertionError(f"the full top has {len(cards)} of its three model cards")
    return [card.replace("$ROOT/build/rtl/bandsearch.vvp", "./bandsearch.vvp") for card in cards]


def run_search(tmp_path, fcode0, fstep, force=0, code_level=0):
    """The figures that the case prints: done_cycles, code and, where a band bit rose, band_cycles."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not COMPILED.exists():
        pytest.fail(f"{COMPILED} is not built (make rtl)")
    (tmp_path / "bandsearch.vvp").symlink_to(COMPILED)
    deck = (CASES / "cosim_search.cir").read_text()
    deck = deck.replace("*MODELS*", "\n".join(product_models()))
    deck = deck.replace(".param fcode0=420e6 fstep=1.0e6 force=0 code_level=0",
                        f".param fcode0={fcode0} fstep={fstep} force={force} code_level={code_level}")
    (tmp_path / "search.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "search.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = {name: float(value) for name, value in
              re.findall(r"(?m)^(done_cycles|code|band_cycles) = (\S+)", done.stdout)}
    if "done_cycles" not in values or "code" not in values:
        raise AssertionError(f"ngspice printed no result:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return values


def search(tmp_path, fcode0, fstep, force=0, code_level=0):
    values = run_search(tmp_path, fcode0, fstep, force, code_level)
    return values["done_cycles"], round(values["code"])


# rst_n rises at 300 ns, in cycle 9. The reset synchroniser samples it at edge 10 and
# releases the sequencer at edge 11; sixteen waiting cycles and six steps of 18 follow.
END_CYCLE = 11 + 16 + 6 * 18


@pytest.mark.parametrize("fcode0, fstep", [(420e6, 1.0e6), (500e6, 2.5e6), (395e6, 0.4e6)])
def test_search_ends_on_time_with_the_residual_inside_one_count(tmp_path, fcode0, fstep):
    done_cycles, code = search(tmp_path, fcode0, fstep)
    residual = fcode0 - fstep * code - 384e6
    assert END_CYCLE <= done_cycles < END_CYCLE + 1
    assert -4e6 <= residual <= 4e6


@pytest.mark.parametrize("code_level, expected", [(0, 0), (1, 63)])
def test_a_forced_code_closes_the_loop_after_the_wait(tmp_path, code_level, expected):
    done_cycles, code = search(tmp_path, 420e6, 1.0e6, force=1, code_level=code_level)
    assert 11 + 16 <= done_cycles < 11 + 16 + 1
    assert code == expected


def test_a_forced_code_is_on_the_band_pins_from_the_start_of_the_wait(tmp_path):
    values = run_search(tmp_path, 420e6, 1.0e6, force=1, code_level=1)
    assert round(values["code"]) == 63
    assert 11 <= values.get("band_cycles", -1) < 11 + 2
    assert 11 + 16 <= values["done_cycles"] < 11 + 16 + 1
