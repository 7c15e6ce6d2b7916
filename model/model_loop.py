"""Phase margin of the charge-pump loop from its linear equations.

The open loop, from the reference phase to the divided VCO phase, is

    L(s) = Icp / (2 pi) * Z(s) * Kvco / (N s) * exp(-s T / 2)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),   Cs = C1 C2 / (C1 + C2)

with Kvco in rad/s/V, N = 2 and T the carrier period: the PFD acts once a carrier period,
which is taken as half a period of delay.
"""

import math

from waveform import CARRIER_PERIOD, MeasureError

DIVIDE = 2


def _check(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"loop: {name} must be a positive number, not {value!r}")


def open_loop_gain(omega, current, r, c1, c2, kvco_hz_per_v, divide=DIVIDE):
    """|L(j omega)|."""
    series = c1 * c2 / (c1 + c2)
    kvco = 2 * math.pi * kvco_hz_per_v
    impedance = math.hypot(1.0, omega * r * c1) / (omega * (c1 + c2) * math.hypot(1.0, omega * r * series))
    return current / (2 * math.pi) * impedance * kvco / (divide * omega)


def open_loop_phase_deg(omega, r, c1, c2, delay):
    """Phase of L(j omega) in degrees: two integrators, the zero, the third pole and the delay."""
    series = c1 * c2 / (c1 + c2)
    return (-180.0 + math.degrees(math.atan(omega * r * c1) - math.atan(omega * r * series))
            - math.degrees(omega * delay))


def crossover(current, r, c1, c2, kvco_hz_per_v, divide=DIVIDE):
    """omega where |L| = 1, by bisection on a log scale; |L| falls monotonically."""
    low, high = 1.0, 1e13
    if not open_loop_gain(low, current, r, c1, c2, kvco_hz_per_v, divide) > 1 > open_loop_gain(
            high, current, r, c1, c2, kvco_hz_per_v, divide):
        raise MeasureError("loop: no unity-gain crossing between 1 rad/s and 1e13 rad/s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if open_loop_gain(middle, current, r, c1, c2, kvco_hz_per_v, divide) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin_deg(current, r, c1, c2, kvco_hz_per_v, delay=CARRIER_PERIOD / 2, divide=DIVIDE):
    """180 degrees plus the phase of L at its unity-gain frequency."""
    _check(current=current, r=r, c1=c1, c2=c2, kvco_hz_per_v=kvco_hz_per_v, divide=divide)
    if not math.isfinite(delay) or delay < 0:
        raise MeasureError(f"loop: delay must be zero or positive, not {delay!r}")
    omega = crossover(current, r, c1, c2, kvco_hz_per_v, divide)
    return 180.0 + open_loop_phase_deg(omega, r, c1, c2, delay), omega / (2 * math.pi)


def margins(params):
    """Phase margin and crossover at the locked and tracking pump currents, VCO gain at lock."""
    results = {}
    for state in ("locked", "tracking"):
        current = 0.5 * (params[f"up_{state}"] + params[f"down_{state}"])
        results[state] = phase_margin_deg(current, params["filter_r"], params["filter_c1"],
                                          params["filter_c2"], params["kvco_hz_per_v"])
    return results


def worst_margin(results):
    if not results:
        raise MeasureError("no phase margin")
    return min(margin for margin, _ in results.values())
