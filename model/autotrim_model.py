"""Model of the megsense-autotrim trip point against trim code, from block parameters."""

from dataclasses import dataclass, replace

import numpy as np

BITS = 6
CODES = 1 << BITS


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in volts and amperes.

    pair_gate and pair_current are the pair's large-signal transfer, the gate difference
    fp - fn against I(M2) - I(M3) with both drains at the masters' level. offset is the
    frontend's systematic offset at the input, with equal loads on both masters.
    """
    pair_gate: np.ndarray
    pair_current: np.ndarray
    follower_gain: float
    offset: float
    groups: tuple
    fixed: float
    centring: float
    master: float = float("nan")
    noise: float | None = None


def bit(code, index):
    return (code >> index) & 1


# DAC

def dac_current(parameters, code, calibrating=False):
    """I_dac,n - I_dac,p at a code: groups steered by their bits, the fixed unit always on
    trim_p, and the centring unit on trim_p during calibration only."""
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
    steered = sum(current * (1 if bit(code, index) else -1) for index, current in enumerate(parameters.groups))
    return steered - parameters.fixed - (parameters.centring if calibrating else 0.0)


# pair

def pair_gate_difference(parameters, current):
    """The pair's transfer inverted: the gate difference at which I(M2) - I(M3) = current."""
    gate, pair = np.asarray(parameters.pair_gate), np.asarray(parameters.pair_current)
    order = np.argsort(pair)
    gate, pair = gate[order], pair[order]
    if np.any(np.diff(pair) <= 0) or np.any(np.diff(gate) <= 0):
        raise ModelError("the pair's transfer is not monotonic")
    if not pair[0] <= current <= pair[-1]:
        raise ModelError(f"{current * 1e6:.4g} uA lies outside the pair's measured "
                         f"{pair[0] * 1e6:.4g} to {pair[-1] * 1e6:.4g} uA")
    return float(np.interp(current, pair, gate))


# trip point

def trip(parameters, code, calibrating=False):
    """Trip point against the line, where the pair's differential current balances the DAC's."""
    return parameters.offset + pair_gate_difference(parameters, dac_current(parameters, code, calibrating)) / parameters.follower_gain


def trips(parameters, calibrating=False):
    return np.array([trip(parameters, code, calibrating) for code in range(CODES)])


# calibration

def calibration_trip(source, code):
    """Trip point with the centring unit on, from Parameters or from the 64 points themselves."""
    if isinstance(source, Parameters):
        return trip(source, code, calibrating=True)
    if len(source) != CODES:
        raise ModelError(f"expected {CODES} calibration trip points, got {len(source)}")
    return float(source[code])


def search(parameters, input_offset=0.0, decision_noise=None):
    """Successive approximation with both inputs on the line, as the logic runs it.

    A trial keeps its bit when the output is high, which means the trip point (with the
    centring unit on) still lies below the line.
    """
    noise = np.zeros(BITS) if decision_noise is None else np.asarray(decision_noise, dtype=float)
    code = 0
    for step, index in enumerate(reversed(range(BITS))):
        trial = code | (1 << index)
        if input_offset + calibration_trip(parameters, trial) + noise[step] < 0:
            code = trial
    return code


# background slots

# Overdrive that a slot's test wait surely resolves from the rail its start code drove the
# gain node to. The delay sweep of the channel at fast_hot gives 331 ns from a rail at
# 0.1 mV, its smallest overdrive, against the test's 595 ns, so the true band is smaller.
SLOT_DEAD_BAND = 0.1e-3


def slot(parameters, code, up, input_offset=0.0, noise=0.0, dead_band=SLOT_DEAD_BAND):
    """One background slot's decision, and the code after it.

    The up test starts two steps above c + 1, so the output is low, and keeps c + 1 only
    when the trip point there lies more than the dead band below the line. The down test
    starts two steps below c and drops to c - 1 only when the trip point at c lies more
    than the dead band above the line.
    """
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
    if up and code == CODES - 1 or not up and code == 0:
        return code
    if up:
        level = input_offset + calibration_trip(parameters, code + 1) + noise
        return code + 1 if -level > dead_band else code
    level = input_offset + calibration_trip(parameters, code) + noise
    return code - 1 if level > dead_band else code


def slots(parameters, code, count, input_offset=0.0, decision_noise=None, dead_band=SLOT_DEAD_BAND):
    """Codes after each of count slots from code, up and down tests in turn, up first."""
    noise = np.zeros(count) if decision_noise is None else np.asarray(decision_noise, dtype=float)
    if noise.shape != (count,):
        raise ModelError(f"{noise.shape} noise draws for {count} slots")
    codes = []
    for index in range(count):
        code = slot(parameters, code, index % 2 == 0, input_offset, noise[index], dead_band)
        codes.append(code)
    return codes


def residual(parameters, input_offset=0.0, decision_noise=None):
    """Trip point in normal mode at the searched code, and that code."""
    code = search(parameters, input_offset, decision_noise)
    return input_offset + trip(parameters, code), code


# linearity

def linearity(trip_points):
    """Steps, DNL and INL of a trip-point curve, the last two in mean steps."""
    trip_points = np.asarray(trip_points, dtype=float)
    if trip_points.shape != (CODES,):
        raise ModelError(f"expected {CODES} trip points, got {trip_points.shape}")
    steps = np.diff(trip_points)
    mean = (trip_points[-1] - trip_points[0]) / (CODES - 1)
    if not mean > 0:
        raise ModelError("the trip point does not rise with the code")
    line = trip_points[0] + mean * np.arange(CODES)
    dnl, inl = steps / mean - 1, (trip_points - line) / mean
    return {"mean_step": mean, "largest_step": float(steps.max()), "smallest_step": float(steps.min()),
            "dnl": dnl, "inl": inl, "worst_dnl": signed_worst(dnl), "worst_inl": signed_worst(inl)}


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError("no values")
    return float(values[np.argmax(np.abs(values))])


def worst_error(model, transistors):
    """Largest |model - transistors| over the codes."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError(f"{model.shape} model points against {transistors.shape} transistor points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ModelError("a trip point is not finite")
    return float(np.max(np.abs(model - transistors)))


# mismatch

def with_unit_mismatch(parameters, unit_sigma, generator):
    """Parameters whose groups, fixed and centring units each carry their units' mismatch.

    A group of n units gets n independent unit errors, so its relative sigma is sigma/sqrt(n).
    """
    def drawn(current, units):
        return current * (1 + unit_sigma * generator.standard_normal() / np.sqrt(units))
    groups = tuple(drawn(current, 1 << index) for index, current in enumerate(parameters.groups))
    return replace(parameters, groups=groups, fixed=drawn(parameters.fixed, 1), centring=drawn(parameters.centring, 1))
