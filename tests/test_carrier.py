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


def simulate(tmp_path, sources, stop):
    deck = "\n".join([
        "* carrier sources",
        sources,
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
    return column(waves, "time"), column(waves, "source")


def test_ngspice_sum_of_sources_is_the_carrier(tmp_path):
    amplitude = 0.1
    start = 0.3e-6
    pause_start, pause_end = carrier.pause_times(start, 5)
    stop = pause_end + 0.4e-6
    time, volts = simulate(tmp_path, carrier.carrier_sources("Vsource", "source", amplitude, start, pause_start,
                                                             pause_end), stop)
    worst = max(abs(value - carrier.carrier_volts(moment, amplitude, start, pause_start, pause_end))
                for moment, value in zip(time, volts) if abs(moment - pause_end) > 0.2e-9)
    assert worst < 0.002 * amplitude
    inside = [value for moment, value in zip(time, volts) if pause_start + 1.5e-6 < moment < pause_end - 0.1e-6]
    assert max(abs(value) for value in inside) < 1e-4 * amplitude


def test_rising_pause_starts_on_a_rising_crossing():
    pause_start, _ = carrier.pause_times(START, 45, rising=True)
    assert carrier.carrier_volts(pause_start - 1e-10, AMPLITUDE, START) < 0 < carrier.carrier_volts(
        pause_start + 1e-10, AMPLITUDE, START)


def test_reply_lowers_the_carrier_in_alternate_subcarrier_halves():
    reply_start, reply_end = 1e-6, 3e-6
    half = 0.5 / carrier.SUBCARRIER_HZ
    moment = reply_start + 0.25 * half + 1 / carrier.CARRIER_HZ / 4 - ((reply_start - START) % (1 / carrier.CARRIER_HZ))
    loaded = carrier.reply_volts(moment, AMPLITUDE, START, reply_start, reply_end, 0.5)
    assert loaded == pytest.approx(-0.5 * carrier.carrier_volts(moment, AMPLITUDE, START), rel=1e-9)
    assert carrier.reply_volts(moment + half, AMPLITUDE, START, reply_start, reply_end, 0.5) == 0.0
    assert carrier.reply_volts(reply_end + 0.25 * half, AMPLITUDE, START, reply_start, reply_end, 0.5) == 0.0
    assert carrier.SUBCARRIER_HZ == pytest.approx(847.5e3)


def test_ngspice_reply_source(tmp_path):
    amplitude, start = 0.1, 0.2e-6
    reply_start, reply_end = 0.5e-6, 2.0e-6
    sources = "\n".join([carrier.reply_source("Breply", "source", "carrier", amplitude, start, reply_start, reply_end, 0.5),
                         carrier.carrier_sources("Vsource", "carrier", amplitude, start)])
    time, volts = simulate(tmp_path, sources, 2.4e-6)
    expected = [carrier.carrier_volts(moment, amplitude, start)
                + carrier.reply_volts(moment, amplitude, start, reply_start, reply_end, 0.5) for moment in time]
    edges = [reply_start + index * 0.5 / carrier.SUBCARRIER_HZ for index in range(4)] + [reply_end]
    worst = max(abs(value - reference) for moment, value, reference in zip(time, volts, expected)
                if min(abs(moment - edge) for edge in edges) > 0.3e-9)
    assert worst < 0.002 * amplitude
