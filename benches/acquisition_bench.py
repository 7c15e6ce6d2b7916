#!/usr/bin/env python3
import sys

import carrier
from loop_bench import MAX_STEP, STEP, TRANSIENT_OPTIONS, BenchError, Corner, output_loads, run_waves
from model_sim import worst_ten_period_error_pct
from waveform import MeasureError, column, crossings

CARRIER_START = 0.2e-6
PD_RELEASE = 1e-6
LONGEST_LOCK = 100e-6             # the specification's lock time
AFTER_LOCK = 8e-6                 # the chatter's first fall came 2.2 to 3.2 us after the first rise
SAVED = ["clkout", "lockd", "enable", "xdut.vctrl", "xdut.xfilter.c1", "xdut.xlock.cld"]


def acquisition_deck(corner, amplitude):
    """The whole circuit from its operating point in power-down, VCTRL parked, carrier already on.

    The run halts at LOCKD's first rise and then goes on for AFTER_LOCK.
    """
    half = corner.vdd / 2
    lines = [corner.preamble("* Acquisition bench: whole circuit from PD's release")]
    lines += [
        "Ibias vdd ibias 5u",
        f"Vpd pd 0 pwl(0 {corner.vdd} {PD_RELEASE:.4e} {corner.vdd} {PD_RELEASE + 1e-9:.4e} 0)",
        carrier.carrier_sources("Vsource", "source", amplitude, CARRIER_START),
        "Rsource source rfin 1k",
        "Xdut vdd 0 rfin ibias pd clkout lockd enable wurren_hold",
        *output_loads(["clkout", "lockd", "enable"]),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(f"v({node})" for node in SAVED),
        *TRANSIENT_OPTIONS,
        f"stop when v(lockd) > {half:.4f}",
        f"tran {STEP} {(PD_RELEASE + LONGEST_LOCK) * 1e9:.1f}n 0 {MAX_STEP}",
        "let lock_halt = time[length(time)-1]",
        "delete all",
        f"if lock_halt < {PD_RELEASE + LONGEST_LOCK - 1e-9:.6e}",
        f"  let run_end = lock_halt + {AFTER_LOCK:.4e}",
        "  stop when time > run_end",
        "  resume",
        "end",
        "wrdata acquisition.txt " + " ".join(f"v({node})" for node in SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def acquisition_figures(waves, vdd, release=PD_RELEASE, after=AFTER_LOCK):
    """LOCKD's first rise after release, its falls after that, and the worst ten-period CLKOUT error
    from the first rise to the end of the run, which must reach after past the rise."""
    time = column(waves, "time")
    half = vdd / 2
    lockd = column(waves, "lockd")
    rises = [edge for edge in crossings(time, lockd, half, rising=True) if edge > release]
    if not rises:
        raise MeasureError(f"LOCKD does not rise within {(time[-1] - release) * 1e6:.3g} us of PD's release")
    first = rises[0]
    if time[-1] < first + after * 0.99:
        raise MeasureError(f"the run ends {(time[-1] - first) * 1e6:.3g} us after LOCKD's first rise")
    enable = [edge for edge in crossings(time, column(waves, "enable"), half, rising=True) if edge > release]
    clock = crossings(time, column(waves, "clkout"), half, rising=True)
    return {
        "enable_rise_us": (enable[0] - release) * 1e6 if enable else -1.0,
        "lockd_first_rise_us": (first - release) * 1e6,
        "lockd_last_rise_us": (rises[-1] - release) * 1e6,
        "lockd_falls": len([edge for edge in crossings(time, lockd, half, rising=False) if edge > first]),
        "locked_error_pct": worst_ten_period_error_pct(clock, first, time[-1]),
    }


def main():
    corner = Corner()
    deck = acquisition_deck(corner, corner.carrier_mv * 1e-3)
    # Whole-circuit time costs about 3 CPU minutes a microsecond at tt, more at ss_cold.
    waves = run_waves(deck, corner.folder, "acquisition", minutes=600)
    figures = acquisition_figures(waves, corner.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"acquisition bench failed: {error}", file=sys.stderr)
        sys.exit(1)
