import pytest

import carrier
from hold_bench import recorded_case
from loop_bench import BenchError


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
