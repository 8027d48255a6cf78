#!/usr/bin/env python3
"""idle command bench: input at rest, Q code 0, capacitor code nearest 2 MHz, dither on and off."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import fs4_tone  # noqa: E402
from pukres.spice import bench_main, AcRunner, dither_sources, environment, run_closed_loop  # noqa: E402
from pukres.trim import find_cap_code  # noqa: E402

SETTLE = 128
WINDOW = 256


def main() -> int:
    env = environment()
    cap_code = find_cap_code(AcRunner(env, "idle_trim"), q_code=0).code

    # the calibration's measuring state: input at rest, Q code 0
    for label, enabled in (("dither", True), ("plain", False)):
        run = run_closed_loop(env, f"idle_{label}", f"pukres core at rest, dither {label}", cap_code, 0,
                              {"ain": 0.0, "fin": 2e6}, dither_sources(env, SETTLE + WINDOW, enabled),
                              SETTLE + WINDOW)
        window = run.bits[SETTLE:SETTLE + WINDOW]
        changes = np.diff(window) != 0
        print(f"toggles_{label} = {int(np.count_nonzero(changes))}")
        print(f"toggle_share_{label} = {np.mean(changes):.4f}")
        print(f"fs4_{label} = {fs4_tone(run.bits, skip=SETTLE, count=WINDOW):.5f}")
    print(f"cap_code = {cap_code}")
    return 0


if __name__ == "__main__":
    bench_main("idle", main)
