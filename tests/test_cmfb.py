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


def known_margin(name):
    """Angle between the locus and -1 where |T| = 1, worst of every crossing."""
    def log_magnitude(log_f):
        return np.log(abs(toy_loops([10**log_f])[name][0]))

    grid = np.linspace(0, 9, 9001)
    values = np.array([log_magnitude(x) for x in grid])
    margins = []
    for index in np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]:
        crossing = brentq(log_magnitude, grid[index], grid[index + 1], xtol=1e-12)
        phase = np.degrees(np.angle(toy_loops([10**crossing])[name][0]))
        margins.append(180 - abs(phase))
    return min(margins)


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


@pytest.mark.xfail(strict=True, reason="the deck reads 180 degrees plus the continuous phase at the first unity "
                   "crossing, which a loop with right-half-plane poles of its own puts at about 410 degrees, so "
                   "the node-2 loop at capacitor code 0 is dropped (signoff/pending, cmfb_reading)")
def test_margin_of_a_loop_with_right_half_plane_poles(toy_figures):
    assert toy_figures["pm_deg"] == pytest.approx(known_margin("bank0"), abs=0.5)


def test_margin_of_plain_loops(toy_figures):
    assert toy_figures["pm1_deg"] == pytest.approx(known_margin("loop1"), abs=0.5)
