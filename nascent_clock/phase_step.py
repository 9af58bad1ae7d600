"""Phase-step bench: a 50 ps reference step read against a twin run without it.

The sign-off tool runs this as a command bench at each corner. A short VCO-only search
(benches/band_code.sp) finds the band code nearest 384 MHz, then the whole-circuit deck
benches/phase_step.sp runs twice side by side at that code, once with the step and once
without. The slowed VCO reference keeps walking for some 100 cycles after the loop
closes, and the walk is the same in both runs, so the step is read from their difference.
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
SEARCH_FIGURES = ["search_code", "search_f_mhz", "neighbour_code", "neighbour_f_mhz"]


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


def start(folder, name, text):
    """An ngspice run of the deck text in folder, started and not waited for."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    process.log = log
    process.deck = path
    return process


def finish(process):
    """The output of a started run; fails on a non-zero exit or an error line."""
    process.wait()
    process.log.close()
    output = Path(process.log.name).read_text()
    if process.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", output):
        raise SimulationError(f"ngspice failed on {process.deck}; see {Path(process.log.name).name}")
    return output


def ngspice(folder, name, text):
    return finish(start(folder, name, text))


def printed(output, names):
    """The figures a run printed as 'name = value'; every one of names must be there."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output):
        try:
            found[name] = float(value)
        except ValueError as error:
            raise measure.MeasurementError(f"{name} printed as {value!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasurementError("the run printed no " + ", ".join(missing))
    return {name: found[name] for name in names}


def chosen_code(search, target_mhz=loop.VCO_HZ / 1e6):
    """The nearer to target of the two codes the search read, and its error and band step.

    The code must lie within one band step (the two codes' difference in frequency) of
    the target, or the search or the bank is broken and no step is read at that code.
    """
    codes = [int(search["search_code"]), int(search["neighbour_code"])]
    frequencies = [search["search_f_mhz"], search["neighbour_f_mhz"]]
    if abs(codes[0] - codes[1]) != 1 or not all(0 <= code <= 63 for code in codes):
        raise measure.MeasurementError(f"the search read codes {codes[0]} and {codes[1]}, not two neighbours")
    band_step = abs(frequencies[0] - frequencies[1])
    nearer = int(np.argmin([abs(frequency - target_mhz) for frequency in frequencies]))
    error = frequencies[nearer] - target_mhz
    if band_step <= 0 or abs(error) > band_step:
        raise measure.MeasurementError(f"code {codes[nearer]} runs at {frequencies[nearer]:.2f} MHz, more than "
                                       f"one band step ({band_step:.2f} MHz) from {target_mhz:g} MHz")
    return {"band_code": codes[nearer], "code_error_mhz": error, "band_step_mhz": band_step}


def step_figures(run, twin, step_cycle, step_s):
    """Figures of the step: run's reference moves by step_s at step_cycle, twin's never does."""
    boundaries = run.cycles(0.0)
    if len(twin.cycles(0.0)) != len(boundaries):
        raise measure.MeasurementError("the step run and its twin differ in length")
    offsets = [measure.cycle_offsets(each.edges, boundaries, loop.NOMINAL_PERIOD) for each in (run, twin)]
    errors = []
    for each in (run, twin):
        before = measure.window_period(each.edges, boundaries[step_cycle - 8], boundaries[step_cycle])
        errors.append(abs(before / loop.NOMINAL_PERIOD - 1) * 100)
    if max(errors) > 0.05:
        raise measure.MeasurementError(f"the loop was not locked before the step (period error {max(errors):.3f}%)")
    figures = measure.step_figures(offsets[0] - offsets[1], step_cycle, step_s)
    quiet = offsets[1][step_cycle - 8:step_cycle]
    walk = abs(float(np.mean(quiet[4:]) - np.mean(quiet[:4])))
    return {
        "settle_cycles": figures["settle_cycles"],
        "step_settled": figures["settled"],
        "overshoot_pct": figures["overshoot_pct"],
        "step_ps": figures["final_s"] * 1e12,
        "prestep_drift_ps": figures["drift_s"] * 1e12,
        "twin_drift_ps": walk * 1e12,
        "prestep_period_error_pct": max(errors),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    settings = parameters((BENCHES / "phase_step.sp").read_text())
    try:
        if not COMPILED.exists():
            raise SimulationError(f"{COMPILED} is not built (make rtl)")
        output = ngspice(folder / "search", "band_code", deck("band_code.sp", header, netlist, {}))
        figures = chosen_code(printed(output, SEARCH_FIGURES))
        code = figures["band_code"]

        # the step run and its twin, side by side, one thread each
        runs = {}
        for name, step_s in (("step", settings["step_s"]), ("twin", 0)):
            link = folder / name / "bandsearch.vvp"
            link.parent.mkdir(parents=True, exist_ok=True)
            link.unlink(missing_ok=True)
            link.symlink_to(COMPILED)
            text = deck("phase_step.sp", header, netlist, {"band_code": code, "step_s": step_s})
            runs[name] = start(folder / name, "phase_step", text)
        for process in runs.values():
            process.wait()
        for process in runs.values():
            finish(process)

        step, twin = (loop.Run(folder / name / "phase_step.raw", vdd) for name in ("step", "twin"))
        for run in (step, twin):
            if run.band_code() != code:
                raise measure.MeasurementError(f"a run took band code {run.band_code()}, not the forced {code}")
        figures.update(step_figures(step, twin, int(settings["step_cycle"]), settings["step_s"]))
    except (SimulationError, measure.MeasurementError, rawfile.RawFileError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    loop.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
