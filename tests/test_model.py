import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from loop import Loop, ring_down_q  # noqa: E402


@pytest.mark.parametrize("q", [25.0, 200.0, 1000.0, -200.0])
def test_ring_down_keeps_its_q(q):
    loop = Loop(q=q)
    assert abs(ring_down_q(loop.ring_down(1500), loop.steps) / q - 1) < 0.005


@pytest.mark.parametrize("steps", [2, 16, 64])
def test_ring_down_does_not_depend_on_the_step(steps):
    loop = Loop(q=200.0, steps=steps)
    assert abs(ring_down_q(loop.ring_down(1500), steps) / 200 - 1) < 0.005


def test_ring_down_rings_at_the_carrier():
    loop = Loop(q=1000.0)
    trace = loop.ring_down(400)
    crossings = np.count_nonzero(np.diff(np.sign(trace)) > 0)
    assert abs(crossings - 400 * 2e6 / 8e6) <= 1


def test_ring_down_needs_peaks():
    with pytest.raises(ValueError):
        ring_down_q(np.exp(-np.arange(100.0)), 16)


def test_tone_reads_full_scale():
    bits, peak = Loop(q=200.0).run(640)
    n = np.arange(128, 640)
    window = np.hanning(512)
    amplitude = 2 * abs(np.sum(bits[128:640] * window * np.exp(-0.5j * np.pi * n))) / window.sum()
    assert abs(20 * math.log10(amplitude) + 6.02) < 0.3
    assert peak["i2"] > 2 * Loop().i_fs


def test_compression_point_is_where_the_slope_falls_10_percent():
    loop = Loop(compress2=0.3)
    v = 0.3
    slope = (loop.excess(loop.gm2 * (v + 1e-6), loop.limit2) - loop.excess(loop.gm2 * (v - 1e-6), loop.limit2)) / 2e-6
    assert abs((loop.gm2 + slope) / loop.gm2 - 0.9) < 1e-3
