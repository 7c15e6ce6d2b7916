import math

import pytest

import model_params
import model_sim
from test_model_measure import model_table  # noqa: F401  (fixture)
from waveform import CARRIER_HZ, CARRIER_PERIOD, MeasureError

OMEGA = 2 * math.pi * CARRIER_HZ


def ringing_values(mv, ratio, rise_pct, decay_us, rise_lag, fall_lag):
    case = f"{mv}mv_100ns"
    return {f"window_ratio_{case}": ratio, f"window_mv_{case}": ratio * mv, f"envelope_rise_pct_{case}": rise_pct,
            f"envelope_decay_us_{case}": decay_us, f"rise_lag_ns_{case}": rise_lag, f"fall_lag_ns_{case}": fall_lag}


# RINGING CASES
def test_sense_case_in_si_units():
    case = model_params.sense_case(ringing_values(12, 0.36, 94.0, 0.5, 12.0, 14.0), 12)
    assert case["ratio"] == pytest.approx(0.36)
    assert case["window"] == pytest.approx(4.32e-3)
    assert case["rise"] == pytest.approx(0.94)
    assert case["decay"] == pytest.approx(0.5e-6)
    assert case["lag"] == pytest.approx(13e-9)


def test_sense_case_of_another_amplitude_is_missing():
    with pytest.raises(MeasureError):
        model_params.sense_case(ringing_values(12, 0.36, 94.0, 0.5, 12.0, 14.0), 100)


@pytest.mark.parametrize("change", [
    {"window_ratio_12mv_100ns": -1},          # the bench's flag for a window it could not read
    {"envelope_decay_us_12mv_100ns": -1},
    {"rise_lag_ns_12mv_100ns": -1},
    {"fall_lag_ns_12mv_100ns": 70.0},         # later than three quarters of a period
])
def test_garbled_sense_case_fails(change):
    values = ringing_values(12, 0.36, 94.0, 0.5, 12.0, 14.0)
    values.update(change)
    with pytest.raises(MeasureError):
        model_params.sense_case(values, 12)


def test_ringing_deck_sets_one_amplitude(tmp_path):
    class Corner:
        vdd = 1.8

        @staticmethod
        def includes():
            return ['.include "models.spice"']
    bench = tmp_path / "ringing.sp"
    bench.write_text("ringing title\n.param only_mv=0\nvonly only 0 {only_mv}\n.end\n")
    lines = model_params.ringing_deck(Corner, 100, bench).splitlines()
    assert lines[0].startswith("*") and "ringing title" not in lines
    assert ".param only_mv=100" in lines and ".param only_mv=0" not in lines
    bench.write_text("ringing title\nvonly only 0 12\n.end\n")
    with pytest.raises(MeasureError):
        model_params.ringing_deck(Corner, 100, bench)
    with pytest.raises(MeasureError):
        model_params.ringing_deck(Corner, 100, tmp_path / "missing.sp")


# ENVELOPE
def test_fast_follower_reaches_the_peak_in_a_quarter_period():
    envelope = model_params.follower_envelope(0.1e-9, 1.0, 0.25)
    assert envelope == pytest.approx(1.0, abs=1e-3)


def test_release_sets_the_droop_between_peaks():
    # From a peak at a quarter period to the next zero crossing the envelope only droops.
    release = 200e-9
    envelope = model_params.follower_envelope(0.1e-9, release, 0.5)
    assert envelope == pytest.approx(math.exp(-0.25 * CARRIER_PERIOD / release), rel=2e-3)


def test_attack_is_found_again_from_its_rise():
    release = 0.7e-6
    for attack in (20e-9, 40e-9):
        rise = (model_params.follower_envelope(attack, release, 2)
                / model_params.follower_envelope(attack, release, model_params.ENVELOPE_SETTLED))
        assert model_params.attack_for_rise(rise, release) == pytest.approx(attack, rel=0.02)


def test_slower_attack_rises_less():
    release = 0.7e-6
    rises = [model_params.follower_envelope(attack, release, 2) for attack in (20e-9, 40e-9)]
    assert rises[0] > rises[1]


# PARAMETERS
def small_and_large():
    small = model_params.sense_case(ringing_values(12, 0.36, 94.0, 0.5, 14.0, 14.0), 12)
    large = model_params.sense_case(ringing_values(100, 0.38, 112.0, 0.7, 6.0, 8.0), 100)
    return small, large


def test_delay_is_the_lag_less_the_threshold_crossing():
    small, large = small_and_large()
    near_small = model_params.sense_parameters(small, large, 10e-3)
    crossing = math.asin(0.36 / 2) / OMEGA
    assert near_small["sense_delay"] == pytest.approx(14e-9 - crossing, rel=1e-6)
    near_large = model_params.sense_parameters(small, large, 100e-3)
    crossing = math.asin(0.38 / 2) / OMEGA
    assert near_large["sense_delay"] == pytest.approx(7e-9 - crossing, rel=1e-6)


def test_nearer_case_sets_the_delay_in_both_orders():
    small, large = small_and_large()
    assert model_params.sense_parameters(small, large, 30e-3)["sense_delay"] != pytest.approx(
        model_params.sense_parameters(small, large, 40e-3)["sense_delay"])
    swapped_small = dict(small, lag=large["lag"])
    swapped_large = dict(large, lag=small["lag"])
    assert model_params.sense_parameters(swapped_small, swapped_large, 10e-3)["sense_delay"] < \
        model_params.sense_parameters(small, large, 10e-3)["sense_delay"]


def test_ratio_floor_and_release_come_from_their_cases():
    small, large = small_and_large()
    found = model_params.sense_parameters(small, large, 10e-3)
    settled = model_params.follower_envelope(found["sense_attack"], 0.5e-6, model_params.ENVELOPE_SETTLED)
    assert found["sense_ratio"] == pytest.approx(0.38 / settled)
    assert found["sense_floor"] == pytest.approx(4.32e-3)
    assert found["sense_release"] == pytest.approx(0.5e-6)


# MODEL
def events_with_enable(text):
    return model_sim.parse_events(text + "end 3000 0\n")


def test_enable_delay_from_the_first_fall_in_the_pause():
    events = events_with_enable("enable 500 1\nenable 900 0\nenable 1500 1\nenable 2060 0\n")
    assert model_sim.enable_delay(events, 2.0e-6) == pytest.approx(60e-9)


def test_enable_that_never_falls_fails():
    events = events_with_enable("enable 500 1\nenable 900 0\nenable 1500 1\n")
    with pytest.raises(MeasureError):
        model_sim.enable_delay(events, 2.0e-6)


def test_model_sense_follows_the_carrier_and_stops_at_the_pause(tmp_path, model_table):  # noqa: F811
    events, pause_start, pause_end = model_sim.model_hold(tmp_path, model_table, 0.9, 100e-3)
    rises = events.edges("sense")
    before = [edge for edge in rises if pause_start - 20 * CARRIER_PERIOD <= edge < pause_start]
    assert len(before) == 20
    assert not [edge for edge in rises + events.edges("sense", rising=False) if pause_start < edge < pause_end]
    assert model_sim.enable_delay(events, pause_start) < 3 * CARRIER_PERIOD


# RINGING DECK SEARCHES
def test_model_accepts_the_same_failed_searches_as_the_ringing_bench():
    # The model runs the ringing bench itself, so a search that the bench adds and that the signoff
    # configuration lets fail must be accepted here too, or the model bench stops at the first empty period.
    import tomllib
    from pathlib import Path
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "wurren_hold.toml").read_text())
    ringing = [bench for bench in config["bench"] if bench["name"] == "ringing"]
    assert len(ringing) == 1
    assert set(model_params.RINGING_SEARCHES) == set(ringing[0]["may_fail"])
