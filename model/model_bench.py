#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor

from loop_bench import BenchError, Corner
from model_loop import margins, worst_margin
from model_params import measure, model_lock_delay, write_json
from model_sim import (LOCK_CASES, compile_model, first_lock, locked_error_pct, lockd_falls, run_lock_case,
                       worst_figure, worst_lock_time)
from waveform import MeasureError


def main():
    corner = Corner()
    params = measure(corner)
    write_json(params, corner.folder / "model_params.json")
    print(f"vctrl_lock_v = {params['vctrl_lock']:.5f}")
    print(f"kvco_mhz_per_v = {params['kvco_hz_per_v'] / 1e6:.4f}")
    for name in ("up_locked", "down_locked", "up_tracking", "down_tracking"):
        print(f"{name}_ua = {params[name] * 1e6:.4f}")
    print(f"park_v = {params['park_v']:.4f}")
    print(f"filter_r_kohm = {params['filter_r'] / 1e3:.3f}")
    print(f"filter_c1_pf = {params['filter_c1'] * 1e12:.2f}")
    print(f"filter_c2_pf = {params['filter_c2'] * 1e12:.4f}")
    print(f"lock_delay_us = {params['lock_delay'] * 1e6:.4f}")
    print(f"model_lock_delay_us = {model_lock_delay(params) * 1e6:.4f}")
    print(f"lock_charge_ua = {params['lock_charge'] * 1e6:.4f}")
    print(f"lock_charge_tracking_ua = {params['lock_charge_tracking'] * 1e6:.4f}")
    print(f"lock_discharge_ua = {params['lock_discharge'] * 1e6:.5f}")
    print(f"limiter_lag_ns = {params['limiter_lag'] * 1e9:.3f}")

    # PHASE MARGIN
    results = margins(params)
    for state, (margin, crossing) in results.items():
        print(f"phase_margin_{state}_deg = {margin:.3f}")
        print(f"crossover_{state}_khz = {crossing / 1e3:.2f}")
    print(f"phase_margin_deg = {worst_margin(results):.3f}")

    # LOCK TIME AND THE SPAN AFTER THE FIRST LOCK
    executable = compile_model(corner.folder, params)
    times, falls, errors = {}, {}, {}
    # The cases share nothing but the compiled model, so they run side by side, one process each.
    with ThreadPoolExecutor(max_workers=len(LOCK_CASES)) as pool:
        runs = {case: pool.submit(run_lock_case, executable, corner.folder, case, corner.carrier_mv * 1e-3)
                for case in LOCK_CASES}
    for case, run in runs.items():
        times[case], events, start = run.result()
        print(f"lock_time_{case}_us = {times[case] * 1e6:.3f}")
        print(f"first_lock_{case}_us = {(first_lock(events, start) - start) * 1e6:.3f}")
        falls[case] = lockd_falls(events, start)
        errors[case] = locked_error_pct(events, start)
        print(f"lockd_falls_{case} = {falls[case]}")
        print(f"locked_error_{case}_pct = {errors[case]:.4f}")
    print(f"lock_time_us = {worst_lock_time(times) * 1e6:.3f}")
    print(f"lockd_falls = {worst_figure(falls)}")
    print(f"locked_error_pct = {worst_figure(errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
