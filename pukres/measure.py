"""Figures from pukres simulation output."""

import math
import re
from pathlib import Path
from typing import Mapping, NamedTuple, Optional, Sequence, Union

import numpy as np

TUNE_LOW = 1.85e6
TUNE_HIGH = 2.15e6


class Resonance(NamedTuple):
    fc: float
    q: float


class TuningFigures(NamedTuple):
    fc_top: float
    fc_bottom: float
    step_max: float


class QtuneFigures(NamedTuple):
    q_max: Optional[float]
    inv_q_step_max: float


class QCodePick(NamedTuple):
    code: int
    zero: Optional[float]


# wrdata readers

def read_wrdata(path: Union[str, Path], columns: int) -> np.ndarray:
    path = Path(path)
    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value is not finite: {line.strip()!r}")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


def read_ac(path: Union[str, Path]):
    """Frequency and complex response of one vector written with wr_singlescale."""
    data = read_wrdata(path, 3)
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies are not positive and rising")
    return freq, data[:, 1] + 1j * data[:, 2]


def read_tran(path: Union[str, Path], signals: int):
    """Time and one column a signal, written with wr_singlescale."""
    data = read_wrdata(path, 1 + signals)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, data[:, 1:]


# fs/4 tone

def fs4_tone(bits: Sequence[float], skip: int = 128, count: int = 512) -> float:
    stream = np.asarray(bits, dtype=float)
    levels = set(np.unique(stream))
    if levels <= {-1.0, 1.0}:
        symbols = stream
    elif levels <= {0.0, 1.0}:
        symbols = 2 * stream - 1
    else:
        raise ValueError(f"bit stream holds levels other than 0/1 or -1/+1: {sorted(levels)[:4]}")
    if len(symbols) < skip + count:
        raise ValueError(f"{len(symbols)} bits, need {skip + count}")

    x = symbols[skip:skip + count]
    n = np.arange(count)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * n / count)
    carrier = np.exp(-0.5j * np.pi * n)
    return float(2 * abs(np.sum(window * x * carrier)) / np.sum(window))


def tone_error_db(amplitude: float, dbfs: float = -6.02) -> float:
    return 20 * math.log10(amplitude) - dbfs


# clocked waveforms

def rising_edges(time: np.ndarray, signal: np.ndarray, threshold: float) -> np.ndarray:
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_before_edges(time: np.ndarray, bit: np.ndarray, clock: np.ndarray, edges: np.ndarray,
                        vdd: float, lead: float = 2e-9, tolerance: float = 5e-9) -> np.ndarray:
    """Bit as 0/1 at `lead` before each nominal rising clock edge.

    The clock net must rise within `tolerance` after every nominal edge, and
    bit must sit near a rail at every sample.
    """
    seen = rising_edges(time, clock, vdd / 2)
    for edge in edges:
        if not np.any((seen >= edge) & (seen <= edge + tolerance)):
            raise ValueError(f"no rising clock edge within {tolerance * 1e9:.0f} ns after {edge * 1e9:.3f} ns")

    times = np.asarray(edges) - lead
    if times[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("waveform does not cover every sample")
    if np.any(np.interp(times, time, clock) > vdd / 2):
        raise ValueError("clock is high at a bit sample")
    levels = np.interp(times, time, bit)
    unsettled = np.count_nonzero(np.abs(levels - vdd / 2) < 0.3 * vdd)
    if unsettled:
        raise ValueError(f"bit is between levels at {unsettled} samples")
    return (levels > vdd / 2).astype(int)


def average_supply_current(time: np.ndarray, current: np.ndarray, start: float) -> float:
    """Mean current delivered by a supply source from `start` on (ngspice counts it negative)."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError("no supply current after the start")
    return float(-np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# second-order resonance fit

def fit_resonance(freq: Sequence[float], response: Sequence[complex], iterations: int = 3) -> Resonance:
    """Centre and signed Q of H = N(w) / (s^2 + (w0/Q) s + w0^2) fitted near the peak.

    N is a complex quadratic in frequency, which covers a complex gain on a
    bandpass or lowpass numerator, a short delay and far poles. The denominator is
    solved by Levy's linearisation, then reweighted (Sanathanan-Koerner).
    """
    f = np.asarray(freq, dtype=float)
    h = np.asarray(response, dtype=complex)
    if f.shape != h.shape or f.ndim != 1:
        raise ValueError("frequency and response differ in shape")
    if len(f) < 5:
        raise ValueError(f"{len(f)} points are too few for a resonance fit")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise ValueError("frequency or response is not finite")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies are not rising")

    # points near the peak
    magnitude = np.abs(h)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(f) - 1:
        raise ValueError(f"resonance peak is at the edge of the sweep ({f[peak]:.6g} Hz)")
    near = magnitude >= 0.2 * magnitude[peak]
    low = peak
    while low > 0 and near[low - 1]:
        low -= 1
    high = peak
    while high < len(f) - 1 and near[high + 1]:
        high += 1
    low = max(0, min(low, peak - 3))
    high = min(len(f) - 1, max(high, peak + 3))
    f_peak = f[peak]
    w = f[low:high + 1] / f_peak
    h = h[low:high + 1] / magnitude[peak]
    s = 1j * w

    # h (a0 + a1 s) - (c0 + c1 x + c2 x^2) = h w^2, with a0 and a1 real
    x = w - 1
    columns = np.stack([h, h * s, -np.ones_like(h), -1j * np.ones_like(h),
                        -x, -1j * x, -x**2, -1j * x**2], axis=1)
    target = h * w**2
    weight = np.ones(len(w))
    for _ in range(iterations + 1):
        system = np.concatenate([(columns * weight[:, None]).real, (columns * weight[:, None]).imag])
        rhs = np.concatenate([(target * weight).real, (target * weight).imag])
        solution = np.linalg.lstsq(system, rhs, rcond=None)[0]
        a0, a1 = solution[0], solution[1]
        weight = 1 / np.maximum(np.abs(a0 - w**2 + a1 * s), 1e-300)

    if a0 <= 0:
        raise ValueError("fit gives no resonance (w0^2 <= 0)")
    w0 = math.sqrt(a0)
    fc = w0 * f_peak
    if not w[0] * f_peak <= fc <= w[-1] * f_peak:
        raise ValueError(f"fitted centre {fc:.6g} Hz lies outside the fitted points")
    q = w0 / a1 if a1 != 0 else math.inf
    return Resonance(float(fc), float(q))


# loop margin

class LoopMargin(NamedTuple):
    margin: float
    unity: float
    left_cuts: int


def _wrap(degrees):
    return (np.asarray(degrees) + 180) % 360 - 180


def loop_margin(freq: Sequence[float], loop: Sequence[complex], start_tolerance: float = 2.0) -> LoopMargin:
    """Phase margin as the angle between the locus of T and -1 where |T| = 1.

    The angle comes from the wrapped phase, so that it holds for a loop with right-half-plane
    poles of its own, whose continuous phase at the crossing can be far above 180 degrees.
    The worst of several crossings is taken. Cuts of the real axis left of -1 are counted,
    because there the margin alone does not show that the closed loop is stable. The sweep
    must start on the real axis, or a cut below it could be missed.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or len(freq) < 2:
        raise ValueError("need a frequency and a loop gain of the same length, at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ValueError("frequency or loop gain is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies are not positive and rising")
    if np.any(loop == 0):
        raise ValueError("loop gain is zero at some frequency")

    start = abs(float(_wrap(np.degrees(np.angle(loop[0])))))
    if min(start, 180 - start) > start_tolerance:
        raise ValueError(f"the sweep starts {min(start, 180 - start):.1f} degrees off the real axis, "
                         f"above a pole of the loop")

    magnitude = np.log(np.abs(loop))
    phase = np.degrees(np.angle(loop))
    above = magnitude > 0
    if above[-1]:
        raise ValueError("the loop gain is above unity at the top of the sweep")
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise ValueError("the loop gain never reaches unity")

    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        unity = math.exp(math.log(freq[index]) + share * math.log(freq[index + 1] / freq[index]))
        angle = phase[index] + share * _wrap(phase[index + 1] - phase[index])
        margins.append((180 - abs(float(_wrap(angle))), unity))
    margin, unity = min(margins)

    upper = loop.imag >= 0
    cuts = np.nonzero(upper[:-1] != upper[1:])[0]
    share = loop.imag[cuts] / (loop.imag[cuts] - loop.imag[cuts + 1])
    real = loop.real[cuts] + share * (loop.real[cuts + 1] - loop.real[cuts])
    return LoopMargin(margin, unity, int(np.sum(real < -1)))


# tuning and Q figures

def _by_code(values: Union[Mapping[int, float], Sequence[float]]) -> dict:
    if isinstance(values, Mapping):
        return {int(code): float(value) for code, value in values.items()}
    return {code: float(value) for code, value in enumerate(values)}


def tuning_figures(fc_by_code: Union[Mapping[int, float], Sequence[float]]) -> TuningFigures:
    fc = _by_code(fc_by_code)
    if not fc:
        raise ValueError("no capacitor codes")
    codes = sorted(fc)

    steps = [abs(fc[code + 1] - fc[code]) for code in codes
             if code + 1 in fc
             and TUNE_LOW <= fc[code] <= TUNE_HIGH
             and TUNE_LOW <= fc[code + 1] <= TUNE_HIGH]
    if not steps:
        raise ValueError("no adjacent capacitor codes both centred within 1.85 to 2.15 MHz")
    return TuningFigures(fc[codes[0]], fc[codes[-1]], max(steps))


def qtune_figures(q_by_code: Union[Mapping[int, float], Sequence[float]]) -> QtuneFigures:
    q = _by_code(q_by_code)
    if not q:
        raise ValueError("no Q codes")
    inv_q = {code: 1 / value for code, value in q.items()}

    damped = [value for value in q.values() if value > 0]
    steps = [abs(inv_q[code + 1] - inv_q[code]) for code in sorted(q) if code + 1 in q]
    if not steps:
        raise ValueError("no adjacent Q codes")
    return QtuneFigures(max(damped) if damped else None, max(steps))


# code picks

def pick_cap_code(fc_by_code: Union[Mapping[int, float], Sequence[float]], target: float = 2e6) -> int:
    fc = _by_code(fc_by_code)
    if not fc:
        raise ValueError("no capacitor codes")
    return min(sorted(fc), key=lambda code: abs(fc[code] - target))


def pick_q_code(inv_q_by_code: Union[Mapping[int, float], Sequence[float]], margin: float = 0.0015) -> QCodePick:
    """Q code at least `margin` in 1/Q on the damped side of the fitted zero-damping code.

    With no negatively damped code, the highest code with 1/Q >= margin is
    taken and the pick carries no zero.
    """
    inv_q = _by_code(inv_q_by_code)
    codes = sorted(inv_q)
    if not codes:
        raise ValueError("no Q codes")

    # first sign change from damped to undamped
    crossing = next((code for code in codes
                     if code + 1 in inv_q and inv_q[code] > 0 and inv_q[code + 1] <= 0), None)
    if crossing is None:
        if any(inv_q[code] <= 0 for code in codes):
            raise ValueError("1/Q never falls from positive to negative between adjacent codes")
        usable = [code for code in codes if inv_q[code] >= margin]
        if not usable:
            raise ValueError(f"no Q code reaches 1/Q >= {margin}")
        return QCodePick(max(usable), None)

    # straight line through the codes around the crossing
    around = [code for code in range(crossing - 1, crossing + 3) if code in inv_q]
    slope, intercept = np.polyfit(around, [inv_q[code] for code in around], 1)
    if slope >= 0:
        raise ValueError("1/Q does not fall with the Q code around the zero")
    zero = -intercept / slope

    for code in sorted((code for code in codes if code <= crossing), reverse=True):
        if inv_q[code] > 0 and slope * (code - zero) >= margin:
            return QCodePick(code, float(zero))
    raise ValueError(f"no damped Q code lies {margin} in 1/Q from the zero at code {zero:.2f}")


# in-band SNDR of a bit stream

class Sndr(NamedTuple):
    sndr_db: float
    amplitude: float
    noise_power: float


def in_band_sndr(bits: Sequence[float], frequency: float, clock: float, centre: float, band: float,
                 skip: int, count: int) -> Sndr:
    """SNDR of a tone at `frequency` within `band` around `centre`, from `skip` on.

    A stream of 0 and 1 is read as -1 and +1.

    The tone (with a DC term) is fitted by least squares to the windowed samples
    and removed, and the residual's in-band power is summed from the spectrum
    under the same window. A bin that straddles a band edge counts by the share
    of it that lies in the band. Harmonics are not removed, so they count as
    distortion.

    The window is a Kaiser window with beta 9, whose sidelobes are 66 dB down and
    whose first null is 3 bins out. A 20 kHz band read over 4096 clocks at 8 MHz
    is only 10 bins wide, and a wider main lobe (4 bins for Blackman-Harris) counts
    more of the spurs and noise just beyond the band edges.

    The fit must be weighted by the window as well. An unweighted fit sees the
    1-bit stream's large out-of-band noise through the rectangular window's
    sidelobes and leaves it in the band as an error of the fitted tone.
    """
    stream = np.asarray(bits, dtype=float)
    if not np.all(np.isfinite(stream)):
        raise ValueError("stream holds values that are not finite")
    if set(np.unique(stream)) <= {0.0, 1.0}:
        stream = 2 * stream - 1
    if len(stream) < skip + count:
        raise ValueError(f"{len(stream)} bits, need {skip + count}")
    if abs(frequency - centre) >= band / 2:
        raise ValueError(f"tone at {frequency:.6g} Hz lies outside the band")
    resolution = clock / count
    if band < 4 * resolution:
        raise ValueError(f"{count} clocks resolve {resolution:.4g} Hz, too coarse for a {band:.4g} Hz band")

    # tone fit under the window
    x = stream[skip:skip + count]
    n = np.arange(skip, skip + count)
    phase = 2 * np.pi * frequency / clock * n
    basis = np.stack([np.cos(phase), np.sin(phase), np.ones(count)], axis=1)
    window = np.kaiser(count, 9.0)
    coefficients = np.linalg.lstsq(basis * window[:, None], x * window, rcond=None)[0]
    residual = x - basis @ coefficients
    amplitude = float(math.hypot(coefficients[0], coefficients[1]))

    # one-sided in-band power of the residual
    spectrum = np.abs(np.fft.rfft(residual * window)) ** 2 / (count * np.sum(window ** 2))
    bins = np.arange(len(spectrum)) * resolution
    low, high = centre - band / 2, centre + band / 2
    share = (np.clip(bins + resolution / 2, low, high) - np.clip(bins - resolution / 2, low, high)) / resolution
    noise_power = float(2 * spectrum @ share)
    if not noise_power > 0:
        raise ValueError("no in-band noise power")
    return Sndr(10 * math.log10(amplitude ** 2 / 2 / noise_power), amplitude, noise_power)


# per-device noise

NOISE_PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_thermal|_1overf)$")


def read_ascii_raw(path: Union[str, Path]):
    """Vector names and a points-by-vectors array from an ngspice ASCII raw file of real data."""
    path = Path(path)
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from None
    names = [line.split()[1] for line in lines[first:first + count]]
    numbers = []
    for line in lines[start:]:
        fields = line.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError:
                raise ValueError(f"{path}: not a number: {line.strip()!r}") from None
    if len(names) != count or len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values for {count} vectors at {points} points")
    values = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: values that are not finite")
    return names, values


def noise_by_instance(names: Sequence[str], values: np.ndarray, point: int) -> dict:
    """Input-referred density of every noisy instance at one point (V/rtHz), from `noise ... 1`.

    Each instance's total output density is divided by the gain that the totals
    give, onoise_spectrum over inoise_spectrum. An instance path has the
    dots of the netlist (xdut.xgmin.xmt1).
    """
    row = dict(zip(names, values[point]))
    for total in ("onoise_spectrum", "inoise_spectrum"):
        if total not in row:
            raise ValueError(f"no {total} in the noise plot")
    if not row["inoise_spectrum"] > 0:
        raise ValueError("input-referred noise is not positive")
    gain = row["onoise_spectrum"] / row["inoise_spectrum"]

    power: dict = {}
    for name, density in row.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or NOISE_PART.search(name):
            continue
        if density < 0:
            raise ValueError(f"{name} has negative noise")
        path = re.sub(r"^onoise[._]", "", name)
        parts = path.split(".")
        if parts[0] in ("m", "r", "q", "d") and len(parts) > 1:
            parts = parts[1:-1] if parts[0] == "m" else parts[1:]
        if parts[-1] in ("rbody", "rhead"):
            parts = parts[:-1]
        instance = ".".join(parts)
        power[instance] = power.get(instance, 0.0) + (density / gain) ** 2
    if not power:
        raise ValueError("the noise plot holds no device spectra (noise ... 1 missing?)")
    total = math.sqrt(sum(power.values()))
    if abs(total / row["inoise_spectrum"] - 1) > 0.01:
        raise ValueError(f"device spectra add up to {total:.4g}, not the total {row['inoise_spectrum']:.4g}")
    return {instance: math.sqrt(value) for instance, value in power.items()}


# comparator offset and hysteresis

class Thresholds(NamedTuple):
    offset: float
    hysteresis: float


def threshold(inputs: np.ndarray, decisions: np.ndarray) -> float:
    """Input at which the decisions change from 0 to 1, by the fewest wrong decisions."""
    order = np.argsort(inputs)
    values, ones = inputs[order], decisions[order].astype(int)
    if ones.all() or not ones.any():
        raise ValueError("the decisions do not change over the inputs")
    # wrong decisions for a threshold between values[k-1] and values[k]: ones below, zeros above
    wrong = np.concatenate([[0], np.cumsum(ones)]) + np.concatenate([np.cumsum((1 - ones)[::-1])[::-1], [0]])
    best = np.flatnonzero(wrong == wrong.min())
    cuts = [(values[k - 1] + values[k]) / 2 if 0 < k < len(values) else values[min(k, len(values) - 1)]
            for k in best]
    return float(np.mean(cuts))


def comparator_thresholds(inputs: Sequence[float], decisions: Sequence[int]) -> Thresholds:
    """Offset and hysteresis from a stream of sampled inputs and the decision on each.

    The threshold is found separately after a 0 and after a 1. The offset is
    their mean, and the hysteresis their difference, positive when the
    comparator leans towards its previous decision.
    """
    x = np.asarray(inputs, dtype=float)
    d = np.asarray(decisions, dtype=int)
    if x.shape != d.shape or len(x) < 3:
        raise ValueError("inputs and decisions differ in length, or are too few")
    if not np.all(np.isin(d, (0, 1))):
        raise ValueError("decisions are not 0 or 1")
    after = {previous: threshold(x[1:][d[:-1] == previous], d[1:][d[:-1] == previous]) for previous in (0, 1)}
    return Thresholds((after[0] + after[1]) / 2, after[0] - after[1])
