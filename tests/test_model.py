import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from loop import TANH_10_PERCENT, Loop, Transfer, ring_down_q  # noqa: E402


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


def _tanh_transfer(limit, gm=250e-6):
    volts = np.linspace(-0.8, 0.8, 161)
    return volts, limit * np.tanh(gm * volts / limit)


def test_transfer_slope_and_shape_of_a_known_tanh():
    volts, amps = _tanh_transfer(120e-6)
    transfer = Transfer(volts, amps + 3e-6)
    assert abs(transfer.slope / 250e-6 - 1) < 1e-3
    assert abs(transfer.current(0.0)) < 1e-12
    assert abs(transfer.shape(0.4) - 120e-6 * math.tanh(1e-4 / 120e-6) / 250e-6) < 1e-3


def test_measured_transfer_matches_the_tanh_limit_of_the_same_point():
    volts, amps = _tanh_transfer(120e-6)
    loop = Loop(transfer2=Transfer(volts, amps))
    tanh_loop = Loop(compress2=TANH_10_PERCENT * 120e-6 / 250e-6)
    for v in (-0.5, 0.2, 0.45):
        assert abs(loop.excess2(v) - tanh_loop.excess2(v)) < 0.02 * abs(tanh_loop.excess2(v)) + 1e-9


def test_transfer_rejects_a_ramp_that_misses_zero_or_runs_backwards():
    volts = np.linspace(0.1, 0.8, 50)
    with pytest.raises(ValueError):
        Transfer(volts, volts)
    with pytest.raises(ValueError):
        Transfer(volts[::-1] - 0.4, volts)


def test_transfer_file_must_be_complete(tmp_path):
    path = tmp_path / "gm2_transfer.txt"
    path.write_text("0 -0.8 -1e-4\n1e-9 -0.7\n")
    with pytest.raises(ValueError):
        Transfer.read(path)
    with pytest.raises(FileNotFoundError):
        Transfer.read(tmp_path / "missing.txt")


def test_compressed_gm2_costs_sndr_and_a_linear_one_does_not():
    volts = np.linspace(-0.8, 0.8, 161)
    linear = Loop(q=400.0, transfer2=Transfer(volts, 250e-6 * volts))
    _, tanh_amps = _tanh_transfer(110e-6)
    squeezed = Loop(q=400.0, transfer2=Transfer(volts, tanh_amps))
    plain = Loop(q=400.0)
    bits_plain, _ = plain.run(4096)
    bits_linear, _ = linear.run(4096)
    assert np.array_equal(bits_plain, bits_linear)
    bits_squeezed, peak = squeezed.run(4096)
    assert not np.array_equal(bits_plain, bits_squeezed)
    assert peak["i2"] < 110e-6


def test_node1_excess_is_the_sunk_current_beyond_its_line():
    volts = np.linspace(-1.0, 1.0, 201)
    # a negative conductance of 20 uS that loses strength as the node swings
    sunk = -20e-6 * volts + 10e-6 * volts**3
    loop = Loop(node1=Transfer(volts, sunk))
    assert abs(loop.node1.slope + 20e-6) < 0.2e-6
    assert abs(loop.node1_excess(0.3) - 10e-6 * 0.027) < 0.05e-6
