import math

import pytest

from tracking_bench import tracking_figures, worst
from waveform import CARRIER_PERIOD, MeasureError

VDD = 1.8


def run(frequency_error, supply_amps, stop=3e-6, clock_stops=None):
    """CLKOUT rises through VDD/2 at whole periods from time zero, and is held low from clock_stops."""
    step = 0.1e-9
    time = [index * step for index in range(int(stop / step) + 1)]
    period = CARRIER_PERIOD / (1 + frequency_error)
    clock = [VDD / 2 * (1 + math.sin(2 * math.pi * moment / period)) for moment in time]
    if clock_stops is not None:
        clock = [0.0 if moment >= clock_stops else volts for moment, volts in zip(time, clock)]
    return {"time": time, "v(clkout)": clock, "i(vdd)": [-supply_amps for _ in time]}


def test_known_current_and_frequency():
    figures = tracking_figures(run(0.004, 300e-6), VDD, 3e-6)
    assert figures["idd_ua"] == pytest.approx(300.0, rel=1e-6)
    assert figures["pull_in_error_pct"] == pytest.approx(0.4, abs=0.01)
    slow = tracking_figures(run(-0.002, 150e-6), VDD, 3e-6)
    assert slow["pull_in_error_pct"] == pytest.approx(0.2, abs=0.01)
    assert slow["idd_ua"] == pytest.approx(150.0, rel=1e-6)


def test_clock_stopped_before_the_end_fails_the_row():
    # The window from 2.5 us to 3 us is 6.78 periods and opens 0.1 period before the edge at 34
    # periods. The clock stops at 2.7 us, after the edge at 36 periods: 2 + 0.1 + 1 cycles counted.
    figures = tracking_figures(run(0.0, 300e-6, clock_stops=2.7e-6), VDD, 3e-6)
    assert figures["pull_in_error_pct"] == pytest.approx((1 - 3.1 / 6.78) * 100, abs=0.01)


def test_worst_in_both_orders():
    low, high = {"idd_ua": 100.0}, {"idd_ua": 250.0}
    assert worst([low, high], "idd_ua") == 250.0
    assert worst([high, low], "idd_ua") == 250.0


def test_missing_supply_fails():
    waves = run(0.0, 1e-4)
    del waves["i(vdd)"]
    with pytest.raises(MeasureError):
        tracking_figures(waves, VDD, 3e-6)
