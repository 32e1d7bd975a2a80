"""kosdip's error model: the trips from vref, the tap ratios and the clocked offset, the
comparator's noise, the chance of a wrong decision near the trip, and a year's charge."""

import math

import numpy as np

HOURS_A_YEAR = 8760
SECONDS_A_YEAR = HOURS_A_YEAR * 3600.0


class ModelError(Exception):
    """An input of the model is missing or makes no sense."""


def _number(name, value):
    try:
        x = float(value)
    except (TypeError, ValueError) as e:
        raise ModelError(f"{name} is not a number: {value!r}") from e
    if not math.isfinite(x):
        raise ModelError(f"{name} is {x}")
    return x


def _ratio(name, value):
    k = _number(name, value)
    if not 0 < k < 1:
        raise ModelError(f"{name} = {k:g} is not a divider ratio")
    return k


def falling_trip(vref, offset, ratio_a):
    """trip = (vref + Vos) / kA"""
    return (_number("vref", vref) + _number("offset", offset)) / _ratio("kA", ratio_a)


def rising_trip(vref, offset, ratio_b):
    """rise = (vref + Vos) / kB"""
    return (_number("vref", vref) + _number("offset", offset)) / _ratio("kB", ratio_b)


def search_offset(inputs, flagged, last_step):
    """The comparator's offset at its input from a search: the last input tried, moved by half
    the last step towards the side that its decision points to. A flag means the input lay
    below the threshold, so the threshold is above it."""
    if len(inputs) != len(flagged) or len(inputs) < 2:
        raise ModelError(f"{len(inputs)} inputs and {len(flagged)} decisions")
    if set(flagged) - {0, 1}:
        raise ModelError(f"decisions must be 0 or 1: {flagged}")
    if len(set(flagged)) < 2:
        raise ModelError("every decision went one way, so the offset lies outside the search")
    step = _number("last step", last_step)
    if step <= 0:
        raise ModelError(f"the last step is {step:g}")
    last = _number("last input", inputs[-1])
    return last + step / 2 if flagged[-1] else last - step / 2


def noise_sigma(frequency, output_density, input_density):
    """Input-referred rms noise of a sampled preamplifier: the output noise integrated over
    every frequency, divided by the gain at the lowest frequency. Densities are in V/rtHz,
    the output's over the input's being the gain."""
    f = np.asarray(frequency, dtype=float)
    out = np.asarray(output_density, dtype=float)
    inp = np.asarray(input_density, dtype=float)
    if f.ndim != 1 or len(f) < 3 or out.shape != f.shape or inp.shape != f.shape:
        raise ModelError("noise spectra of unequal or too short length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(out)) and np.all(np.isfinite(inp))):
        raise ModelError("noise spectra hold nan or inf")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("noise frequencies do not rise from above 0")
    if np.any(out <= 0) or np.any(inp <= 0):
        raise ModelError("a noise density is zero or negative")
    gain = out[0] / inp[0]
    power = out ** 2
    total = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f)))
    return math.sqrt(total) / gain


def wrong_decision(distance, ratio_a, sigma):
    """Chance that one decision is wrong with the cell at distance (V) from the trip, for a
    Gaussian noise sigma (V) at the comparator's input."""
    d = abs(_number("distance", distance)) * _ratio("kA", ratio_a)
    s = _number("sigma", sigma)
    if s <= 0:
        raise ModelError(f"noise sigma is {s:g}")
    return 0.5 * math.erfc(d / (s * math.sqrt(2)))


def year_charge(per_sample, sleep_current):
    """Charge drawn from the cell in a year of hourly samples (C)."""
    q = _number("charge a sample", per_sample)
    i = _number("sleep current", sleep_current)
    if q < 0 or i < 0:
        raise ModelError(f"charge {q:g} C and sleep current {i:g} A must not be negative")
    return HOURS_A_YEAR * q + i * SECONDS_A_YEAR
