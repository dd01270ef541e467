"""Known answers for the project's measurements."""

import math

import numpy as np
import pytest

from livarix import measure
from livarix.measure import MeasureError


def uneven_time(stop, points=20000, seed=5):
    """Simulator-like time points: sorted, with steps that vary tenfold."""
    steps = np.random.default_rng(seed).uniform(1, 10, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


# Fourier component

def test_fourier_finds_amplitude_and_phase():
    t = uneven_time(32e-9)
    v = 0.3 * np.cos(2 * math.pi * 250e6 * t + 0.7) + 0.05 * np.cos(2 * math.pi * 31.25e6 * t)
    value = measure.fourier(t, v, 250e6, 0, 32e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_gain_is_output_over_reference():
    t = uneven_time(64e-9)
    pin = 0.02 * np.sin(2 * math.pi * 250e6 * t)
    out = 0.01 * np.sin(2 * math.pi * 31.25e6 * t + 1.0)
    assert measure.gain_db(t, out, pin, 31.25e6, 250e6, 0, 64e-9) == pytest.approx(-6.0206, abs=0.01)
    assert measure.gain_db(t, pin, out, 250e6, 31.25e6, 0, 64e-9) == pytest.approx(6.0206, abs=0.01)


def test_fourier_reads_its_own_window_only():
    # a different tone and a DC level before the window must not count
    t = uneven_time(50e-9) + 3e-9
    late = t >= 13e-9
    v = np.where(late, 0.3 * np.cos(2 * math.pi * 250e6 * t + 0.7), 1.0 + np.cos(2 * math.pi * 250e6 * t - 1.0))
    value = measure.fourier(t, v, 250e6, 13e-9, 45e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_fourier_refuses_partial_periods_and_bad_windows():
    t = uneven_time(32e-9)
    v = np.sin(2 * math.pi * 100e6 * t)
    with pytest.raises(MeasureError):
        measure.fourier(t, v, 100e6, 0, 31e-9 + 0.5e-9)
    with pytest.raises(MeasureError):
        measure.fourier(t, v, 100e6, 0, 40e-9)
    with pytest.raises(MeasureError):
        measure.fourier(t, v[:-1], 100e6, 0, 30e-9)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.fourier(t, garbled, 100e6, 0, 30e-9)


def test_gain_needs_a_reference_and_an_output():
    t = uneven_time(64e-9)
    tone = 0.01 * np.sin(2 * math.pi * 31.25e6 * t)
    for out, ref in ((tone, np.zeros_like(t)), (np.zeros_like(t), tone)):
        with pytest.raises(MeasureError):
            measure.gain_db(t, out, ref, 31.25e6, 31.25e6, 0, 64e-9)


# runs with the source inverted

IF = 31.25e6
RF = 281.25e6


def mixer_run(phase, signal=0.02, fixed=0.005, pin=0.025, seed=1, stop=54e-9):
    """A mixer output whose signal follows the source phase and whose fixed tone does not."""
    t = uneven_time(stop, 40000, seed)
    sign = 1.0 if phase == 0 else -1.0
    out = sign * signal * np.cos(2 * math.pi * IF * t + 0.4) + fixed * np.cos(2 * math.pi * IF * t - 1.1)
    out += 0.03 * np.cos(2 * math.pi * 4 * IF * t) + np.where(t < 10e-9, 0.2, 0.0)
    ref = sign * pin * np.sin(2 * math.pi * RF * t) + 0.002 * np.sin(2 * math.pi * 1e9 * t)
    return t, out, ref


def test_inverted_pair_splits_signal_and_fixed_parts():
    first, second = mixer_run(0, seed=1), mixer_run(180, seed=2)
    signal, fixed = measure.inverted_pair(first[:2], second[:2], IF, 22e-9, 54e-9)
    assert abs(signal) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(signal) == pytest.approx(0.4, abs=1e-3)
    assert abs(fixed) == pytest.approx(0.005, rel=1e-3)
    assert np.angle(fixed) == pytest.approx(-1.1, abs=1e-3)


def test_pair_gain_and_fixed_tone_of_known_runs():
    # gain 0.02 / 0.025, fixed tone 0.005 / 0.02
    for first, second in ((mixer_run(0, seed=1), mixer_run(180, seed=2)), (mixer_run(180, seed=2), mixer_run(0, seed=1))):
        assert measure.pair_gain_db(first, second, IF, RF, 22e-9, 54e-9) == pytest.approx(-1.938, abs=0.01)
        assert measure.fixed_tone_dbc(first[:2], second[:2], IF, 22e-9, 54e-9) == pytest.approx(-12.041, abs=0.01)


def test_fixed_tone_above_the_signal_is_positive():
    first = mixer_run(0, signal=0.004, fixed=0.012, seed=3)
    second = mixer_run(180, signal=0.004, fixed=0.012, seed=4)
    assert measure.fixed_tone_dbc(first[:2], second[:2], IF, 22e-9, 54e-9) == pytest.approx(9.542, abs=0.01)
    assert measure.pair_gain_db(first, second, IF, RF, 22e-9, 54e-9) == pytest.approx(-15.918, abs=0.01)


def test_pair_needs_an_inverted_source():
    with pytest.raises(MeasureError):
        measure.pair_gain_db(mixer_run(0, seed=1), mixer_run(0, seed=2), IF, RF, 22e-9, 54e-9)


def test_pair_refuses_a_short_or_garbled_run():
    first, second = mixer_run(0, seed=1), mixer_run(180, seed=2, stop=40e-9)
    with pytest.raises(MeasureError):
        measure.pair_gain_db(first, second, IF, RF, 22e-9, 54e-9)
    t, out, ref = mixer_run(180, seed=2)
    out = out.copy()
    out[5000] = np.nan
    with pytest.raises(MeasureError):
        measure.fixed_tone_dbc(first[:2], (t, out), IF, 22e-9, 54e-9)


# port waves

def port(t, freqs, gammas, z0=50.0):
    """Port voltage and current for a source of 0.1 V a tone through z0 into loads of reflection gamma."""
    volts = np.zeros_like(t)
    amps = np.zeros_like(t)
    for freq, gamma in zip(freqs, gammas):
        wave = 0.1 * np.exp(2j * math.pi * freq * t) / 2
        volts += np.real(wave * (1 + gamma))
        amps += np.real(wave * (1 - gamma) / z0)
    return volts, amps


def test_reflection_of_known_loads():
    t = uneven_time(32e-9, 60000)
    freqs = [125e6, 1875e6]
    volts, amps = port(t, freqs, [0.1, 0.5j])
    found = measure.reflection(t, volts, amps, freqs, 0, 32e-9)
    assert found[0] == pytest.approx(-20.0, abs=0.05)
    assert found[1] == pytest.approx(-6.02, abs=0.05)


def test_reflection_sign_of_current_matters():
    t = uneven_time(32e-9, 60000)
    volts, amps = port(t, [500e6], [0.2])
    assert measure.reflection(t, volts, amps, [500e6], 0, 32e-9)[0] == pytest.approx(-13.98, abs=0.05)
    # a current taken out of the port instead of into it swaps the waves
    assert measure.reflection(t, volts, -amps, [500e6], 0, 32e-9)[0] == pytest.approx(13.98, abs=0.05)


def test_worst_reflection_in_both_orders():
    t = uneven_time(32e-9, 60000)
    for gammas in ([0.1, 0.45], [0.45, 0.1]):
        volts, amps = port(t, [250e6, 1500e6], gammas)
        assert max(measure.reflection(t, volts, amps, [250e6, 1500e6], 0, 32e-9)) == pytest.approx(20 * math.log10(0.45), abs=0.05)


def test_worst_reflection_is_picked_in_both_orders():
    t = uneven_time(32e-9, 60000)
    for gammas, worst in (([0.1, 0.45], 1500e6), ([0.45, 0.1], 250e6)):
        volts, amps = port(t, [250e6, 1500e6], gammas)
        value, where = measure.worst_reflection(t, volts, amps, [250e6, 1500e6], 0, 32e-9)
        assert value == pytest.approx(20 * math.log10(0.45), abs=0.05)
        assert where == worst


def test_reflection_needs_a_tone():
    t = uneven_time(32e-9)
    volts, amps = port(t, [500e6], [0.2])
    with pytest.raises(MeasureError):
        measure.reflection(t, volts, amps, [750e6], 0, 32e-9)


# power

def test_mean_power():
    t = uneven_time(10e-9)
    amps = 5e-3 + 2e-3 * np.sin(2 * math.pi * 1e9 * t)
    assert measure.mean_power(t, np.full_like(t, 1.2), amps, 0, 10e-9) == pytest.approx(6e-3, rel=1e-3)


def test_mean_power_reads_its_own_window_only():
    # a start-up surge before the window must not count, and volts and amps both matter
    t = uneven_time(30e-9) + 1e-9
    amps = np.where(t < 12e-9, 40e-3, 5e-3) + 2e-3 * np.sin(2 * math.pi * 1e9 * t)
    volts = np.where(t < 12e-9, 0.6, 1.2)
    assert measure.mean_power(t, volts, amps, 12e-9, 30e-9) == pytest.approx(6e-3, rel=1e-3)
    assert measure.mean_power(t, volts, 2 * amps, 12e-9, 30e-9) == pytest.approx(12e-3, rel=1e-3)


def test_mean_power_interpolates_the_window_ends():
    # 1 A to 1 s, rising to 3 A at 2 s: 3.25 J from 0.5 to 2.25 s at 1 V
    t = np.array([0.0, 1.0, 2.0, 3.0])
    amps = np.array([1.0, 1.0, 3.0, 3.0])
    assert measure.mean_power(t, np.ones(4), amps, 0.5, 2.25) == pytest.approx(3.25 / 1.75, rel=1e-9)


def test_mean_power_refuses_garbled_or_short_input():
    t = uneven_time(10e-9)
    volts, amps = np.full_like(t, 1.2), np.full_like(t, 5e-3)
    for bad in (volts, amps):
        garbled = bad.copy()
        garbled[50] = np.nan
        with pytest.raises(MeasureError):
            measure.mean_power(t, garbled if bad is volts else volts, garbled if bad is amps else amps, 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(t, volts[:-1], amps[:-1], 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(t, volts, amps[:-1], 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(t, volts, amps, 2e-9, 12e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(t, volts, amps, -1e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(t, volts, amps, 5e-9, 5e-9)


# trim step and weight error

def trim_records(step_fraction=0.002, common=0.0, mid=1.5e-12, c_s=1.2e-12, volts=0.2):
    """V(s) and V(b) of a sampler whose trim adds a known capacitance per code to C_SH."""
    lsb = step_fraction * mid
    records = []
    for trim in (0, 32, 63):
        vsb = 31 / 31 * c_s * volts / (mid + (trim - 32) * lsb)
        records.append(("+31", trim, common + vsb / 2, common - vsb / 2))
    return records


def test_trim_step_from_known_capacitance():
    # 3 fF on 1.5 pF is 0.2% a code
    assert measure.trim_step_pct(trim_records()) == pytest.approx(0.2, rel=0.02)
    assert measure.trim_step_pct(trim_records(step_fraction=0.001)) == pytest.approx(0.1, rel=0.02)


def test_trim_step_reads_the_difference_not_one_node():
    # a common-mode term that does not follow the trim must not move the step
    assert measure.trim_step_pct(trim_records(common=0.05)) == pytest.approx(0.2, rel=0.02)


def test_trim_step_sign_follows_the_capacitance():
    flipped = [(code, 63 - trim if trim != 32 else 32, vs, vb) for code, trim, vs, vb in trim_records()]
    assert measure.trim_step_pct(flipped) == pytest.approx(-0.2, rel=0.02)


def test_trim_step_needs_every_code():
    with pytest.raises(MeasureError):
        measure.trim_step_pct(trim_records()[:2])
    with pytest.raises(MeasureError):
        measure.trim_step_pct(trim_records() + trim_records()[:1])


def weight_records(bent=None, lsb=5e-3, offset=0.0):
    """Ideal weights with some codes moved by a given number of slice weights."""
    bent = bent or {}
    records = []
    for word in [f"-{m}" for m in range(32)] + [f"+{m}" for m in range(32)]:
        sign, magnitude = measure.signed_code(word)
        vsb = (magnitude + sign * bent.get(word, 0.0)) * lsb + offset
        records.append((word, 32, 0.1 + vsb / 2, 0.1 - vsb / 2))
    return records


def test_weight_error_of_straight_weights_is_zero():
    assert measure.weight_error_lsb(weight_records()) == pytest.approx(0.0, abs=1e-9)


def test_weight_error_of_one_bent_code():
    assert measure.weight_error_lsb(weight_records({"+10": 0.5})) == pytest.approx(0.5, abs=0.02)


def test_weight_error_worst_in_both_orders():
    assert measure.weight_error_lsb(weight_records({"-20": 0.4, "+25": -0.7})) == pytest.approx(0.7, abs=0.05)
    assert measure.weight_error_lsb(weight_records({"-20": -0.7, "+25": 0.4})) == pytest.approx(0.7, abs=0.05)


def test_plus_and_minus_zero_differ_by_an_offset():
    # charge that reaches s - b whatever the magnitude flips with the sign swap
    assert measure.weight_error_lsb(weight_records(offset=1.5e-3)) == pytest.approx(0.3, abs=0.02)


def test_weight_error_needs_every_code():
    records = weight_records()
    with pytest.raises(MeasureError):
        measure.weight_error_lsb([record for record in records if record[0] != "-0"])
    with pytest.raises(MeasureError):
        measure.weight_error_lsb(records + records[:1])
    with pytest.raises(MeasureError):
        measure.signed_code("+32")
    with pytest.raises(MeasureError):
        measure.signed_code("x3")


def test_signed_code_takes_one_sign_at_most():
    assert measure.signed_code("-0") == (-1, 0)
    assert measure.signed_code("+0") == (1, 0)
    assert measure.signed_code("17") == (1, 17)
    assert measure.signed_code(" -31 ") == (-1, 31)
    for word in ("+-3", "-+3", "--3", "++3", "3-", "+", "", "- 3", "3.0"):
        with pytest.raises(MeasureError):
            measure.signed_code(word)


# Phase order of the clock generator

PERIOD = 250e-12
VDD = 1.08


def phase_waves(order=(0, 1, 2, 3), step=PERIOD, width=200e-12, stop=8e-9, peaks=(VDD,) * 4, edge=30e-12):
    """Four trapezoid phases: the k-th high in turn takes order[k], one step apart, each width wide at half height."""
    t = uneven_time(stop, points=40000)
    waves = [np.zeros_like(t) for _ in range(4)]
    slot, start = 0, 0.0
    while start < stop:
        phase = order[slot % 4]
        rise, fall = start - edge / 2, start + width - edge / 2
        ramp = np.clip((t - rise) / edge, 0, 1) * np.clip((fall + edge - t) / edge, 0, 1)
        waves[phase] = np.maximum(waves[phase], peaks[phase] * ramp)
        slot, start = slot + 1, start + step
    return t, waves


def divided(t, waves):
    return measure.divides(measure.phase_rotation(t, waves, VDD, 4e-9, PERIOD))


def test_phases_in_order_divide():
    # the step into the slot that holds the start is not counted
    t, waves = phase_waves()
    assert measure.phase_rotation(t, waves, VDD, 4e-9, PERIOD) == (15, 16, 0)
    assert divided(t, waves)


def test_phases_out_of_order_do_not_divide():
    t, waves = phase_waves(order=(0, 3, 2, 1))
    steps, expected, faults = measure.phase_rotation(t, waves, VDD, 4e-9, PERIOD)
    assert faults >= 15 and not divided(t, waves)
    t, waves = phase_waves(order=(0, 2, 1, 3))
    assert not divided(t, waves)


def test_a_slow_count_does_not_divide():
    # a step every 312.5 ps is a divide by five
    t, waves = phase_waves(step=1.25 * PERIOD, width=250e-12)
    steps, expected, faults = measure.phase_rotation(t, waves, VDD, 4e-9, PERIOD)
    assert expected == 16 and 11 <= steps <= 13
    assert not divided(t, waves)
    # half the rate: every step takes two periods
    t, waves = phase_waves(step=2 * PERIOD, width=400e-12)
    assert measure.phase_rotation(t, waves, VDD, 4e-9, PERIOD)[2] >= 7


def test_overlapping_phases_do_not_divide():
    t, waves = phase_waves(width=280e-12)
    assert measure.phase_rotation(t, waves, VDD, 4e-9, PERIOD)[2] == 16
    assert not divided(t, waves)


def test_a_phase_below_half_supply_is_a_missed_step():
    t, waves = phase_waves(peaks=(VDD, VDD, 0.45 * VDD, VDD))
    assert not divided(t, waves)
    t, waves = phase_waves(peaks=(VDD, VDD, 0.6 * VDD, VDD))
    assert divided(t, waves)


def test_lowest_peak_in_both_orders():
    t, waves = phase_waves(peaks=(1.0, 0.8, 1.1, 0.9))
    assert measure.lowest_peak(t, waves, 4e-9) == pytest.approx(0.8, abs=1e-3)
    t, waves = phase_waves(peaks=(0.9, 1.1, 1.0, 0.7))
    assert measure.lowest_peak(t, waves, 4e-9) == pytest.approx(0.7, abs=1e-3)


def test_phase_order_refuses_garbled_input():
    t, waves = phase_waves()
    with pytest.raises(MeasureError):
        measure.phase_rotation(t, waves[:3], VDD, 4e-9, PERIOD)
    with pytest.raises(MeasureError):
        measure.phase_rotation(t, waves, VDD, 7.5e-9, PERIOD)
    with pytest.raises(MeasureError):
        measure.phase_rotation(t, waves, 0.0, 4e-9, PERIOD)
    broken = [wave.copy() for wave in waves]
    broken[1][100] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_rotation(t, broken, VDD, 4e-9, PERIOD)
    with pytest.raises(MeasureError):
        measure.lowest_peak(t, [], 4e-9)


def test_divides_reads_steps_and_faults():
    assert measure.divides((15, 16, 0)) and measure.divides((16, 16, 0)) and measure.divides((17, 16, 0))
    assert not measure.divides((14, 16, 0)) and not measure.divides((18, 16, 0))
    assert not measure.divides((16, 16, 1))


def test_duty_range_keeps_to_the_duties_next_to_50():
    assert measure.duty_range({40: False, 45: True, 50: True, 55: True, 60: False}) == (45, 55)
    assert measure.duty_range({44: True, 46: False, 48: True, 50: True, 52: True, 54: False, 56: True}) == (48, 52)
    assert measure.duty_range({48: False, 50: True, 52: True, 54: True}) == (50, 54)
    assert measure.duty_range({46: True, 48: True, 50: True, 52: False}) == (46, 50)
    assert measure.duty_range({48: True, 50: False, 52: True}) is None
    with pytest.raises(MeasureError):
        measure.duty_range({48: True, 52: True})
