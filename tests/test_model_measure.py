import json
import math

import pytest

import model_loop
import model_params
import model_sim
from waveform import CARRIER_PERIOD, MeasureError

CARRIER_OMEGA = 2 * math.pi * 13.56e6


# PHASE MARGIN
# With R C1 = 1/w0 and C2 negligible, |L(w0)| = Icp Kvco sqrt(2) / (N C1 w0^2), so
# Icp Kvco = N C1 w0^2 / sqrt(2) puts the crossover at w0 with exactly 45 degrees.
R, C1 = 50e3, 150e-12
W0 = 1.0 / (R * C1)
KVCO_45 = 2 * C1 * W0 ** 2 / math.sqrt(2) / 1e-6


def test_margin_of_45_degrees_without_delay():
    margin, crossing = model_loop.phase_margin_deg(1e-6, R, C1, C1 * 1e-9, KVCO_45, delay=0.0)
    assert margin == pytest.approx(45.0, abs=0.01)
    assert crossing == pytest.approx(W0 / (2 * math.pi), rel=1e-3)


def test_half_period_delay_takes_its_phase():
    margin, _ = model_loop.phase_margin_deg(1e-6, R, C1, C1 * 1e-9, KVCO_45)
    assert margin == pytest.approx(45.0 - math.degrees(W0 * CARRIER_PERIOD / 2), abs=0.01)


def test_third_pole_case():
    # C2 = C1/3: C1 + C2 = 4 C1 / 3 and Cs = C1 / 4, so w0 R Cs = 1/4 and
    # Icp Kvco = 8 C1 w0^2 sqrt(17/16) / (3 sqrt(2)) gives |L(w0)| = 1 and 45 - atan(1/4) degrees.
    kvco = 8 * C1 * W0 ** 2 * math.sqrt(17 / 16) / (3 * math.sqrt(2)) / 1e-6
    margin, crossing = model_loop.phase_margin_deg(1e-6, R, C1, C1 / 3, kvco, delay=0.0)
    assert margin == pytest.approx(45.0 - math.degrees(math.atan(0.25)), abs=0.01)
    assert crossing == pytest.approx(W0 / (2 * math.pi), rel=1e-3)


def test_divider_counts_once():
    halved, _ = model_loop.phase_margin_deg(1e-6, R, C1, C1 * 1e-9, KVCO_45, delay=0.0, divide=1)
    assert halved > 50.0


@pytest.mark.parametrize("bad", [0.0, -1e-6, float("nan"), float("inf"), "1u", None])
def test_garbled_loop_input_fails(bad):
    with pytest.raises(MeasureError):
        model_loop.phase_margin_deg(bad, R, C1, 0.6e-12, 30e6)


def test_worst_margin_in_both_orders():
    params = {"up_locked": 1e-6, "down_locked": 1e-6, "up_tracking": 4e-6, "down_tracking": 4e-6,
              "filter_r": R, "filter_c1": C1, "filter_c2": 0.7e-12, "kvco_hz_per_v": 30e6}
    results = model_loop.margins(params)
    assert results["locked"][0] != pytest.approx(results["tracking"][0], abs=0.5)
    expected = min(results["locked"][0], results["tracking"][0])
    assert model_loop.worst_margin(results) == expected
    assert model_loop.worst_margin(dict(reversed(list(results.items())))) == expected
    with pytest.raises(MeasureError):
        model_loop.worst_margin({})


# LOCK DETECTOR FIGURES
def ramp(points, step=1e-8, stop=11e-6):
    """Piecewise-linear waveform through (time, value) points, sampled every step."""
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    values = []
    for moment in time:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return time, values


def lock_waves(step=1e-9):
    # C_LD at 0.9 V falls by 0.25 V/us for 0.3 us (clamp 0.15 uA beyond the 0.1 uA discharge), then
    # by 0.1 V/us, so LOCKD rises at 0.7 V (2.55 us). From 0.055 V at 9 us it rises by 0.9 V/us under
    # ERR (1 uA), LOCKD falls at 0.78 V, then it rises by 5.9 V/us (6 uA) to 1.2 V. Under the ERR
    # pulses of 5% it rests at 0.95 V, where the clamp takes 0.05 x 6 - 0.1 = 0.2 uA.
    unlock = 9e-6 + 0.725 / 0.9e6
    time, cld = ramp([(0, 0.9), (1e-6, 0.9), (1.3e-6, 0.825), (9e-6, 0.055), (unlock, 0.78),
                      (unlock + 0.42 / 5.9e6, 1.2), (11e-6, 1.2), (11.5e-6, 0.95), (14e-6, 0.95)], step, 14e-6)
    lockd = [1.8 if 2.55e-6 <= moment < unlock else 0.0 for moment in time]
    return {"time": time, "v(lockd)": lockd, "v(xdut.cld)": cld}


def test_lock_detector_currents_and_thresholds():
    figures = model_params.lock_figures(lock_waves(), 1.8)
    assert figures["lock_discharge"] == pytest.approx(0.1e-6, rel=0.01)
    assert figures["lock_charge"] == pytest.approx(1.0e-6, rel=0.02)
    assert figures["lock_charge_tracking"] == pytest.approx(6.0e-6, rel=0.02)
    assert figures["lock_precharge_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["lock_threshold_v"] == pytest.approx(0.7, abs=2e-3)
    assert figures["unlock_threshold_v"] == pytest.approx(0.78, abs=2e-3)
    assert figures["lock_clamp_v"] == pytest.approx(0.95, abs=2e-3)
    assert figures["lock_clamp_current"] == pytest.approx(0.2e-6, rel=0.03)
    assert figures["lock_clamp_slope_v"] == pytest.approx(0.0875 / math.log(0.2 / 0.15), rel=0.05)
    assert figures["lock_delay"] == pytest.approx(1.55e-6, rel=0.01)


def test_model_lock_delay_follows_the_clamp():
    params = {"lock_precharge_v": 0.87, "lock_threshold_v": 0.68, "lock_discharge": 0.1e-6,
              "lock_capacitor": 1e-12, "lock_clamp_current": 0.0, "lock_clamp_v": 0.9, "lock_clamp_slope_v": 0.06}
    assert model_params.model_lock_delay(params) == pytest.approx(1.9e-6, rel=1e-3)
    params["lock_clamp_current"] = 0.2e-6
    assert model_params.model_lock_delay(params) < 1.8e-6
    params.update(lock_clamp_current=0.0, lock_discharge=0.0)
    with pytest.raises(MeasureError):
        model_params.model_lock_delay(params)


@pytest.mark.parametrize("change", [
    # LOCKD rises again under the ERR pulses
    lambda waves: waves["v(lockd)"].__setitem__(slice(13000, None), [1.8] * (len(waves["time"]) - 13000)),
    # no tracking charge: C_LD rises after the fall no faster than before it
    lambda waves: waves.update({"v(xdut.cld)": [min(value, 0.78 + 0.9e6 * max(0.0, moment - 9.80556e-6))
                                                for moment, value in zip(waves["time"], waves["v(xdut.cld)"])]}),
    # C_LD above its pulsed level at the start of the discharge
    lambda waves: waves.update({"v(xdut.cld)": [1.0 if 1e-6 <= moment < 1.3e-6 else value
                                                for moment, value in zip(waves["time"], waves["v(xdut.cld)"])]}),
    lambda waves: waves.pop("v(xdut.cld)"),
])
def test_lock_detector_that_misbehaves_fails(change):
    waves = lock_waves()
    change(waves)
    with pytest.raises(MeasureError):
        model_params.lock_figures(waves, 1.8)


def test_lock_detector_that_never_locks_fails():
    waves = lock_waves()
    waves["v(lockd)"] = [0.0] * len(waves["time"])
    with pytest.raises(MeasureError):
        model_params.lock_figures(waves, 1.8)


# LIMITER AND ECHOED FIGURES
def test_comparator_lag_of_a_plain_comparator():
    lag = model_params.comparator_lag(10e-3, hysteresis=5e-3, offset=0.0, tau=1.0)
    assert lag == pytest.approx(math.asin(0.25) / CARRIER_OMEGA, rel=1e-6)


def test_coupling_lead_makes_the_lag_shorter():
    lead = math.atan(1 / (CARRIER_OMEGA * 100e-9)) / CARRIER_OMEGA
    assert model_params.comparator_lag(10e-3, tau=100e-9) < model_params.comparator_lag(10e-3, tau=1.0) - 0.9 * lead


def test_carrier_below_the_trip_level_fails():
    with pytest.raises(MeasureError):
        model_params.comparator_lag(2e-3, hysteresis=5e-3)


def test_rising_edge_lag():
    edges = [50e-9 + index * CARRIER_PERIOD + 5e-9 for index in range(15)]
    assert model_params.rising_edge_lag(edges) == pytest.approx(5e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        model_params.rising_edge_lag(edges[:7])


def test_echoed_values_and_missing_ones():
    values = model_params.echoed("Circuit\nup_locked = 9.9e-07\nnoise here = x\npark_v = 0.896\n")
    assert values == {"up_locked": 9.9e-07, "park_v": 0.896}
    with pytest.raises(MeasureError):
        model_params.need(values, ["up_locked", "down_locked"], "pump")


# 0.5 uA of park current either side of mid-rail, 0.25 V off it, is 1 Mohm.
PUMP_VALUES = {"up_locked": 1e-6, "down_locked": 1.1e-6, "up_tracking": 4e-6, "down_tracking": 3.9e-6, "park_v": 0.9,
               "leakage": 2e-10, "park_low": 0.25e-6, "park_high": -0.25e-6}


def test_pump_figures_and_park_slope():
    figures = model_params.pump_figures(dict(PUMP_VALUES))
    assert figures["park_resistance"] == pytest.approx(1e6, rel=1e-9)
    assert figures["leakage"] == 2e-10 and figures["down_locked"] == 1.1e-6


@pytest.mark.parametrize("name, value", [("down_locked", -1e-6), ("leakage", 0.5e-6), ("leakage", -0.5e-6),
                                         ("park_low", -0.5e-6), ("park_high", 0.25e-6), ("park_low", -0.25e-6)])
def test_pump_figure_out_of_range_fails(name, value):
    with pytest.raises(MeasureError):
        model_params.pump_figures({**PUMP_VALUES, name: value})


def test_pump_figure_missing_fails():
    values = dict(PUMP_VALUES)
    del values["park_high"]
    with pytest.raises(MeasureError):
        model_params.pump_figures(values)


# PARAMETER FILES
def test_parameter_file_round_trip(tmp_path, model_table):
    path = tmp_path / "model_params.json"
    model_params.write_json(model_table, path)
    assert model_params.read_json(path) == model_table
    include = model_params.sv_include(model_table)
    assert "localparam real UP_LOCKED = 1.000000000e-06;" in include
    assert "localparam real LIMITER_DELAY_NS = 1.000000000e+01;" in include
    assert f"localparam int TUNING_POINTS = {len(model_table['tuning_volts'])};" in include


@pytest.mark.parametrize("change", [
    lambda table: table.pop("filter_c1"),
    lambda table: table.update(filter_r=float("nan")),
    lambda table: table.update(up_locked="1u"),
    lambda table: table.update(tuning_volts=list(reversed(table["tuning_volts"]))),
    lambda table: table.update(tuning_hz=table["tuning_hz"][:-1]),
])
def test_garbled_parameters_fail(model_table, change):
    change(model_table)
    with pytest.raises(MeasureError):
        model_params.check(model_table)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text("{not json")
    with pytest.raises(MeasureError):
        model_params.read_json(path)
    with pytest.raises(MeasureError):
        model_params.read_json(tmp_path / "absent.json")
    path.write_text(json.dumps([1, 2]))
    with pytest.raises(MeasureError):
        model_params.read_json(path)


# EVENT LOG
LOG = """clkout 10.0 1
lockd 20000.0 1
clkout 46.875 0
lockd 25000.0 0
vctrl 100.0 0.900000000 0.899000000
lockd 30000.0 1
end 50000.0 0
"""


def test_event_log_edges():
    events = model_sim.parse_events(LOG)
    assert events.edges("lockd") == pytest.approx([20e-6, 30e-6])
    assert events.edges("lockd", rising=False) == pytest.approx([25e-6])
    assert events.edges("clkout", rising=False) == pytest.approx([46.875e-9])
    assert events.samples == [pytest.approx((100e-9, 0.9, 0.899))]
    assert events.end == pytest.approx(50e-6)


def test_lock_time_counts_from_the_field_to_the_last_rise():
    events = model_sim.parse_events(LOG)
    assert model_sim.lock_time(events, 10e-6) == pytest.approx(20e-6)
    unlocked = model_sim.parse_events(LOG.replace("lockd 30000.0 1\n", ""))
    assert model_sim.lock_time(unlocked, 10e-6) is None
    with pytest.raises(MeasureError):
        model_sim.lock_time(events, 60e-6)


@pytest.mark.parametrize("text", [
    LOG.replace("end 50000.0 0\n", ""),
    LOG.replace("lockd 25000.0 0", "lockd 25000.0"),
    LOG.replace("lockd 25000.0 0", "lockd 25e3us 0"),
    LOG.replace("lockd 25000.0 0", "lockd 25000.0 2"),
    LOG.replace("lockd 30000.0 1", "lockd 1000.0 1"),
    LOG.replace("lockd 20000.0 1", "lockd nan 1"),
])
def test_garbled_event_log_fails(text):
    with pytest.raises(MeasureError):
        model_sim.parse_events(text)


def test_missing_event_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_sim.read_events(tmp_path / "absent.events")


def test_worst_lock_time_in_both_orders():
    assert model_sim.worst_lock_time({"pd_first": 30e-6, "field_first": 45e-6}) == 45e-6
    assert model_sim.worst_lock_time({"field_first": 45e-6, "pd_first": 30e-6}) == 45e-6
    with pytest.raises(MeasureError):
        model_sim.worst_lock_time({})


# AFTER THE FIRST LOCK
def clock_edges(start, stop, frequency=13.56e6, fast=None):
    """Rising edges from start to stop; fast = (from, to, frequency) runs faster or slower in between."""
    edges, moment = [], start
    while moment <= stop:
        edges.append(moment)
        hz = fast[2] if fast and fast[0] <= moment < fast[1] else frequency
        moment += 1.0 / hz
    return edges


def test_ten_period_error_of_a_known_kick():
    steady = clock_edges(0.0, 20e-6)
    assert model_sim.worst_ten_period_error_pct(steady, 0.0, 20e-6) == pytest.approx(0.0, abs=1e-6)
    # Twenty periods 0.5% fast and later ten 0.3% slow: the worst is the fast stretch, whole.
    kicked = clock_edges(0.0, 20e-6, fast=(5e-6, 5e-6 + 20 * CARRIER_PERIOD, 13.56e6 * 1.005))
    assert model_sim.worst_ten_period_error_pct(kicked, 0.0, 20e-6) == pytest.approx(0.5, rel=0.01)
    slow = clock_edges(0.0, 20e-6, fast=(12e-6, 12e-6 + 10 * CARRIER_PERIOD, 13.56e6 / 1.003))
    assert model_sim.worst_ten_period_error_pct(slow, 0.0, 20e-6) == pytest.approx(0.3, rel=0.02)
    # Five periods 1% fast count as 0.5% over ten.
    short = clock_edges(0.0, 20e-6, fast=(5e-6, 5e-6 + 4.5 * CARRIER_PERIOD, 13.56e6 * 1.01))
    assert model_sim.worst_ten_period_error_pct(short, 0.0, 20e-6) == pytest.approx(0.5, rel=0.02)
    # Outside the window the kick does not count.
    assert model_sim.worst_ten_period_error_pct(kicked, 8e-6, 20e-6) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("edges", [
    [],
    clock_edges(0.0, 0.5e-6),                                   # too few edges
    clock_edges(0.0, 15e-6),                                    # the clock stops before the end
    [edge for edge in clock_edges(0.0, 20e-6) if not 9e-6 < edge < 9.3e-6],   # missing edges
])
def test_ten_period_error_without_a_clock_fails(edges):
    with pytest.raises(MeasureError):
        model_sim.worst_ten_period_error_pct(edges, 0.0, 20e-6)


def lock_log(rises, falls, end, clock=None):
    lines = [f"lockd {edge * 1e9:.6f} {value}" for edge, value in
             sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])]
    lines += [f"clkout {edge * 1e9:.6f} 1" for edge in (clock or [])]
    lines.append(f"end {end * 1e9:.6f} 0")
    return model_sim.parse_events("\n".join(lines) + "\n")


def test_lockd_falls_counted_after_the_first_rise():
    events = lock_log([5e-6, 20e-6, 24e-6], [1e-6, 12e-6, 22e-6], 30e-6)
    assert model_sim.first_lock(events, 2e-6) == pytest.approx(5e-6)
    assert model_sim.lockd_falls(events, 2e-6, span=20e-6) == 2
    assert model_sim.lockd_falls(events, 2e-6, span=10e-6) == 1
    assert model_sim.lockd_falls(events, 15e-6, span=10e-6) == 1
    steady = lock_log([5e-6], [], 25e-6)
    assert model_sim.lockd_falls(steady, 2e-6) == 0


def test_lockd_falls_without_lock_or_span_fails():
    with pytest.raises(MeasureError):
        model_sim.lockd_falls(lock_log([], [], 30e-6), 2e-6)
    with pytest.raises(MeasureError):
        model_sim.lockd_falls(lock_log([5e-6], [], 24e-6), 2e-6)


def test_locked_error_over_the_span_after_the_first_rise():
    clock = clock_edges(0.0, 30e-6, fast=(6e-6, 6e-6 + 10 * CARRIER_PERIOD, 13.56e6 * 0.996))
    events = lock_log([5e-6], [], 25e-6, clock)
    assert model_sim.locked_error_pct(events, 2e-6) == pytest.approx(0.4, rel=0.02)
    # A kick before the first rise is not counted.
    assert model_sim.locked_error_pct(lock_log([8e-6], [], 28e-6, clock), 2e-6) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasureError):
        model_sim.locked_error_pct(lock_log([5e-6], [], 25e-6, clock_edges(0.0, 15e-6)), 2e-6)


def test_worst_figure_in_both_orders():
    assert model_sim.worst_figure({"pd_first": 0.2, "field_first": 0.45}) == 0.45
    assert model_sim.worst_figure({"field_first": 0.45, "pd_first": 0.2}) == 0.45
    assert model_sim.worst_figure({"pd_first": 0, "field_first": 2}) == 2
    with pytest.raises(MeasureError):
        model_sim.worst_figure({})


# HOLD FIGURES
def clock_log(frequency, start=0.0, stop=5e-6, missing=None, late=None):
    """CLKOUT from start at frequency, or at late = (moment, frequency) from that moment on, with no
    edges inside missing = (start, stop)."""
    lines, moment = [], start
    while moment < stop:
        if missing is None or not missing[0] < moment < missing[1]:
            lines += [f"clkout {moment * 1e9:.6f} 1", f"clkout {(moment + 0.3 / frequency) * 1e9:.6f} 0"]
        if late is not None and moment >= late[0]:
            frequency = late[1]
        moment += 1.0 / frequency
    lines.append(f"end {stop * 1e9:.6f} 0")
    return "\n".join(lines) + "\n"


def test_pause_error_of_a_known_clock():
    events = model_sim.parse_events(clock_log(13.56e6 * 1.005))
    assert model_sim.pause_error(events, 4e-6) == pytest.approx(0.5, abs=1e-3)
    events = model_sim.parse_events(clock_log(13.56e6 * 0.998))
    assert model_sim.pause_error(events, 4e-6) == pytest.approx(0.2, abs=1e-3)
    assert model_sim.pause_offset(events, 4e-6) == pytest.approx(-0.2, abs=1e-3)


def test_pause_error_is_read_at_the_pause_end():
    # 0.1% fast, and 0.45% fast from 3 us, eleven periods before the pause ends at 3.8 us.
    events = model_sim.parse_events(clock_log(13.56e6 * 1.001, late=(3e-6, 13.56e6 * 1.0045)))
    assert model_sim.pause_offset(events, 3.8e-6) == pytest.approx(0.45, abs=1e-3)


def test_pause_error_of_a_clock_stopped_before_the_pause_end():
    # 4 us is 54.24 periods, so the window opens 0.76 period before the edge at 45 periods. The edges
    # at 48 to 54 periods are missing: 2 + 0.76 + 1 cycles in ten periods.
    events = model_sim.parse_events(clock_log(13.56e6, missing=(4e-6 - 7 * CARRIER_PERIOD, 4e-6)))
    assert model_sim.pause_offset(events, 4e-6) == pytest.approx(-62.4, abs=0.01)
    assert model_sim.pause_error(events, 4e-6) == pytest.approx(62.4, abs=0.01)


def test_pause_error_without_clock_fails():
    events = model_sim.parse_events("end 5000.0 0\n")
    with pytest.raises(MeasureError):
        model_sim.pause_error(events, 4e-6)


def test_aligned_start_meets_the_first_steady_edge():
    edges = [10e-9, 60e-9] + [100e-9 + index * CARRIER_PERIOD for index in range(12)]
    start = model_sim.aligned_start(edges, 12e-9)
    first = min(edge for edge in edges[3:] if edge - 12e-9 >= 0.3e-6)
    assert start == pytest.approx(first - 12e-9)
    with pytest.raises(MeasureError):
        model_sim.aligned_start([index * 2 * CARRIER_PERIOD for index in range(20)], 12e-9)


def test_pause_starts_at_a_falling_zero_crossing():
    pause_start, pause_end = model_sim.pause_times(1e-6, 45)
    assert math.sin(2 * math.pi * 13.56e6 * (pause_start - 1e-6)) == pytest.approx(0.0, abs=1e-6)
    assert math.cos(2 * math.pi * 13.56e6 * (pause_start - 1e-6)) == pytest.approx(-1.0)
    assert pause_end - pause_start == pytest.approx(3e-6)


@pytest.fixture
def model_table():
    """A loop at the design values: 27.12 MHz at 0.9 V with 30 MHz/V."""
    volts = [0.3 + 0.05 * index for index in range(27)]
    return {
        "vdd": 1.8, "vctrl_lock": 0.9, "kvco_hz_per_v": 30e6,
        "up_locked": 1e-6, "down_locked": 1e-6, "up_tracking": 4e-6, "down_tracking": 4e-6,
        "leakage": 1e-9, "park_v": 0.88, "park_resistance": 250e3,
        "filter_r": 50e3, "filter_c1": 150e-12, "filter_c2": 0.7e-12,
        "tuning_volts": volts, "tuning_hz": [27.12e6 + 30e6 * (value - 0.9) for value in volts],
        "lock_capacitor": 1e-12, "lock_charge": 1e-6, "lock_charge_tracking": 6e-6, "lock_discharge": 0.1e-6,
        "lock_precharge_v": 0.87, "lock_threshold_v": 0.68, "unlock_threshold_v": 0.76,
        "lock_clamp_v": 0.91, "lock_clamp_current": 0.2e-6, "lock_clamp_slope_v": 0.06,
        "limiter_hysteresis": 5e-3, "limiter_offset": 0.0, "limiter_coupling_tau": 100e-9, "limiter_delay": 10e-9,
        "sense_ratio": 0.4, "sense_floor": 4e-3, "sense_attack": 50e-9, "sense_release": 0.7e-6, "sense_delay": 6e-9,
    }


# TUNING SWEEP FILE
def write_sweep(path, frequencies, stop=1e-6, step=1e-9):
    lines = [" time " + " ".join(f"v(ck{index})" for index in range(len(frequencies)))]
    for sample in range(int(round(stop / step)) + 1):
        moment = sample * step
        levels = [1.8 if (moment * hz) % 1.0 < 0.5 else 0.0 for hz in frequencies]
        lines.append(f" {moment:.9e} " + " ".join(f"{level:.3f}" for level in levels))
    path.write_text("\n".join(lines) + "\n")


def test_sweep_files_give_each_vco_its_frequency(tmp_path):
    write_sweep(tmp_path / "vco_coarse_0.txt", [25e6])
    write_sweep(tmp_path / "vco_coarse_1.txt", [20e6])
    found = model_params.sweep_file_frequencies(tmp_path, "vco_coarse", 2, 1.8)
    assert found == [pytest.approx(25e6, rel=2e-3), pytest.approx(20e6, rel=2e-3)]
    with pytest.raises(MeasureError):
        model_params.sweep_file_frequencies(tmp_path, "vco_coarse", 3, 1.8)


def test_sweep_file_with_two_vcos_fails(tmp_path):
    write_sweep(tmp_path / "vco_coarse_0.txt", [20e6, 25e6])
    with pytest.raises(MeasureError):
        model_params.sweep_file_frequencies(tmp_path, "vco_coarse", 1, 1.8)


def test_garbled_sweep_file_fails(tmp_path):
    (tmp_path / "vco_coarse_0.txt").write_text(" time v(ck0)\n 0 1.8\n 1e-9 oops\n")
    with pytest.raises(MeasureError):
        model_params.sweep_file_frequencies(tmp_path, "vco_coarse", 1, 1.8)


def test_coarse_grid_is_that_of_the_vctrl_search():
    assert model_params.coarse_voltages(1.8) == pytest.approx([0.3 + 0.1 * step for step in range(15)])


# LIMITER WINDOW
def test_hysteresis_figures_in_volts():
    figures = model_params.hysteresis_figures({"hysteresis_mv": 5.75, "offset_mv": -0.47, "duty_pct": 49.0})
    assert figures == {"limiter_hysteresis": pytest.approx(5.75e-3), "limiter_offset": pytest.approx(-0.47e-3)}


@pytest.mark.parametrize("values", [{"hysteresis_mv": 999, "offset_mv": 999}, {"hysteresis_mv": -1, "offset_mv": 0},
                                    {"offset_mv": 0.1}])
def test_lost_or_missing_window_fails(values):
    with pytest.raises(MeasureError):
        model_params.hysteresis_figures(values)


def test_hysteresis_deck_takes_the_bench_body(tmp_path):
    class Corner:
        vdd = 1.62

        @staticmethod
        def includes():
            return ['.include "models.spice"']
    bench = tmp_path / "bench.sp"
    bench.write_text("limiter hysteresis\nvdd vdd 0 {vdd}\n.end\n")
    deck = model_params.hysteresis_deck(Corner, bench)
    lines = deck.splitlines()
    assert lines[0].startswith("*") and "limiter hysteresis" not in deck
    assert ".param vdd=1.62" in lines and "vdd vdd 0 {vdd}" in lines
    with pytest.raises(MeasureError):
        model_params.hysteresis_deck(Corner, tmp_path / "missing.sp")


def band_pass(tau_low, tau_high, gain=5.0):
    """Magnitude of a first-order high-pass times a first-order low-pass, on a log grid."""
    frequency = [10 ** (4 + step / 50) for step in range(251)]
    magnitude = []
    for hz in frequency:
        low, high = 2 * math.pi * hz * tau_low, 2 * math.pi * hz * tau_high
        magnitude.append(gain * low / math.hypot(1, low) / math.hypot(1, high))
    return frequency, magnitude


def test_coupling_tau_of_a_known_high_pass():
    frequency, magnitude = band_pass(100e-9, 0.1e-9)
    assert model_params.coupling_tau(frequency, magnitude) == pytest.approx(100e-9, rel=0.01)
    frequency, magnitude = band_pass(200e-9, 0.1e-9)
    assert model_params.coupling_tau(frequency, magnitude) == pytest.approx(200e-9, rel=0.01)


def test_coupling_tau_reads_the_low_side_of_the_peak():
    # a low-pass 3 dB point above the peak must not be taken for the coupling
    frequency, magnitude = band_pass(1e-6, 1e-9)
    assert model_params.coupling_tau(frequency, magnitude) == pytest.approx(1e-6, rel=0.02)


@pytest.mark.parametrize("change", ["flat", "short", "unequal"])
def test_garbled_coupling_response_fails(change):
    frequency, magnitude = band_pass(100e-9, 0.1e-9)
    if change == "flat":
        magnitude = [1.0] * len(frequency)
    elif change == "short":
        frequency, magnitude = frequency[:2], magnitude[:2]
    else:
        magnitude = magnitude[:-1]
    with pytest.raises(MeasureError):
        model_params.coupling_tau(frequency, magnitude)
