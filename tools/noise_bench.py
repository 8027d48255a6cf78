#!/usr/bin/env python3
"""noise command bench: input-referred noise at 2 MHz, loop open, at the trimmed codes."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.spice import bench_main, AC_FIXTURE, AcRunner, code_levels, environment, run_ngspice, write_deck  # noqa: E402
from pukres.trim import trim  # noqa: E402

FREQUENCY = 2.0e6


def main() -> int:
    env = environment()
    codes = trim(AcRunner(env, "noise_trim"))
    cap_code, q_code = codes.cap.code, codes.q_pick.code

    # .noise of node 2 referred to the one differential sensor source
    output = env.run_dir / "noise_values.txt"
    control = [f"alter v{pin} dc = {level * env.vdd:.6g}" for pin, level in code_levels(cap_code, q_code).items()]
    control += [f"noise v(xdut.n2p,xdut.n2n) vsd lin 3 {FREQUENCY - 1e3:.9g} {FREQUENCY + 1e3:.9g}",
                "setplot noise1",
                f"print inoise_spectrum[1] onoise_spectrum[1] > {output.name}"]
    deck = write_deck(env.run_dir / "noise.sp", "pukres core, input-referred noise", env, AC_FIXTURE, {}, control)
    run_ngspice(deck, env, [output])

    found = dict(re.findall(r"^(\w+)\[1\]\s*=\s*(\S+)", output.read_text(), re.MULTILINE))
    if "inoise_spectrum" not in found:
        raise SystemExit("noise: inoise_spectrum was not printed")
    density = float(found["inoise_spectrum"])
    if not density > 0:
        raise SystemExit(f"noise: input-referred density {density} is not positive")

    print("noise is estimated from .noise with the loop open and the DAC static; "
          "ngspice has no periodic noise analysis", file=sys.stderr)
    print(f"vn_nv = {density * 1e9:.4g}")
    print(f"cap_code = {cap_code}")
    print(f"q_code = {q_code}")
    return 0


if __name__ == "__main__":
    bench_main("noise", main)
