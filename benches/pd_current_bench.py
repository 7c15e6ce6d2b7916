#!/usr/bin/env python3
import sys

from loop_bench import BenchError, Corner, output_loads, run_waves
from waveform import MeasureError, column, mean_between

SETTLE = 1.0e-6
STOP = 2.0e-6


def pd_deck(corner):
    """The top level held in power-down with a 10 mV carrier on RFIN.

    IBIAS and the output loads run from supplies of their own, so Vdd carries the macro's
    own current alone. The run starts from the operating point with PD high, so VCTRL sits at
    its park level and the park divider carries its standing current.
    """
    lines = [corner.preamble("* Supply current in power-down")]
    lines += [
        f"Vbias_supply bias_supply 0 {corner.vdd}",
        "Ibias bias_supply ibias 5u",
        f"Vload_supply load_supply 0 {corner.vdd}",
        "Vpd pd 0 {vdd}",
        "Vsource source 0 sin(0 10m 13.56meg 0)",
        "Rsource source rfin 1k",
        "Xdut vdd 0 rfin ibias pd clkout lockd enable wurren_hold",
        *[line.replace(" vdd vdd ", " load_supply load_supply ") for line in output_loads(["clkout", "lockd", "enable"])],
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save i(vdd) v(xdut.vctrl) v(clkout) v(lockd) v(enable)",
        "option klu",
        f"tran 1n {STOP * 1e9:.0f}n 0 1n",
        "wrdata pd_current.txt i(vdd) v(xdut.vctrl) v(clkout) v(lockd) v(enable)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pd_figures(waves, vdd):
    """Mean supply current in uA after settling, and the outputs' highest level in that window."""
    time = column(waves, "time")
    if time[-1] < STOP * 0.999:
        raise MeasureError("the power-down run ends early")
    figures = {"idd_pd_ua": -1e6 * mean_between(time, column(waves, "i(vdd)"), SETTLE, STOP)}
    for name in ("clkout", "lockd", "enable"):
        highest = max(value for moment, value in zip(time, column(waves, name)) if moment >= SETTLE)
        if highest > 0.1 * vdd:
            raise MeasureError(f"{name.upper()} reaches {highest:.3f} V in power-down")
    figures["vctrl_pd_v"] = mean_between(time, column(waves, "xdut.vctrl"), SETTLE, STOP)
    return figures


def main():
    corner = Corner()
    waves = run_waves(pd_deck(corner), corner.folder, "pd_current", minutes=10)
    for name, value in pd_figures(waves, corner.vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"power-down bench failed: {error}", file=sys.stderr)
        sys.exit(1)
