"""Each block's shortest bench at the corner crossings, once, outside CI.

Process crossed with temperature and supply runs through `signoff sim --at`, which also
judges the block's rows there. Transistors against the other passives can't be set that
way, so for those we take the deck that signoff wrote for the corner, swap its resistor
and capacitor includes, and run it again in ngspice; those figures are printed only.
"""

import argparse
import itertools
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nascent_clock.toml"
OUT = ROOT / "build" / "crossings"

BENCHES = ["refbuf_timing", "lpf_preset", "sampler_sweep", "sscore_dc", "sscore_load", "vco_sweep", "vco_start",
           "prescaler_div", "stability", "startup"]

# every corner at both ends of the temperature and supply ranges
TEMPERATURE_AND_SUPPLY = [(corner, f"temp={temp},vdd={vdd}")
                          for corner, temp, vdd in itertools.product(("typ", "slow_cold", "fast_hot"),
                                                                     (-40, 85), (1.7, 1.9))]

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

# each locked corner's own temperature and supply
CORNER_POINTS = {"typ": (27, 1.8), "slow_cold": (-40, 1.7), "fast_hot": (85, 1.9)}


def label(corner, at):
    return corner + ("_" + at.replace("=", "_").replace(",", "_") if at else "")


def full_point(corner, at):
    """`at` settings with the corner's own temperature and supply filled in, so that a
    bench whose rows sweep them through `at` still runs once."""
    settings = dict(setting.split("=") for setting in at.split(",")) if at else {}
    temp, vdd = CORNER_POINTS[corner]
    settings.setdefault("temp", str(temp))
    settings.setdefault("vdd", str(vdd))
    return f"temp={settings['temp']},vdd={settings['vdd']}"


def signoff_sim(bench, corner, at, folder=""):
    """One bench at one corner and point, in a folder of its own; its exit code, output and run folder."""
    out = OUT / "sim" / f"{bench}_{label(corner, at)}{folder}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for setting in (at.split(",") if at else []):
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs = sorted((out / "spec" / bench).glob("*/run.sp"))
    return done.returncode, done.stdout + done.stderr, (runs[0].parent if len(runs) == 1 else None)


def swap_passives(deck, passives):
    res, cap, rescap = NAMES[passives]
    deck, count_res = re.subn(r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice", deck)
    deck, count_cap = re.subn(r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice", deck)
    deck, count_rescap = re.subn(r"rescap/res_\w+?__cap_[a-z]+", f"rescap/{rescap}", deck)
    if (count_res, count_cap, count_rescap) != (1, 1, 2):
        raise RuntimeError("the deck's passive includes are not the three sections expected")
    heading = deck.split("\n", 1)
    return f"{heading[0]} (passives swapped to {passives})\n{heading[1]}"


def at_point(bench, corner, at):
    code, output, _ = signoff_sim(bench, corner, at)
    lines = [line for line in output.splitlines() if line.startswith(("row ", bench)) or "rror" in line]
    return code, f"## {bench} at {corner} {at} (exit {code})\n" + "\n".join(lines) + "\n"


def swapped_point(bench, corner, at, passives):
    code, output, source = signoff_sim(bench, corner, full_point(corner, at), f"_for_{passives}")
    title = f"## {bench} at {corner} {at or ''} with {passives} passives"
    if source is None:
        return 1, f"{title} (no deck was written)\n{output[-2000:]}\n"
    target = OUT / "swapped" / f"{bench}_{label(corner, at)}_{passives}"
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target, symlinks=True)
    spiceinit = source.parents[2] / "spice" / ".spiceinit"
    if spiceinit.exists():
        shutil.copy(spiceinit, target / ".spiceinit")
    (target / "run.sp").write_text(swap_passives((target / "run.sp").read_text(), passives))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    (target / "swapped.log").write_text(done.stdout + done.stderr)
    figures = re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)
    failed = done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", done.stdout + done.stderr)
    code = 1 if failed else 0
    return code, f"{title} (exit {code})\n" + ", ".join(f"{name}={value}" for name, value in figures) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascent_clock.crossings")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at once")
    options = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    work = []
    for bench in options.benches:
        work += [(at_point, (bench, corner, at)) for corner, at in TEMPERATURE_AND_SUPPLY]
        work += [(swapped_point, (bench, corner, at, passives)) for corner, at, passives in PASSIVES]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda item: item[0](*item[1]), work))
    text = "\n".join(report for _, report in results)
    (OUT / "summary.txt").write_text(text)
    print(text)
    return 1 if any(code for code, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
