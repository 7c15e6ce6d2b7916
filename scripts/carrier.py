import math

CARRIER_HZ = 13.56e6
RINGING_HZ = 13.97e6
RINGING_SHARE = 0.10
RINGING_TAU = 100e-9
PAUSE = 3e-6


def carrier_phase(moment, start):
    return 2 * math.pi * CARRIER_HZ * (moment - start)


def ringing_volts(age, amplitude, phase, tau=RINGING_TAU):
    """The card's tank ringing on at its own frequency, starting at the carrier's phase."""
    return RINGING_SHARE * amplitude * math.sin(2 * math.pi * RINGING_HZ * age + phase) * math.exp(-age / tau)


def carrier_volts(moment, amplitude, start, pause_start=None, pause_end=None, tau=RINGING_TAU):
    """Carrier at one moment. The pause starts at a falling zero crossing, where the tank rings on in
    phase with the carrier, and the carrier returns at its old phase with a ringing overshoot."""
    if moment < start:
        return 0.0
    paused = pause_start is not None and pause_start <= moment < pause_end
    volts = 0.0 if paused else amplitude * math.sin(carrier_phase(moment, start))
    for edge in (pause_start, pause_end):
        if edge is not None and moment >= edge:
            volts += ringing_volts(moment - edge, amplitude, carrier_phase(edge, start), tau)
    return volts


def pause_times(start, periods_before, rising=False):
    """First missing edge (a falling zero crossing, or a rising one) after whole periods of carrier, and the
    carrier's return."""
    pause_start = start + (periods_before + (0.0 if rising else 0.5)) / CARRIER_HZ
    return pause_start, pause_start + PAUSE


# CARD REPLY
# The card's load modulation lowers the carrier by depth during every other half period of the
# 847.5 kHz subcarrier, from reply_start to reply_end.
SUBCARRIER_HZ = CARRIER_HZ / 16


def reply_volts(moment, amplitude, start, reply_start, reply_end, depth):
    """What the reply takes off the carrier at one moment."""
    if not reply_start <= moment < reply_end:
        return 0.0
    if math.sin(2 * math.pi * SUBCARRIER_HZ * (moment - reply_start)) <= 0:
        return 0.0
    return -depth * amplitude * math.sin(carrier_phase(moment, start))


def reply_source(name, node, next_node, amplitude, start, reply_start, reply_end, depth):
    """A behavioural source from node to next_node that adds reply_volts; a stimulus, not part of the IP."""
    window = f"u(time-{reply_start:.9e})*u({reply_end:.9e}-time)*u(sin({2 * math.pi * SUBCARRIER_HZ:.9e}*(time-{reply_start:.9e})))"
    carrier_now = f"sin({2 * math.pi * CARRIER_HZ:.9e}*(time-{start:.9e}))"
    return f"{name} {node} {next_node} v = {-depth * amplitude:.9e}*{carrier_now}*{window}"


# SOURCES
# The carrier is a chain of delayed SIN sources rather than a PWL, because every PWL vertex is a
# breakpoint of the transient. ngspice holds a delayed SIN at VA sin(phase) before its delay, so a
# source that starts at a phase other than zero gets a PWL step that cancels it until then.
def sin_source(amplitude, frequency, delay, damping=0.0, phase=0.0):
    degrees = math.degrees(phase) % 360.0
    return f"sin(0 {amplitude:.9e} {frequency:.9e} {delay:.9e} {damping:.9e} {degrees:.9f})"


def carrier_sources(name, node, amplitude, start, pause_start=None, pause_end=None, tau=RINGING_TAU):
    """Series voltage sources from node to ground whose sum is carrier_volts."""
    parts = [sin_source(amplitude, CARRIER_HZ, start)]
    if pause_start is not None:
        start_phase = carrier_phase(pause_start, start)
        end_phase = carrier_phase(pause_end, start)
        parts += [
            sin_source(-amplitude, CARRIER_HZ, pause_start, phase=start_phase),
            sin_source(RINGING_SHARE * amplitude, RINGING_HZ, pause_start, 1 / tau, start_phase),
            sin_source(amplitude, CARRIER_HZ, pause_end, phase=end_phase),
            sin_source(RINGING_SHARE * amplitude, RINGING_HZ, pause_end, 1 / tau, end_phase),
        ]
        # Before its delay each phased source sits at VA sin(phase); these steps take that out.
        held_start = -amplitude * math.sin(start_phase) + RINGING_SHARE * amplitude * math.sin(start_phase)
        held_end = (1 + RINGING_SHARE) * amplitude * math.sin(end_phase)
        parts.append(f"pwl(0 {-held_start:.9e} {pause_start - 1e-12:.9e} {-held_start:.9e} "
                     f"{pause_start:.9e} 0)")
        parts.append(f"pwl(0 {-held_end:.9e} {pause_end - 1e-12:.9e} {-held_end:.9e} {pause_end:.9e} 0)")
    nodes = [node] + [f"{node}_{index}" for index in range(1, len(parts))] + ["0"]
    return "\n".join(f"{name}_{index} {nodes[index]} {nodes[index + 1]} {part}" for index, part in enumerate(parts))
