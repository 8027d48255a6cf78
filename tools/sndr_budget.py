#!/usr/bin/env python3
"""In-band SNDR of the sizing loop with each measured large-signal effect in turn."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

LOOP = Path(__file__).resolve().parents[1] / "model" / "loop.py"
sys.path.insert(0, str(LOOP.parent))

from loop import BAND, CARRIER, CLOCK, Loop, Transfer  # noqa: E402

sys.path.insert(0, str(LOOP.parents[1]))

from pukres.measure import in_band_sndr  # noqa: E402

SWING = 0.43
# One tone scatters by several dB once distortion folds noise into the band, so each case
# reports the worst and the best of three tones.
TONES = (2.002e6, 2.004e6, 2.006e6)


def bench_figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", Path(log).read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"{log}: no {name}")
    return float(match.group(1))


def loop_sndr(extra, frequency):
    result = subprocess.run([sys.executable, str(LOOP), "sndr", "--q", "400", f"--frequency={frequency}", *extra],
                            capture_output=True, text=True, check=True)
    match = re.search(r"^sndr_db = (\S+)$", result.stdout, re.MULTILINE)
    if not match:
        raise SystemExit(f"loop printed no sndr_db: {result.stdout}")
    return float(match.group(1))


def spread(values):
    return f"{min(values):.1f} | {max(values):.1f}"


def synthetic_sndr(transfer1, transfer2):
    values = []
    for frequency in TONES:
        loop = Loop(q=400.0, transfer1=transfer1, transfer2=transfer2)
        bits, _ = loop.run(2048 + 8192, -6.02, frequency, peak_from=2048)
        values.append(in_band_sndr(bits, frequency, CLOCK, CARRIER, BAND, 2048, 8192).sndr_db)
    return spread(values)


def shape_table(range_run):
    """SNDR against the shape of both transfers: the measured one stretched, a cubic, a hard knee."""
    gm1 = Transfer.read(range_run / "gm1_transfer.txt")
    gm2 = Transfer.read(range_run / "gm2_transfer.txt")
    volts = np.linspace(-1.0, 1.0, 401)
    print("| Both transfers | worst SNDR (dB) | best SNDR (dB) |")
    print("|---|---|---|")
    for stretch in (1.25, 1.5, 1.85):
        sndr = synthetic_sndr(Transfer(gm1.volts * stretch, gm1.amps), Transfer(gm2.volts * stretch, gm2.amps))
        print(f"| measured, {stretch} times wider | {sndr} |")
    for drop in (0.005, 0.01, 0.02, 0.04):
        cubic = Transfer(volts, volts * (1 - drop / (3 * SWING**2) * volts**2))
        print(f"| cubic, incremental Gm down {drop * 100:g} % at {SWING} V | {synthetic_sndr(cubic, cubic)} |")
    for knee in (0.45, 0.6):
        clipped = Transfer(volts, np.clip(volts, -knee, knee))
        print(f"| straight to a hard knee at {knee} V | {synthetic_sndr(clipped, clipped)} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range_run", type=Path, help="run folder of the resonator_range bench (gm1 and gm2 at 2 MHz)")
    parser.add_argument("resonator_run", type=Path, help="run folder of the resonator bench (node 1 at Q code 16)")
    parser.add_argument("dac_run", type=Path, help="run folder of the dac bench")
    parser.add_argument("--shapes", action="store_true", help="also the table of synthetic shapes")
    args = parser.parse_args()

    gm1 = str(args.range_run / "gm1_transfer.txt")
    gm2 = str(args.range_run / "gm2_transfer.txt")
    node1 = str(args.resonator_run / "node1_transfer.txt")
    isi = bench_figure(args.dac_run / "run.log", "dac_isi_ppm") * 1e-6
    cases = [
        ("linear", []),
        ("gm2 as measured", ["--transfer2", gm2]),
        ("gm1 as measured", ["--transfer1", gm1]),
        ("node 1 at Q code 16 as measured", ["--node1", node1]),
        (f"DAC rise against fall ({isi * 1e6:.1f} ppm)", [f"--dac-isi={isi}"]),
        ("gm1 and gm2 as measured", ["--transfer1", gm1, "--transfer2", gm2]),
        ("all of them", ["--transfer1", gm1, "--transfer2", gm2, "--node1", node1, f"--dac-isi={isi}"]),
    ]
    print("| Effect | worst SNDR (dB) | best SNDR (dB) |")
    print("|---|---|---|")
    for name, extra in cases:
        print(f"| {name} | {spread([loop_sndr(extra, frequency) for frequency in TONES])} |")
    if args.shapes:
        print()
        shape_table(args.range_run)


if __name__ == "__main__":
    main()
