#!/usr/bin/env python3
"""Sampled behavioural loop of pukres: gm-C resonator, DC block, one-bit quantizer, half-delayed NRZ DAC.

The resonator states are the differential node voltages v1 and v2:
    C1 dv1/dt = Gm_in vin + I1 d(t) - i2(v2) - G1 v1
    C2 dv2/dt = i1(v1) + I2 d(t) - G2 v2
with i1 = Gm1 v1 and i2 = Gm2 v2 (or their clipped transfers), and the comparator
sees v2 through a first-order high-pass (the DC block). The bit is sampled on the
rising edge, and d(t) takes its value from T/2 to 3T/2 after the sample.
"""
import argparse
import math
from dataclasses import dataclass, field

import numpy as np

CLOCK = 8e6
PERIOD = 1 / CLOCK
CARRIER = 2e6
FULL_SCALE = 0.2


@dataclass
class Loop:
    gm_in: float = 150e-6
    c1: float = 20e-12
    c2: float = 20e-12
    q: float = 200.0
    dc_block_hz: float = 80e3
    weight_node1: float = 0.96       # I1 in units of I_FS = Gm_in V_FS
    weight_ratio: float = 0.56       # I2 / I1
    tail: float = math.inf           # gm1 and gm2 clip at this current (A)
    dither: float = 0.0              # comparator-input dither, V, random sign every clock
    steps: int = 64                  # Euler steps a clock
    seed: int = 1
    omega0: float = field(init=False)

    def __post_init__(self):
        self.omega0 = 2 * math.pi * CARRIER
        self.gm1 = self.omega0 * self.c1
        self.gm2 = self.omega0 * self.c2
        full_scale_current = self.gm_in * FULL_SCALE
        self.i1 = self.weight_node1 * full_scale_current
        self.i2 = self.weight_ratio * self.i1
        # losses split evenly between the nodes give 1/Q = G1/(w0 C1) + G2/(w0 C2)
        self.g1 = self.omega0 * self.c1 / (2 * self.q)
        self.g2 = self.omega0 * self.c2 / (2 * self.q)

    def clip(self, current):
        if math.isinf(self.tail):
            return current
        return self.tail * math.tanh(current / self.tail)

    def run(self, clocks, amplitude_dbfs=-6.02, frequency=CARRIER):
        """Bit stream (±1) and the peak transconductor currents (A)."""
        h = PERIOD / self.steps
        corner = 2 * math.pi * self.dc_block_hz
        amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20) if amplitude_dbfs is not None else 0.0
        random = np.random.default_rng(self.seed)

        v1 = v2 = v2_low = 0.0
        dac = 1.0
        bits = np.empty(clocks)
        peak = [0.0, 0.0]
        for n in range(clocks):
            # sample on the rising edge
            noise = self.dither * random.choice((-1.0, 1.0))
            bits[n] = 1.0 if v2 - v2_low + noise > 0 else -1.0
            for k in range(self.steps):
                if k == self.steps // 2:
                    dac = bits[n]
                t = (n + k / self.steps) * PERIOD
                vin = amplitude * math.sin(2 * math.pi * frequency * t)
                i1 = self.clip(self.gm1 * v1)
                i2 = self.clip(self.gm2 * v2)
                peak = [max(peak[0], abs(self.gm1 * v1)), max(peak[1], abs(self.gm2 * v2))]
                dv1 = (self.gm_in * vin + self.i1 * dac - i2 - self.g1 * v1) / self.c1
                dv2 = (i1 + self.i2 * dac - self.g2 * v2) / self.c2
                v2_low += h * corner * (v2 - v2_low)
                v1 += h * dv1
                v2 += h * dv2
        return bits, peak


def fs4_amplitude(bits, skip=128, count=512):
    window = np.hanning(count)
    n = np.arange(skip, skip + count)
    return 2 * abs(np.sum(bits[skip:skip + count] * window * np.exp(-0.5j * np.pi * n))) / window.sum()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("case", choices=["tone", "idle"])
    parser.add_argument("--clocks", type=int, default=4096)
    parser.add_argument("--q", type=float, default=200.0)
    parser.add_argument("--dither", type=float, default=0.0)
    parser.add_argument("--tail", type=float, default=math.inf)
    parser.add_argument("--gm-in", type=float, default=150e-6)
    args = parser.parse_args()

    loop = Loop(gm_in=args.gm_in, q=args.q, dither=args.dither, tail=args.tail)
    if args.case == "idle":
        bits, _ = loop.run(args.clocks, amplitude_dbfs=None)
        tail = bits[args.clocks // 2:]
        print(f"toggles = {int(np.count_nonzero(np.diff(tail)))}")
        print(f"alternating_share = {float(np.mean(tail[1:] != tail[:-1])):.3f}")
        print(f"fs4_amplitude = {fs4_amplitude(bits, skip=args.clocks // 2, count=512):.4f}")
    else:
        bits, peak = loop.run(args.clocks)
        amplitude = fs4_amplitude(bits)
        print(f"amplitude = {amplitude:.4f}")
        print(f"error_db = {20 * math.log10(amplitude) + 6.02:.3f}")
        print(f"peak_gm1_ua = {peak[0] * 1e6:.1f}")
        print(f"peak_gm2_ua = {peak[1] * 1e6:.1f}")


if __name__ == "__main__":
    main()
