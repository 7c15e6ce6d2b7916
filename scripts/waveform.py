import math

CARRIER_HZ = 13.56e6
CARRIER_PERIOD = 1.0 / CARRIER_HZ


class MeasureError(Exception):
    pass


# READING
def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    seen = {}
    for name in names:
        key = bare_name(name)
        if key in seen:
            raise MeasureError(f"{path} names {seen[key]} and {name}, one vector twice")
        seen[key] = name
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number}: {len(row)} values for {len(names)} names")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def bare_name(name):
    """A vector's name in lower case, without v( )."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def column(waves, name):
    for key in waves:
        if name.lower() in (key.lower(), bare_name(key)):
            return waves[key]
    raise MeasureError(f"no vector {name} among {', '.join(waves)}")


# EDGES
def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, by linear interpolation."""
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def edges_between(edges, start, stop):
    return [edge for edge in edges if start <= edge <= stop]


def mean_frequency(edges, start, stop):
    """Mean frequency over [start, stop]: the clock's cycles there over the window's length.

    The cycles between the first and the last edge inside are counted whole, and each end of the
    window adds its gap in periods of those cycles, but at most one, since no edge fell there. A
    steady clock gives 1 / its period, and a clock that stops near an end of the window reads slow.
    """
    inside = edges_between(edges, start, stop)
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} edges between {start:.4g} s and {stop:.4g} s, at least 2 needed")
    period = (inside[-1] - inside[0]) / (len(inside) - 1)
    if period <= 0:
        raise MeasureError("edges repeat a time")
    ends = min(1.0, (inside[0] - start) / period) + min(1.0, (stop - inside[-1]) / period)
    return (len(inside) - 1 + ends) / (stop - start)


def offset_pct(frequency, target=CARRIER_HZ):
    """Signed frequency error in percent: positive when fast."""
    return (frequency / target - 1.0) * 100.0


def error_pct(frequency, target=CARRIER_HZ):
    return abs(offset_pct(frequency, target))


def worst_period_deviation_pct(edges, start, stop, period=CARRIER_PERIOD):
    """Largest deviation of one period from period in [start, stop], in percent.

    A gap longer than period from an end of the window to the nearest edge inside counts as a period,
    since the period that spans that end is longer still.
    """
    inside = edges_between(edges, start, stop)
    if len(inside) < 2:
        raise MeasureError("fewer than two edges in the window")
    spans = [later - earlier for earlier, later in zip(inside, inside[1:])]
    spans += [gap for gap in (inside[0] - start, stop - inside[-1]) if gap > period]
    return max(abs(span / period - 1.0) * 100.0 for span in spans)


def mean_between(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the run")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        area += 0.5 * (value_left + value_right) * (right - left)
    return area / (stop - start)


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# HOLD FIGURES
def hold_figures(waves, pause_start, pause_end, vdd, gain_hz_per_v):
    """Figures of one hold run. Times in seconds; the pause starts at the first missing edge."""
    return {**hold_clock_figures(waves, pause_start, pause_end, vdd, gain_hz_per_v),
            **hold_enable_figures(waves, pause_start, pause_end, vdd)}


def hold_clock_figures(waves, pause_start, pause_end, vdd, gain_hz_per_v):
    """CLKOUT's errors before and through the pause, and how far the loop filter is from locked."""
    time = column(waves, "time")
    clock_edges = crossings(time, column(waves, "clkout"), vdd / 2.0, rising=True)
    if time[-1] < pause_end + 4 * CARRIER_PERIOD:
        raise MeasureError("the run ends too soon after the pause")

    figures = {}
    figures["lock_error_pct"] = error_pct(mean_frequency(clock_edges, pause_start - 1e-6, pause_start))
    figures["pause_offset_pct"] = offset_pct(
        mean_frequency(clock_edges, pause_end - 10 * CARRIER_PERIOD, pause_end))
    figures["pause_error_pct"] = abs(figures["pause_offset_pct"])
    figures["period_deviation_pct"] = worst_period_deviation_pct(clock_edges, pause_start - 1e-6, pause_end)

    vctrl_mean = mean_between(time, column(waves, "xdut.vctrl"), pause_start - 1e-6, pause_start)
    c1_mean = mean_between(time, column(waves, "xdut.xfilter.c1"), pause_start - 1e-6, pause_start)
    figures["start_residual_pct"] = abs(gain_hz_per_v * (vctrl_mean - c1_mean)) / (2 * CARRIER_HZ) * 100.0
    return figures


def hold_enable_figures(waves, pause_start, pause_end, vdd):
    """ENABLE's fall in the pause, its early rises and its return after the carrier."""
    time = column(waves, "time")
    half = vdd / 2.0
    enable = column(waves, "enable")
    enable_falls = crossings(time, enable, half, rising=False)
    enable_rises = crossings(time, enable, half, rising=True)
    if time[-1] < pause_end + 4 * CARRIER_PERIOD:
        raise MeasureError("the run ends too soon after the pause")

    figures = {}
    if value_at(time, enable, pause_start) < half:
        raise MeasureError("ENABLE is low when the pause starts")
    falls = [edge for edge in enable_falls if edge >= pause_start]
    if not falls:
        raise MeasureError("ENABLE never falls in the pause")
    figures["enable_delay_ns"] = (falls[0] - pause_start) * 1e9

    ringing_end = pause_end + 4 * CARRIER_PERIOD
    figures["enable_early_rises"] = len(edges_between(enable_rises, falls[0], ringing_end))
    # ENABLE low at the end of the run counts as a return at the end, so the row still fails.
    if enable[-1] < half:
        figures["enable_return_periods"] = (time[-1] - pause_end) / CARRIER_PERIOD
    else:
        last_rise = max(enable_rises, default=pause_end)
        figures["enable_return_periods"] = max(0.0, last_rise - pause_end) / CARRIER_PERIOD
    return figures


def reply_figures(waves, reply_start, reply_end, vdd):
    """Figures of a run with a card reply from reply_start to reply_end in place of the pause."""
    time = column(waves, "time")
    half = vdd / 2.0
    clock_edges = crossings(time, column(waves, "clkout"), half, rising=True)
    enable = column(waves, "enable")
    if time[-1] < reply_end:
        raise MeasureError("the run ends before the reply does")
    if value_at(time, enable, reply_start) < half:
        raise MeasureError("ENABLE is low when the reply starts")
    return {
        "reply_enable_falls": len(edges_between(crossings(time, enable, half, rising=False), reply_start, reply_end)),
        "reply_error_pct": error_pct(mean_frequency(clock_edges, reply_end - 10 * CARRIER_PERIOD, reply_end)),
        "reply_period_deviation_pct": worst_period_deviation_pct(clock_edges, reply_start - 1e-6, reply_end),
    }
