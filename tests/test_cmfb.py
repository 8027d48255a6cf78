import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pukres.measure import loop_margin
from pukres.spice import Environment, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TOY = CASES / "toy_cmfb_core.inc"
FIXTURE_LINE = '.include "benches/core_ac.inc"'
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
SUFFIX = {"meg": 1e6, "k": 1e3, "": 1.0}


# known answer of the toy core

def toy_params():
    params = {}
    for line in TOY.read_text().splitlines():
        if line.startswith(".param"):
            for name, number, suffix in re.findall(r"(\w+)=([-+0-9.eE]+?)(meg|k|)(?=\s|$)", line):
                params[name] = float(number) * SUFFIX[suffix]
    return params


def toy_loops(freq):
    p = toy_params()
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w = {name: 2 * np.pi * p[name] for name in ("f11", "f12", "f0", "fz", "fp", "fb")}
    loop1 = p["k1"] / ((1 + s / w["f11"]) * (1 + s / w["f12"]))
    forward = p["k2"] * (1 + s / w["fz"]) / (1 + s / w["fp"]) * w["f0"] ** 2
    damping = 2 * p["zeta"] * w["f0"] * s
    bank_off = forward / (s**2 - damping + w["f0"] ** 2)
    bank_on = forward / (s**2 + damping + w["f0"] ** 2) / (1 + s / w["fb"])
    return {"loop1": loop1, "bank0": bank_off, "bank1": bank_on}


def exact_margin(loop):
    """Angle between the locus and -1 where |T| = 1, worst of every crossing, for T = loop(freq)."""
    def log_magnitude(log_f):
        return np.log(abs(loop(np.array([10**log_f]))[0]))

    grid = np.linspace(0, 9, 9001)
    values = np.log(abs(loop(10**grid)))
    margins = []
    for index in np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]:
        crossing = brentq(log_magnitude, grid[index], grid[index + 1], xtol=1e-12)
        phase = np.degrees(np.angle(loop(np.array([10**crossing]))[0]))
        margins.append(180 - abs(phase))
    return min(margins)


def known_margin(name):
    return exact_margin(lambda freq: toy_loops(freq)[name])


def test_toy_node2_loop_has_right_half_plane_poles_and_a_stable_closed_loop():
    p = toy_params()
    w0, wz, wp = (2 * np.pi * p[name] for name in ("f0", "fz", "fp"))
    open_loop = np.polymul([1, -2 * p["zeta"] * w0, w0**2], [1 / wp, 1])
    closed_loop = np.polyadd(open_loop, p["k2"] * w0**2 * np.array([1 / wz, 1]))
    assert sum(np.roots(open_loop).real > 0) == 2
    assert all(np.roots(closed_loop).real < 0)
    assert known_margin("bank0") == pytest.approx(50.5, abs=0.5)
    assert known_margin("bank0") < known_margin("loop1") < known_margin("bank1")


# the cmfb bench as signoff/pukres.toml runs it, on the toy core

def cmfb_bench():
    config = tomllib.loads((ROOT / "signoff" / "pukres.toml").read_text())
    return next(bench for bench in config["bench"] if bench["name"] == "cmfb")


def run_cmfb(run_dir, fixture=TOY):
    bench = cmfb_bench()
    deck = (ROOT / bench["deck"]).read_text()
    assert deck.count(FIXTURE_LINE) == 1
    header = run_dir / "header.spice"
    header.write_text("* corner\n.param vdd=1.8\n")
    netlist = run_dir / "cells.spice"
    netlist.write_text("* no cells\n")
    env = Environment(header, netlist, run_dir, 1.8, "tt")
    path = run_dir / "run.sp"
    path.write_text(deck.replace(FIXTURE_LINE, f'.include "{fixture}"'))
    output = run_ngspice(path, env)

    if "post" in bench:
        post = subprocess.run(shlex.split(bench["post"].replace("python3", sys.executable, 1)), cwd=ROOT,
                              env={**os.environ, "SIGNOFF_DIR": str(run_dir)},
                              capture_output=True, text=True)
        assert post.returncode == 0, post.stderr
        output += post.stdout

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def toy_figures(tmp_path_factory):
    return run_cmfb(tmp_path_factory.mktemp("cmfb"))


def test_margin_of_a_loop_with_right_half_plane_poles(toy_figures):
    assert toy_figures["pm2_bank0_deg"] == pytest.approx(known_margin("bank0"), abs=0.5)
    assert toy_figures["pm_deg"] == pytest.approx(known_margin("bank0"), abs=0.5)
    assert toy_figures["pm2_deg"] == toy_figures["pm2_bank0_deg"]
    assert toy_figures["ugf2_mhz"] == pytest.approx(2.04, abs=0.02)


def test_margin_of_plain_loops(toy_figures):
    assert toy_figures["pm1_deg"] == pytest.approx(known_margin("loop1"), abs=0.5)
    assert toy_figures["pm2_bank1_deg"] == pytest.approx(known_margin("bank1"), abs=0.5)


def test_cuts_left_of_minus_one_are_flagged(toy_figures):
    assert toy_figures["left_cuts2_bank0"] == 1
    assert toy_figures["left_cuts1"] == toy_figures["left_cuts2_bank1"] == 0


# the reading alone

def sweep(start=1.0, stop=1e9, per_decade=40):
    return np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)


def test_reading_matches_the_known_answer_of_each_toy_loop():
    freq = sweep()
    for name, loop in toy_loops(freq).items():
        assert loop_margin(freq, loop).margin == pytest.approx(known_margin(name), abs=0.2)


def test_reading_counts_the_cut_left_of_minus_one():
    freq = sweep()
    loops = toy_loops(freq)
    assert loop_margin(freq, loops["bank0"]).left_cuts == 1
    assert loop_margin(freq, loops["loop1"]).left_cuts == 0
    assert loop_margin(freq, loops["bank1"]).left_cuts == 0


def delayed_loop(freq, margin, rhp_poles, unity=2e6):
    """|T| = 1 at `unity`, where a delay puts the locus `margin` degrees from -1."""
    s = 2j * np.pi * np.asarray(freq)
    s_unity = 2j * np.pi * unity

    def shape(s):
        loop = np.hypot(1, 10) / (1 + s / (2 * np.pi * unity / 10))
        if rhp_poles:
            # all-pass with a right-half-plane pole pair: +360 degrees in all
            w0 = 2 * np.pi * 300e3
            loop = loop * (s**2 + 0.8 * w0 * s + w0**2) / (s**2 - 0.8 * w0 * s + w0**2)
        return loop

    delay = ((np.degrees(np.angle(shape(s_unity))) - (margin - 180)) % 360) / (360 * unity)
    return shape(s) * np.exp(-s * delay)


@pytest.mark.parametrize("margin", [10.0, 45.0, 80.0, 135.0])
@pytest.mark.parametrize("rhp_poles", [False, True])
def test_reading_of_a_crossing_at_a_known_angle(margin, rhp_poles):
    freq = sweep(stop=100e6)
    result = loop_margin(freq, delayed_loop(freq, margin, rhp_poles))
    assert result.margin == pytest.approx(margin, abs=0.2)
    assert result.unity == pytest.approx(2e6, rel=0.005)


def notched_loop(freq):
    # a notch takes |T| under unity and back near 200 kHz
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * 200e3
    notch = (s**2 + 0.1 * w0 * s + w0**2) / (s**2 + w0 * s + w0**2)
    return 40 * notch / ((1 + s / (2 * np.pi * 30e3)) * (1 + s / (2 * np.pi * 20e6)))


def test_reading_takes_the_worst_of_several_crossings():
    # the notch turns the phase by 90 degrees within 5 %, so the sweep is finer than the bench's
    freq = sweep(stop=100e6, per_decade=400)
    loop = notched_loop(freq)
    magnitude = abs(loop)
    assert np.count_nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1)) == 3
    result = loop_margin(freq, loop)
    assert result.margin == pytest.approx(exact_margin(notched_loop), abs=0.2)
    assert result.unity < 300e3


def test_reading_refuses_what_it_cannot_judge():
    freq = sweep(stop=100e6)
    s = 2j * np.pi * freq
    plain = 20 / ((1 + s / (2 * np.pi * 150e3)) * (1 + s / (2 * np.pi * 6.5e6)))
    with pytest.raises(ValueError, match="off the real axis"):
        loop_margin(freq[200:], plain[200:])
    with pytest.raises(ValueError, match="never reaches unity"):
        loop_margin(freq, plain / 100)
    with pytest.raises(ValueError, match="above unity at the top"):
        loop_margin(freq, plain * 1e6)
    with pytest.raises(ValueError, match="rising"):
        loop_margin(freq[::-1], plain[::-1])
    with pytest.raises(ValueError, match="not finite"):
        loop_margin(freq, np.where(freq > 1e6, np.nan, plain))
    with pytest.raises(ValueError, match="same length"):
        loop_margin(freq, plain[1:])
