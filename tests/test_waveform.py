import math

import pytest

from waveform import (CARRIER_HZ, CARRIER_PERIOD, MeasureError, crossings, error_pct, hold_clock_figures,
                      hold_enable_figures, hold_figures, mean_between, mean_frequency, read_wrdata, reply_figures,
                      worst_period_deviation_pct)

VDD = 1.8


def square(edges_up, stop, step=0.2e-9, rise=0.4e-9):
    """A clock that rises at each of edges_up (crossing VDD/2 there) and falls half a period later."""
    time, volts = [], []
    moment = 0.0
    ups = list(edges_up)
    while moment <= stop:
        level = 0.0
        for index, up in enumerate(ups):
            down = up + (ups[index + 1] - up) / 2 if index + 1 < len(ups) else up + CARRIER_PERIOD / 2
            if up - rise / 2 <= moment < down + rise / 2:
                level = min(1.0, (moment - (up - rise / 2)) / rise) * min(1.0, (down + rise / 2 - moment) / rise)
                break
        time.append(moment)
        volts.append(level * VDD)
        moment += step
    return time, volts


# EDGES
def test_crossings_of_a_sine_fall_at_known_times():
    time = [index * 1e-10 for index in range(2001)]
    volts = [math.sin(2 * math.pi * 1e7 * moment) for moment in time]
    rising = crossings(time, volts, 0.5, rising=True)
    falling = crossings(time, volts, 0.5, rising=False)
    assert rising[0] == pytest.approx(math.asin(0.5) / (2 * math.pi * 1e7), abs=2e-12)
    assert falling[0] == pytest.approx((math.pi - math.asin(0.5)) / (2 * math.pi * 1e7), abs=2e-12)
    assert len(rising) == 2 and len(falling) == 2


def test_mean_frequency_and_error_catch_small_offsets():
    period = CARRIER_PERIOD / 1.003
    edges = [index * period for index in range(30)]
    assert error_pct(mean_frequency(edges, -0.3 * period, 29.2 * period)) == pytest.approx(0.3, abs=1e-6)
    doubled = [index * period * 2 for index in range(30)]
    assert error_pct(mean_frequency(doubled, -0.3 * period, 58.5 * period)) == pytest.approx(
        abs(1.003 / 2 - 1) * 100, abs=1e-6)


def test_steady_clock_reads_the_same_wherever_the_window_falls():
    edges = [index * CARRIER_PERIOD for index in range(40)]
    for lead in (0.0, 0.01, 0.5, 0.99):
        start = (20 - lead) * CARRIER_PERIOD
        assert mean_frequency(edges, start, start + 10 * CARRIER_PERIOD) == pytest.approx(CARRIER_HZ, rel=1e-9)


def test_mean_frequency_counts_a_clock_stopped_at_either_end():
    # Ten periods with edges half a period in from each end; seven edges missing before the end leave
    # 2 cycles between the edges found, half a cycle before them and at most one after: 3.5 cycles.
    edges = [(index + 0.5) * CARRIER_PERIOD for index in range(10)]
    window = (0.0, 10 * CARRIER_PERIOD)
    assert mean_frequency(edges, *window) == pytest.approx(CARRIER_HZ, rel=1e-9)
    assert error_pct(mean_frequency(edges[:3], *window)) == pytest.approx(65.0, abs=1e-6)
    assert error_pct(mean_frequency(edges[7:], *window)) == pytest.approx(65.0, abs=1e-6)
    # Five missing at the start and two at the end: 2 + 1 + 1 cycles.
    assert error_pct(mean_frequency(edges[5:8], *window)) == pytest.approx(60.0, abs=1e-6)


def test_mean_frequency_needs_a_clock():
    with pytest.raises(MeasureError):
        mean_frequency([1e-9], 0, 1)
    with pytest.raises(MeasureError):
        mean_frequency([], 0, 1)
    with pytest.raises(MeasureError):
        mean_frequency([2e-9, 3e-9], 0, 1e-9)


def test_worst_period_is_picked_in_both_orders():
    long_first = [0, CARRIER_PERIOD * 1.04, CARRIER_PERIOD * (1.04 + 0.98)]
    short_first = [0, CARRIER_PERIOD * 0.98, CARRIER_PERIOD * (0.98 + 1.04)]
    assert worst_period_deviation_pct(long_first, 0, long_first[-1]) == pytest.approx(4.0, abs=1e-9)
    assert worst_period_deviation_pct(short_first, 0, short_first[-1]) == pytest.approx(4.0, abs=1e-9)
    shortest_first = [0, CARRIER_PERIOD * 0.94, CARRIER_PERIOD * (0.94 + 1.02)]
    assert worst_period_deviation_pct(shortest_first, 0, shortest_first[-1]) == pytest.approx(6.0, abs=1e-9)


def test_period_deviation_counts_a_stopped_end():
    edges = [(index + 0.5) * CARRIER_PERIOD for index in range(10)]
    window = (0.0, 10 * CARRIER_PERIOD)
    assert worst_period_deviation_pct(edges, *window) == pytest.approx(0.0, abs=1e-9)
    # Seven edges missing before the end: 7.5 periods from the last edge to the end.
    assert worst_period_deviation_pct(edges[:3], *window) == pytest.approx(650.0, abs=1e-6)
    # Gaps of 3.5 periods at the start and 5.5 at the end, and the reverse.
    assert worst_period_deviation_pct(edges[3:5], *window) == pytest.approx(450.0, abs=1e-6)
    assert worst_period_deviation_pct(edges[5:7], *window) == pytest.approx(450.0, abs=1e-6)


def test_mean_between_a_ramp():
    time = [0.0, 1.0, 2.0]
    volts = [0.0, 1.0, 2.0]
    assert mean_between(time, volts, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        mean_between(time, volts, 1.5, 3.0)


# HOLD FIGURES
PAUSE_START = 3.0e-6 + 0.5 * CARRIER_PERIOD
PAUSE_END = PAUSE_START + 3e-6
STOPPED = (PAUSE_END - 7 * CARRIER_PERIOD, PAUSE_END)


def hold_case(pause_error=0.002, enable_delay=20e-9, return_periods=9.0, early_rise=None, offset=1e-3,
              lock_error=0.0, late_error=None, missing=None):
    """A hold run. The clock is lock_error fast before the pause and pause_error fast in it, or late_error
    fast in its last twelve periods where given; with no errors its edges fall half a period before the
    pause's end and every period before that. Edges inside missing (start, stop) are left out."""
    pause_start, pause_end = PAUSE_START, PAUSE_END
    stop = pause_end + 1e-6
    edges, moment = [], pause_end - 80.5 * CARRIER_PERIOD
    while moment < stop:
        if missing is None or not missing[0] < moment < missing[1]:
            edges.append(moment)
        error = 0.0
        if moment < pause_start:
            error = lock_error
        elif moment < pause_end:
            late = late_error is not None and moment >= pause_end - 12 * CARRIER_PERIOD
            error = late_error if late else pause_error
        moment += CARRIER_PERIOD / (1 + error)
    time, clock = square(edges, stop)
    fall = pause_start + enable_delay
    rise = pause_end + return_periods * CARRIER_PERIOD

    def enable_at(moment):
        high = moment < fall or moment >= rise
        if early_rise is not None and early_rise <= moment < early_rise + 20e-9:
            high = True
        return VDD if high else 0.0

    waves = {
        "time": time,
        "v(clkout)": clock,
        "v(enable)": [enable_at(moment) for moment in time],
        "v(xdut.vctrl)": [0.9 + offset for _ in time],
        "v(xdut.xfilter.c1)": [0.9 for _ in time],
    }
    return waves, pause_start, pause_end


def test_hold_figures_known_answers():
    waves, start, end = hold_case()
    figures = hold_figures(waves, start, end, VDD, gain_hz_per_v=30e6)
    assert figures["pause_error_pct"] == pytest.approx(0.2, abs=0.005)
    assert figures["lock_error_pct"] == pytest.approx(0.0, abs=0.005)
    assert figures["enable_delay_ns"] == pytest.approx(20.0, abs=0.5)
    assert figures["enable_return_periods"] == pytest.approx(9.0, abs=0.05)
    assert figures["enable_early_rises"] == 0
    assert figures["start_residual_pct"] == pytest.approx(30e6 * 1e-3 / 27.12e6 * 100, rel=1e-3)
    assert figures["period_deviation_pct"] == pytest.approx(0.2, abs=0.02)


@pytest.mark.parametrize("lock_error, expected", [(0.0005, 0.05), (-0.0008, 0.08)])
def test_lock_error_is_read_before_the_pause(lock_error, expected):
    waves, start, end = hold_case(lock_error=lock_error)
    figures = hold_figures(waves, start, end, VDD, 30e6)
    assert figures["lock_error_pct"] == pytest.approx(expected, abs=0.001)
    assert figures["pause_error_pct"] == pytest.approx(0.2, abs=0.001)


def test_pause_error_is_read_at_the_pause_end():
    # 0.1% fast through most of the pause and 0.45% fast in its last twelve periods.
    waves, start, end = hold_case(pause_error=0.001, late_error=0.0045)
    figures = hold_figures(waves, start, end, VDD, 30e6)
    assert figures["pause_offset_pct"] == pytest.approx(0.45, abs=0.001)
    assert figures["lock_error_pct"] == pytest.approx(0.0, abs=0.001)
    waves, start, end = hold_case(pause_error=0.0045, late_error=-0.001)
    assert hold_figures(waves, start, end, VDD, 30e6)["pause_offset_pct"] == pytest.approx(-0.1, abs=0.001)


def test_clock_stopped_before_the_pause_end_fails_its_rows():
    # Seven edges missing before the pause's end, and the clock back after it: 3.5 cycles in ten
    # periods, and 7.5 periods from the last edge to the end.
    waves, start, end = hold_case(pause_error=0.0, missing=STOPPED)
    figures = hold_figures(waves, start, end, VDD, 30e6)
    assert figures["pause_offset_pct"] == pytest.approx(-65.0, abs=0.05)
    assert figures["pause_error_pct"] == pytest.approx(65.0, abs=0.05)
    assert figures["period_deviation_pct"] == pytest.approx(650.0, abs=0.5)
    assert figures["lock_error_pct"] == pytest.approx(0.0, abs=0.001)


def test_clock_figures_stand_when_enable_fails():
    waves, start, end = hold_case(enable_delay=-10e-9)
    figures = hold_clock_figures(waves, start, end, VDD, 30e6)
    assert figures["pause_error_pct"] == pytest.approx(0.2, abs=0.001)
    assert figures["start_residual_pct"] == pytest.approx(30e6 * 1e-3 / 27.12e6 * 100, rel=1e-3)
    with pytest.raises(MeasureError):
        hold_enable_figures(waves, start, end, VDD)
    with pytest.raises(MeasureError):
        hold_figures(waves, start, end, VDD, 30e6)


def test_residual_sign_does_not_matter():
    waves, start, end = hold_case(offset=-1e-3)
    figures = hold_figures(waves, start, end, VDD, gain_hz_per_v=30e6)
    assert figures["start_residual_pct"] == pytest.approx(30e6 * 1e-3 / 27.12e6 * 100, rel=1e-3)


def test_slow_pause_reads_as_error_too():
    waves, start, end = hold_case(pause_error=-0.004)
    figures = hold_figures(waves, start, end, VDD, 30e6)
    assert figures["pause_error_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["pause_offset_pct"] == pytest.approx(-0.4, abs=0.01)


def test_early_rise_is_counted():
    waves, start, end = hold_case(early_rise=3.5e-6 + 0.5 * CARRIER_PERIOD)
    assert hold_figures(waves, start, end, VDD, 30e6)["enable_early_rises"] == 1


def test_enable_that_never_returns_fails_its_row():
    waves, start, end = hold_case(return_periods=100.0)
    figures = hold_figures(waves, start, end, VDD, 30e6)
    assert figures["enable_return_periods"] > 12


def test_reply_figures_count_enable_falls_and_error():
    # The same run read as a reply: ENABLE falls once inside the window and the clock is 0.2% fast there.
    waves, start, end = hold_case()
    figures = reply_figures(waves, start, end, VDD)
    assert figures["reply_enable_falls"] == 1
    assert figures["reply_error_pct"] == pytest.approx(0.2, abs=0.005)
    assert figures["reply_period_deviation_pct"] == pytest.approx(0.2, abs=0.02)
    quiet, start, end = hold_case(pause_error=0.0, enable_delay=4e-6)
    assert reply_figures(quiet, start, end, VDD)["reply_enable_falls"] == 0


def test_reply_with_a_stopped_clock_fails_its_rows():
    waves, start, end = hold_case(pause_error=0.0, missing=STOPPED)
    figures = reply_figures(waves, start, end, VDD)
    assert figures["reply_error_pct"] == pytest.approx(65.0, abs=0.05)
    assert figures["reply_period_deviation_pct"] == pytest.approx(650.0, abs=0.5)


def test_reply_figures_need_enable_high_and_the_whole_reply():
    waves, start, end = hold_case(enable_delay=-10e-9)
    with pytest.raises(MeasureError):
        reply_figures(waves, start, end, VDD)
    waves, start, end = hold_case()
    with pytest.raises(MeasureError):
        reply_figures(waves, start, end + 2e-6, VDD)
    del waves["v(enable)"]
    with pytest.raises(MeasureError):
        reply_figures(waves, start, end, VDD)


# INPUT FILES
def test_wrdata_reads_and_rejects(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    assert read_wrdata(good)["v(a)"] == [0.1, 0.2, 0.3]
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt")
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(a)\n0 0.1\n1e-9\n2e-9 0.3\n")
    with pytest.raises(MeasureError):
        read_wrdata(ragged)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0.1\n1e-9 abc\n2e-9 0.3\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(a)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n")
    with pytest.raises(MeasureError):
        read_wrdata(backwards)


@pytest.mark.parametrize("names", ["time v(a) v(a)", "time v(a) V(A)", "time a v(a)", "time v(a) time"])
def test_wrdata_rejects_a_name_twice(tmp_path, names):
    path = tmp_path / "twice.txt"
    path.write_text(names + "\n0 0.1 0.2\n1e-9 0.3 0.4\n2e-9 0.5 0.6\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_missing_vector_fails():
    waves, start, end = hold_case()
    del waves["v(enable)"]
    with pytest.raises(MeasureError):
        hold_figures(waves, start, end, VDD, 30e6)


def test_carrier_frequency_constant():
    assert CARRIER_HZ == 13.56e6
