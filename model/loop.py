#!/usr/bin/env python3
"""Sizing loop of pukres: gm-C resonator, DC block, one-bit quantizer, half-delayed NRZ DAC.

The states are the differential node voltages v1 and v2 and the DC block's low-pass vb:
    C1 dv1/dt = Gm_in vin + I1 d(t) - i2(v2) - G1 v1
    C2 dv2/dt = i1(v1) + I2 d(t) - G2 v2
    dvb/dt    = wb (v2 - vb)
The comparator sees v2 - vb on the rising edge, and d(t) takes that bit from T/2 to 3T/2
after it. i1 and i2 are Gm1 v1 and Gm2 v2, a tanh that compresses, or a transfer measured on
the transistors. The linear part is advanced exactly over each sub-step by its matrix
exponential; the input, the DAC and the transconductors' departure from Gm v enter as
currents held over the sub-step.
"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pukres.measure import fs4_tone, in_band_sndr, read_tran  # noqa: E402

CLOCK = 8e6
PERIOD = 1 / CLOCK
CARRIER = 2e6
FULL_SCALE = 0.2
BAND = 20e3

# incremental Gm of I_L tanh(Gm v / I_L) is down 10 % at Gm v / I_L = atanh(sqrt(0.1))
TANH_10_PERCENT = math.atanh(math.sqrt(0.1))


class Transfer:
    """Differential output current against differential input voltage, from a bench ramp."""

    def __init__(self, volts, amps):
        self.volts = np.asarray(volts, dtype=float)
        self.amps = np.asarray(amps, dtype=float)
        if len(self.volts) < 8 or np.any(np.diff(self.volts) <= 0):
            raise ValueError("a transfer needs a rising voltage ramp of at least 8 points")
        if self.volts[0] >= 0 or self.volts[-1] <= 0:
            raise ValueError("a transfer must span zero")
        self.offset = float(np.interp(0.0, self.volts, self.amps))
        # slope from the points within 2 % of the span about zero, or the three nearest
        within = np.count_nonzero(np.abs(self.volts) <= 0.02 * max(-self.volts[0], self.volts[-1]))
        near = np.argsort(np.abs(self.volts))[:max(3, within)]
        self.slope = float(np.polyfit(self.volts[near], self.amps[near], 1)[0])

    @classmethod
    def read(cls, path):
        """A ramp written by wrdata with wr_singlescale: time, voltage, current."""
        _, columns = read_tran(path, 2)
        return cls(columns[:, 0], columns[:, 1])

    def current(self, v):
        """Measured current less its offset, flat beyond the ramp's ends."""
        return float(np.interp(v, self.volts, self.amps)) - self.offset

    def shape(self, v):
        """The transfer scaled to a small-signal slope of one."""
        return self.current(v) / self.slope


@dataclass
class Loop:
    gm_in: float = 150e-6
    c1: float = 20e-12
    c2: float = 20e-12
    q: float = 200.0
    dc_block_hz: float = 84e3
    weight_node1: float = 0.96       # I1 in units of I_FS = Gm_in V_FS
    weight_ratio: float = 0.56       # I2 / I1
    compress1: float = math.inf      # node-1 voltage at which gm1's incremental Gm is down 10 % (V)
    compress2: float = math.inf      # the same for gm2 on node 2
    transfer1: Transfer = None       # gm1 as measured, scaled to gm1
    transfer2: Transfer = None       # gm2 as measured, scaled to gm2
    node1: Transfer = None           # current that node 1's own devices sink, as measured, beyond a line
    dac_isi: float = 0.0             # charge a DAC transition adds, in units of its drive times a clock
    dither: float = 0.0              # comparator-input dither, V, random sign every clock
    steps: int = 16                  # sub-steps a clock, even
    seed: int = 1

    def __post_init__(self):
        if self.steps % 2:
            raise ValueError("the DAC switches at half a clock, so the sub-steps must be even")
        self.omega0 = 2 * math.pi * CARRIER
        self.gm1 = self.omega0 * self.c1
        self.gm2 = self.omega0 * self.c2
        self.i_fs = self.gm_in * FULL_SCALE
        self.i1 = self.weight_node1 * self.i_fs
        self.i2 = self.weight_ratio * self.i1
        # losses split evenly between the nodes give 1/Q = G1/(w0 C1) + G2/(w0 C2)
        self.g1 = self.omega0 * self.c1 / (2 * self.q)
        self.g2 = self.omega0 * self.c2 / (2 * self.q)
        self.limit1 = self.gm1 * self.compress1 / TANH_10_PERCENT
        self.limit2 = self.gm2 * self.compress2 / TANH_10_PERCENT

        # x = (v1, v2, vb), u = (current into node 1, current into node 2)
        wb = 2 * math.pi * self.dc_block_hz
        a = np.array([[-self.g1 / self.c1, -self.gm2 / self.c1, 0.0],
                      [self.gm1 / self.c2, -self.g2 / self.c2, 0.0],
                      [0.0, wb, -wb]])
        b = np.array([[1 / self.c1, 0.0], [0.0, 1 / self.c2], [0.0, 0.0]])
        h = PERIOD / self.steps
        augmented = np.zeros((5, 5))
        augmented[:3, :3] = a * h
        augmented[:3, 3:] = b * h
        step = expm(augmented)
        self.phi, self.gamma = step[:3, :3], step[:3, 3:]

    def excess(self, current, limit):
        """Transconductor current less its small-signal part."""
        if math.isinf(limit):
            return 0.0
        return limit * math.tanh(current / limit) - current

    def excess1(self, v1):
        if self.transfer1 is not None:
            return self.gm1 * (self.transfer1.shape(v1) - v1)
        return self.excess(self.gm1 * v1, self.limit1)

    def excess2(self, v2):
        if self.transfer2 is not None:
            return self.gm2 * (self.transfer2.shape(v2) - v2)
        return self.excess(self.gm2 * v2, self.limit2)

    def node1_excess(self, v1):
        if self.node1 is None:
            return 0.0
        return self.node1.current(v1) - self.node1.slope * v1

    def run(self, clocks, amplitude_dbfs=-6.02, frequency=CARRIER, state=(0.0, 0.0, 0.0), peak_from=0):
        """Bits (+-1), and the peak node voltages and transconductor currents from clock `peak_from` on."""
        amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20) if amplitude_dbfs is not None else 0.0
        random = np.random.default_rng(self.seed)
        x = np.array(state, dtype=float)
        dac = 1.0
        transition = np.zeros(2)
        h = PERIOD / self.steps
        bits = np.empty(clocks)
        peak = {"v1": 0.0, "v2": 0.0, "i1": 0.0, "i2": 0.0}
        for n in range(clocks):
            noise = self.dither * random.choice((-1.0, 1.0))
            bits[n] = 1.0 if x[1] - x[2] + noise > 0 else -1.0
            for k in range(self.steps):
                transition[:] = 0.0
                if k == self.steps // 2:
                    if bits[n] != dac:
                        # rise against fall: the same charge for either edge, spread over one sub-step
                        transition[:] = self.dac_isi * PERIOD / h * np.array([self.i1, self.i2])
                    dac = bits[n]
                t = (n + (k + 0.5) / self.steps) * PERIOD
                vin = amplitude * math.sin(2 * math.pi * frequency * t)
                excess1 = self.excess1(x[0])
                excess2 = self.excess2(x[1])
                u = np.array([self.gm_in * vin + self.i1 * dac - excess2 - self.node1_excess(x[0]),
                              self.i2 * dac + excess1]) + transition
                if n >= peak_from:
                    peak["i1"] = max(peak["i1"], abs(self.gm1 * x[0] + excess1))
                    peak["i2"] = max(peak["i2"], abs(self.gm2 * x[1] + excess2))
                x = self.phi @ x + self.gamma @ u
                if n < peak_from:
                    continue
                peak["v1"] = max(peak["v1"], abs(x[0]))
                peak["v2"] = max(peak["v2"], abs(x[1]))
        return bits, peak

    def ring_down(self, clocks, v1=0.1):
        """Node-1 voltage at every sub-step with no input and the DAC off."""
        x = np.array([v1, 0.0, 0.0])
        trace = np.empty(clocks * self.steps)
        for index in range(len(trace)):
            x = self.phi @ x
            trace[index] = x[0]
        return trace


def ring_down_q(trace, steps, frequency=CARRIER):
    """Q from the decay of the positive peaks, Q = pi f tau."""
    inner = trace[1:-1]
    peaks = np.nonzero((inner > trace[:-2]) & (inner >= trace[2:]) & (inner > 0))[0] + 1
    if len(peaks) < 4:
        raise ValueError("too few peaks in the ring-down")
    time = peaks * PERIOD / steps
    slope = np.polyfit(time, np.log(trace[peaks]), 1)[0]
    return -math.pi * frequency / slope


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("case", choices=["tone", "idle", "sndr", "ringdown"])
    parser.add_argument("--clocks", type=int)
    parser.add_argument("--q", type=float, default=200.0)
    parser.add_argument("--dither", type=float, default=0.0)
    parser.add_argument("--gm-in", type=float, default=150e-6)
    parser.add_argument("--compress1", type=float, default=math.inf, help="gm1's 10 %% point on node 1 (V)")
    parser.add_argument("--compress2", type=float, default=math.inf, help="gm2's 10 %% point on node 2 (V)")
    parser.add_argument("--transfer1", type=Path, help="gm1's measured transfer (wrdata: time, V, A)")
    parser.add_argument("--transfer2", type=Path, help="gm2's measured transfer")
    parser.add_argument("--node1", type=Path, help="current that node 1's own devices sink, Q pair included")
    parser.add_argument("--dac-isi", type=float, default=0.0, help="charge a DAC edge adds, in drive times a clock")
    parser.add_argument("--frequency", type=float, default=2.004e6)
    parser.add_argument("--dbfs", type=float, default=-6.02)
    args = parser.parse_args()

    measured = {name: Transfer.read(path) if path else None
                for name, path in (("transfer1", args.transfer1), ("transfer2", args.transfer2),
                                   ("node1", args.node1))}
    loop = Loop(gm_in=args.gm_in, q=args.q, dither=args.dither, dac_isi=args.dac_isi,
                compress1=args.compress1, compress2=args.compress2, **measured)
    if args.case == "ringdown":
        clocks = args.clocks or 2000
        print(f"q_set = {args.q:g}")
        print(f"q_measured = {ring_down_q(loop.ring_down(clocks), loop.steps):.2f}")
    elif args.case == "idle":
        clocks = args.clocks or 4096
        bits, _ = loop.run(clocks, amplitude_dbfs=None)
        tail = bits[clocks // 2:]
        print(f"toggles = {int(np.count_nonzero(np.diff(tail)))}")
        print(f"alternating_share = {float(np.mean(tail[1:] != tail[:-1])):.3f}")
        print(f"fs4_amplitude = {fs4_tone(bits, skip=clocks // 2, count=512):.4f}")
    elif args.case == "tone":
        bits, peak = loop.run(args.clocks or 640, args.dbfs, CARRIER, peak_from=128)
        amplitude = fs4_tone(bits)
        print(f"amplitude = {amplitude:.4f}")
        print(f"error_db = {20 * math.log10(amplitude) - args.dbfs:.3f}")
        print(f"peak_node1_mv = {peak['v1'] * 1e3:.0f}")
        print(f"peak_node2_mv = {peak['v2'] * 1e3:.0f}")
        print(f"peak_gm1_ua = {peak['i1'] * 1e6:.1f}")
        print(f"peak_gm2_ua = {peak['i2'] * 1e6:.1f}")
    else:
        settle, window = 2048, args.clocks or 8192
        bits, peak = loop.run(settle + window, args.dbfs, args.frequency, peak_from=settle)
        result = in_band_sndr(bits, args.frequency, CLOCK, CARRIER, BAND, settle, window)
        print(f"sndr_db = {result.sndr_db:.2f}")
        print(f"peak_node1_mv = {peak['v1'] * 1e3:.0f}")
        print(f"peak_node2_mv = {peak['v2'] * 1e3:.0f}")
        print(f"peak_gm1_ua = {peak['i1'] * 1e6:.1f}")
        print(f"peak_gm2_ua = {peak['i2'] * 1e6:.1f}")


if __name__ == "__main__":
    main()
