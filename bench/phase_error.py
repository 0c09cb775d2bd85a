# -----------------------------------------------------------------------------
# phase_error.py   reference-to-feedback phase error and lock verdict
# -----------------------------------------------------------------------------
"""Edge times from sampled waveforms, the phase error of every reference cycle,
and the lock verdict that the loop bench prints.

The error of a cycle is the feedback edge time less the reference edge time, so
a positive error means feedback is late. A cycle slip is a reference period
that holds no feedback edge or more than one.
"""
import math

LOCK_WINDOW = 100e-12
LOCK_CYCLES = 16


class MeasureError(ValueError):
    """The waveform or edge list cannot be measured."""


def _check_samples(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise MeasureError("fewer than two samples")
    for previous, current in zip(times, times[1:]):
        if not current >= previous:
            raise MeasureError(f"time does not increase at {current!r}")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"sample {value!r} is not a number")


def rising_edges(times, values, threshold, hysteresis=0.1):
    """Times where the waveform rises through threshold, linearly interpolated.

    A new rising edge is armed only once the waveform has fallen below
    threshold - hysteresis, so that ringing near the threshold counts once.
    """
    _check_samples(times, values)
    edges, armed = [], values[0] < threshold - hysteresis
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if high < threshold - hysteresis:
            armed = True
        if armed and low < threshold <= high:
            t0, t1 = times[index - 1], times[index]
            edges.append(t0 + (threshold - low) * (t1 - t0) / (high - low))
            armed = False
    return edges


def cycle_errors(reference, feedback, period):
    """One entry per reference edge but the last: (reference time, error).

    The error is None for a slipped cycle, the period from half a period before
    the reference edge to half a period after it holding no feedback edge or
    more than one.
    """
    if not reference or not feedback:
        raise MeasureError("no reference edges" if not reference else "no feedback edges")
    if not period > 0:
        raise MeasureError(f"period {period!r} is not positive")
    for name, edges in (("reference", reference), ("feedback", feedback)):
        for previous, current in zip(edges, edges[1:]):
            if not current > previous:
                raise MeasureError(f"{name} edges out of order at {current!r}")

    found = []
    for edge in reference[:-1]:
        near = [time for time in feedback if edge - period / 2 <= time < edge + period / 2]
        found.append((edge, near[0] - edge if len(near) == 1 else None))
    return found


def worst(errors):
    """The error of largest magnitude; the first one wins a tie."""
    if not errors:
        raise MeasureError("no errors to compare")
    chosen = errors[0]
    for error in errors[1:]:
        if abs(error) > abs(chosen):
            chosen = error
    return chosen


def lock_verdict(cycles, window=LOCK_WINDOW, count=LOCK_CYCLES):
    """Locked when the last count cycles all lie within the window, none slipped."""
    if len(cycles) < count:
        raise MeasureError(f"{len(cycles)} reference cycles, fewer than the {count} judged")
    last = [error for _, error in cycles[-count:]]
    slips = sum(error is None for _, error in cycles)
    held = [error for error in last if error is not None]
    return {
        "locked": int(len(held) == count and all(abs(error) <= window for error in held)),
        "final_error": last[-1],
        "worst_error": worst(held) if held else None,
        "slips": slips,
        "last_slips": count - len(held),
    }
