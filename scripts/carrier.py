import math

CARRIER_HZ = 13.56e6
RINGING_HZ = 13.97e6
RINGING_SHARE = 0.10
RINGING_TAU = 100e-9
PAUSE = 3e-6


def carrier_volts(moment, amplitude, start, pause_start=None, pause_end=None):
    """Carrier at one moment. The pause starts at a falling zero crossing; ringing follows each pause edge."""
    if moment < start:
        return 0.0
    paused = pause_start is not None and pause_start <= moment < pause_end
    volts = 0.0 if paused else amplitude * math.sin(2 * math.pi * CARRIER_HZ * (moment - start))
    for edge in (pause_start, pause_end):
        if edge is not None and moment >= edge:
            age = moment - edge
            volts += RINGING_SHARE * amplitude * math.sin(2 * math.pi * RINGING_HZ * age) * math.exp(-age / RINGING_TAU)
    return volts


def pause_times(start, periods_before):
    """First missing edge (a falling zero crossing) after whole periods of carrier, and the carrier's return."""
    pause_start = start + (periods_before + 0.5) / CARRIER_HZ
    return pause_start, pause_start + PAUSE


def pwl_points(amplitude, start, stop, pause_start=None, pause_end=None, per_period=64):
    step = 1.0 / CARRIER_HZ / per_period
    moments = [0.0] + [start + index * step for index in range(int((stop - start) / step) + 1)]
    if pause_end is not None:
        # The carrier steps back at the pause end, so put both sides of the step in.
        moments += [pause_end - 1e-12, pause_end, pause_start]
    moments = sorted(set(moment for moment in moments if 0.0 <= moment <= stop))
    points = []
    for moment in moments:
        if pause_end is not None and abs(moment - (pause_end - 1e-12)) < 1e-15:
            points.append((moment, carrier_volts(pause_end - 2e-12, amplitude, start, pause_start, pause_end)))
        else:
            points.append((moment, carrier_volts(moment, amplitude, start, pause_start, pause_end)))
    return points


def pwl_source(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {moment:.6e} {volts:.6e}" for moment, volts in points]
    lines.append("+ )")
    return "\n".join(lines)
