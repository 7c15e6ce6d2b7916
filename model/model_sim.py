#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
from pathlib import Path

from loop_bench import BenchError
from model_params import comparator_lag, read_json, sv_include
from waveform import CARRIER_PERIOD, MeasureError, edges_between, error_pct, mean_frequency, offset_pct

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "wurren_hold_model_tb.sv", ROOT / "model" / "wurren_hold_model.sv",
           ROOT / "rtl" / "wh_control.sv"]
PAUSE = 3e-6
LOCK_WINDOW = 300e-6


# COMPILE AND RUN
def compile_model(folder, params):
    """Writes the parameter include into folder and builds the model bench there."""
    folder = Path(folder)
    (folder / "wurren_hold_params.svh").write_text(sv_include(params))
    executable = folder / "wurren_hold_model.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(executable),
                               *map(str, SOURCES)], capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    (folder / "model_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model does not compile: {(done.stdout + done.stderr).strip()[:400]}")
    return executable


def run_model(executable, folder, name, scenario, minutes=5):
    """One scenario; times in seconds, voltages in volts. Returns the parsed event log."""
    folder = Path(folder)
    log = folder / f"{name}.events"
    arguments = [f"+log={log}"]
    for key, value in scenario.items():
        scale = 1e9 if key.endswith("_ns") else 1.0
        arguments.append(f"+{key}={value * scale:.6f}")
    try:
        done = subprocess.run(["vvp", "-n", str(executable), *arguments], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: the model ran past {minutes} minutes") from None
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"{name}: the model run failed; see {folder / (name + '.log')}")
    return read_events(log)


# EVENT LOG
class Events:
    """Edges of CLKOUT, LOCKD, ENABLE and REF, and VCTRL samples, in seconds."""

    def __init__(self, changes, samples, end):
        self.changes = changes
        self.samples = samples
        self.end = end

    def edges(self, name, rising=True):
        return [moment for moment, value in self.changes.get(name, []) if value == (1 if rising else 0)]

    def final(self, name):
        history = self.changes.get(name, [])
        return history[-1][1] if history else 0


def parse_events(text, source="event log"):
    changes, samples, end = {}, [], None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "vctrl" and len(fields) == 4:
                samples.append((float(fields[1]) * 1e-9, float(fields[2]), float(fields[3])))
                continue
            if len(fields) != 3:
                raise ValueError
            moment = float(fields[1]) * 1e-9
            value = int(fields[2])
        except ValueError:
            raise MeasureError(f"{source} line {number}: cannot read '{line.strip()}'") from None
        if not math.isfinite(moment):
            raise MeasureError(f"{source} line {number}: time is not finite")
        if fields[0] == "end":
            end = moment
            continue
        if value not in (0, 1):
            raise MeasureError(f"{source} line {number}: {fields[0]} is neither 0 nor 1")
        history = changes.setdefault(fields[0], [])
        if history and moment < history[-1][0]:
            raise MeasureError(f"{source} line {number}: time goes back")
        history.append((moment, value))
    if end is None:
        raise MeasureError(f"{source} has no end line, so the run stopped early")
    return Events(changes, samples, end)


def read_events(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    return parse_events(text, str(path))


# LOCK TIME
def lock_time(events, field_on):
    """Field-on to the LOCKD rise that holds to the end of the run, or None if LOCKD is low there."""
    if events.end <= field_on:
        raise MeasureError("the run ends before the field comes on")
    if events.final("lockd") != 1:
        return None
    rises = [edge for edge in events.edges("lockd") if edge >= field_on]
    if not rises:
        raise MeasureError("LOCKD was already high when the field came on")
    return rises[-1] - field_on


LOCK_CASE_MINUTES = 15            # a guard against a hung run; the longest case takes about 2 minutes alone
LOCK_CASES = {
    # name: PD falls, field on, field off, field back (seconds)
    "field_first": (3e-6, 2e-6, None, None),
    "pd_first": (2e-6, 3e-6, None, None),
    "field_late": (2e-6, 22e-6, None, None),
    "field_return": (2e-6, 3e-6, 150e-6, 350e-6),
}


def lock_scenario(case, amplitude):
    pd_fall, field_on, field_off, field_back = LOCK_CASES[case]
    start = field_back if field_back is not None else field_on
    scenario = {"amplitude": amplitude, "pd_from_ns": 0.0, "pd_until_ns": pd_fall, "field_on_ns": field_on,
                "stop_ns": start + LOCK_WINDOW, "finish_after_lock_from_ns": start}
    if field_off is not None:
        scenario.update({"field_off_ns": field_off, "field_back_ns": field_back})
    return scenario, start


def run_lock_case(executable, folder, case, amplitude):
    """Lock time of one case in seconds, a missing lock counting as the whole window, and the run's
    events with the time its steady carrier starts."""
    scenario, start = lock_scenario(case, amplitude)
    events = run_model(executable, folder, f"model_lock_{case}", scenario, minutes=LOCK_CASE_MINUTES)
    _, field_on, field_off, _ = LOCK_CASES[case]
    if field_off is not None:
        first = [edge for edge in events.edges("lockd") if field_on <= edge < field_off]
        if not first:
            raise MeasureError(f"{case}: the loop did not lock before the field left")
    found = lock_time(events, start)
    return (LOCK_WINDOW if found is None else found), events, start


def worst_lock_time(times):
    if not times:
        raise MeasureError("no lock time")
    return max(times.values())


# AFTER THE FIRST LOCK
LOCKED_SPAN = 20e-6                 # the model bench's run ends this long after the first LOCKD rise
TEN_PERIODS = 10
END_TOLERANCE = 1e-12               # the event log's resolution


def first_lock(events, start):
    rises = [edge for edge in events.edges("lockd") if edge >= start]
    if not rises:
        raise MeasureError("LOCKD never rises")
    return rises[0]


def lockd_falls(events, start, span=LOCKED_SPAN):
    """LOCKD falls in the span after its first rise from start; the run must cover the span."""
    rise = first_lock(events, start)
    if events.end < rise + span - END_TOLERANCE:
        raise MeasureError(f"the run ends {(rise + span - events.end) * 1e6:.3g} us before the span after lock")
    return len([edge for edge in events.edges("lockd", rising=False) if rise < edge <= rise + span])


def worst_ten_period_error_pct(edges, start, stop, periods=TEN_PERIODS):
    """Largest |mean frequency error| over any run of ten CLKOUT periods from start to stop, in percent.

    The edges must cover the window to within one period at each end, so a stopped clock fails.
    """
    inside = edges_between(edges, start, stop)
    if len(inside) < periods + 1:
        raise MeasureError(f"{len(inside)} CLKOUT edges from {start:.4g} s to {stop:.4g} s")
    if inside[0] - start > CARRIER_PERIOD * 1.05 or stop - inside[-1] > CARRIER_PERIOD * 1.05:
        raise MeasureError("CLKOUT stops inside the window")
    if any(later - earlier > 2 * CARRIER_PERIOD for earlier, later in zip(inside, inside[1:])):
        raise MeasureError("CLKOUT misses edges inside the window")
    return max(error_pct(periods / (inside[index + periods] - inside[index]))
               for index in range(len(inside) - periods))


def locked_error_pct(events, start, span=LOCKED_SPAN):
    rise = first_lock(events, start)
    if events.end < rise + span - END_TOLERANCE:
        raise MeasureError(f"the run ends {(rise + span - events.end) * 1e6:.3g} us before the span after lock")
    return worst_ten_period_error_pct(events.edges("clkout"), rise, rise + span)


def worst_figure(figures):
    if not figures:
        raise MeasureError("no figure to take the worst of")
    return max(figures.values())


# HOLD THROUGH A PAUSE
PD_PULSE = (1e-9, 4e-9)
EARLIEST_CARRIER = 0.3e-6
FIRST_RUN_STOP = 0.9e-6


def aligned_start(clock_edges, lag, earliest=EARLIEST_CARRIER):
    """Carrier start so that the limited rising edges, lag after the carrier's, meet CLKOUT's rising edges."""
    periods = [later - earlier for earlier, later in zip(clock_edges, clock_edges[1:])]
    steady = [edge for edge, period in zip(clock_edges[1:], periods) if abs(period / CARRIER_PERIOD - 1) < 0.01]
    usable = [edge for edge in steady if edge - lag >= earliest]
    if not usable:
        raise MeasureError("CLKOUT does not run steadily at 13.56 MHz on the model")
    return usable[0] - lag


def pause_times(start, periods_before):
    pause_start = start + (periods_before + 0.5) * CARRIER_PERIOD
    return pause_start, pause_start + PAUSE


def pause_offset(events, pause_end):
    """Signed mean CLKOUT frequency error over the last ten carrier periods of the pause, in percent."""
    return offset_pct(mean_frequency(events.edges("clkout"), pause_end - 10 * CARRIER_PERIOD, pause_end))


def pause_error(events, pause_end):
    return abs(pause_offset(events, pause_end))


def enable_delay(events, pause_start):
    """ENABLE's first fall at or after the pause's start, behind it, in seconds."""
    falls = [edge for edge in events.edges("enable", rising=False) if edge >= pause_start]
    if not falls:
        raise MeasureError("ENABLE never falls in the model's pause")
    return falls[0] - pause_start


def model_hold(corner_folder, params, vctrl, amplitude, periods_before=45, after=1e-6):
    """The model's hold run: its event log and the pause's start and end in seconds.

    params is the table of model_params (or read_json of model_params.json), vctrl the locked
    VCTRL in volts and amplitude the carrier's peak in volts. As on transistors, a PD pulse resets
    the logic, VCTRL and C1 start at vctrl, and the carrier starts so that its limited rising
    edges meet CLKOUT's. After periods_before carrier periods a 3 us pause starts at a falling
    zero crossing, with 10% ringing at 13.97 MHz in phase with the carrier, decaying with 100 ns, at each edge.
    """
    folder = Path(corner_folder)
    executable = compile_model(folder, params)
    first = run_model(executable, folder, "model_hold_first", {
        "pd_from_ns": PD_PULSE[0], "pd_until_ns": PD_PULSE[1], "vctrl": vctrl, "stop_ns": FIRST_RUN_STOP})
    lag = comparator_lag(amplitude, params["limiter_hysteresis"], params["limiter_offset"],
                         params["limiter_coupling_tau"]) + params["limiter_delay"]
    start = aligned_start(first.edges("clkout"), lag)
    pause_start, pause_end = pause_times(start, periods_before)
    events = run_model(executable, folder, "model_hold", {
        "pd_from_ns": PD_PULSE[0], "pd_until_ns": PD_PULSE[1], "vctrl": vctrl, "amplitude": amplitude,
        "field_on_ns": start, "pause_start_ns": pause_start, "pause_end_ns": pause_end,
        "stop_ns": pause_end + after})
    return events, pause_start, pause_end


def model_pause_error_pct(corner_folder, params, vctrl, amplitude, periods_before=45, after=1e-6):
    """Signed end-of-pause CLKOUT error of the model in percent of 13.56 MHz (positive when fast),
    and the pause's start and end in seconds."""
    events, pause_start, pause_end = model_hold(corner_folder, params, vctrl, amplitude, periods_before, after)
    return pause_offset(events, pause_end), pause_start, pause_end


def main(argv=None):
    parser = argparse.ArgumentParser(description="End-of-pause error of the real-number model.")
    parser.add_argument("params", type=Path, help="model_params.json of the corner")
    parser.add_argument("--vctrl", type=float, help="locked VCTRL in V (default: the one in params)")
    parser.add_argument("--carrier-mv", type=float, default=10.0)
    parser.add_argument("--folder", type=Path, help="run folder (default: that of params)")
    options = parser.parse_args(argv)
    params = read_json(options.params)
    vctrl = params["vctrl_lock"] if options.vctrl is None else options.vctrl
    folder = options.folder or options.params.parent
    error, _, _ = model_pause_error_pct(folder, params, vctrl, options.carrier_mv * 1e-3)
    print(f"model_pause_error_pct = {abs(error):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as failure:
        print(f"model hold failed: {failure}", file=sys.stderr)
        sys.exit(1)
