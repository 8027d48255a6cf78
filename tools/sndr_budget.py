#!/usr/bin/env python3
"""In-band SNDR of the sizing loop with each measured large-signal effect in turn."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

LOOP = Path(__file__).resolve().parents[1] / "model" / "loop.py"


def bench_figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", Path(log).read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"{log}: no {name}")
    return float(match.group(1))


def loop_sndr(extra):
    result = subprocess.run([sys.executable, str(LOOP), "sndr", "--q", "400", *extra],
                            capture_output=True, text=True, check=True)
    match = re.search(r"^sndr_db = (\S+)$", result.stdout, re.MULTILINE)
    if not match:
        raise SystemExit(f"loop printed no sndr_db: {result.stdout}")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("resonator_run", type=Path, help="run folder of the resonator bench")
    parser.add_argument("dac_run", type=Path, help="run folder of the dac bench")
    args = parser.parse_args()

    gm1 = str(args.resonator_run / "gm1_transfer.txt")
    gm2 = str(args.resonator_run / "gm2_transfer.txt")
    node1 = str(args.resonator_run / "node1_transfer.txt")
    isi = bench_figure(args.dac_run / "run.log", "dac_isi_ppm") * 1e-6
    cases = [
        ("linear", []),
        ("gm2 as measured", ["--transfer2", gm2]),
        ("gm1 as measured", ["--transfer1", gm1]),
        ("node 1 at Q code 31 as measured", ["--node1", node1]),
        (f"DAC rise against fall ({isi * 1e6:.1f} ppm)", [f"--dac-isi={isi}"]),
        ("gm1 and gm2 as measured", ["--transfer1", gm1, "--transfer2", gm2]),
        ("all of them", ["--transfer1", gm1, "--transfer2", gm2, "--node1", node1, f"--dac-isi={isi}"]),
    ]
    print("| Effect | SNDR (dB) |")
    print("|---|---|")
    for name, extra in cases:
        print(f"| {name} | {loop_sndr(extra):.1f} |")


if __name__ == "__main__":
    main()
