#!/usr/bin/env python3
"""qtune command bench: Q of every Q code at the capacitor code nearest 2 MHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import pick_q_code, qtune_figures  # noqa: E402
from pukres.spice import bench_main, AcRunner, environment  # noqa: E402
from pukres.trim import find_cap_code, sweep_q  # noqa: E402


def main() -> int:
    env = environment()
    runner = AcRunner(env, "qtune")
    cap = find_cap_code(runner)
    table = sweep_q(runner, cap.code, cap.fc)

    with open(env.run_dir / "qtune.csv", "w") as csv:
        csv.write("q_code,fc_hz,q,inv_q\n")
        for code, result in table.items():
            csv.write(f"{code},{result.fc:.9g},{result.q:.6g},{1 / result.q:.6g}\n")

    figures = qtune_figures({code: result.q for code, result in table.items()})
    if figures.q_max is None:
        print("no Q code has positive damping", file=sys.stderr)
    else:
        print(f"q_max = {figures.q_max:.6g}")
    print(f"inv_q_step_max = {figures.inv_q_step_max:.6g}")
    print(f"cap_code = {cap.code}")
    print(f"fc_mhz = {cap.fc / 1e6:.6f}")

    try:
        pick = pick_q_code({code: 1 / result.q for code, result in table.items()})
    except ValueError as error:
        print(f"no Q code pick: {error}", file=sys.stderr)
    else:
        if pick.zero is None:
            print("no Q code is negatively damped", file=sys.stderr)
        else:
            print(f"q_code_zero = {pick.zero:.3f}")
    print(f"{runner.analyses} AC analyses in {runner.batches} ngspice runs", file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench_main("qtune", main)
