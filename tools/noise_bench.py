#!/usr/bin/env python3
"""noise command bench: input-referred noise at 2 MHz, loop open, at the trimmed codes."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import noise_by_instance, read_ascii_raw  # noqa: E402
from pukres.spice import bench_main, AC_FIXTURE, AcRunner, code_levels, environment, run_ngspice, write_deck  # noqa: E402
from pukres.trim import trim  # noqa: E402

FREQUENCY = 2.0e6

# figure name by the core's instance, for the datasheet's noise budget
BLOCKS = {"xgmin": "gmin", "xreso": "resonator", "xdac": "dac", "xbias": "bias", "xbank": "bank",
          "xcomp": "comparator", "rsp": "source", "rsn": "source", "xrbgr": "platform_bias"}


def main() -> int:
    env = environment()
    codes = trim(AcRunner(env, "noise_trim"))
    cap_code, q_code = codes.cap.code, codes.q_pick.code

    # .noise of node 2 referred to the one differential sensor source, every device's share
    output = env.run_dir / "noise_devices.raw"
    control = [f"alter v{pin} dc = {level * env.vdd:.6g}" for pin, level in code_levels(cap_code, q_code).items()]
    control += ["set filetype=ascii",
                f"noise v(xdut.n2p,xdut.n2n) vsd lin 3 {FREQUENCY - 1e3:.9g} {FREQUENCY + 1e3:.9g} 1",
                "setplot noise1",
                f"write {output.name} all"]
    deck = write_deck(env.run_dir / "noise.sp", "pukres core, input-referred noise", env, AC_FIXTURE, {}, control)
    run_ngspice(deck, env, [output])

    names, values = read_ascii_raw(output)
    if abs(values[1, names.index("frequency")] - FREQUENCY) > 1:
        raise ValueError("the middle noise point is not at 2 MHz")
    density = values[1, names.index("inoise_spectrum")]
    table = noise_by_instance(names, values, 1)

    groups: dict = {}
    for instance, share in table.items():
        parts = instance.split(".")
        key = parts[1] if parts[0] == "xdut" and len(parts) > 1 else parts[0]
        group = BLOCKS.get(key)
        if group is None:
            raise ValueError(f"noise from {instance}, which belongs to no block")
        groups[group] = groups.get(group, 0.0) + share ** 2

    with open(env.run_dir / "noise_devices.csv", "w") as csv:
        csv.write("instance,nv_rthz\n")
        for instance, share in sorted(table.items(), key=lambda item: -item[1]):
            csv.write(f"{instance},{share * 1e9:.4f}\n")

    print("noise is estimated from .noise with the loop open and the DAC static; "
          "ngspice has no periodic noise analysis", file=sys.stderr)
    print(f"vn_nv = {density * 1e9:.4g}")
    for group in sorted(set(BLOCKS.values())):
        print(f"{group}_nv = {math.sqrt(groups.get(group, 0.0)) * 1e9:.4g}")
    print(f"cap_code = {cap_code}")
    print(f"q_code = {q_code}")
    return 0


if __name__ == "__main__":
    bench_main("noise", main)
