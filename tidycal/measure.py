"""Figures taken from simulated records: sine-fit SNDR, endpoint-fit code error and settling time."""

import numpy as np
from scipy.optimize import least_squares


class MeasurementError(ValueError):
    pass


def _as_record(values, name, length=None):
    try:
        record = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} holds something that is not a number") from error
    if record.ndim != 1 or record.size == 0:
        raise MeasurementError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(record)):
        raise MeasurementError(f"{name} holds a NaN or an infinity")
    if length is not None and record.size != length:
        raise MeasurementError(f"{name} has {record.size} values where {length} were expected")
    return record


def sine_fit_sndr(samples, frequency, sample_rate):
    """SNDR in dB of a record against the best-fitting sine (four-parameter fit, IEEE 1241 style)."""
    samples = _as_record(samples, "samples")
    if samples.size < 16:
        raise MeasurementError("a sine fit needs at least 16 samples")
    if not 0 < frequency < sample_rate / 2:
        raise MeasurementError("the sine frequency must lie between 0 and half the sample rate")
    time = np.arange(samples.size) / sample_rate

    # three-parameter start at the nominal frequency
    basis = np.column_stack([np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time),
                             np.ones_like(time)])
    start, *_ = np.linalg.lstsq(basis, samples, rcond=None)

    def residual(parameters):
        a, b, c, f = parameters
        phase = 2 * np.pi * f * time
        return a * np.cos(phase) + b * np.sin(phase) + c - samples

    fit = least_squares(residual, [*start, frequency], x_scale="jac")
    a, b, _, _ = fit.x
    signal_rms = np.hypot(a, b) / np.sqrt(2)
    error_rms = np.sqrt(np.mean(fit.fun ** 2))
    if error_rms == 0:
        return float("inf")
    return float(20 * np.log10(signal_rms / error_rms))


def endpoint_error(inputs, codes):
    """Largest distance of any code from the line through the first and the last, in code units."""
    inputs = _as_record(inputs, "inputs")
    codes = _as_record(codes, "codes", inputs.size)
    if inputs.size < 3:
        raise MeasurementError("an endpoint fit needs at least three points")
    if inputs[-1] == inputs[0]:
        raise MeasurementError("the first and last inputs are equal, so no line fits them")
    slope = (codes[-1] - codes[0]) / (inputs[-1] - inputs[0])
    line = codes[0] + slope * (inputs - inputs[0])
    return float(np.max(np.abs(codes - line)))


def settling_time(time, values, start, tolerance):
    """Time from start until values stay within tolerance of their final value (the last sample)."""
    time = _as_record(time, "time")
    values = _as_record(values, "values", time.size)
    if tolerance <= 0:
        raise MeasurementError("the tolerance must be positive")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    if not time[0] <= start < time[-1]:
        raise MeasurementError("the start lies outside the record")
    after = time >= start
    final = values[-1]
    outside = np.nonzero(after & (np.abs(values - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # a final value needs the last tenth of the record to stand on
    if time[last] > start + 0.9 * (time[-1] - start):
        raise MeasurementError("the record ends before the values settle")
    # interpolate the last crossing into the band
    low, high = values[last], values[last + 1]
    edge = final + np.sign(low - final) * tolerance
    fraction = 0.0 if high == low else (edge - low) / (high - low)
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _as_record(values, "values")
    return float(values[np.argmax(np.abs(values))])
