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


# a device below threshold is saturated once vds exceeds about four thermal voltages
WEAK_SATURATION = 0.1
OFF_CURRENT = 1e-9


def region(vds, vdsat, vgs, vth, current):
    """Region name and the margin of vds over what saturation needs, in V."""
    if abs(current) < OFF_CURRENT:
        return "off", None
    if abs(vgs) < abs(vth):
        margin = abs(vds) - WEAK_SATURATION
        return ("weak, saturated" if margin >= 0 else "weak, triode"), margin
    margin = abs(vds) - abs(vdsat)
    return ("saturated" if margin >= 0 else "triode"), margin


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
    # one print a device: a print of all of them at once comes out as an empty table
    for index in range(len(devices)):
        control.append(f"print {' '.join(f'p{index}_{q}' for q in quantities)} >> {output.name}")
    deck = spice.write_deck(run_dir / "op.sp", "operating point of every analog transistor", env,
                            spice.AC_FIXTURE, {}, control)
    spice.run_ngspice(deck, env, [output])

    found = dict(re.findall(r"^(p\d+_\w+)\s*=\s*(\S+)", output.read_text(), re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"op_report: {len(missing)} values not printed, first {missing[0]}")
    values = [float(found[name]) for name in names]
    rows, counts = [], {}
    for index, (path, model) in enumerate(devices):
        vds, vdsat, vgs, vth, current = values[5 * index: 5 * (index + 1)]
        state, margin = region(vds, vdsat, vgs, vth, current)
        shown = "" if margin is None else f"{margin * 1e3:6.0f} mV"
        rows.append(f"{path:36s} {model:28s} {state:16s} {shown:>9s} {current * 1e6:9.2f} uA")
        counts[state] = counts.get(state, 0) + 1
    (run_dir / "op_report.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows), file=sys.stderr)
    print(f"transistors = {len(devices)}")
    for state in sorted(counts):
        print(f"{state.replace(', ', '_').replace(' ', '_')}_count = {counts[state]}")


if __name__ == "__main__":
    main()
