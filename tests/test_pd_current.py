import pytest

import pd_current_bench
from waveform import MeasureError


def power_down_waves(current=-5.9e-6, enable_level=0.0, stop=pd_current_bench.STOP):
    time = [index * 1e-8 for index in range(int(round(stop / 1e-8)) + 1)]
    # The current steps from its start-up value to its standing value at the settling time.
    supply = [-50e-6 if moment < pd_current_bench.SETTLE else current for moment in time]
    return {"time": time, "i(vdd)": supply, "v(xdut.vctrl)": [0.9] * len(time), "v(clkout)": [0.0] * len(time),
            "v(lockd)": [0.0] * len(time), "v(enable)": [enable_level] * len(time)}


def test_standing_current_after_settling():
    figures = pd_current_bench.pd_figures(power_down_waves(), 1.8)
    assert figures["idd_pd_ua"] == pytest.approx(5.9, rel=1e-3)
    assert figures["vctrl_pd_v"] == pytest.approx(0.9)


def test_current_drawn_from_the_supply_reads_positive():
    assert pd_current_bench.pd_figures(power_down_waves(current=-2e-6), 1.8)["idd_pd_ua"] == pytest.approx(2.0, rel=1e-3)
    assert pd_current_bench.pd_figures(power_down_waves(current=2e-6), 1.8)["idd_pd_ua"] == pytest.approx(-2.0, rel=1e-3)


def test_output_high_in_power_down_fails():
    with pytest.raises(MeasureError):
        pd_current_bench.pd_figures(power_down_waves(enable_level=1.8), 1.8)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        pd_current_bench.pd_figures(power_down_waves(stop=1.5e-6), 1.8)


def test_missing_current_fails():
    waves = power_down_waves()
    del waves["i(vdd)"]
    with pytest.raises(MeasureError):
        pd_current_bench.pd_figures(waves, 1.8)
