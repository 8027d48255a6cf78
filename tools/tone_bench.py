#!/usr/bin/env python3
"""tone command bench: -6 dBFS 2 MHz tone through the transistor core at trimmed codes."""

import argparse
import os
import shlex
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import average_supply_current, fs4_tone, tone_error_db  # noqa: E402
from pukres.spice import (bench_main, RESET_RELEASE, AcRunner, dither_sources, environment,  # noqa: E402
                          run_closed_loop)
from pukres.trim import trim  # noqa: E402

FULL_SCALE = 0.2
DBFS = -6.02
FIN = 2.000e6
SETTLE = 128
WINDOW = 512


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", nargs=2, type=int, metavar=("CAP", "Q"),
                        help="run the transient at these codes, without the trim search")
    parser.add_argument("--settle", type=int, default=SETTLE)
    parser.add_argument("--window", type=int, default=WINDOW)
    # make tone passes its TONE_ARGS through the environment, because signoff runs the command as configured
    args = parser.parse_args(sys.argv[1:] + shlex.split(os.environ.get("PUKRES_TONE_ARGS", "")))
    env = environment()

    # codes at this corner
    if args.codes:
        cap_code, q_code = args.codes
    else:
        codes = trim(AcRunner(env, "tone_trim"))
        cap_code, q_code = codes.cap.code, codes.q_pick.code
        if codes.q_pick.zero is None:
            print("no Q code is negatively damped, took the highest with 1/Q >= 0.0015", file=sys.stderr)

    # transient of the closed loop, dither off
    params = {"ain": FULL_SCALE * 10 ** (DBFS / 20), "fin": FIN}
    clocks = args.settle + args.window
    run = run_closed_loop(env, "tone", "pukres core, -6 dBFS 2 MHz tone", cap_code, q_code, params,
                          dither_sources(env, clocks, enabled=False), clocks)

    # figures
    amplitude = fs4_tone(run.bits, skip=args.settle, count=args.window)
    toggles = int(np.count_nonzero(np.diff(run.bits[args.settle:clocks])))
    idd = average_supply_current(run.time, run.supply, RESET_RELEASE)
    node1_peak, node2_peak = run.node_peaks(run.edges[args.settle])

    print(f"error_db = {tone_error_db(amplitude, DBFS):.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"amplitude = {amplitude:.5f}")
    print(f"cap_code = {cap_code}")
    print(f"q_code = {q_code}")
    print(f"toggles = {toggles}")
    print(f"node1_peak_mv = {node1_peak * 1e3:.1f}")
    print(f"node2_peak_mv = {node2_peak * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    bench_main("tone", main)
