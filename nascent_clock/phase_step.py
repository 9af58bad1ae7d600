"""Phase-step bench: band code from short open-loop runs, then a 50 ps reference step.

Run by the sign-off tool as a command bench at each corner. It finds the band code with
the loop held open (preset on, so the filter holds vctrl at mid supply), as the search
logic would, then starts the whole circuit with that code forced, delays the reference
by 50 ps once the loop has locked, and prints the settling figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import loop, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STEP_S = 50e-12
STEP_CYCLE = 56
RUN_CYCLES = 86
RESET_S = 300e-9
PROBE_NS = 160
PROBE_FROM_NS = 100


class SimulationError(RuntimeError):
    pass


def top_netlists(folder):
    """The two top-level netlists, with the logic's compiled model linked beside the run."""
    compiled = ROOT / "build" / "rtl" / "bandsearch.vvp"
    if not compiled.exists():
        raise SimulationError(f"{compiled} is not built (make rtl)")
    link = folder / "bandsearch.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)
    text = (ROOT / "spice" / "pll.spice").read_text() + (ROOT / "spice" / "nascent_clock.spice").read_text()
    return re.sub(r'sim_args=\["\$ROOT/build/rtl/bandsearch\.vvp"\]', 'sim_args=["./bandsearch.vvp"]', text)


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed on {deck}; see {name}.log")
    return done.stdout


def heading(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n.include {os.path.expandvars(KIT_CELLS)}\n"


def probe_deck(header, netlist, tops, code):
    """The loop held open at mid supply with one band code, for its free-running frequency."""
    bits = "\n".join(f"Vband{bit} band_src{bit} 0 {{vdd*{(code >> bit) & 1}}}\n"
                     f"xband{bit} band_src{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_1" for bit in range(6))
    return heading("open-loop probe of one band code", header, netlist) + tops + f"""
Vsupply vdd 0 {{vdd}}
Vref ref_src 0 sin(0 0.5 32meg 0 0 0)
Rref ref_src ref_in 50
Vkick kick_src 0 pwl(0 {{vdd}} 20n {{vdd}} 20.2n 0)
xkick kick_src 0 0 vdd vdd kick sky130_fd_sc_hd__buf_1
Vpreset preset_src 0 {{vdd}}
xpreset preset_src 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
Vlow low 0 0
xcp low 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_1
xpre low 0 0 vdd vdd pre_en sky130_fd_sc_hd__buf_1
{bits}
xpll vdd 0 ref_in band0 band1 band2 band3 band4 band5 kick preset cp_en pre_en ref_clk clk_div clk_out pll
Cclock clk_out 0 100f
Cref ref_clk 0 2f
Cdiv clk_div 0 2f
.tran 20p {PROBE_NS}n
.control
run
meas tran t_first when v(clk_out)={{vdd/2}} rise=1 from={PROBE_FROM_NS}n
meas tran t_last when v(clk_out)={{vdd/2}} rise=13 from={PROBE_FROM_NS}n
let probe_mhz = 12/(t_last - t_first)/1e6
echo "probe_mhz = $&probe_mhz"
.endc
.end
"""


def step_deck(header, netlist, tops, code):
    bits = "\n".join(f"Vin{bit} in{bit} 0 {{vdd*{(code >> bit) & 1}}}\nRin{bit} in{bit} band_in{bit} 1k" for bit in range(6))
    step_at = STEP_CYCLE / loop.REFERENCE_HZ
    return heading("whole circuit with the band code forced and a 50 ps reference step", header, netlist) + tops + f"""
Vsupply vdd 0 pwl(0 0 100n {{vdd}})
Bref ref_src 0 V=0.5*sin(2*pi*32e6*(time - {STEP_S}*(time >= {step_at})))
Rref ref_src ref_in 50
Vrst rst_src 0 pwl(0 0 {RESET_S} 0 {RESET_S + 200e-12} {{vdd}})
Rrst rst_src rst_n 1k
Vforce force_src 0 {{vdd}}
Rforce force_src band_force 1k
Vopen open_src 0 0
Ropen open_src open_loop 1k
{bits}
xdut vdd 0 ref_in rst_n band_force band_in0 band_in1 band_in2 band_in3 band_in4 band_in5
+ open_loop clk_out band0 band1 band2 band3 band4 band5 done nascent_clock
Cclock clk_out 0 100f
Cdone done 0 5f
.save v(clk_out) v(xdut.xpll.vctrl) i(vsupply)
.tran 20p {RUN_CYCLES / loop.REFERENCE_HZ}
.control
set filetype=binary
run
write phase_step.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply)
.endc
.end
"""


def probe(folder, header, netlist, tops, code):
    output = ngspice(folder, f"probe_{code:02d}", probe_deck(header, netlist, tops, code))
    match = re.search(r"(?m)^probe_mhz = (\S+)", output)
    if not match:
        raise SimulationError(f"the probe of code {code} printed no frequency")
    return float(match[1]) * 1e6


def band_code(folder, header, netlist, tops):
    """Binary search from the top bit, keeping a bit while the VCO still runs at 384 MHz or more."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if probe(folder, header, netlist, tops, trial) >= loop.VCO_HZ:
            code = trial
    return code


def step_figures(path, vdd):
    run = loop.Run(path, vdd)
    offsets = measure.edge_offsets(run.edges, loop.NOMINAL_PERIOD, 0.0)
    boundaries = run.cycles(0.0)
    per_cycle = np.array([
        np.mean(offsets[(run.edges >= low) & (run.edges < high)]) if np.any((run.edges >= low) & (run.edges < high)) else np.nan
        for low, high in zip(boundaries[:-1], boundaries[1:])
    ])
    before = measure.mean_periods(run.edges, [boundaries[STEP_CYCLE - 8], boundaries[STEP_CYCLE]])[0]
    error = abs(before / loop.NOMINAL_PERIOD - 1) * 100
    if error > 0.05:
        raise measure.MeasurementError(f"the loop was not locked before the step (period error {error:.3f}%)")
    figures = measure.step_figures(per_cycle, STEP_CYCLE)
    return {
        "settle_cycles": figures["settle_cycles"],
        "step_settled": figures["settled"],
        "overshoot_pct": figures["overshoot_pct"],
        "step_ps": figures["step_s"] * 1e12,
        "prestep_period_error_pct": error,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        tops = top_netlists(folder)
        code = band_code(folder, header, netlist, tops)
        print(f"band_code = {code}")
        ngspice(folder, "phase_step", step_deck(header, netlist, tops, code))
        figures = step_figures(folder / "phase_step.raw", vdd)
    except (SimulationError, measure.MeasurementError, rawfile.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    loop.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
