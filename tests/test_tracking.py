import math

import pytest

from tracking_bench import tracking_figures, worst
from waveform import CARRIER_PERIOD, MeasureError

VDD = 1.8


def run(frequency_error, supply_amps, stop=3e-6):
    step = 0.1e-9
    time = [index * step for index in range(int(stop / step) + 1)]
    period = CARRIER_PERIOD / (1 + frequency_error)
    clock = [VDD / 2 * (1 + math.sin(2 * math.pi * moment / period)) for moment in time]
    return {"time": time, "v(clkout)": clock, "i(vdd)": [-supply_amps for _ in time]}


def test_known_current_and_frequency():
    figures = tracking_figures(run(0.004, 300e-6), VDD, 3e-6)
    assert figures["idd_ua"] == pytest.approx(300.0, rel=1e-6)
    assert figures["pull_in_error_pct"] == pytest.approx(0.4, abs=0.01)
    slow = tracking_figures(run(-0.002, 150e-6), VDD, 3e-6)
    assert slow["pull_in_error_pct"] == pytest.approx(0.2, abs=0.01)
    assert slow["idd_ua"] == pytest.approx(150.0, rel=1e-6)


def test_worst_in_both_orders():
    low, high = {"idd_ua": 100.0}, {"idd_ua": 250.0}
    assert worst([low, high], "idd_ua") == 250.0
    assert worst([high, low], "idd_ua") == 250.0


def test_missing_supply_fails():
    waves = run(0.0, 1e-4)
    del waves["i(vdd)"]
    with pytest.raises(MeasureError):
        tracking_figures(waves, VDD, 3e-6)
