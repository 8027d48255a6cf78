#!/usr/bin/env python3
"""Operating point of every analog transistor in pukres_core, with its region."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pukres import spice  # noqa: E402

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$")


def read_subckts(paths):
    """Map subcircuit name to its instance lines (joined continuations)."""
    subckts, name, body = {}, None, []
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                name, body = words[1].lower(), []
            elif key == ".ends":
                subckts[name] = body
                name = None
            elif name and key.startswith("x"):
                body.append(words)
    return subckts


def transistors(subckts, cell, path):
    """Yield (instance path, model) for every kit MOS below cell, skipping standard cells."""
    for words in subckts.get(cell, []):
        names = [w for w in words[1:] if "=" not in w]
        model = names[-1].lower()
        here = f"{path}.{words[0].lower()}"
        if MOS.match(model):
            yield here, model
        elif model in subckts and not model.startswith("sky130_fd_sc_"):
            yield from transistors(subckts, model, here)


def region(vds, vdsat, vgs, vth):
    if abs(vgs) < abs(vth):
        return "off/weak"
    return "saturated" if abs(vds) >= abs(vdsat) else "triode"


def main():
    env = spice.environment()
    run_dir = env.run_dir
    cells = [str(env.netlist), str(ROOT / "cells/pukres_core.spice")]
    devices = list(transistors(read_subckts(cells), "pukres_core", "xdut"))
    if not devices:
        sys.exit("op_report: no transistor found below pukres_core")

    quantities = ("vds", "vdsat", "vgs", "vth", "id")
    control = ["op"]
    for index, (path, model) in enumerate(devices):
        for quantity in quantities:
            control.append(f"let p{index}_{quantity} = @m.{path}.m{model}[{quantity}]")
    names = [f"p{i}_{q}" for i in range(len(devices)) for q in quantities]
    output = run_dir / "op_values.txt"
    control.append(f"print {' '.join(names)} > {output.name}")
    deck = spice.write_deck(run_dir / "op.sp", "operating point of every analog transistor", env,
                            spice.AC_FIXTURE, {}, control)
    spice.run_ngspice(deck, env, [output])

    found = dict(re.findall(r"^(p\d+_\w+)\s*=\s*(\S+)", output.read_text(), re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"op_report: {len(missing)} values not printed, first {missing[0]}")
    values = [float(found[name]) for name in names]
    rows, worst = [], None
    for index, (path, model) in enumerate(devices):
        vds, vdsat, vgs, vth, current = values[5 * index: 5 * (index + 1)]
        state = region(vds, vdsat, vgs, vth)
        margin = (abs(vds) - abs(vdsat)) * 1e3
        rows.append(f"{path:40s} {model:28s} {state:10s} {margin:8.0f} mV {current * 1e6:8.2f} uA")
        if state == "saturated" or state == "triode":
            worst = margin if worst is None else min(worst, margin)
    (run_dir / "op_report.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows), file=sys.stderr)
    print(f"transistors = {len(devices)}")
    print(f"triode_count = {sum('triode' in r for r in rows)}")


if __name__ == "__main__":
    main()
