import math
import re

import pytest

import carrier
import hold_bench
from hold_bench import recorded_case
from loop_bench import BenchError
from waveform import MeasureError


def test_standard_case_without_settings():
    assert recorded_case({"SIGNOFF_CORNER": "tt"}) is None
    assert recorded_case({"WH_PAUSE_EDGE": "falling"}) == {"tau": pytest.approx(carrier.RINGING_TAU),
                                                          "rising": False, "depth": 0.0}


def test_recorded_settings_are_read():
    case = recorded_case({"WH_RINGING_TAU_NS": "500", "WH_PAUSE_EDGE": "rising", "WH_REPLY_DEPTH": "0.5"})
    assert case == {"tau": pytest.approx(500e-9), "rising": True, "depth": 0.5}


@pytest.mark.parametrize("settings", [{"WH_RINGING_TAU_NS": "fast"}, {"WH_PAUSE_EDGE": "both"},
                                      {"WH_REPLY_DEPTH": "1.5"}, {"WH_RINGING_TAU_NS": "0.5"}])
def test_garbled_settings_fail(settings):
    with pytest.raises(BenchError):
        recorded_case(settings)


# SAME-DIE START
VDD = 1.8


def first_run_waves(vco_hz, stop=0.9e-6, step=0.5e-9):
    """CLKOUT at half vco_hz, rising through VDD/2 at whole periods from time zero."""
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    clock = [VDD / 2 * (1 + math.sin(math.pi * vco_hz * moment)) for moment in time]
    return {"time": time, "v(clkout)": clock}


def test_vco_frequency_is_twice_clkout():
    assert hold_bench.vco_frequency(first_run_waves(26.9e6), VDD) == pytest.approx(26.9e6, rel=1e-5)
    assert hold_bench.vco_frequency(first_run_waves(27.4e6), VDD) == pytest.approx(27.4e6, rel=1e-5)


def test_vco_frequency_needs_a_running_clock():
    waves = first_run_waves(27.12e6)
    waves["v(clkout)"] = [0.0 if moment > 0.4e-6 else volts for moment, volts in zip(waves["time"], waves["v(clkout)"])]
    with pytest.raises(MeasureError):
        hold_bench.vco_frequency(waves, VDD)
    del waves["v(clkout)"]
    with pytest.raises(MeasureError):
        hold_bench.vco_frequency(waves, VDD)


def test_next_vctrl_steps_on_the_gain_then_the_secant():
    # 0.3 MHz slow at 0.85 V with 30 MHz/V from the search: 10 mV up.
    assert hold_bench.next_vctrl([(0.85, 26.82e6)], 30e6) == pytest.approx(0.86)
    # The die's own slope of 40 MHz/V between two runs takes over.
    assert hold_bench.next_vctrl([(0.85, 26.82e6), (0.86, 27.22e6)], 30e6) == pytest.approx(0.8575)
    # A secant far from the search's gain, as from two runs on one frequency, is not used.
    assert hold_bench.next_vctrl([(0.85, 27.02e6), (0.86, 27.02e6)], 30e6) == pytest.approx(0.86 + 0.1e6 / 30e6)
    assert hold_bench.next_vctrl([(0.85, 27.32e6), (0.86, 27.02e6)], 30e6) == pytest.approx(0.86 + 0.1e6 / 30e6)


class Die:
    """A whole circuit whose VCO gives 27.12 MHz at lock_v with slope gain, as first runs see it."""

    def __init__(self, lock_v, gain):
        self.lock_v, self.gain, self.runs = lock_v, gain, []

    def run_waves(self, deck, folder, name, minutes):
        volts = float(re.search(r"v\(xdut\.vctrl\)=([0-9.]+)", deck).group(1))
        self.runs.append((name, volts))
        return first_run_waves(27.12e6 + self.gain * (volts - self.lock_v))


@pytest.fixture
def die(monkeypatch):
    monkeypatch.setattr(hold_bench, "first_run_deck",
                        lambda corner, vctrl, state, name: f".ic v(xdut.vctrl)={vctrl:.6f}")

    def make(lock_v, gain):
        made = Die(lock_v, gain)
        monkeypatch.setattr(hold_bench, "run_waves", made.run_waves)
        return made
    return make


def test_same_die_start_at_nominal_is_one_first_run(die):
    # 0.2 mV from the search's VCTRL is within its 0.5 mV tolerance.
    made = die(0.8502, 34e6)
    vstart, _, points = hold_bench.same_die_start(Corner(), 0.85, 34e6, {})
    assert vstart == 0.85 and len(points) == 1
    assert made.runs == [("hold_first", 0.85)]


def test_same_die_start_finds_the_die_own_vctrl(die):
    # 1.06% slow at the search's VCTRL with a 20% steeper slope than the search's.
    made = die(0.85 + 0.0106 * 27.12e6 / 40.8e6, 40.8e6)
    vstart, _, points = hold_bench.same_die_start(Corner(), 0.85, 34e6, {})
    assert vstart == pytest.approx(made.lock_v, abs=0.5e-3)
    assert points[0][1] == pytest.approx(27.12e6 * (1 - 0.0106), rel=1e-5)
    # A Newton step on the search's gain leaves 0.18%, and the secant then lands on the die's VCTRL.
    assert [name for name, _ in made.runs] == ["hold_first", "hold_first_1", "hold_first_2"]


def test_same_die_start_that_does_not_settle_fails(die):
    made = die(0.95, 1e6)
    with pytest.raises(BenchError):
        hold_bench.same_die_start(Corner(), 0.85, 34e6, {})
    assert len(made.runs) == hold_bench.FIRST_RUNS


class Corner:
    vdd = VDD
    folder = None


def test_first_run_and_hold_decks_draw_xdut_first():
    # Mismatch is drawn in the order of the deck's instances, so Xdut must come before the replica limiter.
    class Stub:
        vdd, carrier_mv = VDD, 10.0

        @staticmethod
        def preamble(title):
            return title
    state = {f"xdut.xcontrol.n{index}": 0.0 for index in range(12)}
    for deck in (hold_bench.first_run_deck(Stub, 0.85, state, "hold_first"),
                 hold_bench.whole_circuit(Stub, 0.85, "Vsource source 0 0", 1e-6, state, waves="hold")):
        instances = [line.split()[0].lower() for line in deck.splitlines() if line[:1] in "XxMm"]
        assert instances[0] == "xdut"
    assert "xlimiter_replica" in [line.split()[0].lower() for line in
                                  hold_bench.first_run_deck(Stub, 0.85, state, "x").splitlines() if line]
