import math
import subprocess

import pytest

import carrier
from waveform import column, read_wrdata

AMPLITUDE = 10e-3
START = 0.4e-6


def test_pause_starts_on_a_falling_zero_crossing():
    pause_start, pause_end = carrier.pause_times(START, 45)
    before = carrier.carrier_volts(pause_start - 1e-10, AMPLITUDE, START)
    after = carrier.carrier_volts(pause_start + 1e-10, AMPLITUDE, START)
    assert before > 0 > after
    assert pause_end - pause_start == pytest.approx(3e-6)


def test_ringing_continues_the_carriers_fall():
    pause_start, pause_end = carrier.pause_times(START, 45)
    quarter = 1 / carrier.RINGING_HZ / 4
    ringing = carrier.carrier_volts(pause_start + quarter, AMPLITUDE, START, pause_start, pause_end)
    assert ringing == pytest.approx(-0.1 * AMPLITUDE * math.exp(-quarter / 100e-9), rel=1e-9)
    slope = carrier.carrier_volts(pause_start + 1e-10, AMPLITUDE, START, pause_start, pause_end) / 1e-10
    assert slope == pytest.approx(-2 * math.pi * carrier.RINGING_HZ * 0.1 * AMPLITUDE, rel=3e-3)
    late = carrier.carrier_volts(pause_end - 10e-9, AMPLITUDE, START, pause_start, pause_end)
    assert abs(late) < 0.1 * AMPLITUDE * math.exp(-2.9e-6 / 100e-9) * 1.01


def test_slower_decay_rings_longer():
    pause_start, pause_end = carrier.pause_times(START, 45)
    age = 300e-9 + 0.25 / carrier.RINGING_HZ
    short = carrier.carrier_volts(pause_start + age, AMPLITUDE, START, pause_start, pause_end)
    long = carrier.carrier_volts(pause_start + age, AMPLITUDE, START, pause_start, pause_end, tau=500e-9)
    assert long / short == pytest.approx(math.exp(age / 100e-9 - age / 500e-9), rel=1e-6)


def test_carrier_returns_at_its_old_phase_with_overshoot():
    pause_start, pause_end = carrier.pause_times(START, 45)
    moment = pause_end + 5e-9
    phase = 2 * math.pi * carrier.CARRIER_HZ * (pause_end - START)
    expected = AMPLITUDE * math.sin(2 * math.pi * carrier.CARRIER_HZ * (moment - START))
    ring_start = -0.1 * AMPLITUDE * math.sin(2 * math.pi * carrier.RINGING_HZ * (moment - pause_start)) * math.exp(
        -(moment - pause_start) / 100e-9)
    ring_end = 0.1 * AMPLITUDE * math.sin(2 * math.pi * carrier.RINGING_HZ * 5e-9 + phase) * math.exp(-5e-9 / 100e-9)
    got = carrier.carrier_volts(moment, AMPLITUDE, START, pause_start, pause_end)
    assert got == pytest.approx(expected + ring_start + ring_end, rel=1e-9)


def test_sources_are_one_chain_to_ground():
    pause_start, pause_end = carrier.pause_times(START, 5)
    lines = carrier.carrier_sources("Vsource", "source", AMPLITUDE, START, pause_start, pause_end).splitlines()
    assert lines[0].split()[:2] == ["Vsource_0", "source"]
    for line, following in zip(lines, lines[1:]):
        assert line.split()[2] == following.split()[1]
    assert lines[-1].split()[2] == "0"
    assert len(carrier.carrier_sources("Vsource", "source", AMPLITUDE, START).splitlines()) == 1


def test_ngspice_sum_of_sources_is_the_carrier(tmp_path):
    amplitude = 0.1
    start = 0.3e-6
    pause_start, pause_end = carrier.pause_times(start, 5)
    stop = pause_end + 0.4e-6
    deck = "\n".join([
        "* carrier sources",
        carrier.carrier_sources("Vsource", "source", amplitude, start, pause_start, pause_end),
        "Rload source 0 1k",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran 0.1n {stop * 1e9:.1f}n 0 0.1n",
        "wrdata waves.txt v(source)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "carrier.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "carrier.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    waves = read_wrdata(tmp_path / "waves.txt")
    time, volts = column(waves, "time"), column(waves, "source")
    worst = max(abs(value - carrier.carrier_volts(moment, amplitude, start, pause_start, pause_end))
                for moment, value in zip(time, volts) if abs(moment - pause_end) > 0.2e-9)
    assert worst < 0.002 * amplitude
    inside = [value for moment, value in zip(time, volts) if pause_start + 1.5e-6 < moment < pause_end - 0.1e-6]
    assert max(abs(value) for value in inside) < 1e-4 * amplitude
