"""Phase-step bench: a lock at the band code nearest 384 MHz, then a 50 ps reference step.

The sign-off tool runs this as a command bench at each corner, on the plain deck
benches/phase_step.sp under the corner's models and cells. The code of each corner is
the one the VCO's own sweep (vco_sweep) prints as code_384, rather than one found in the
run, because a whole-circuit search costs 4.4 us and even the VCO sweep 12 minutes a
corner. A code that no longer suits the VCO fails the lock check before the step.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import loop, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
COMPILED = ROOT / "build" / "rtl" / "bandsearch.vvp"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# code_384 of vco_sweep at each locked corner (clean-clone sign-off of commit f20bd3a)
BAND_CODES = {"typ": 33, "slow_cold": 29, "fast_hot": 32}


class SimulationError(RuntimeError):
    pass


def parameters(text):
    """The .param values of a deck that are plain numbers, with SPICE suffixes."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    values = {}
    for line in re.findall(r"(?mi)^\.param\s+(.*)$", text):
        for name, number, suffix in re.findall(r"(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?=\s|$)", line, re.I):
            values[name] = float(number) * scale.get(suffix.lower(), 1.0)
    return values


def deck(name, header, netlist, settings):
    """A deck of benches/ under the run's models and cells, with some of its parameters set."""
    title, body = (BENCHES / name).read_text().split("\n", 1)

    def include(match):
        path = (BENCHES / match[1]).resolve()
        if path.name == "nascent_clock.spice":
            # The logic's compiled model is linked beside the run, as signoff does for plain decks.
            return path.read_text().replace("$ROOT/build/rtl/bandsearch.vvp", "./bandsearch.vvp")
        return f".include {path}"

    body = re.sub(r"(?mi)^\.include\s+(\S+)\s*$", include, body)
    for key, value in settings.items():
        body, count = re.subn(rf"(?m)^(\.param\b.*\b{key}=)\S+", rf"\g<1>{value}", body)
        if count != 1:
            raise SimulationError(f"{name} has no parameter {key}")
    heading = f".include {header}\n.include {netlist}\n.include {os.path.expandvars(KIT_CELLS)}\n"
    return f"{title}\n{heading}{body}"


def ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed on {path}; see {name}.log")
    return done.stdout


def corner_code(corner):
    """The band code that phase_step forces at a corner."""
    if corner not in BAND_CODES:
        raise measure.MeasurementError(f"phase_step has no band code for the corner {corner}")
    return BAND_CODES[corner]


def step_figures(run, step_cycle, step_s):
    """Figures of the step in a whole-circuit run whose reference moves by step_s at step_cycle."""
    boundaries = run.cycles(0.0)
    offsets = measure.cycle_offsets(run.edges, boundaries, loop.NOMINAL_PERIOD)
    before = measure.window_period(run.edges, boundaries[step_cycle - 8], boundaries[step_cycle])
    error = abs(before / loop.NOMINAL_PERIOD - 1) * 100
    if error > 0.05:
        raise measure.MeasurementError(f"the loop was not locked before the step (period error {error:.3f}%)")
    figures = measure.step_figures(offsets, step_cycle, step_s)
    return {
        "settle_cycles": figures["settle_cycles"],
        "step_settled": figures["settled"],
        "overshoot_pct": figures["overshoot_pct"],
        "step_ps": figures["final_s"] * 1e12,
        "prestep_drift_ps": figures["drift_s"] * 1e12,
        "prestep_period_error_pct": error,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    settings = parameters((BENCHES / "phase_step.sp").read_text())
    try:
        if not COMPILED.exists():
            raise SimulationError(f"{COMPILED} is not built (make rtl)")
        link = folder / "bandsearch.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(COMPILED)
        code = corner_code(os.environ["SIGNOFF_CORNER"])
        ngspice(folder, "phase_step", deck("phase_step.sp", header, netlist, {"band_code": code}))
        run = loop.Run(folder / "phase_step.raw", vdd)
        if run.band_code() != code:
            raise measure.MeasurementError(f"the step ran at band code {run.band_code()}, not the forced {code}")
        figures = {"band_code": code}
        figures.update(step_figures(run, int(settings["step_cycle"]), settings["step_s"]))
    except (SimulationError, measure.MeasurementError, rawfile.RawFileError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    loop.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
