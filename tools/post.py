#!/usr/bin/env python3
"""Post scripts of the pukres decks."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import fit_resonance, read_ac, tuning_figures  # noqa: E402


def tuning(run_dir: Path) -> None:
    fc = {}
    for code in range(512):
        path = run_dir / f"ac_cap_{code}.txt"
        try:
            fc[code] = fit_resonance(*read_ac(path)).fc
        except ValueError as error:
            raise ValueError(f"capacitor code {code}: {error}") from None

    with open(run_dir / "tuning.csv", "w") as table:
        table.write("cap_code,fc_hz\n")
        for code, centre in fc.items():
            table.write(f"{code},{centre:.9g}\n")

    figures = tuning_figures(fc)
    print(f"fc_top_mhz = {figures.fc_top / 1e6:.6f}")
    print(f"fc_bottom_mhz = {figures.fc_bottom / 1e6:.6f}")
    print(f"step_max_khz = {figures.step_max / 1e3:.4f}")


POSTS = {"tuning": tuning}


def main(argv) -> int:
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: {argv[0]} {'|'.join(POSTS)}", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        POSTS[argv[1]](Path(run_dir))
    except (OSError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
