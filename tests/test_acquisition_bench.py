import pytest

from acquisition_bench import acquisition_figures
from waveform import CARRIER_PERIOD, MeasureError

STEP = 1e-9


def square(time, edges, vdd=1.8, rise=2e-9):
    """A clock high for the first half of each period, with linear edges that cross vdd/2 at the edges."""
    values, index = [], 0
    for moment in time:
        while index + 1 < len(edges) and edges[index + 1] - rise / 2 <= moment:
            index += 1
        since = moment - edges[index]
        level = min(1.0, max(0.0, 0.5 + since / rise), max(0.0, 0.5 - (since - 0.5 * CARRIER_PERIOD) / rise))
        values.append(vdd * level)
    return values


def acquisition_waves(stop=14e-6, lockd=((5e-6, 8e-6), (9e-6, 1.0)), kick=(6e-6, 0.995)):
    """PD released at 1 us, ENABLE at 2 us, CLKOUT 0.5% slow for ten periods from kick[0]."""
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    edges, moment = [], 0.2e-6
    while moment < stop + CARRIER_PERIOD:
        edges.append(moment)
        slow = kick[0] <= moment < kick[0] + 9.5 * CARRIER_PERIOD
        moment += CARRIER_PERIOD / (kick[1] if slow else 1.0)
    return {
        "time": time,
        "v(clkout)": square(time, edges),
        "v(lockd)": [1.8 if any(rise <= moment < fall for rise, fall in lockd) else 0.0 for moment in time],
        "v(enable)": [1.8 if moment >= 2e-6 else 0.0 for moment in time],
    }


def test_figures_of_a_known_acquisition():
    # LOCKD ends low, so its falls after the first rise outnumber its rises.
    waves = acquisition_waves(lockd=((5e-6, 8e-6), (9e-6, 12e-6)))
    figures = acquisition_figures(waves, 1.8, release=1e-6, after=8e-6)
    assert figures["lockd_first_rise_us"] == pytest.approx(4.0, abs=2e-3)
    assert figures["lockd_last_rise_us"] == pytest.approx(8.0, abs=2e-3)
    assert figures["enable_rise_us"] == pytest.approx(1.0, abs=2e-3)
    assert figures["lockd_falls"] == 2
    assert figures["locked_error_pct"] == pytest.approx(0.5, rel=0.03)


def test_kick_before_the_first_rise_is_not_counted():
    figures = acquisition_figures(acquisition_waves(lockd=((7e-6, 1.0),), kick=(5e-6, 1.004)), 1.8,
                                  release=1e-6, after=6e-6)
    assert figures["lockd_falls"] == 0
    assert figures["locked_error_pct"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("change", [
    lambda waves: waves.update({"v(lockd)": [0.0] * len(waves["time"])}),
    lambda waves: waves.pop("v(clkout)"),
    lambda waves: waves.update({"v(clkout)": [0.0] * len(waves["time"])}),
])
def test_acquisition_without_lock_or_clock_fails(change):
    waves = acquisition_waves()
    change(waves)
    with pytest.raises(MeasureError):
        acquisition_figures(waves, 1.8, release=1e-6, after=8e-6)


def test_run_that_ends_before_the_span_fails():
    with pytest.raises(MeasureError):
        acquisition_figures(acquisition_waves(stop=12e-6), 1.8, release=1e-6, after=8e-6)
