import math

import pytest

import carrier

AMPLITUDE = 10e-3
START = 0.4e-6


def test_pause_starts_on_a_falling_zero_crossing():
    pause_start, pause_end = carrier.pause_times(START, 45)
    before = carrier.carrier_volts(pause_start - 1e-10, AMPLITUDE, START)
    after = carrier.carrier_volts(pause_start + 1e-10, AMPLITUDE, START)
    assert before > 0 > after
    assert pause_end - pause_start == pytest.approx(3e-6)


def test_pause_holds_only_ringing():
    pause_start, pause_end = carrier.pause_times(START, 45)
    quarter = 1 / carrier.RINGING_HZ / 4
    ringing = carrier.carrier_volts(pause_start + quarter, AMPLITUDE, START, pause_start, pause_end)
    assert ringing == pytest.approx(0.1 * AMPLITUDE * math.exp(-quarter / 100e-9), rel=1e-9)
    late = carrier.carrier_volts(pause_end - 10e-9, AMPLITUDE, START, pause_start, pause_end)
    assert abs(late) < 0.1 * AMPLITUDE * math.exp(-2.9e-6 / 100e-9) * 1.01


def test_carrier_returns_in_phase_with_ringing():
    pause_start, pause_end = carrier.pause_times(START, 45)
    moment = pause_end + 5e-9
    expected = AMPLITUDE * math.sin(2 * math.pi * carrier.CARRIER_HZ * (moment - START))
    ring_start = 0.1 * AMPLITUDE * math.sin(2 * math.pi * carrier.RINGING_HZ * (moment - pause_start)) * math.exp(
        -(moment - pause_start) / 100e-9)
    ring_end = 0.1 * AMPLITUDE * math.sin(2 * math.pi * carrier.RINGING_HZ * 5e-9) * math.exp(-5e-9 / 100e-9)
    got = carrier.carrier_volts(moment, AMPLITUDE, START, pause_start, pause_end)
    assert got == pytest.approx(expected + ring_start + ring_end, rel=1e-9)


def test_pwl_is_zero_before_start_and_keeps_the_step():
    pause_start, pause_end = carrier.pause_times(START, 5)
    points = carrier.pwl_points(AMPLITUDE, START, pause_end + 0.2e-6, pause_start, pause_end)
    times = [moment for moment, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert all(volts == 0 for moment, volts in points if moment < START)
    peak = max(abs(volts) for moment, volts in points if START <= moment < pause_start)
    assert peak == pytest.approx(AMPLITUDE, rel=0.01)
    assert pause_end in times
    source = carrier.pwl_source("Vsource", "source", points)
    assert source.startswith("Vsource source 0 pwl(") and source.rstrip().endswith(")")
