"""Waveform measurements for the mallard-ring benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked of it."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the waveform")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, linearly interpolated."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0, edge="rise"):
    """Mean frequency from the crossings after start; needs three crossings or more."""
    edges = crossings(time, value, level, edge)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} {edge} crossings of {level} after {start}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge time less that of the nearest reference edge, for each reference edge.

    Positive means feedback lags. A reference edge with no feedback edge within half a
    reference period is an error, since the loop is then out of lock and no phase is defined."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("phase errors need two reference edges and a feedback edge")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("edge times must rise")
    half = 0.5 * float(np.median(np.diff(reference)))
    errors = []
    for ref in reference:
        right = int(np.searchsorted(feedback, ref))
        nearest = min(feedback[max(right - 1, 0):right + 1], key=lambda edge: abs(edge - ref))
        if abs(nearest - ref) > half:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {ref:.4g} s")
        errors.append(nearest - ref)
    return np.asarray(errors)


def tone_amplitude(time, value, tone_hz, periods=None):
    """Peak amplitude of the tone_hz component over the last whole periods of the waveform."""
    time, value = _checked(time, value)
    if tone_hz <= 0:
        raise MeasureError("the tone must have a positive frequency")
    span = time[-1] - time[0]
    whole = int(math.floor(span * tone_hz + 1e-9)) if periods is None else int(periods)
    if whole < 1 or whole > span * tone_hz + 1e-9:
        raise MeasureError(f"the waveform spans {span * tone_hz:.3g} periods of the tone, not {whole}")
    begin = time[-1] - whole / tone_hz
    points = max(64 * whole, 256)
    grid = begin + (np.arange(points) + 0.5) * (whole / tone_hz) / points
    sampled = np.interp(grid, time, value)
    phase = 2 * math.pi * tone_hz * grid
    return 2 * abs(np.mean(sampled * np.exp(-1j * phase)))


def sine_amplitude(time, value, tone_hz):
    """Amplitude of a sine at tone_hz fitted with an offset, whatever its phase."""
    time, value = _checked(time, value)
    if time.size < 4:
        raise MeasureError("a sine fit needs four points or more")
    phase = 2 * math.pi * tone_hz * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return math.hypot(sine, cosine)


def spur_dbc(ripple_volts, gain_hz_per_volt, reference_hz):
    """Reference spur of a carrier frequency-modulated by a control ripple, narrow-band FM."""
    if ripple_volts < 0 or gain_hz_per_volt <= 0 or reference_hz <= 0:
        raise MeasureError("ripple must be at least 0, and gain and reference frequency above 0")
    index = ripple_volts * gain_hz_per_volt / reference_hz
    if index == 0:
        return -math.inf
    return 20 * math.log10(index / 2)


def worst(values, sense):
    """The worst of values: the largest for sense 'max', the smallest for 'min', the farthest from 0 for 'abs'."""
    values = [float(value) for value in values]
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError("worst needs finite values")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    if sense == "abs":
        return max(values, key=abs)
    raise MeasureError(f"sense must be max, min or abs, not {sense!r}")
