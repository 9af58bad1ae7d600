"""Prints the figures of a whole-circuit run as name = value, for the sign-off tool."""

import argparse
import os
import sys
from pathlib import Path

from . import loop, measure, rawfile


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascent_clock.post")
    parser.add_argument("bench", choices=["lock_pins", "lock", "mc"])
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--reset-ns", type=float, required=True)
    parser.add_argument("--release-ns", type=float, help="mc: when open_loop is released")
    options = parser.parse_args(argv)

    vdd = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    raw = Path(options.raw) if options.raw else Path(os.environ["SIGNOFF_DIR"]) / f"{options.bench}.raw"
    reset = options.reset_ns * 1e-9
    try:
        if options.bench == "lock_pins":
            figures = loop.lock_pins(raw, vdd, reset)
        elif options.bench == "lock":
            figures = loop.lock(raw, vdd, reset)
        else:
            if options.release_ns is None:
                parser.error("mc needs --release-ns")
            figures = loop.mc(raw, vdd, reset, options.release_ns * 1e-9)
    except (measure.MeasurementError, rawfile.RawFileError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    loop.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
