"""Trim search of the capacitor and Q codes by AC runs of the core."""

from dataclasses import dataclass
from typing import Callable, Dict, List, Sequence, Tuple

import numpy as np

from pukres.measure import QCodePick, Resonance, fit_resonance, pick_cap_code, pick_q_code
from pukres.spice import AcJob

TARGET = 2e6
CAP_CODES = 512
Q_CODES = 32
COARSE_CODES = [32 * upper for upper in range(16)]

# sweeps
WIDE_SWEEP = (0.8e6, 5e6, 400)          # Hz and points a decade, every reachable centre
FINE_SWEEP = (0.8, 1.25, 226)           # of the target, 4 kHz steps at 2 MHz
Q_FIRST_SPAN = 0.15                     # of the centre, either side
Q_FIRST_POINTS = 301
Q_HALF_BANDWIDTHS = 6.0                 # either side, about 10 points a bandwidth
Q_POINTS = 121
Q_RESOLVED = 1e5                        # 1/Q within 1e-5 of zero damping needs no finer sweep

Runner = Callable[[Sequence[AcJob]], List[Tuple[np.ndarray, np.ndarray]]]


@dataclass
class CapSearch:
    code: int
    fc: float
    fc_by_code: Dict[int, float]


def resonances(runner: Runner, jobs: Sequence[AcJob]) -> List[Resonance]:
    results = []
    for job, (freq, response) in zip(jobs, runner(jobs)):
        try:
            results.append(fit_resonance(freq, response))
        except ValueError as error:
            raise ValueError(f"capacitor code {job.cap_code}, Q code {job.q_code}: {error}") from None
    return results


def predict_cap_code(fc_by_code: Dict[int, float], target: float = TARGET) -> int:
    """Code at the target by straight-line interpolation of 1/fc^2, which is linear in C2."""
    codes = sorted(fc_by_code)
    if fc_by_code[codes[0]] <= target:
        return codes[0]
    pairs = list(zip(codes, codes[1:]))
    bracket = next(((low, high) for low, high in pairs
                    if fc_by_code[low] >= target >= fc_by_code[high]), pairs[-1])
    low, high = bracket
    u_low, u_high, u_target = (1 / fc_by_code[low]**2, 1 / fc_by_code[high]**2, 1 / target**2)
    if u_high == u_low:
        return low
    code = low + (u_target - u_low) / (u_high - u_low) * (high - low)
    return int(np.clip(round(code), 0, CAP_CODES - 1))


def find_cap_code(runner: Runner, q_code: int = 0, target: float = TARGET,
                  window: int = 3, rounds: int = 4) -> CapSearch:
    # upper four bits over every reachable centre
    start, stop, per_decade = WIDE_SWEEP
    jobs = [AcJob(code, q_code, start, stop, per_decade, "dec") for code in COARSE_CODES]
    fc = {job.cap_code: result.fc for job, result in zip(jobs, resonances(runner, jobs))}

    # codes around the predicted one, widened until the nearest has both neighbours
    centre = predict_cap_code(fc, target)
    for _ in range(rounds):
        wanted = [code for code in range(centre - window, centre + window + 1)
                  if 0 <= code < CAP_CODES and code not in fc]
        if wanted:
            low, high, points = FINE_SWEEP
            jobs = [AcJob(code, q_code, low * target, high * target, points) for code in wanted]
            fc.update({job.cap_code: result.fc for job, result in zip(jobs, resonances(runner, jobs))})
        best = pick_cap_code(fc, target)
        if all(neighbour in fc for neighbour in (best - 1, best + 1) if 0 <= neighbour < CAP_CODES):
            return CapSearch(best, fc[best], dict(sorted(fc.items())))
        centre = best
    raise ValueError(f"capacitor search did not settle after {rounds} rounds (best code {best})")


def half_bandwidth(result: Resonance) -> float:
    return result.fc / (2 * min(abs(result.q), Q_RESOLVED))


def resolved(job: AcJob, result: Resonance) -> bool:
    """At least 8 points a bandwidth, over at least 3 half-bandwidths either side."""
    step = (job.stop - job.start) / (job.points - 1)
    return half_bandwidth(result) >= 4 * step and job.stop - job.start >= 6 * half_bandwidth(result)


def q_sweep_job(cap_code: int, q_code: int, resonance: Resonance) -> AcJob:
    half_span = min(Q_HALF_BANDWIDTHS * half_bandwidth(resonance), 0.3 * resonance.fc)
    return AcJob(cap_code, q_code, resonance.fc - half_span, resonance.fc + half_span, Q_POINTS)


def sweep_q(runner: Runner, cap_code: int, fc_guess: float, rounds: int = 4) -> Dict[int, Resonance]:
    """Centre and Q of every Q code, each from a sweep that resolves its own bandwidth."""
    jobs = {q_code: AcJob(cap_code, q_code, fc_guess * (1 - Q_FIRST_SPAN), fc_guess * (1 + Q_FIRST_SPAN),
                          Q_FIRST_POINTS)
            for q_code in range(Q_CODES)}
    table = dict(zip(jobs, resonances(runner, list(jobs.values()))))

    # sweep again around each narrow resonance until its own sweep resolves it
    pending = [q_code for q_code in jobs if not resolved(jobs[q_code], table[q_code])]
    for _ in range(rounds):
        if not pending:
            break
        jobs = {q_code: q_sweep_job(cap_code, q_code, table[q_code]) for q_code in pending}
        table.update(zip(jobs, resonances(runner, list(jobs.values()))))
        pending = [q_code for q_code in jobs if not resolved(jobs[q_code], table[q_code])]
    if pending:
        raise ValueError(f"Q codes {pending} are not resolved after {rounds} more sweeps")
    return dict(sorted(table.items()))


@dataclass
class Trim:
    cap: CapSearch
    q_by_code: Dict[int, Resonance]
    q_pick: QCodePick


def trim(runner: Runner, target: float = TARGET) -> Trim:
    cap = find_cap_code(runner, target=target)
    q_by_code = sweep_q(runner, cap.code, cap.fc)
    pick = pick_q_code({code: 1 / result.q for code, result in q_by_code.items()})
    return Trim(cap, q_by_code, pick)
