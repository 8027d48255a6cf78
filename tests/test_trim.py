from pathlib import Path

import numpy as np
import pytest

from pukres.measure import pick_q_code
from pukres.spice import AcRunner, Environment, SpiceError, cap_levels, q_levels, run_ngspice, write_deck
from pukres.trim import find_cap_code, predict_cap_code, sweep_q, trim

CASES = Path(__file__).parent / "cases"


class FakeCore:
    """Open-loop core response with known centre and Q for every code."""

    def __init__(self, scale=1.0, msb_error=0.0, q_pull=0.0, inv_q_offset=0.0):
        self.scale = scale
        self.msb_error = msb_error
        self.q_pull = q_pull
        self.inv_q_offset = inv_q_offset
        self.batches = 0
        self.analyses = 0

    def fc(self, cap_code, q_code=0):
        units, binary = divmod(cap_code, 64)
        c2 = 10e-12 + 68e-15 * (units * 64 * (1 + self.msb_error) + binary)
        return self.scale * 2.9e6 * np.sqrt(10e-12 / c2) * (1 + self.q_pull * q_code)

    def inv_q(self, q_code):
        return 0.04 - 0.0021 * q_code + self.inv_q_offset

    def __call__(self, jobs):
        self.batches += 1
        self.analyses += len(jobs)
        results = []
        for job in jobs:
            if job.scale == "dec":
                freq = np.logspace(np.log10(job.start), np.log10(job.stop),
                                   int(round(job.points * np.log10(job.stop / job.start))) + 1)
            else:
                freq = np.linspace(job.start, job.stop, job.points)
            s = 2j * np.pi * freq
            w0 = 2 * np.pi * self.fc(job.cap_code, job.q_code)
            far_pole = 1 / (1 + s / (2 * np.pi * 40e6))
            response = (2 + 1j) * w0**2 / (s**2 + w0 * self.inv_q(job.q_code) * s + w0**2) * far_pole
            results.append((freq, response))
        return results


def nearest_code(core, target=2e6, q_code=0):
    return min(range(512), key=lambda code: abs(core.fc(code, q_code) - target))


# code pins

def test_cap_levels():
    assert cap_levels(0) == {**{f"cap_t{bit}": 0 for bit in range(7)}, **{f"cap_b{bit}": 0 for bit in range(6)}}
    levels = cap_levels(64 * 3 + 0b100101)
    assert [levels[f"cap_t{bit}"] for bit in range(7)] == [1, 1, 1, 0, 0, 0, 0]
    assert [levels[f"cap_b{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert all(cap_levels(511).values())
    with pytest.raises(ValueError):
        cap_levels(512)


def test_q_levels():
    assert q_levels(0b10110) == {"q0": 0, "q1": 1, "q2": 1, "q3": 0, "q4": 1}
    with pytest.raises(ValueError):
        q_levels(32)


# capacitor search

def test_predicted_code_is_close():
    core = FakeCore()
    coarse = {code: core.fc(code) for code in range(0, 512, 32)}
    assert abs(predict_cap_code(coarse) - nearest_code(core)) <= 1


@pytest.mark.parametrize("scale", [0.75, 1.0, 1.3])
@pytest.mark.parametrize("msb_error", [0.0, 0.03, -0.03])
def test_cap_search_finds_the_nearest_code(scale, msb_error):
    core = FakeCore(scale, msb_error)
    search = find_cap_code(core)
    assert search.code == nearest_code(core)
    assert search.fc == pytest.approx(core.fc(search.code), rel=1e-6)
    assert core.batches <= 3


def test_cap_search_at_the_ends():
    high = FakeCore(scale=0.6)
    assert find_cap_code(high).code == 0
    low = FakeCore(scale=1.6)
    assert find_cap_code(low).code == 511


# Q sweep

def test_q_sweep_recovers_every_q():
    core = FakeCore()
    table = sweep_q(core, 200, core.fc(200))
    assert sorted(table) == list(range(32))
    for code, result in table.items():
        assert 1 / result.q == pytest.approx(core.inv_q(code), abs=1e-5)
        assert result.fc == pytest.approx(core.fc(200, code), rel=1e-6)


@pytest.mark.parametrize("inv_q_at_19", [1e-7, -1e-7, 3e-6, 0.0])
def test_q_sweep_near_zero_damping(inv_q_at_19):
    core = FakeCore(inv_q_offset=inv_q_at_19 - (0.04 - 0.0021 * 19))
    table = sweep_q(core, 200, core.fc(200))
    assert 1 / table[19].q == pytest.approx(inv_q_at_19, abs=1e-9)
    assert core.batches <= 4


def test_trim_picks_the_damped_code():
    core = FakeCore(q_pull=2e-4)
    result = trim(core)
    assert result.cap.code == nearest_code(core)
    expected = pick_q_code([core.inv_q(code) for code in range(32)])
    assert result.q_pick.code == expected.code == 18
    assert result.q_pick.zero == pytest.approx(40 / 2.1, abs=0.01)
    assert core.inv_q(result.q_pick.code) > 0


# ngspice runs

@pytest.fixture
def toy_env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return Environment(header, netlist, run_dir, 1.8, "tt")


def toy_fc(cap_code):
    units, binary = divmod(cap_code, 64)
    return np.sqrt(250e-6**2 / (20e-12 * (10e-12 + 68e-15 * (64 * units + binary)))) / (2 * np.pi)


def test_deck_layout(toy_env):
    deck = write_deck(toy_env.run_dir / "a.sp", "pukres core, check", toy_env, CASES / "toy_core_ac.inc",
                      {"ain": 0.1}, ["op"])
    lines = deck.read_text().splitlines()
    assert lines[0] == "* pukres core, check"
    assert lines[1:4] == [f'.include "{toy_env.header}"', f'.include "{toy_env.netlist}"',
                          f'.include "{CASES / "toy_core_ac.inc"}"']
    assert ".param ain=0.1" in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_ngspice_failures_raise(toy_env):
    body = "r1 a 0 1k\ni1 0 a dc 1m ac 1\n"
    fixture = toy_env.run_dir / "rc.inc"
    fixture.write_text(body)
    output = toy_env.run_dir / "out.txt"

    good = write_deck(toy_env.run_dir / "good.sp", "good", toy_env, fixture, {}, ["op", f"wrdata {output.name} v(a)"])
    run_ngspice(good, toy_env, [output])
    assert output.is_file()

    # an error that ngspice survives with exit 0
    unknown = write_deck(toy_env.run_dir / "unknown.sp", "unknown vector", toy_env, fixture, {},
                         ["op", "wrdata other.txt v(zz)", f"wrdata {output.name} v(a)"])
    with pytest.raises(SpiceError):
        run_ngspice(unknown, toy_env, [output])

    # output never written, and an old copy must not pass
    output.write_text("0 1\n")
    silent = write_deck(toy_env.run_dir / "silent.sp", "no output", toy_env, fixture, {}, ["op"])
    with pytest.raises(SpiceError):
        run_ngspice(silent, toy_env, [output])

    fixture.write_text(body + "x1 a b nosuch\n")
    with pytest.raises(SpiceError):
        run_ngspice(good, toy_env, [output])


def test_ac_runner_sets_codes(toy_env):
    runner = AcRunner(toy_env, "toy", CASES / "toy_core_ac.inc", nodesets=[])
    search = find_cap_code(runner)
    assert search.code == min(range(512), key=lambda code: abs(toy_fc(code) - 2e6))
    assert search.fc == pytest.approx(toy_fc(search.code), rel=1e-5)
    assert runner.batches == 2

    table = sweep_q(runner, search.code, search.fc)
    omega_c1 = 2 * np.pi * search.fc * 20e-12
    for code in (0, 13, 19, 31):
        expected = (1 / 99.5e3 - 0.528e-6 * code) / omega_c1
        assert 1 / table[code].q == pytest.approx(expected, abs=2e-5)
