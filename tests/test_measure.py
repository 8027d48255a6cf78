import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal

from pukres.measure import (average_supply_current, comparator_thresholds, fit_resonance, fs4_tone, in_band_sndr,
                            noise_by_instance,
                            pick_cap_code, pick_q_code, read_ascii_raw,
                            qtune_figures, read_ac, read_tran, rising_edges, sample_before_edges,
                            tone_error_db, tuning_figures)

CASES = Path(__file__).parent / "cases"


def bandpass_modulator(amplitude, count, phase=0.3, frequency=2e6, clock=8e6):
    """First-order sigma-delta with its noise zero at fs/4 (NTF = 1 + z^-2), output +-1."""
    n = np.arange(count)
    x = amplitude * np.cos(2 * np.pi * frequency / clock * n + phase)
    error = np.zeros(count + 2)
    bits = np.empty(count)
    for k in range(count):
        v = x[k] + error[k]
        bits[k] = 1.0 if v >= 0 else -1.0
        error[k + 2] = bits[k] - v
    return bits


def resonance(freq, fc, q, gain=1 + 0.5j, lowpass=False, delay=0.0):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * fc
    numerator = w0 if lowpass else s
    return gain * numerator / (s**2 + w0 / q * s + w0**2) * np.exp(-s * delay)


def db(ratio):
    return 20 * math.log10(ratio)


# fs/4 tone

@pytest.mark.parametrize("amplitude", [0.1, 0.5, 0.8])
@pytest.mark.parametrize("phase", [0.0, 0.3, 2.5])
def test_tone_reads_its_amplitude(amplitude, phase):
    bits = bandpass_modulator(amplitude, 640, phase)
    assert abs(db(fs4_tone((bits + 1) / 2) / amplitude)) < 0.1
    assert abs(db(fs4_tone(bits) / amplitude)) < 0.1


def test_tone_ignores_delay_and_inversion():
    bits = bandpass_modulator(0.5, 641)
    delayed = bits[:-1]
    advanced = bits[1:]
    assert abs(db(fs4_tone(delayed) / fs4_tone(advanced))) < 0.1
    assert abs(db(fs4_tone(-advanced) / 0.5)) < 0.1


def test_tone_window_starts_after_skip():
    # settling part in opposite phase: only the right skip reads the tone
    bits = np.concatenate([bandpass_modulator(0.5, 128, 0.3 + np.pi), bandpass_modulator(0.5, 512, 0.3)])
    assert abs(db(fs4_tone(bits, skip=128) / 0.5)) < 0.1
    assert abs(db(fs4_tone(bits, skip=0) / 0.5)) > 1.0

    # samples after the window must not count
    longer = np.concatenate([bits, -bits[-256:]])
    assert fs4_tone(longer) == fs4_tone(bits)


def test_tone_reads_no_tone_off_carrier():
    n = np.arange(640)
    dc = np.ones(640)
    half_rate = np.where(n % 2 == 0, 1.0, -1.0)
    assert fs4_tone(dc) < 1e-12
    assert fs4_tone(half_rate) < 1e-12


def test_square_at_fs4_reads_root_two():
    # 1, 1, -1, -1 is exactly sqrt(2) cos(pi n / 2 - pi / 4)
    square = np.tile([1.0, 1.0, -1.0, -1.0], 160)
    assert fs4_tone(square) == pytest.approx(math.sqrt(2), rel=1e-9)


def test_tone_error():
    assert tone_error_db(0.5) == pytest.approx(0.0, abs=0.01)
    assert tone_error_db(1.0) == pytest.approx(6.02)
    assert tone_error_db(0.25) == pytest.approx(-6.02, abs=0.01)


def test_tone_rejects_bad_streams():
    with pytest.raises(ValueError):
        fs4_tone(np.zeros(639))
    with pytest.raises(ValueError):
        fs4_tone(np.full(640, 0.5))
    with pytest.raises(ValueError):
        fs4_tone(np.tile([0.0, 1.0, -1.0, 1.0], 160))


# clocked waveforms

PERIOD = 125e-9
FIRST_EDGE = 62.5e-9
EDGE = 200e-12


def clocked_waveform(sequence, vdd=1.8):
    """Clock as in core_tran.inc and a bit that takes sequence[k] at the falling edge before rising edge k + 1."""
    time, clock, bit = [0.0], [0.0], [0.0]
    for k, value in enumerate(sequence):
        rise = FIRST_EDGE + k * PERIOD
        fall = rise + PERIOD / 2
        for t, c in ((rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)):
            time.append(t)
            clock.append(c)
            bit.append(bit[-1])
        # flip-flop output 0.5 ns after the falling edge
        time += [fall + 0.5e-9, fall + 0.7e-9]
        clock += [0.0, 0.0]
        bit += [bit[-1], value * vdd]
    return np.array(time), np.array(clock), np.array(bit)


def test_bits_are_taken_before_the_rising_edge():
    sequence = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, clock, bit = clocked_waveform(sequence)
    edges = FIRST_EDGE + PERIOD * np.arange(1, len(sequence))
    assert list(sample_before_edges(time, bit, clock, edges, 1.8)) == sequence[:-1]


def test_clock_edges_are_found():
    time, clock, _ = clocked_waveform([0] * 6)
    edges = rising_edges(time, clock, 0.9)
    assert edges == pytest.approx(FIRST_EDGE + EDGE / 2 + PERIOD * np.arange(6), abs=1e-15)


def test_sampling_rejects_a_misplaced_clock_or_unsettled_bit():
    sequence = [1, 0, 1, 1, 0, 0, 1, 0]
    time, clock, bit = clocked_waveform(sequence)
    late = FIRST_EDGE + PERIOD * np.arange(1, 6) + PERIOD / 2
    with pytest.raises(ValueError):
        sample_before_edges(time, bit, clock, late, 1.8)
    edges = FIRST_EDGE + PERIOD * np.arange(1, 6)
    with pytest.raises(ValueError):
        sample_before_edges(time, 0.5 * bit + 0.45, clock, edges, 1.8)


def test_average_supply_current_is_time_weighted():
    # 1 mA with a 2 ns triangle of 10 mA more, on uneven steps
    time = np.array([0, 10, 11, 12, 60, 100]) * 1e-9
    current = -np.array([1, 1, 11, 1, 1, 1]) * 1e-3
    assert average_supply_current(time, current, 0.0) == pytest.approx(1.1e-3)
    assert average_supply_current(time, current, 11e-9) == pytest.approx(94e-12 / 89e-9)
    with pytest.raises(ValueError):
        average_supply_current(time, current, 61e-9)


# resonance fit

@pytest.mark.parametrize("q", [3, 30, 400, 5000, -3, -30, -400, -5000])
@pytest.mark.parametrize("lowpass", [False, True])
def test_fit_finds_centre_and_signed_q(q, lowpass):
    fc = 2.013e6
    bandwidth = fc / abs(q)
    freq = np.arange(fc - 20 * bandwidth, fc + 20 * bandwidth, bandwidth / 10)
    freq = freq[freq > 0.05 * fc]
    result = fit_resonance(freq, resonance(freq, fc, q, lowpass=lowpass, delay=20e-9))
    assert result.fc == pytest.approx(fc, rel=1e-3)
    assert result.q == pytest.approx(q, rel=0.02)


def test_fit_sign_follows_phase_slope():
    fc, q = 2e6, 200
    freq = np.linspace(fc * 0.98, fc * 1.02, 401)
    damped = resonance(freq, fc, q)
    assert fit_resonance(freq, damped).q > 0
    assert fit_resonance(freq, np.conj(damped)).q < 0
    assert np.allclose(np.abs(resonance(freq, fc, -q)), np.abs(damped))


def test_fit_on_a_written_file():
    freq, response = read_ac(CASES / "ac_fc2mhz_q50.txt")
    result = fit_resonance(freq, response)
    assert result.fc == pytest.approx(2.0e6, rel=1e-3)
    assert result.q == pytest.approx(50, rel=0.02)


def test_fit_needs_the_peak_inside():
    fc, q = 2e6, 100
    above = np.linspace(fc * 1.01, fc * 1.2, 200)
    below = np.linspace(fc * 0.8, fc * 0.99, 200)
    for freq in (above, below):
        with pytest.raises(ValueError):
            fit_resonance(freq, resonance(freq, fc, q))


# tuning and Q figures

def test_tuning_figures_take_the_worst_step_in_band():
    fc = [2.30e6, 2.20e6, 2.140e6, 2.133e6, 2.128e6, 1.90e6, 1.80e6]
    figures = tuning_figures(fc)
    assert figures.fc_top == 2.30e6
    assert figures.fc_bottom == 1.80e6
    # 2.20 to 2.14 and 1.90 to 1.80 leave the band, 2.128 to 1.90 is in it
    assert figures.step_max == pytest.approx(0.228e6)


@pytest.mark.parametrize("steps", [[3e3, 7e3, 5e3], [5e3, 7e3, 3e3], [7e3, 3e3, 5e3], [3e3, 5e3, 7e3]])
def test_tuning_step_in_any_order(steps):
    fc = 2.05e6 - np.concatenate([[0.0], np.cumsum(steps)])
    assert tuning_figures(dict(enumerate(fc))).step_max == pytest.approx(7e3)


def test_tuning_step_needs_a_pair_in_band():
    with pytest.raises(ValueError):
        tuning_figures([2.5e6, 2.2e6, 1.8e6, 1.7e6])


def test_qtune_figures():
    q = [20, 60, 300, 900, -700, -150]
    figures = qtune_figures(q)
    assert figures.q_max == 900
    # 1/900 to -1/700 counts across zero damping
    assert figures.inv_q_step_max == pytest.approx(max(1 / 20 - 1 / 60, 1 / 900 + 1 / 700, 1 / 60 - 1 / 300))


@pytest.mark.parametrize("order", [1, -1])
def test_qtune_step_and_peak_in_both_orders(order):
    q = {code: value for code, value in zip(range(6)[::order], [25, 80, 250, 2000, -500, -90])}
    expected_steps = [abs(1 / q[code + 1] - 1 / q[code]) for code in range(5)]
    figures = qtune_figures(q)
    assert figures.inv_q_step_max == pytest.approx(max(expected_steps))
    assert figures.q_max == 2000


def test_qtune_without_damped_code():
    assert qtune_figures([-50, -20]).q_max is None


# code picks

@pytest.mark.parametrize("order", [1, -1])
def test_pick_cap_code_nearest_target(order):
    fc = {0: 2.2e6, 1: 2.004e6, 2: 1.997e6, 3: 1.8e6}
    shuffled = dict(list(fc.items())[::order])
    assert pick_cap_code(shuffled) == 2
    assert pick_cap_code(shuffled, target=2.003e6) == 1


def test_pick_q_code_one_step_from_zero():
    inv_q = 0.04 - 0.002 * np.arange(32)
    pick = pick_q_code(inv_q)
    assert pick.zero == pytest.approx(20.0)
    assert pick.code == 19


def test_pick_q_code_skips_a_code_too_close():
    inv_q = 0.0405 - 0.0025 * np.arange(32)
    pick = pick_q_code(inv_q)
    assert pick.zero == pytest.approx(16.2)
    assert pick.code == 15


def test_pick_q_code_order_of_the_table():
    inv_q = {code: 0.031 - 0.0021 * code for code in range(32)}
    assert pick_q_code(dict(reversed(list(inv_q.items())))) == pick_q_code(inv_q)


def test_pick_q_code_without_negative_damping():
    pick = pick_q_code(0.047 - 0.0015 * np.arange(32))
    assert pick.zero is None
    assert pick.code == 30
    assert pick_q_code(0.05 - 0.0015 * np.arange(32)).code == 31


# readers

@pytest.mark.parametrize("name", ["ac_empty.txt", "ac_garbled.txt", "ac_nan.txt",
                                  "ac_two_columns.txt", "ac_truncated.txt"])
def test_bad_ac_files_raise(name):
    with pytest.raises(ValueError):
        read_ac(CASES / name)


def test_missing_file_raises():
    with pytest.raises(OSError):
        read_ac(CASES / "no_such_file.txt")


def test_tran_reader():
    time, values = read_tran(CASES / "tran_bit_clk_idd.txt", 3)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert values[:, 2] == pytest.approx([-1e-4, -5e-4, -3e-4])
    with pytest.raises(ValueError):
        read_tran(CASES / "tran_bit_clk_idd.txt", 2)


# in-band SNDR

def noisy_tone(amplitude, sigma, count, frequency=2.004e6, clock=8e6, seed=3):
    n = np.arange(count)
    noise = np.random.default_rng(seed).normal(0.0, sigma, count)
    return amplitude * np.sin(2 * np.pi * frequency / clock * n + 0.7) + noise


@pytest.mark.parametrize("amplitude,sigma", [(0.5, 0.01), (0.5, 0.1), (0.1, 0.003)])
def test_sndr_of_white_noise(amplitude, sigma):
    # white noise puts 20 kHz / 4 MHz of its power in the band
    expected = 10 * math.log10(amplitude**2 / 2 / (sigma**2 * 20e3 / 4e6))
    stream = noisy_tone(amplitude, sigma, 65536)
    result = in_band_sndr(stream, 2.004e6, 8e6, 2e6, 20e3, 1024, 64512)
    assert abs(result.amplitude / amplitude - 1) < 0.02
    assert abs(result.sndr_db - expected) < 1.0


def test_sndr_counts_an_in_band_spur():
    count = 6144
    n = np.arange(count)
    tone = 0.5 * np.sin(2 * np.pi * 2.004e6 / 8e6 * n)
    spur = 0.005 * np.sin(2 * np.pi * 1.996e6 / 8e6 * n)
    floor = noisy_tone(0.0, 1e-4, count)
    result = in_band_sndr(tone + spur + floor, 2.004e6, 8e6, 2e6, 20e3, 2048, 4096)
    assert abs(result.sndr_db - 40.0) < 0.5
    # the same spur outside the band is not counted
    far = 0.005 * np.sin(2 * np.pi * 2.1e6 / 8e6 * n)
    assert in_band_sndr(tone + far + floor, 2.004e6, 8e6, 2e6, 20e3, 2048, 4096).sndr_db > 60


def test_sndr_reads_bits():
    bits = bandpass_modulator(0.5, 6144)
    result = in_band_sndr((bits + 1) / 2, 2e6, 8e6, 2e6, 20e3, 2048, 4096)
    assert abs(db(result.amplitude / 0.5)) < 0.1
    assert result.sndr_db > 30


def test_sndr_refuses_bad_input():
    with pytest.raises(ValueError):
        in_band_sndr(np.ones(1000), 2.004e6, 8e6, 2e6, 20e3, 2048, 4096)
    garbled = noisy_tone(0.5, 0.01, 6144)
    garbled[3000] = np.nan
    with pytest.raises(ValueError):
        in_band_sndr(garbled, 2.004e6, 8e6, 2e6, 20e3, 2048, 4096)
    with pytest.raises(ValueError):
        in_band_sndr(noisy_tone(0.5, 0.01, 6144), 2.004e6, 8e6, 2e6, 20e3, 2048, 256)
    with pytest.raises(ValueError):
        in_band_sndr(noisy_tone(0.5, 0.01, 6144), 2.05e6, 8e6, 2e6, 20e3, 2048, 4096)


# in-band SNDR against shaped noise of known power

CLOCK = 8e6
CARRIER = 2e6
BAND = 20e3
SETTLE = 2048
WINDOW = 4096
TONE = 0.5
REALIZATIONS = 400

# numerator and denominator in powers of z^-1, zeros at fs/4
SECOND_ORDER = ([1, 0, 1], [1, 0, 0.5])
FOURTH_ORDER = ([1, 0, 2, 0, 1], [1, 0, 0.6, 0, 0.2])


def ntf_power(ntf, frequency):
    inverse_z = np.exp(-2j * np.pi * frequency / CLOCK)
    numerator, denominator = ntf
    return abs(np.polyval(numerator[::-1], inverse_z) / np.polyval(denominator[::-1], inverse_z)) ** 2


def shaped_power(ntf, sigma, low, high):
    """One-sided power from low to high of white noise (deviation sigma) through the NTF."""
    def density(frequency):
        return 2 * sigma**2 / CLOCK * ntf_power(ntf, frequency)
    return integrate.quad(density, low, high, epsabs=0, epsrel=1e-10, limit=400)[0]


class ShapedNoise:
    """Realizations of white noise through the NTF, 0.8 in power like the noise of a 1-bit stream at -6 dBFS."""

    def __init__(self, ntf, seed):
        self.sigma = math.sqrt(0.8 / shaped_power(ntf, 1.0, 0.0, CLOCK / 2))
        self.in_band = shaped_power(ntf, self.sigma, CARRIER - BAND / 2, CARRIER + BAND / 2)
        white = np.random.default_rng(seed).normal(0.0, self.sigma, (REALIZATIONS, SETTLE + WINDOW))
        self.streams = signal.lfilter(*ntf, white, axis=1)


@pytest.fixture(scope="module")
def second_order():
    return ShapedNoise(SECOND_ORDER, seed=11)


@pytest.fixture(scope="module")
def fourth_order():
    return ShapedNoise(FOURTH_ORDER, seed=12)


def sine(amplitude, frequency, phase=0.3):
    return amplitude * np.cos(2 * np.pi * frequency / CLOCK * np.arange(SETTLE + WINDOW) + phase)


def mean_reading(streams, frequency):
    """Mean noise power and mean amplitude over the realizations."""
    results = [in_band_sndr(stream, frequency, CLOCK, CARRIER, BAND, SETTLE, WINDOW) for stream in streams]
    return np.mean([result.noise_power for result in results]), np.mean([result.amplitude for result in results])


def power_db(ratio):
    return 10 * math.log10(ratio)


# One window reads the in-band power of this noise to about 2.5 dB (one sigma), so we hold
# the mean of 400 realizations (0.13 dB) to the known power. The tone fit takes about
# 0.3 dB of the noise with it at 2.004 MHz, where the NTF has no null under the tone.
@pytest.mark.parametrize("frequency", [2.000e6, 2.004e6])
def test_sndr_of_shaped_noise(second_order, frequency):
    noise_power, amplitude = mean_reading(sine(TONE, frequency) + second_order.streams, frequency)
    assert abs(power_db(noise_power / second_order.in_band)) < 0.5
    assert abs(db(amplitude / TONE)) < 0.05


# spur offset from the carrier (Hz) and its power over the in-band noise (dB)
NEAR_EDGE = pytest.mark.xfail(strict=True, reason="4096 clocks resolve 1953 Hz, so a spur 5 kHz beyond the band "
                                                  "edge lies in the window's main lobe around the edge bin")
ABOVE_SIDELOBES = pytest.mark.xfail(strict=True, reason="the window's sidelobes are 66 dB down, so a spur "
                                                        "80 dB above the in-band noise leaks into the band")
OUTSIDE = [pytest.param(15e3, 40, marks=NEAR_EDGE), (-16e3, 40), (-20e3, 60), (40e3, 60),
           pytest.param(-20e3, 80, marks=ABOVE_SIDELOBES)]


@pytest.mark.parametrize("frequency", [2.000e6, 2.004e6])
@pytest.mark.parametrize("offset,level", OUTSIDE)
def test_sndr_leaves_out_a_spur_beyond_the_band(second_order, frequency, offset, level):
    spur = sine(math.sqrt(2 * second_order.in_band * 10 ** (level / 10)), CARRIER + offset, 1.1)
    noise_power, _ = mean_reading(sine(TONE, frequency) + spur + second_order.streams, frequency)
    assert abs(power_db(noise_power / second_order.in_band)) < 0.5


@pytest.mark.parametrize("frequency", [2.000e6, 2.004e6])
@pytest.mark.xfail(strict=True, reason="4096 clocks resolve 1953 Hz, so a spur 3 kHz beyond the band edge "
                                       "lies in the window's main lobe around the edge bin and is partly counted")
def test_sndr_cannot_leave_out_a_spur_at_the_band_edge(second_order, frequency):
    spur = sine(math.sqrt(2 * second_order.in_band * 10 ** (20 / 10)), CARRIER + 13e3, 1.1)
    noise_power, _ = mean_reading(sine(TONE, frequency) + spur + second_order.streams, frequency)
    assert abs(power_db(noise_power / second_order.in_band)) < 0.5


NEAR_TONE = pytest.mark.xfail(strict=True, reason="a spur 3 kHz from the tone lies in its main lobe, "
                                                  "so the fit takes part of it as the tone")
INSIDE = [(2.000e6, -6e3, 10), (2.004e6, -6e3, 10), (2.000e6, -6e3, 30), (2.004e6, -6e3, 30),
          (2.000e6, 7e3, 20), pytest.param(2.004e6, 7e3, 20, marks=NEAR_TONE)]


@pytest.mark.parametrize("frequency,offset,level", INSIDE)
def test_sndr_counts_a_spur_in_the_band(second_order, frequency, offset, level):
    spur_power = second_order.in_band * 10 ** (level / 10)
    spur = sine(math.sqrt(2 * spur_power), CARRIER + offset, 1.1)
    noise_power, _ = mean_reading(sine(TONE, frequency) + spur + second_order.streams, frequency)
    assert abs(power_db(noise_power / (second_order.in_band + spur_power))) < 0.5


@pytest.mark.parametrize("frequency", [2.000e6, 2.004e6])
@pytest.mark.xfail(strict=True, reason="noise rising as the fourth power of the offset is carried into the "
                                       "edge bins by the window's main lobe, 1.2 to 1.4 dB high")
def test_sndr_of_fourth_order_noise(fourth_order, frequency):
    noise_power, _ = mean_reading(sine(TONE, frequency) + fourth_order.streams, frequency)
    assert abs(power_db(noise_power / fourth_order.in_band)) < 0.5


# A 1-bit stream has no known in-band power, so we hold 16 windows of 4096 clocks to one
# window 16 times as long. The stream carries more power just beyond the band edges than
# in the band, and the short windows count part of it (about 2 dB).
@pytest.mark.parametrize("frequency", [2.000e6, 2.004e6])
def test_sndr_of_bits_agrees_with_a_long_window(frequency):
    bits = bandpass_modulator(TONE, SETTLE + 16 * WINDOW, frequency=frequency)
    short = [in_band_sndr(bits, frequency, CLOCK, CARRIER, BAND, SETTLE + k * WINDOW, WINDOW) for k in range(16)]
    long = in_band_sndr(bits, frequency, CLOCK, CARRIER, BAND, SETTLE, 16 * WINDOW)
    assert abs(power_db(np.mean([result.noise_power for result in short]) / long.noise_power)) < 3.0
    assert abs(db(short[0].amplitude / TONE)) < 0.1


# per-device noise

def test_noise_by_instance_groups_and_refers():
    names, values = read_ascii_raw(CASES / "noise_devices_ascii.txt")
    table = noise_by_instance(names, values, 1)
    assert set(table) == {"xdut.xgmin.xmt1", "xdut.xreso.xr1p", "rsp"}
    assert abs(table["xdut.xgmin.xmt1"] - 3e-9) < 1e-12
    assert abs(table["xdut.xreso.xr1p"] - 4e-9) < 1e-12
    assert table["rsp"] == 0


def test_noise_by_instance_refuses_a_short_sum(tmp_path):
    names, values = read_ascii_raw(CASES / "noise_devices_ascii.txt")
    values = values.copy()
    values[1, names.index("onoise_r.xdut.xreso.xr1p.rbody")] = 0
    with pytest.raises(ValueError):
        noise_by_instance(names, values, 1)
    with pytest.raises(ValueError):
        noise_by_instance(names[:2], values[:, :2], 1)


def test_read_ascii_raw_refuses_garbage(tmp_path):
    truncated = tmp_path / "short.raw"
    truncated.write_text("\n".join((CASES / "noise_devices_ascii.txt").read_text().splitlines()[:-3]))
    with pytest.raises(ValueError):
        read_ascii_raw(truncated)
    with pytest.raises(ValueError):
        read_ascii_raw(CASES / "ac_garbled.txt")


# comparator offset and hysteresis

def toy_comparator(inputs, offset, hysteresis):
    decisions, previous = [], 0
    for value in inputs:
        # after a 1 the threshold drops by the hysteresis
        level = offset + (hysteresis / 2 if previous == 0 else -hysteresis / 2)
        previous = int(value > level)
        decisions.append(previous)
    return decisions


@pytest.mark.parametrize("offset,hysteresis", [(0.5e-3, 0.5e-3), (-1.2e-3, 0.0), (0.0, -0.5e-3), (1.5e-3, 1.0e-3)])
def test_comparator_thresholds_of_a_known_comparator(offset, hysteresis):
    # a slow envelope on a carrier at 0.3 of the clock, as in benches/comparator_offset.sp
    n = np.arange(300)
    inputs = 6e-3 * np.sin(2 * np.pi * n / 300) * np.sin(0.6 * np.pi * n + 0.3)
    result = comparator_thresholds(inputs, toy_comparator(inputs, offset, hysteresis))
    assert abs(result.offset - offset) < 0.15e-3
    assert abs(result.hysteresis - hysteresis) < 0.2e-3


def test_comparator_thresholds_refuse_what_cannot_be_judged():
    with pytest.raises(ValueError):
        comparator_thresholds([1e-3, 2e-3, 3e-3, 4e-3], [1, 1, 1, 1])
    with pytest.raises(ValueError):
        comparator_thresholds([1e-3, 2e-3, 3e-3], [0, 1, 2])
    with pytest.raises(ValueError):
        comparator_thresholds([1e-3, 2e-3], [0, 1, 0])
