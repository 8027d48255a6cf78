#!/usr/bin/env python3
"""sndr command bench: in-band SNDR of the transistor loop, -6 dBFS at 2.004 MHz or another tone."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import in_band_sndr  # noqa: E402
from pukres.spice import bench_main, AcRunner, dither_sources, environment, run_closed_loop  # noqa: E402
from pukres.trim import trim  # noqa: E402

FULL_SCALE = 0.2
DBFS = -6.02
FIN = 2.004e6
CLOCK = 8e6
BAND = 20e3
SETTLE = 2048
WINDOW = 4096


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", nargs=2, type=int, metavar=("CAP", "Q"))
    parser.add_argument("--frequency", type=float, default=FIN, help="tone frequency in Hz")
    args = parser.parse_args()
    env = environment()

    if args.codes:
        cap_code, q_code = args.codes
    else:
        codes = trim(AcRunner(env, "sndr_trim"))
        cap_code, q_code = codes.cap.code, codes.q_pick.code

    params = {"ain": FULL_SCALE * 10 ** (DBFS / 20), "fin": args.frequency}
    title = f"pukres core, -6 dBFS {args.frequency / 1e6:.3f} MHz tone"
    run = run_closed_loop(env, "sndr", title, cap_code, q_code, params,
                          dither_sources(env, SETTLE + WINDOW, enabled=False), SETTLE + WINDOW)
    result = in_band_sndr(run.bits, args.frequency, CLOCK, CLOCK / 4, BAND, SETTLE, WINDOW)

    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"amplitude = {result.amplitude:.5f}")
    print(f"cap_code = {cap_code}")
    print(f"q_code = {q_code}")
    return 0


if __name__ == "__main__":
    bench_main("sndr", main)
