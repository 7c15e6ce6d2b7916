#!/usr/bin/env python3
import os
import sys

import carrier
import model_params
import model_sim
from loop_bench import VCO_HZ, BenchError, Corner, logic_reset_state, run_waves, whole_circuit
from waveform import (CARRIER_PERIOD, MeasureError, column, crossings, hold_clock_figures, hold_enable_figures,
                      reply_figures)

FIRST_RUN_STOP = 0.9e-6
FIRST_RUN_SETTLE = 0.3e-6
FIRST_RUNS = 4
START_TOLERANCE = 0.5e-3          # as the VCTRL search's
EARLIEST_CARRIER = 0.3e-6
PERIODS_BEFORE_PAUSE = 45         # about 2.3 us for the lock detector and 1 us of locked carrier
AFTER_PAUSE = 1.0e-6
# Time-outs are guards against a hung run, at least twice the longest run seen on a loaded machine;
# the work itself is bounded by each deck's stop time and step.
FIRST_RUN_MINUTES = 20
HOLD_MINUTES = 90


def replica_limiter(corner):
    """A second limiter on its own carrier gives the limiter's delay at this corner."""
    amplitude = corner.carrier_mv * 1e-3
    return [
        "Ibias_replica vdd ibias_replica 5u",
        "Xbias_replica vdd 0 ibias_replica 0 open_cp_r open_ld_r open_v_r ibl_replica wh_bias",
        f"Vcarrier_replica source_replica 0 sin(0 {amplitude:.6e} {carrier.CARRIER_HZ:.6e} {model_params.LIMITER_REPLICA_START * 1e9:.1f}n)",
        "Rsource_replica source_replica rfin_replica 1k",
        "Xlimiter_replica vdd 0 rfin_replica ref_replica 0 ibl_replica wh_limiter",
        "Cwire_replica ref_replica 0 20f",
        "Xload_replica ref_replica 0 0 vdd vdd load_replica sky130_fd_sc_hd__buf_2",
    ]


def limiter_delay(waves, vdd):
    edges = crossings(column(waves, "time"), column(waves, "ref_replica"), vdd / 2, rising=True)
    return model_params.rising_edge_lag(edges, start=model_params.LIMITER_REPLICA_START)


def aligned_start(waves, vdd, delay):
    """Carrier start so that its limited rising edges meet CLKOUT's rising edges."""
    time = column(waves, "time")
    edges = crossings(time, column(waves, "clkout"), vdd / 2, rising=True)
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    steady = [edge for edge, period in zip(edges[1:], periods) if abs(period / CARRIER_PERIOD - 1) < 0.01]
    usable = [edge for edge in steady if edge - delay >= EARLIEST_CARRIER]
    if not usable:
        raise MeasureError("the VCO is not running steadily at 13.56 MHz (CLKOUT) in the first run")
    return usable[0] - delay


# SAME-DIE START
# With mismatch the search's VCO draws other devices than the whole circuit's, which ran 1.06% slow
# at the search's VCTRL in one sample. So the first run, which holds VCTRL with the pump frozen and no
# carrier, is repeated at corrected VCTRL until the whole circuit's own VCO is within the search's
# tolerance. Every run of one sample draws the same mismatch for Xdut, since the decks place it
# first. At nominal one first run suffices.
def vco_frequency(waves, vdd, settle=FIRST_RUN_SETTLE):
    """The VCO's frequency from CLKOUT's rising edges after settle, twice CLKOUT's mean frequency."""
    edges = [edge for edge in crossings(column(waves, "time"), column(waves, "clkout"), vdd / 2, rising=True)
             if edge >= settle]
    if len(edges) < 4:
        raise MeasureError(f"CLKOUT gives {len(edges)} rising edges after {settle * 1e9:.0f} ns in the first run")
    return 2 * (len(edges) - 1) / (edges[-1] - edges[0])


def next_vctrl(points, gain):
    """Newton step on the search's gain, then secant steps where the last two points give a slope near it."""
    (volts, frequency) = points[-1]
    slope = gain
    if len(points) >= 2:
        (volts_before, frequency_before) = points[-2]
        if volts != volts_before:
            secant = (frequency - frequency_before) / (volts - volts_before)
            if 0.5 < secant / gain < 2:
                slope = secant
    return volts + (VCO_HZ - frequency) / slope


def first_run_deck(corner, vctrl, logic_state, name):
    return whole_circuit(corner, vctrl, "Vsource source 0 0", FIRST_RUN_STOP, logic_state,
                         replica_limiter(corner), ["ref_replica"], waves=name)


def same_die_start(corner, vlock, gain, logic_state, tolerance=START_TOLERANCE):
    """VCTRL at which the whole circuit's VCO gives 27.12 MHz, the first run's waves there, and the VCO
    frequencies of every first run."""
    points = []
    vctrl = vlock
    for attempt in range(FIRST_RUNS):
        name = "hold_first" if attempt == 0 else f"hold_first_{attempt}"
        waves = run_waves(first_run_deck(corner, vctrl, logic_state, name), corner.folder, name,
                          minutes=FIRST_RUN_MINUTES)
        points.append((vctrl, vco_frequency(waves, corner.vdd)))
        if abs(points[-1][1] - VCO_HZ) <= tolerance * abs(gain):
            return vctrl, waves, points
        vctrl = next_vctrl(points, gain)
    raise BenchError(f"the whole circuit's VCO is still {points[-1][1] / 1e6:.4f} MHz at {points[-1][0]:.5f} V "
                     f"after {FIRST_RUNS} first runs")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# RECORDED CASES
# The rows use the standard pause. The make targets of the recorded cases set these instead, and
# those runs print transistor figures only, since the model's testbench knows the standard pause alone.
RECORDED_SETTINGS = ("WH_RINGING_TAU_NS", "WH_PAUSE_EDGE", "WH_REPLY_DEPTH")


def recorded_case(environ):
    """The recorded case that the environment asks for, or None for the standard pause."""
    if not any(name in environ for name in RECORDED_SETTINGS):
        return None
    try:
        tau = float(environ.get("WH_RINGING_TAU_NS", "100")) * 1e-9
        depth = float(environ.get("WH_REPLY_DEPTH", "0"))
    except ValueError as error:
        raise BenchError(f"unreadable recorded-case setting: {error}") from None
    edge = environ.get("WH_PAUSE_EDGE", "falling")
    if edge not in ("falling", "rising") or not 10e-9 <= tau <= 2e-6 or not 0 <= depth < 1:
        raise BenchError(f"no such recorded case: edge {edge}, ringing {tau * 1e9:g} ns, reply depth {depth:g}")
    return {"tau": tau, "rising": edge == "rising", "depth": depth}


def main():
    corner = Corner()
    case = recorded_case(os.environ)
    standard = case is None
    if standard:
        case = {"tau": carrier.RINGING_TAU, "rising": False, "depth": 0.0}
    # The model's block runs include the locked-VCTRL search, so the transistor run takes its result.
    params = model_params.measure(corner)
    vlock, gain = params["vctrl_lock"], params["kvco_hz_per_v"]
    print(f"vctrl_lock_v = {vlock:.5f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.3f}")

    logic_state = logic_reset_state(corner)
    vstart, waves, points = same_die_start(corner, vlock, gain, logic_state)
    print(f"first_run_vco_offset_pct = {(points[0][1] / VCO_HZ - 1) * 100:.6g}")
    print(f"first_runs = {len(points)}")
    print(f"vctrl_start_v = {vstart:.5f}")
    early = crossings(column(waves, "time"), column(waves, "xdut.ref"), corner.vdd / 2, rising=True)
    if early:
        raise MeasureError(f"REF rises at {early[0] * 1e9:.1f} ns with no carrier")
    delay = limiter_delay(waves, corner.vdd)
    start = aligned_start(waves, corner.vdd, delay)
    print(f"limiter_delay_ns = {delay * 1e9:.3f}")

    amplitude = corner.carrier_mv * 1e-3
    pause_start, pause_end = carrier.pause_times(start, PERIODS_BEFORE_PAUSE, case["rising"])
    stop = pause_end + AFTER_PAUSE
    if case["depth"]:
        # A card reply in place of the pause, over the same window.
        sources = "\n".join([
            carrier.reply_source("Breply", "source", "carrier", amplitude, start, pause_start, pause_end, case["depth"]),
            carrier.carrier_sources("Vsource", "carrier", amplitude, start)])
    else:
        sources = carrier.carrier_sources("Vsource", "source", amplitude, start, pause_start, pause_end, case["tau"])
    waves = run_waves(whole_circuit(corner, vstart, sources, stop, logic_state, waves="hold"), corner.folder, "hold",
                      minutes=HOLD_MINUTES)
    lockd_rises = crossings(column(waves, "time"), column(waves, "lockd"), corner.vdd / 2, rising=True)
    if lockd_rises:
        print(f"lockd_rise_us = {lockd_rises[0] * 1e6:.3f}")
    # The clock's figures are printed before ENABLE's are taken, since a failed ENABLE ends the bench.
    if case["depth"]:
        figures = reply_figures(waves, pause_start, pause_end, corner.vdd)
    else:
        figures = hold_clock_figures(waves, pause_start, pause_end, corner.vdd, gain)
        pause_offset = figures["pause_offset_pct"]
        print_figures(figures)
        figures = hold_enable_figures(waves, pause_start, pause_end, corner.vdd)
    print_figures(figures)
    if not standard:
        return

    events, model_start, model_end = model_sim.model_hold(corner.folder, params, vlock, corner.carrier_mv * 1e-3,
                                                          periods_before=PERIODS_BEFORE_PAUSE, after=AFTER_PAUSE)
    model_offset = model_sim.pause_offset(events, model_end)
    print(f"model_pause_offset_pct = {model_offset:.6g}")
    print(f"model_difference_pct = {abs(model_offset - pause_offset):.6g}")
    model_delay = model_sim.enable_delay(events, model_start) * 1e9
    print(f"model_enable_delay_ns = {model_delay:.6g}")
    print(f"model_enable_difference_ns = {abs(model_delay - figures['enable_delay_ns']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
