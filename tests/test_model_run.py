import pytest

import model_sim
from test_model_measure import model_table  # noqa: F401  (fixture)
from waveform import CARRIER_PERIOD, mean_frequency

# Icarus runs of the model itself, on the design-value table of model_table.


@pytest.fixture
def built(tmp_path, model_table):  # noqa: F811
    return model_sim.compile_model(tmp_path, model_table), tmp_path, model_table


def test_free_running_clock_follows_the_tuning_table(built):
    executable, folder, table = built
    # 0.95 V is 1.5 MHz above 27.12 MHz on the table, and CLKOUT is half of it.
    events = model_sim.run_model(executable, folder, "free", {
        "pd_from_ns": 1e-9, "pd_until_ns": 4e-9, "vctrl": 0.95, "stop_ns": 2e-6})
    frequency = mean_frequency(events.edges("clkout"), 0.5e-6, 2e-6)
    assert frequency == pytest.approx((27.12e6 + 1.5e6) / 2, rel=1e-4)
    assert events.final("lockd") == 0
    assert events.final("enable") == 0


def test_loop_pulls_vctrl_to_the_carrier_and_locks(built):
    executable, folder, _ = built
    events = model_sim.run_model(executable, folder, "pull_in", {
        "pd_from_ns": 0.0, "pd_until_ns": 1e-6, "vctrl": 0.85, "amplitude": 10e-3, "field_on_ns": 1.5e-6,
        "stop_ns": 40e-6})
    vctrl = events.samples[-1][1]
    assert vctrl == pytest.approx(0.9, abs=2e-3)
    found = model_sim.lock_time(events, 1.5e-6)
    assert found is not None and found < 38e-6
    assert mean_frequency(events.edges("clkout"), 38e-6, 40e-6) == pytest.approx(13.56e6, rel=2e-4)


def test_no_carrier_leaves_vctrl_parked(built):
    executable, folder, table = built
    events = model_sim.run_model(executable, folder, "parked", {
        "pd_from_ns": 0.0, "pd_until_ns": 1e-6, "stop_ns": 10e-6})
    assert events.samples[-1][1] == pytest.approx(table["park_v"], abs=1e-3)
    assert not events.edges("ref")


def test_hold_entry_point_on_design_values(tmp_path, model_table):  # noqa: F811
    error, pause_start, pause_end = model_sim.model_pause_error_pct(tmp_path, model_table, 0.9, 10e-3)
    assert abs(error) < 0.2
    assert pause_end - pause_start == pytest.approx(3e-6)
    events = model_sim.read_events(tmp_path / "model_hold.events")
    falls = [edge for edge in events.edges("enable", rising=False) if edge > pause_start]
    assert falls and falls[0] - pause_start < 4 * CARRIER_PERIOD


def test_model_bench_without_parameters_fails(tmp_path, model_table):  # noqa: F811
    del model_table["lock_charge"]
    with pytest.raises(model_sim.MeasureError):
        model_sim.compile_model(tmp_path, model_table)
