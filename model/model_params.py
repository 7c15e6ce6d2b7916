import json
import math
import re
from pathlib import Path

from loop_bench import CARRIER_HZ, find_locked_vctrl, run_ngspice, settled_frequency, sweep
from waveform import MeasureError, column, crossings, mean_between, read_wrdata, value_at

CARRIER_PERIOD = 1.0 / CARRIER_HZ
LOCK_CAPACITOR = 1e-12            # C_LD as drawn; the currents below are referred to it
PARK_SPAN = 0.25                  # either side of mid-rail, for the park path's slope
LIMITER_HYSTERESIS = 5e-3
LIMITER_OFFSET = 0.0
LIMITER_COUPLING_TAU = 100e-9     # first stage Rf1 Cf1 as designed; measure() replaces it
LIMITER_REPLICA_START = 50e-9
MODEL_STEP = 0.1e-9

REQUIRED = {
    "vdd", "vctrl_lock", "kvco_hz_per_v", "up_locked", "down_locked", "up_tracking", "down_tracking",
    "leakage", "park_v", "park_resistance", "filter_r", "filter_c1", "filter_c2",
    "tuning_volts", "tuning_hz", "lock_capacitor", "lock_charge", "lock_charge_tracking", "lock_discharge",
    "lock_clamp_current", "lock_clamp_slope_v",
    "lock_precharge_v", "lock_threshold_v", "unlock_threshold_v", "lock_clamp_v",
    "limiter_hysteresis", "limiter_offset", "limiter_coupling_tau", "limiter_delay",
    "sense_ratio", "sense_floor", "sense_attack", "sense_release", "sense_delay",
}


def echoed(log_text):
    """The "name = number" lines of an ngspice log; a failed measure prints a negative flag."""
    values = {}
    for line in log_text.splitlines():
        found = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                continue
    return values


def need(values, names, run):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{run}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


# CHARGE PUMP
def pump_deck(corner, vout):
    """Pump output current at VCTRL = vout, UP or DN alone, in both LOCKD states, and the park voltage."""
    lines = [corner.preamble("* Charge pump currents at the locked VCTRL, and the park voltage")]
    lines += [
        "Vpd pd 0 0",
        "Iref vdd ibias 5u",
        "Xbias vdd 0 ibias pd ibcp ibld ibv ibl wh_bias",
        "Vld ibld vdd 0",
        "Vvc ibv vdd 0",
        "Vlm ibl vdd 0",
        "Vup up 0 0",
        "Vdn dn 0 0",
        "Vlock lockd 0 0",
        "Vpark park 0 0",
        "Xpump vdd 0 up dn lockd pd park ibcp out wh_charge_pump",
        f"Vout out 0 {vout:.6f}",
        "Vhigh pdon 0 {vdd}",
        "Iref2 vdd ibias2 5u",
        "Xbias2 vdd 0 ibias2 pdon ibcp2 ibld2 ibv2 ibl2 wh_bias",
        "Xparked vdd 0 0 0 0 pdon 0 ibcp2 outpd wh_charge_pump",
        "Cpark outpd 0 1p",
        "Iref3 vdd ibias3 5u",
        "Xbias3 vdd 0 ibias3 pdon ibcp3 ibld3 ibv3 ibl3 wh_bias",
        "Xforced vdd 0 0 0 0 pdon 0 ibcp3 outforced wh_charge_pump",
        f"Vforced outforced 0 {corner.vdd / 2:.6f}",
        ".control",
        "set num_threads=1",
    ]
    # The current into Vout is what the pump sources.
    cases = [("up_locked", 1, 0, 1, 1), ("down_locked", 0, 1, 1, -1),
             ("up_tracking", 1, 0, 0, 1), ("down_tracking", 0, 1, 0, -1)]
    for name, up, down, locked, sign in cases:
        lines += [
            f"alter vup dc={corner.vdd * up}",
            f"alter vdn dc={corner.vdd * down}",
            f"alter vlock dc={corner.vdd * locked}",
            "op",
            f"let {name} = {sign}*i(vout)",
            f'echo "{name} = $&{name}"',
        ]
    # Leakage is what the idle pump sinks from VCTRL; the park resistance is the slope of the park
    # current between two forced voltages PARK_SPAN either side of mid-rail.
    lines += [
        "alter vup dc=0",
        "alter vdn dc=0",
        f"alter vlock dc={corner.vdd}",
        "op",
        "let leakage = -i(vout)",
        'echo "leakage = $&leakage"',
        "let park_v = v(outpd)",
        'echo "park_v = $&park_v"',
        f"alter vforced dc={corner.vdd / 2 - PARK_SPAN:.6f}",
        "op",
        "let park_low = i(vforced)",
        'echo "park_low = $&park_low"',
        f"alter vforced dc={corner.vdd / 2 + PARK_SPAN:.6f}",
        "op",
        "let park_high = i(vforced)",
        'echo "park_high = $&park_high"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_figures(values):
    names = ["up_locked", "down_locked", "up_tracking", "down_tracking", "park_v", "leakage"]
    figures = dict(zip(names, need(values, names, "pump")))
    low, high = need(values, ["park_low", "park_high"], "pump")
    figures["park_resistance"] = 2 * PARK_SPAN / (low - high) if low != high else math.inf
    for name in names[:4]:
        if not 0.1e-6 < figures[name] < 20e-6:
            raise MeasureError(f"pump: {name} of {figures[name]:.3g} A is not a pump current")
    if not abs(figures["leakage"]) < 0.1e-6:
        raise MeasureError(f"pump: {figures['leakage']:.3g} A of leakage on VCTRL")
    if not 10e3 < figures["park_resistance"] < 100e6:
        raise MeasureError(f"pump: park resistance of {figures['park_resistance']:.3g} ohm is not a park path")
    return figures


# LOOP FILTER
# C2 at 10 MHz, where the C1 branch is resistive. R from that branch at 1 MHz, where C1 is
# about 1 kohm against R's 50 kohm: at 100 MHz the extracted pump's own losses read as a lower R.
FILTER_MEASURES = [
    ".control",
    "set num_threads=1",
    "ac dec 50 100 1g",
    "let admittance = 1/v(vctrl)",
    "let conductance = real(admittance)",
    "let capacitance = imag(admittance)/(2*pi*frequency)",
    "meas ac c2_total find capacitance at=10e6",
    "let branch_r = real(1/(admittance - j(2*pi*frequency*c2_total)))",
    "meas ac filter_r find branch_r at=1e6",
    "let g_half = 0.5/filter_r",
    "meas ac zero_hz when conductance=g_half cross=1",
    "let filter_c1 = 1/(2*pi*zero_hz*filter_r)",
    'echo "filter_r = $&filter_r"',
    'echo "filter_c1 = $&filter_c1"',
    'echo "filter_c2 = $&c2_total"',
]


def filter_deck(corner, vout):
    """Admittance of VCTRL with the filter, the idle pump and the VCO input, as the top level joins them."""
    lines = [corner.preamble("* Loop filter values seen on VCTRL")]
    lines += [
        "Vpd pd 0 0",
        "Iref vdd ibias 5u",
        "Xbias vdd 0 ibias pd ibcp ibld ibv ibl wh_bias",
        "Vld ibld vdd 0",
        "Vlm ibl vdd 0",
        "Xpump vdd 0 0 0 0 pd 0 ibcp vctrl wh_charge_pump",
        "Xfilter vctrl 0 wh_loop_filter",
        "Xvco vdd 0 vctrl pd ibv ck wh_vco",
        "Cck ck 0 20f",
        "Itest 0 vctrl dc 0 ac 1",
        f"Vset set 0 {vout:.6f}",
        "Rset set vctrl 1e15",
        *FILTER_MEASURES,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_figures(values):
    r, c1, c2 = need(values, ["filter_r", "filter_c1", "filter_c2"], "filter")
    if not (1e3 < r < 1e6 and 10e-12 < c1 < 1e-9 and 0.05e-12 < c2 < 10e-12):
        raise MeasureError(f"filter: R {r:.3g}, C1 {c1:.3g}, C2 {c2:.3g} are out of range")
    return {"filter_r": r, "filter_c1": c1, "filter_c2": c2}


# LOCK DETECTOR
RELOCK_END = 1e-6
ERR_START = 9e-6
ERR_END = 11e-6
DUTY_END = 14e-6
DUTY = 0.05                       # ERR pulses after ERR_END, unlocked, for the clamp's second point
DUTY_SETTLED = 0.5e-6             # averaged at the end of the pulses
DISCHARGE_SPAN = 2e-6             # after the lock rise, where the clamp has let go
TRACKING_SPAN = (2e-9, 17e-9)     # after the fall, below the clamp
CLAMP_SPAN = (0.1e-6, 0.1e-6)     # start after RELOCK and length of the clamp's upper point


def err_pulses(vdd, start=ERR_END, stop=DUTY_END, duty=DUTY, edge=1e-10):
    """PWL points of ERR held high from ERR_START to start, then pulses of duty each carrier period."""
    points = [(0.0, 0.0), (ERR_START, 0.0), (ERR_START + edge, vdd), (start, vdd), (start + edge, 0.0)]
    moment = start + CARRIER_PERIOD
    while moment + duty * CARRIER_PERIOD < stop:
        points += [(moment, 0.0), (moment + edge, vdd), (moment + duty * CARRIER_PERIOD, vdd),
                   (moment + duty * CARRIER_PERIOD + edge, 0.0)]
        moment += CARRIER_PERIOD
    return " ".join(f"{moment:.5e} {volts:.4g}" for moment, volts in points)


def lock_deck(corner):
    """RELOCK precharges C_LD, ERR stays low until LOCKD rises, then ERR is held high, then pulsed."""
    lines = [corner.preamble("* Lock detector currents and thresholds")]
    lines += [
        "Vpd pd 0 0",
        "Iref vdd ibias 5u",
        "Xbias vdd 0 ibias pd ibcp ibld ibv ibl wh_bias",
        "Vcp ibcp vdd 0",
        "Vvc ibv vdd 0",
        "Vlm ibl vdd 0",
        f"Vrl_src relock_src 0 pwl(0 {{vdd}} {RELOCK_END:.4e} {{vdd}} {RELOCK_END + 1e-10:.4e} 0)",
        f"Verr_src err_src 0 pwl({err_pulses(corner.vdd)})",
        "Xbrl relock_src 0 0 vdd vdd relock sky130_fd_sc_hd__buf_2",
        "Xber err_src 0 0 vdd vdd err sky130_fd_sc_hd__buf_2",
        "Xdut vdd 0 err relock pd ibld lockd wh_lock_detector",
        "Xload lockd 0 0 vdd vdd lockd_buf sky130_fd_sc_hd__buf_2",
        "Clockd lockd 0 25f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran 1n {DUTY_END * 1e9:.0f}n 0 0.5n",
        "wrdata lock_detector.txt v(lockd) v(xdut.cld)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lock_figures(waves, vdd, capacitor=LOCK_CAPACITOR):
    """C_LD currents referred to capacitor, its thresholds, and its clamp.

    The discharge is the slope after the lock rise with ERR low, the locked charge the rise under ERR
    up to the fall, and the tracking charge the slope just after the fall. The clamp sinks
    I exp((v - clamp_v) / slope), an exponential through two points: clamp_v, where ERR pulses of DUTY
    hold C_LD and the clamp takes DUTY times the tracking charge less the discharge, and the start
    of the discharge after RELOCK, where it takes what the slope shows beyond the discharge.
    """
    time = column(waves, "time")
    lockd = column(waves, "lockd")
    cld = column(waves, "xdut.cld")
    rises = [edge for edge in crossings(time, lockd, vdd / 2, rising=True) if RELOCK_END < edge < ERR_START]
    falls = [edge for edge in crossings(time, lockd, vdd / 2, rising=False) if ERR_START < edge < ERR_END]
    if not rises:
        raise MeasureError("lock detector: LOCKD does not rise after RELOCK with ERR low")
    if not falls:
        raise MeasureError("lock detector: LOCKD does not fall with ERR high")
    if rises[0] + DISCHARGE_SPAN > ERR_START or rises[0] < RELOCK_END + sum(CLAMP_SPAN):
        raise MeasureError("lock detector: LOCKD rises too early or too late to read the discharge")
    if any(ERR_END < edge < DUTY_END for edge in crossings(time, lockd, vdd / 2, rising=True)):
        raise MeasureError(f"lock detector: LOCKD rises under ERR pulses of {DUTY:.0%} duty")
    precharge = value_at(time, cld, RELOCK_END)
    lock_v = value_at(time, cld, rises[0])
    start_v = value_at(time, cld, ERR_START)
    unlock_v = value_at(time, cld, falls[0])
    held_v = value_at(time, cld, ERR_END)
    clamp_v = mean_between(time, cld, DUTY_END - DUTY_SETTLED, DUTY_END)
    if not start_v < lock_v < precharge or not start_v < unlock_v < held_v:
        raise MeasureError("lock detector: C_LD does not move as the thresholds need")

    # CURRENTS
    discharge = capacitor * (lock_v - value_at(time, cld, rises[0] + DISCHARGE_SPAN)) / DISCHARGE_SPAN
    charge = capacitor * (unlock_v - start_v) / (falls[0] - ERR_START) + discharge
    early, late = (falls[0] + span for span in TRACKING_SPAN)
    tracking = capacitor * (value_at(time, cld, late) - value_at(time, cld, early)) / (late - early) + discharge
    if not 0 < discharge < charge < tracking:
        raise MeasureError("lock detector: the currents are not discharge < locked charge < tracking charge")

    # CLAMP
    pulsed = DUTY * tracking - discharge
    early, late = (RELOCK_END + CLAMP_SPAN[0] + share * CLAMP_SPAN[1] for share in (0, 1))
    top_v = 0.5 * (value_at(time, cld, early) + value_at(time, cld, late))
    top = capacitor * (value_at(time, cld, early) - value_at(time, cld, late)) / (late - early) - discharge
    if not 0 < top < pulsed or not lock_v < top_v < clamp_v < held_v:
        raise MeasureError("lock detector: the clamp does not sink more as C_LD rises")
    return {
        "lock_capacitor": capacitor,
        "lock_charge": charge,
        "lock_charge_tracking": tracking,
        "lock_discharge": discharge,
        "lock_precharge_v": precharge,
        "lock_threshold_v": lock_v,
        "unlock_threshold_v": unlock_v,
        "lock_clamp_v": clamp_v,
        "lock_clamp_current": pulsed,
        "lock_clamp_slope_v": (clamp_v - top_v) / math.log(pulsed / top),
        "lock_delay": rises[0] - RELOCK_END,
    }


def model_lock_delay(params, step=1e-9):
    """RELOCK's end to the lock rise as the model's detector integrates it with ERR low."""
    volts, elapsed = params["lock_precharge_v"], 0.0
    while volts > params["lock_threshold_v"]:
        current = params["lock_discharge"] + params["lock_clamp_current"] * math.exp(
            (volts - params["lock_clamp_v"]) / params["lock_clamp_slope_v"])
        volts -= current * step / params["lock_capacitor"]
        elapsed += step
        if elapsed > 1e-3:
            raise MeasureError("model lock detector: C_LD does not reach the lock threshold")
    return elapsed


# LIMITER
HYSTERESIS_DECK = Path(__file__).resolve().parent.parent / "benches" / "limiter_hysteresis.sp"


def hysteresis_deck(corner, bench=HYSTERESIS_DECK):
    """The limiter's hysteresis bench with this corner's models and cells in place of its title line."""
    try:
        body = bench.read_text().split("\n", 1)[1]
    except (OSError, IndexError):
        raise MeasureError(f"cannot read the hysteresis bench {bench}") from None
    return "\n".join(["* Limiter hysteresis and offset for the model", *corner.includes(), f".param vdd={corner.vdd}", body])


def hysteresis_figures(values):
    """Hysteresis and offset in volts from the bench's printed millivolts; 999 flags a lost state."""
    hysteresis, offset = need(values, ["hysteresis_mv", "offset_mv"], "limiter hysteresis")
    if not 0 < hysteresis < 50 or not abs(offset) < 25:
        raise MeasureError(f"limiter hysteresis {hysteresis:g} mV and offset {offset:g} mV are not a window")
    return {"limiter_hysteresis": hysteresis * 1e-3, "limiter_offset": offset * 1e-3}


def limiter_deck(corner, amplitude, stop=0.9e-6):
    lines = [corner.preamble("* Limiter delay on a steady carrier")]
    lines += [
        "Vpd pd 0 0",
        "Iref vdd ibias 5u",
        "Xbias vdd 0 ibias pd ibcp ibld ibv ibl wh_bias",
        "Vcp ibcp vdd 0",
        "Vld ibld vdd 0",
        "Vvc ibv vdd 0",
        f"Vcarrier source 0 sin(0 {amplitude:.6e} {CARRIER_HZ:.6e} {LIMITER_REPLICA_START * 1e9:.1f}n)",
        "Rsource source rfin 1k",
        "Xlimiter vdd 0 rfin ref pd ibl wh_limiter",
        "Cwire ref 0 20f",
        "Xload ref 0 0 vdd vdd load sky130_fd_sc_hd__buf_2",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran 0.5n {stop * 1e9:.0f}n 0 0.2n",
        "wrdata limiter.txt v(ref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The model's comparator sees the carrier through one high-pass, whose time constant is that of
# the limiter's first stage (Rf1 Cf1, with Cin and the pfet's coupling around it). The .ac run reads
# the stage's output against the source and takes the low -3 dB frequency.
def coupling_deck(corner):
    lines = [corner.preamble("* Limiter input coupling for the model")]
    lines += [
        "Vpd pd 0 0",
        "Iref vdd ibias 5u",
        "Xbias vdd 0 ibias pd ibcp ibld ibv ibl wh_bias",
        "Vcp ibcp vdd 0",
        "Vld ibld vdd 0",
        "Vvc ibv vdd 0",
        "Vcarrier source 0 dc 0 ac 1",
        "Rsource source rfin 1k",
        "Xlimiter vdd 0 rfin ref pd ibl wh_limiter",
        "Cwire ref 0 20f",
        "Xload ref 0 0 vdd vdd load sky130_fd_sc_hd__buf_2",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "ac dec 50 10k 1g",
        "let stage1 = abs(v(xlimiter.o1))",
        "wrdata coupling.txt stage1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def coupling_tau(frequency, magnitude):
    """1/(2 pi f) at the first frequency below the gain peak where the gain is 3 dB under it."""
    if len(frequency) != len(magnitude) or len(frequency) < 3:
        raise MeasureError("limiter coupling: no response to read")
    peak = max(range(len(magnitude)), key=lambda index: magnitude[index])
    target = magnitude[peak] / math.sqrt(2)
    if peak == 0 or magnitude[0] >= target:
        raise MeasureError("limiter coupling: the gain does not rise by 3 dB inside the sweep")
    for index in range(peak, 0, -1):
        low, high = magnitude[index - 1], magnitude[index]
        if low < target <= high:
            # interpolate on a log frequency axis
            share = (target - low) / (high - low)
            corner = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
            return 1.0 / (2 * math.pi * corner)
    raise MeasureError("limiter coupling: no -3 dB point below the peak")


def rising_edge_lag(edges, start=LIMITER_REPLICA_START, settle=0.5e-6):
    """Mean lag of rising edges behind the carrier's rising zero crossings."""
    lags = [(edge - start) % CARRIER_PERIOD for edge in edges if edge > settle]
    if len(lags) < 4:
        raise MeasureError("limiter: fewer than four rising edges on a steady carrier")
    return sum(lags) / len(lags)


def comparator_lag(amplitude, hysteresis=LIMITER_HYSTERESIS, offset=LIMITER_OFFSET, tau=LIMITER_COUPLING_TAU):
    """Lag of the model's own comparator, before its delay: the coupling's lead against the trip level."""
    omega = 2 * math.pi * CARRIER_HZ
    gain = omega * tau / math.hypot(1.0, omega * tau)
    lead = math.atan2(1.0, omega * tau)
    level = (hysteresis / 2 + offset) / (gain * amplitude)
    if not 0 <= level < 1:
        raise MeasureError(f"a {amplitude * 1e3:.1f} mV carrier does not trip the model's comparator")
    return (math.asin(level) - lead) / omega


# SENSE
# The model's SENSE is a comparator whose window is the larger of a floor and a fraction of a peak
# follower's envelope. The ringing bench at the corner gives each part: the window ratio on a 100 mV
# carrier, the floor and the envelope's rise and decay on a 12 mV one (where the amplified reading
# sets the window and does not saturate), and the lag at whichever of the two is nearer the run's.
RINGING_DECK = Path(__file__).resolve().parent.parent / "benches" / "ringing.sp"
RINGING_SEARCHES = ("tx", "tx2", "tdecay")  # measures that the bench's edge searches expect to fail
SENSE_SMALL_MV = 12
SENSE_LARGE_MV = 100
ENVELOPE_SETTLED = 31.5           # carrier periods from the carrier's start to the bench's reading


def ringing_deck(corner, amplitude_mv, bench=RINGING_DECK):
    """The ringing bench at one amplitude, with this corner's models and cells in place of its title line."""
    try:
        body = bench.read_text().split("\n", 1)[1]
    except (OSError, IndexError):
        raise MeasureError(f"cannot read the ringing bench {bench}") from None
    if body.count(".param only_mv=0") != 1:
        raise MeasureError("the ringing bench has no single .param only_mv=0 to set")
    body = body.replace(".param only_mv=0", f".param only_mv={amplitude_mv}")
    return "\n".join([f"* SENSE at {amplitude_mv} mV for the model", *corner.includes(), f".param vdd={corner.vdd}", body])


def sense_case(values, amplitude_mv):
    """Window (V, input-referred), rise share, decay (s) and mean lag (s) of one ringing case."""
    case = f"{amplitude_mv}mv_100ns"
    names = ["window_ratio", "window_mv", "envelope_rise_pct", "envelope_decay_us", "rise_lag_ns", "fall_lag_ns"]
    ratio, window_mv, rise_pct, decay_us, rise_lag, fall_lag = need(
        values, [f"{name}_{case}" for name in names], f"SENSE at {amplitude_mv} mV")
    if not 0.05 < ratio < 1 or not 0 < window_mv < amplitude_mv:
        raise MeasureError(f"SENSE at {amplitude_mv} mV: window ratio {ratio:g} is not a window")
    if not 0 < rise_pct or not 0 < decay_us < 100:
        raise MeasureError(f"SENSE at {amplitude_mv} mV: envelope rise {rise_pct:g}% and decay {decay_us:g} us")
    if not all(0 <= lag < 0.75 * CARRIER_PERIOD * 1e9 for lag in (rise_lag, fall_lag)):
        raise MeasureError(f"SENSE at {amplitude_mv} mV: lags {rise_lag:g} and {fall_lag:g} ns")
    return {"ratio": ratio, "window": window_mv * 1e-3, "rise": rise_pct / 100, "decay": decay_us * 1e-6,
            "lag": 0.5 * (rise_lag + fall_lag) * 1e-9}


def follower_envelope(attack, release, periods, step=MODEL_STEP):
    """The model's peak follower on a unit carrier that starts at zero phase, after periods."""
    charge, droop = 1.0 - math.exp(-step / attack), math.exp(-step / release)
    omega = 2 * math.pi * CARRIER_HZ
    envelope = 0.0
    for index in range(1, int(round(periods * CARRIER_PERIOD / step)) + 1):
        magnitude = abs(math.sin(omega * index * step))
        envelope = envelope + (magnitude - envelope) * charge if magnitude > envelope else envelope * droop
    return envelope


def attack_for_rise(rise, release, periods=2):
    """Attack time constant that gives the follower rise of its settled envelope after periods."""
    # The bench reads above 100% where the reading overshoots; the model then takes 99% in two periods.
    rise = min(rise, 0.99)
    fast, slow = 0.1e-9, 10e-6
    settled = lambda attack: follower_envelope(attack, release, periods) / follower_envelope(attack, release, ENVELOPE_SETTLED)
    if settled(fast) < rise:
        raise MeasureError(f"no follower rises to {rise:.0%} in {periods} periods")
    for _ in range(40):
        middle = math.sqrt(fast * slow)
        fast, slow = (middle, slow) if settled(middle) >= rise else (fast, middle)
    return math.sqrt(fast * slow)


def sense_parameters(small, large, carrier):
    """Model parameters of SENSE from its small and large ringing cases, for a run at carrier (V)."""
    release = small["decay"]
    attack = attack_for_rise(small["rise"], release)
    settled = follower_envelope(attack, release, ENVELOPE_SETTLED)
    # The delay is what the model's threshold crossing leaves of the measured lag at the nearer amplitude.
    near, amplitude = min(((small, SENSE_SMALL_MV * 1e-3), (large, SENSE_LARGE_MV * 1e-3)),
                          key=lambda pair: abs(math.log(pair[1] / carrier)))
    crossing = math.asin(min(near["window"] / (2 * amplitude), 1.0)) / (2 * math.pi * CARRIER_HZ)
    return {"sense_ratio": large["ratio"] / settled, "sense_floor": small["window"], "sense_attack": attack,
            "sense_release": release, "sense_delay": max(MODEL_STEP, near["lag"] - crossing)}


# VCO
def coarse_voltages(vdd):
    """The grid of find_locked_vctrl's coarse sweep, whose waves it leaves in vco_coarse_INDEX.txt."""
    return [0.3 + 0.1 * step for step in range(int(round((vdd - 0.3) / 0.1)))]


def sweep_file_frequencies(folder, name, count, vdd):
    """Frequencies from the waves of a sweep's one-VCO decks NAME_0.txt to NAME_{count-1}.txt."""
    frequencies = []
    for index in range(count):
        waves = read_wrdata(folder / f"{name}_{index}.txt")
        names = [key for key in waves if key != "time" and key.lower() != "v(time)"]
        if len(names) != 1:
            raise MeasureError(f"{name}_{index}.txt holds {len(names)} VCOs, one expected")
        frequencies.append(settled_frequency(column(waves, "time"), column(waves, "ck0"), vdd))
    return frequencies


def tuning_table(corner, vlock, gain, found):
    """Frequency against VCTRL every 50 mV from 0.3 V, with the locked point and its slope put in.

    The 100 mV grid of the VCTRL search is reused, and a second sweep fills the points between.
    """
    coarse = coarse_voltages(corner.vdd)
    between = [volts + 0.05 for volts in coarse]
    frequencies = sweep_file_frequencies(corner.folder, "vco_coarse", len(coarse), corner.vdd)
    frequencies += sweep(corner, between, "model_vco_table", stop_ns=700)
    points = [(volts, hz) for volts, hz in zip(coarse + between, frequencies)
              if hz is not None and abs(volts - vlock) > 0.02]
    points += [(vlock - 5e-3, found - 5e-3 * gain), (vlock, found), (vlock + 5e-3, found + 5e-3 * gain)]
    points.sort()
    if len(points) < 5:
        raise MeasureError("VCO: too few points of the tuning curve oscillate")
    return [volts for volts, _ in points], [hz for _, hz in points]


# ALL
def measure(corner):
    """Every model parameter at the corner; raises BenchError or MeasureError when a run fails."""
    vlock, gain, found = find_locked_vctrl(corner)
    params = {"vdd": corner.vdd, "vctrl_lock": vlock, "kvco_hz_per_v": gain}

    log = run_ngspice(pump_deck(corner, vlock), corner.folder, "model_pump", minutes=5)
    params.update(pump_figures(echoed(log.read_text())))

    log = run_ngspice(filter_deck(corner, vlock), corner.folder, "model_filter", minutes=5)
    params.update(filter_figures(echoed(log.read_text())))

    run_ngspice(lock_deck(corner), corner.folder, "model_lock_detector", minutes=5)
    params.update(lock_figures(read_wrdata(corner.folder / "lock_detector.txt"), corner.vdd))

    log = run_ngspice(hysteresis_deck(corner), corner.folder, "model_hysteresis", minutes=5)
    params.update(hysteresis_figures(echoed(log.read_text())))
    run_ngspice(coupling_deck(corner), corner.folder, "model_coupling", minutes=5)
    waves = read_wrdata(corner.folder / "coupling.txt")
    params["limiter_coupling_tau"] = coupling_tau(column(waves, "frequency"), column(waves, "stage1"))

    # The delay is what the model's comparator leaves of the measured lag, so the two agree at this amplitude.
    amplitude = corner.carrier_mv * 1e-3
    run_ngspice(limiter_deck(corner, amplitude), corner.folder, "model_limiter", minutes=5)
    waves = read_wrdata(corner.folder / "limiter.txt")
    edges = crossings(column(waves, "time"), column(waves, "ref"), corner.vdd / 2, rising=True)
    total_lag = rising_edge_lag(edges)
    params["limiter_lag"] = total_lag
    params["limiter_delay"] = max(MODEL_STEP, total_lag - comparator_lag(
        amplitude, params["limiter_hysteresis"], params["limiter_offset"], params["limiter_coupling_tau"]))

    cases = {}
    for amplitude_mv in (SENSE_SMALL_MV, SENSE_LARGE_MV):
        log = run_ngspice(ringing_deck(corner, amplitude_mv), corner.folder, f"model_sense_{amplitude_mv}mv",
                          minutes=10, may_fail=RINGING_SEARCHES)
        cases[amplitude_mv] = sense_case(echoed(log.read_text()), amplitude_mv)
    params.update(sense_parameters(cases[SENSE_SMALL_MV], cases[SENSE_LARGE_MV], amplitude))

    params["tuning_volts"], params["tuning_hz"] = tuning_table(corner, vlock, gain, found)
    return params


# FILES
def check(params):
    if not isinstance(params, dict):
        raise MeasureError("model parameters are not a table")
    missing = sorted(REQUIRED - set(params))
    if missing:
        raise MeasureError(f"model parameters lack {', '.join(missing)}")
    for name in REQUIRED - {"tuning_volts", "tuning_hz"}:
        value = params[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not a number")
    volts, hz = params["tuning_volts"], params["tuning_hz"]
    if len(volts) != len(hz) or len(volts) < 2:
        raise MeasureError("the tuning table needs at least two points of voltage and frequency")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise MeasureError("the tuning table's voltages do not increase")
    if any(not math.isfinite(value) or value <= 0 for value in hz):
        raise MeasureError("the tuning table holds a frequency that is not positive")
    return params


def write_json(params, path):
    path.write_text(json.dumps(check(params), indent=1, sort_keys=True) + "\n")


def read_json(path):
    try:
        params = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read model parameters from {path}: {error}") from None
    return check(params)


SV_NAMES = [
    ("VDD", "vdd", 1.0), ("UP_LOCKED", "up_locked", 1.0), ("DOWN_LOCKED", "down_locked", 1.0),
    ("UP_TRACKING", "up_tracking", 1.0), ("DOWN_TRACKING", "down_tracking", 1.0), ("LEAKAGE", "leakage", 1.0),
    ("PARK_V", "park_v", 1.0), ("PARK_R", "park_resistance", 1.0), ("FILTER_R", "filter_r", 1.0),
    ("FILTER_C1", "filter_c1", 1.0), ("FILTER_C2", "filter_c2", 1.0), ("LOCK_C", "lock_capacitor", 1.0),
    ("LOCK_CHARGE", "lock_charge", 1.0), ("LOCK_CHARGE_TRACKING", "lock_charge_tracking", 1.0),
    ("LOCK_DISCHARGE", "lock_discharge", 1.0),
    ("LOCK_PRECHARGE_V", "lock_precharge_v", 1.0), ("LOCK_THRESHOLD_V", "lock_threshold_v", 1.0),
    ("UNLOCK_THRESHOLD_V", "unlock_threshold_v", 1.0), ("LOCK_CLAMP_V", "lock_clamp_v", 1.0),
    ("LOCK_CLAMP_CURRENT", "lock_clamp_current", 1.0), ("LOCK_CLAMP_SLOPE_V", "lock_clamp_slope_v", 1.0),
    ("LIMITER_HYSTERESIS", "limiter_hysteresis", 1.0), ("LIMITER_OFFSET", "limiter_offset", 1.0),
    ("LIMITER_TAU_NS", "limiter_coupling_tau", 1e9), ("LIMITER_DELAY_NS", "limiter_delay", 1e9),
    ("SENSE_RATIO", "sense_ratio", 1.0), ("SENSE_FLOOR", "sense_floor", 1.0),
    ("SENSE_ATTACK_NS", "sense_attack", 1e9), ("SENSE_RELEASE_NS", "sense_release", 1e9),
    ("SENSE_DELAY_NS", "sense_delay", 1e9),
]


def sv_include(params):
    """The model's parameter file: SI units, times in ns."""
    check(params)
    lines = ["// PARAMETERS FROM BLOCK RUNS"]
    for sv_name, key, scale in SV_NAMES:
        lines.append(f"localparam real {sv_name} = {params[key] * scale:.9e};")
    volts, hz = params["tuning_volts"], params["tuning_hz"]
    lines += ["", "// VCO TUNING TABLE", f"localparam int TUNING_POINTS = {len(volts)};", "",
              "function automatic real tuning_volts(input int index);", "  case (index)"]
    lines += [f"    {index}: tuning_volts = {value:.9e};" for index, value in enumerate(volts)]
    lines += ["    default: tuning_volts = 0.0;", "  endcase", "endfunction", "",
              "function automatic real tuning_hz(input int index);", "  case (index)"]
    lines += [f"    {index}: tuning_hz = {value:.9e};" for index, value in enumerate(hz)]
    lines += ["    default: tuning_hz = 0.0;", "  endcase", "endfunction", ""]
    return "\n".join(lines)
