#!/usr/bin/env python3
"""Post scripts of the pukres decks."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import (comparator_thresholds, fit_resonance, loop_margin, read_ac, read_tran,  # noqa: E402
                            sample_before_edges, tuning_figures)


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

    # thermometer transitions against the steps of the codes either side
    transitions = thermometer_steps(fc)
    print(f"msb_step_max_khz = {max(step for step, _ in transitions) / 1e3:.4f}")
    print(f"msb_step_error_max = {max(abs(error) for _, error in transitions):.4f}")


def tuning_ends(run_dir: Path) -> None:
    fc = {}
    for path in sorted(run_dir.glob("ac_cap_*.txt")):
        code = int(path.stem.rsplit("_", 1)[1])
        try:
            fc[code] = fit_resonance(*read_ac(path)).fc
        except ValueError as error:
            raise ValueError(f"capacitor code {code}: {error}") from None
    missing = [code for code in (0, 1, 510, 511) if code not in fc]
    if missing:
        raise ValueError(f"no run at capacitor codes {missing}")
    print(f"fc_top_mhz = {fc[0] / 1e6:.6f}")
    print(f"fc_bottom_mhz = {fc[511] / 1e6:.6f}")
    print(f"step_top_khz = {(fc[0] - fc[1]) / 1e3:.4f}")


def bank(run_dir: Path) -> None:
    capacitance, loss = {}, {}
    for code in range(512):
        values = np.loadtxt(run_dir / f"bank_{code}.txt", ndmin=2)
        if values.shape[1] != 3:
            raise ValueError(f"bank_{code}.txt: expected frequency, capacitance and 1/Q")
        capacitance[code], loss[code] = values[0, 1], values[0, 2]

    with open(run_dir / "bank.csv", "w") as table:
        table.write("cap_code,c_diff_f,inv_q\n")
        for code in range(512):
            table.write(f"{code},{capacitance[code]:.9g},{loss[code]:.6g}\n")

    # differential nonlinearity against the mean step over the full range
    steps = np.diff([capacitance[code] for code in range(512)])
    lsb = (capacitance[511] - capacitance[0]) / 511
    dnl = steps / lsb - 1
    print(f"c0_ff = {capacitance[0] * 1e15:.2f}")
    print(f"c511_ff = {capacitance[511] * 1e15:.2f}")
    print(f"lsb_ff = {lsb * 1e15:.4f}")
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"dnl_worst_code = {int(np.argmax(np.abs(dnl))) + 1}")
    print(f"inv_q_max = {max(loss.values()):.3e}")


def resonator_q(run_dir: Path) -> None:
    # Near the centre the node-1 admittance is smooth even at high Q: its imaginary part
    # crosses zero at the centre with a slope of 2 C1, and its real part is the net damping
    # of both nodes referred to node 1.
    inv_q = {}
    for code in range(32):
        frequency, voltage = read_ac(run_dir / f"resonator_q_{code}.txt")
        admittance = 1 / voltage
        crossings = np.nonzero((admittance.imag[:-1] < 0) & (admittance.imag[1:] >= 0))[0]
        if len(crossings) != 1:
            raise ValueError(f"Q code {code}: {len(crossings)} centres between 1 and 5 MHz")
        k = crossings[0]
        share = -admittance.imag[k] / (admittance.imag[k + 1] - admittance.imag[k])
        centre = frequency[k] + share * (frequency[k + 1] - frequency[k])
        conductance = admittance.real[k] + share * (admittance.real[k + 1] - admittance.real[k])
        c1 = (admittance.imag[k + 1] - admittance.imag[k]) / (2 * np.pi * (frequency[k + 1] - frequency[k])) / 2
        inv_q[code] = conductance / (2 * np.pi * centre * c1)
        if code == 0:
            print(f"fc_mhz = {centre / 1e6:.6f}")
            print(f"c1_pf = {c1 * 1e12:.4f}")

    with open(run_dir / "resonator_q.csv", "w") as table:
        table.write("q_code,inv_q\n")
        for code, value in inv_q.items():
            table.write(f"{code},{value:.6g}\n")

    print(f"inv_q_code0 = {inv_q[0]:.5f}")
    print(f"inv_q_code31 = {inv_q[31]:.5f}")
    signs = [code for code in range(31) if inv_q[code] > 0 >= inv_q[code + 1]]
    if len(signs) != 1:
        raise ValueError(f"damping changes sign {len(signs)} times over the Q codes")
    code = signs[0]
    print(f"q_code_zero = {code + inv_q[code] / (inv_q[code] - inv_q[code + 1]):.3f}")


def resonator_hd(run_dir: Path) -> None:
    # the last two cycles of each run, on a uniform grid, one DFT bin a harmonic
    frequency, cycles = 2e6, 2
    small = np.loadtxt(run_dir / "resonator_hd_gm.txt", ndmin=2)
    if small.shape != (1, 3):
        raise ValueError("resonator_hd_gm.txt: expected one frequency and two Gm")
    gm = {"gm1": small[0, 1], "gm2": small[0, 2]}
    fundamental, third = {}, {}
    for amplitude in (300, 430, 500):
        time, currents = read_tran(run_dir / f"resonator_hd_{amplitude}.txt", 2)
        start = time[-1] - cycles / frequency
        if start < 0.5 * time[-1]:
            raise ValueError(f"{amplitude} mV: {time[-1] * 1e6:.2f} us is too short to settle")
        grid = start + np.arange(1000 * cycles) / (1000 * frequency)
        phase = 2 * np.pi * frequency * (grid - start)
        for name, current in zip(("gm1", "gm2"), currents.T):
            samples = np.interp(grid, time, current)
            fundamental[name, amplitude], third[name, amplitude] = (
                2 * abs(np.mean(samples * np.exp(-1j * k * phase))) for k in (1, 3))

    for name in ("gm1", "gm2"):
        print(f"{name}_gm_us = {gm[name] * 1e6:.2f}")
        for amplitude in (300, 430, 500):
            compression = fundamental[name, amplitude] / (gm[name] * amplitude * 1e-3) - 1
            print(f"{name}_hd3_{amplitude}_pct = {100 * third[name, amplitude] / fundamental[name, amplitude]:.4f}")
            print(f"{name}_compression_{amplitude}_pct = {100 * compression:.3f}")
    worst = max(third[name, 430] / fundamental[name, 430] for name in ("gm1", "gm2"))
    print(f"hd3_430_pct = {100 * worst:.4f}")


def resonator_range(run_dir: Path) -> None:
    # The in-phase harmonics of one cycle at 1.0 V give the memoryless transfer as a Chebyshev
    # series: with v = A cos(theta), sum c_k cos(k theta) is sum c_k T_k(v / A).
    frequency, amplitude, cycles = 2e6, 1.0, 2
    small = np.loadtxt(run_dir / "resonator_range_gm.txt", ndmin=2)
    if small.shape != (1, 3):
        raise ValueError("resonator_range_gm.txt: expected one frequency and two Gm")
    time, currents = read_tran(run_dir / "resonator_range_1000.txt", 2)
    start = time[-1] - cycles / frequency
    if start < 0.5 * time[-1]:
        raise ValueError(f"{time[-1] * 1e6:.2f} us is too short to settle")
    grid = start + np.arange(1000 * cycles) / (1000 * frequency)
    theta = 2 * np.pi * frequency * (grid - start) - np.pi / 2
    volts = np.linspace(-amplitude, amplitude, 401)
    worst = amplitude
    for column, name in enumerate(("gm1", "gm2")):
        samples = np.interp(grid, time, currents[:, column])
        series = np.polynomial.chebyshev.Chebyshev(
            [2 * np.mean(samples * np.cos(k * theta)) for k in range(16)], domain=[-amplitude, amplitude])
        series.coef[0] /= 2
        # gm2 inverts: its transfer is written with a rising slope, as gm1's
        series *= np.sign(series.deriv()(0.0))
        ratio = series.deriv()(volts) / small[0, 1 + column] - 1
        outside = np.abs(volts[np.abs(ratio) > 0.1])
        reach = outside.min() if len(outside) else amplitude
        worst = min(worst, reach)
        flat = np.abs(ratio[np.abs(volts) <= 0.45]).max()
        print(f"{name}_range_mv = {1000 * reach:.0f}")
        print(f"{name}_flat_045_pct = {100 * flat:.2f}")
        table = np.column_stack([np.arange(len(volts)), volts, series(volts) - series(0.0)])
        np.savetxt(run_dir / f"{name}_transfer.txt", table, fmt="%.9e")
    # a range that reaches the drive's own amplitude is printed as that amplitude
    print(f"range_mv = {1000 * worst:.0f}")


CMFB_LOOPS = {"1": "node-1 loop", "2_bank0": "node-2 loop with the bank off", "2_bank1": "node-2 loop with the bank on"}


def cmfb(run_dir: Path) -> None:
    loops = {name: loop_margin(*read_ac(run_dir / f"cmfb_loop{name}.txt")) for name in CMFB_LOOPS}
    for name, result in loops.items():
        if result.left_cuts:
            print(f"cmfb: the {CMFB_LOOPS[name]} cuts the real axis left of -1 below its unity crossing, "
                  f"{result.left_cuts} time(s), so its margin alone does not show a stable closed loop",
                  file=sys.stderr)
    node2 = min(loops["2_bank0"], loops["2_bank1"])
    print(f"pm_deg = {min(loops['1'].margin, node2.margin):.4f}")
    print(f"pm1_deg = {loops['1'].margin:.4f}")
    print(f"pm2_deg = {node2.margin:.4f}")
    print(f"pm2_bank0_deg = {loops['2_bank0'].margin:.4f}")
    print(f"pm2_bank1_deg = {loops['2_bank1'].margin:.4f}")
    print(f"ugf1_mhz = {loops['1'].unity / 1e6:.4f}")
    print(f"ugf2_mhz = {node2.unity / 1e6:.4f}")
    print(f"left_cuts1 = {loops['1'].left_cuts}")
    print(f"left_cuts2_bank0 = {loops['2_bank0'].left_cuts}")
    print(f"left_cuts2_bank1 = {loops['2_bank1'].left_cuts}")


def thermometer_steps(fc):
    """Step at each thermometer transition, and its error against the mean of the eight steps around it."""
    result = []
    for unit in range(1, 8):
        code = 64 * unit
        step = fc[code - 1] - fc[code]
        around = [fc[other - 1] - fc[other] for other in range(code - 4, code + 5) if other != code]
        result.append((step, step / np.mean(around) - 1))
    return result


def comparator_offset(run_dir: Path) -> None:
    # the decision on the input sampled at rising edge k is on bit before edge k + 1
    time, values = read_tran(run_dir / "comparator_offset.txt", 3)
    clock, node2, bit = values.T
    vdd = float(os.environ["SIGNOFF_VDD"])
    period, first = 125e-9, 62.5e-9
    edges = first + period * np.arange(8, int((time[-1] - first) / period))
    decisions = sample_before_edges(time, bit, clock, edges[1:], vdd)
    inputs = np.interp(edges[:-1], time, node2)
    result = comparator_thresholds(inputs, decisions)
    print(f"offset_mv = {result.offset * 1e3:.4f}")
    print(f"hysteresis_mv = {result.hysteresis * 1e3:.4f}")


POSTS = {"tuning": tuning, "bank": bank, "resonator_q": resonator_q, "tuning_ends": tuning_ends, "comparator_offset": comparator_offset,
         "resonator_hd": resonator_hd,
         "resonator_range": resonator_range, "cmfb": cmfb}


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
