"""Each block's shortest bench at the corner crossings, once, outside CI.

Process crossed with temperature and supply runs through `signoff sim --at`, which also
judges the block's rows there. Transistors against the other passives can't be set that
way, so for those we take the deck that signoff wrote for the corner, swap its resistor
and capacitor includes, and run it again in ngspice; those figures are printed only.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nascent_clock.toml"
OUT = ROOT / "build" / "crossings"

BENCHES = ["refbuf_timing", "lpf_preset", "sampler_sweep", "sscore_pulse", "vco_sweep", "vco_start",
           "prescaler_div", "stability", "startup"]

# corner, `at` settings
TEMPERATURE_AND_SUPPLY = [
    ("slow_cold", "temp=85"),
    ("slow_cold", "vdd=1.9"),
    ("fast_hot", "temp=-40"),
    ("fast_hot", "vdd=1.7"),
    ("typ", "temp=-40"),
    ("typ", "temp=85"),
]

# corner, `at` settings or None, passives swapped in
PASSIVES = [
    ("typ", None, "low"),
    ("typ", None, "high"),
    ("slow_cold", None, "low"),
    ("slow_cold", "temp=85", "low"),
    ("fast_hot", None, "high"),
    ("fast_hot", "temp=-40", "high"),
]

NAMES = {"low": ("low", "low", "res_low__cap_low"), "high": ("high", "high", "res_high__cap_high")}


def signoff_sim(bench, corner, at):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + (["--at", at] if at else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def run_folder(bench, corner, at):
    suffix = corner + ("_" + "_".join(f"{key}_{float(value)}" for key, value in
                                      (item.split("=") for item in at.split(","))) if at else "")
    return ROOT / "build" / "signoff" / f"nascent_clock.sim.{bench}" / "spec" / bench / suffix


def swap_passives(deck, passives):
    res, cap, rescap = NAMES[passives]
    deck, count_res = re.subn(r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice", deck)
    deck, count_cap = re.subn(r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice", deck)
    deck, count_rescap = re.subn(r"rescap/res_\w+?__cap_[a-z]+", f"rescap/{rescap}", deck)
    if (count_res, count_cap, count_rescap) != (1, 1, 2):
        raise RuntimeError("the deck's passive includes are not the three sections expected")
    heading = deck.split("\n", 1)
    return f"{heading[0]} (passives swapped to {passives})\n{heading[1]}"


def swapped_run(bench, corner, at, passives):
    code, output = signoff_sim(bench, corner, at)
    source = run_folder(bench, corner, at)
    if not (source / "run.sp").exists():
        return 1, output + f"\nno deck was written in {source}"
    target = OUT / bench / f"{corner}{'_' + at.replace('=', '_') if at else ''}_passives_{passives}"
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target, symlinks=True)
    (target / "run.sp").write_text(swap_passives((target / "run.sp").read_text(), passives))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    (target / "swapped.log").write_text(done.stdout + done.stderr)
    figures = re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)
    failed = done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", done.stdout + done.stderr)
    return (1 if failed else 0), ", ".join(f"{name}={value}" for name, value in figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascent_clock.crossings")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    options = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    failures = 0
    with open(OUT / "summary.txt", "w") as summary:
        for bench in options.benches:
            for corner, at in TEMPERATURE_AND_SUPPLY:
                code, output = signoff_sim(bench, corner, at)
                lines = [line for line in output.splitlines() if line.startswith(("row ", bench)) or "rror" in line]
                summary.write(f"## {bench} at {corner} {at} (exit {code})\n" + "\n".join(lines) + "\n\n")
                failures += code != 0
            for corner, at, passives in PASSIVES:
                code, figures = swapped_run(bench, corner, at, passives)
                summary.write(f"## {bench} at {corner} {at or ''} with {passives} passives (exit {code})\n{figures}\n\n")
                failures += code != 0
            summary.flush()
    print((OUT / "summary.txt").read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
