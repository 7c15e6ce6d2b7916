#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor

import carrier
from loop_bench import BenchError, Corner, find_locked_vctrl, logic_reset_state, run_waves, whole_circuit
from waveform import MeasureError, column, error_pct, mean_between, mean_frequency, crossings

CARRIER_START = 0.3e-6
STOP = 3.0e-6
OFFSET = 20e-3
WINDOW = 0.5e-6
RUN_MINUTES = 60                  # a guard against a hung run, about twice the longest seen on a loaded machine


def tracking_figures(waves, vdd, stop):
    """Supply current and CLKOUT frequency error over the last WINDOW of one run."""
    time = column(waves, "time")
    edges = crossings(time, column(waves, "clkout"), vdd / 2, rising=True)
    supply = mean_between(time, column(waves, "i(vdd)"), stop - WINDOW, stop)
    return {
        "idd_ua": abs(supply) * 1e6,
        "pull_in_error_pct": error_pct(mean_frequency(edges, stop - WINDOW, stop)),
    }


def worst(results, name):
    return max(figures[name] for figures in results)


def main():
    corner = Corner()
    vlock, _, _ = find_locked_vctrl(corner)
    print(f"vctrl_lock_v = {vlock:.5f}")
    logic_state = logic_reset_state(corner)
    sources = carrier.carrier_sources("Vsource", "source", corner.carrier_mv * 1e-3, CARRIER_START)
    # The two runs share nothing, so they run side by side.
    runs = {}
    for sign, name in ((+1, "above"), (-1, "below")):
        runs[name] = whole_circuit(corner, vlock + sign * OFFSET, sources, STOP, logic_state,
                                   title="* Tracking bench: whole circuit", waves=f"tracking_{name}")
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        waves = {name: pool.submit(run_waves, deck, corner.folder, f"tracking_{name}", RUN_MINUTES)
                 for name, deck in runs.items()}
        results = []
        for name, future in waves.items():
            figures = tracking_figures(future.result(), corner.vdd, STOP)
            print(f"pull_in_error_{name}_pct = {figures['pull_in_error_pct']:.5g}")
            results.append(figures)
    print(f"idd_ua = {worst(results, 'idd_ua'):.5g}")
    print(f"pull_in_error_pct = {worst(results, 'pull_in_error_pct'):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"tracking bench failed: {error}", file=sys.stderr)
        sys.exit(1)
