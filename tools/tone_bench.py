#!/usr/bin/env python3
"""tone command bench: -6 dBFS 2 MHz tone through the transistor core at trimmed codes."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import (average_supply_current, fs4_tone, read_tran, sample_before_edges,  # noqa: E402
                            tone_error_db)
from pukres.spice import (TRAN_FIXTURE, AcRunner, SpiceError, code_levels,  # noqa: E402
                          environment, run_ngspice, write_deck)
from pukres.trim import trim  # noqa: E402

# clock of core_tran.inc
PERIOD = 125e-9
FIRST_EDGE = 62.5e-9

FULL_SCALE = 0.2
DBFS = -6.02
FIN = 2.000e6
SETTLE = 128
WINDOW = 512

# Printed every 0.5 ns with internal steps up to 2 ns, which keeps the run under 10 min.
# A 0.5 ns limit made it 2.6 times longer for about 0.01 dB of amplitude.
STEP = 0.5e-9
MAX_STEP = 2e-9

# Reset is released in the low clock phase, a quarter period before the third
# rising edge, so the comparator is out of reset well before it samples.
RESET_RELEASE = FIRST_EDGE + 2 * PERIOD - PERIOD / 4
FIRST_SAMPLED_EDGE = 2
LAST_EDGE = FIRST_SAMPLED_EDGE + SETTLE + WINDOW - 1
STOP = FIRST_EDGE + LAST_EDGE * PERIOD + 1e-9

# The flip-flop updates on the falling edge, so bit is settled long before this.
SAMPLE_LEAD = 2e-9


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", nargs=2, type=int, metavar=("CAP", "Q"),
                        help="run the transient at these codes, without the trim search")
    args = parser.parse_args()
    env = environment()

    # codes at this corner
    if args.codes:
        cap_code, q_code = args.codes
    else:
        codes = trim(AcRunner(env, "tone_trim"))
        cap_code, q_code = codes.cap.code, codes.q_pick.code
        if codes.q_pick.zero is None:
            print("no Q code is negatively damped, took the highest with 1/Q >= 0.0015", file=sys.stderr)

    # transient of the closed loop
    params = {"ain": FULL_SCALE * 10 ** (DBFS / 20), "fin": FIN, "trst": RESET_RELEASE}
    output = env.run_dir / "tone_tran.txt"
    control = [f"alter v{pin} dc = {level * env.vdd:.6g}" for pin, level in code_levels(cap_code, q_code).items()]
    control += ["save v(bit) v(clk) vdd#branch",
                f"tran {STEP:.6g} {STOP:.9g} 0 {MAX_STEP:.6g}",
                f"wrdata {output.name} v(bit) v(clk) i(vdd)"]
    deck = write_deck(env.run_dir / "tone.sp", "pukres core, -6 dBFS 2 MHz tone", env, TRAN_FIXTURE,
                      params, control, extra=[".options klu"])
    run_ngspice(deck, env, [output])
    time, values = read_tran(output, 3)
    bit, clock, supply = values.T

    # bit just before each rising edge, as core_tran.inc places them
    edges = FIRST_EDGE + PERIOD * np.arange(FIRST_SAMPLED_EDGE, LAST_EDGE + 1)
    bits = sample_before_edges(time, bit, clock, edges, env.vdd, SAMPLE_LEAD)
    with open(env.run_dir / "bits.txt", "w") as stream:
        for sample_time, value in zip(edges - SAMPLE_LEAD, bits):
            stream.write(f"{sample_time:.9e} {value}\n")

    # figures
    amplitude = fs4_tone(bits, skip=SETTLE, count=WINDOW)
    toggles = int(np.count_nonzero(np.diff(bits[SETTLE:SETTLE + WINDOW])))
    idd = average_supply_current(time, supply, RESET_RELEASE)

    print(f"error_db = {tone_error_db(amplitude, DBFS):.4f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"amplitude = {amplitude:.5f}")
    print(f"cap_code = {cap_code}")
    print(f"q_code = {q_code}")
    print(f"toggles = {toggles}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, SpiceError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)
