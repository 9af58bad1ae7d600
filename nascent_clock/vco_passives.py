"""VCO band plan with the resistor and capacitor corners swapped against the transistors.

The locked corners pair ss with high passives and ff with low ones, which hides the worst
cases of a switched-capacitor reference: ss with low passives (code 0 slowest) and ff with
high passives (code 63 fastest). This command bench copies the corner's header, swaps its
resistor and capacitor sections for the opposite ones (both ways at typ), runs the
vco_sweep deck on it and prints that deck's figures with the passives as a prefix.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DECK = ROOT / "benches" / "vco_sweep.sp"
FIGURES = ["f0_mhz", "f63_mhz", "max_step_mhz", "monotonic", "code_384", "kvco_mhz_per_v", "kvco_per_f"]

# names of the passive sections in the kit: parameter files and the rescap pair
PARAMETER_NAMES = {"low": "low", "nom": "nom", "high": "high"}
RESCAP_NAMES = {"low": "low", "nom": "typical", "high": "high"}


class BenchError(RuntimeError):
    pass


def passives(header_text):
    """The corner's passives ('low', 'nom' or 'high'), read from its resistor and capacitor sections."""
    res = re.findall(r"continuous/parameters_res_(low|nom|high)\.spice", header_text)
    cap = re.findall(r"continuous/parameters_cap_(low|nom|high)\.spice", header_text)
    rescap = re.findall(r"rescap/res_(low|typical|high)__cap_(low|typical|high)(__lin)?\.spice", header_text)
    if len(res) != 1 or len(cap) != 1 or len(rescap) != 2:
        raise BenchError("the header does not name exactly one resistor and one capacitor section")
    if res[0] != cap[0]:
        raise BenchError(f"the header pairs res_{res[0]} with cap_{cap[0]}; a locked corner moves them together")
    return res[0]


def swaps(own):
    """The passives to run against the corner's transistors: the opposite ones, or both at nominal."""
    return {"high": ["low"], "low": ["high"], "nom": ["low", "high"]}[own]


def swapped_header(header_text, target):
    """The header with both passive sections set to target."""
    text = re.sub(r"continuous/parameters_res_(low|nom|high)\.spice",
                  f"continuous/parameters_res_{PARAMETER_NAMES[target]}.spice", header_text)
    text = re.sub(r"continuous/parameters_cap_(low|nom|high)\.spice",
                  f"continuous/parameters_cap_{PARAMETER_NAMES[target]}.spice", text)
    name = RESCAP_NAMES[target]
    text = re.sub(r"rescap/res_(low|typical|high)__cap_(low|typical|high)(__lin)?\.spice",
                  lambda match: f"rescap/res_{name}__cap_{name}{match[3] or ''}.spice", text)
    if passives(text) != target:
        raise BenchError("the swapped header does not read back as the target passives")
    return text


def deck(title, header_path, netlist_path):
    body = DECK.read_text().split("\n", 1)[1]
    return (f"{title}\n.include {header_path}\n.include {netlist_path}\n"
            f".include {os.path.expandvars(KIT_CELLS)}\n{body}")


def figures(output):
    """The figures a run printed as 'name = value'; every one of FIGURES must be there."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output):
        try:
            found[name] = float(value)
        except ValueError as error:
            raise BenchError(f"{name} printed as {value!r}") from error
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("the run printed no " + ", ".join(missing))
    return {name: found[name] for name in FIGURES}


def readable(output):
    """Those of FIGURES that a run printed as a number, for a run that lacks some."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return {name: found[name] for name in FIGURES if name in found}


def run(folder, target, header_text, netlist_path):
    header_path = folder / f"header_{target}.spice"
    header_path.write_text(swapped_header(header_text, target))
    path = folder / f"vco_sweep_{target}.sp"
    path.write_text(deck(f"vco_sweep with {target} resistors and capacitors", header_path, netlist_path))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"vco_sweep_{target}.log").write_text(log)
    problems = []
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", log):
        problems.append(f"ngspice failed on {path.name}; see its log")
    try:
        found = figures(done.stdout)
    except BenchError as error:
        # The deck withholds a figure whose windows did not hold and says why.
        # Print the rest, so that the rows that could be read are judged.
        found = readable(done.stdout)
        notes = sorted(set(re.findall(r"(?m)^(the .*|window .*)$", done.stdout)))
        reason = f" ({'; '.join(notes)})" if notes else ""
        problems.append(f"{target} passives: {error}{reason}")
    return found, problems


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    problems = []
    try:
        header_text = Path(header_path).read_text()
        for target in swaps(passives(header_text)):
            found, failed = run(folder, target, header_text, netlist_path)
            for name, value in found.items():
                print(f"{target}_{name} = {value:.6g}", flush=True)
            problems += failed
    except (BenchError, OSError) as error:
        problems.append(str(error))
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
