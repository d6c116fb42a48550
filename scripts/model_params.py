# Model parameters from ngspice block runs: trip points, delays and noise

import math

import numpy as np

import wrdata
from wrdata import MeasurementError

# a decision counts once OUT - REF has passed the latch's 1 mV for good
DECISION_MARGIN = 1e-3
# input steps take 0.2 ns, and a delay runs from the step's midpoint
EDGE_MIDPOINT = 0.1e-9
# the window closes just before the strobe, and T is read 1.5 ns after it
WINDOW_GUARD = 0.01e-9
DECISION_READ = 1.5e-9


def read_wrdata(path, vectors):
    """Return the scale and the vectors (one row each) of an ngspice wrdata file
    whose scale rises strictly."""
    return wrdata.read(path, vectors, strictly_rising=True)


def rising_crossing(x, y, bounded=False):
    """Return the x at which y rises through zero, interpolated; y must cross exactly once.

    With bounded set, a y that stays on one side returns the end of the sweep beyond
    which the crossing lies.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        if bounded:
            return x[0] if above[0] else x[-1]
        raise MeasurementError(f"no crossing between {x[0]:.4g} and {x[-1]:.4g}")
    if len(changes) > 1:
        where = ", ".join(f"{x[i]:.4g}" for i in changes[:4])
        raise MeasurementError(f"{len(changes)} crossings, near {where}")
    i = changes[0]
    if not above[i + 1]:
        raise MeasurementError(f"falling crossing near {x[i]:.4g}")
    return x[i] + (0 - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def trip_points(x, margins):
    """Trip point of each comparator from its OUT - REF against VIN, held at the sweep's ends."""
    points = []
    for index, margin in enumerate(margins, start=1):
        try:
            points.append(rising_crossing(x, margin, bounded=True))
        except MeasurementError as error:
            raise MeasurementError(f"comparator {index}: {error}") from None
    return points


def step_delay(time, margin, decision, step, strobe, rising, vdd):
    """Delay after one input step, or None when the comparator has not decided at the strobe.

    The step starts at `step` and the strobe is the clock's rising edge at `strobe`. The
    comparator has decided once OUT - REF, in the direction of the step, stays beyond
    DECISION_MARGIN until the strobe and its latch then holds the right T.
    """
    start = step + EDGE_MIDPOINT
    end = strobe - WINDOW_GUARD
    if not time[0] <= start < end <= time[-1] - DECISION_READ:
        raise MeasurementError(f"step at {step:.4g} s lies outside the run")
    signed = margin if rising else -margin

    # Read the decision
    held = float(np.interp(strobe + DECISION_READ, time, decision))
    if abs(held - vdd / 2) < 0.1 * vdd:
        raise MeasurementError(f"T undecided ({held:.3f} V) after the strobe at {strobe:.4g} s")
    if (held > vdd / 2) != rising:
        return None
    if float(np.interp(end, time, signed)) <= DECISION_MARGIN:
        return None

    # Last time the margin passes DECISION_MARGIN inside the window
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.interp(times, time, signed)
    below = np.nonzero(values <= DECISION_MARGIN)[0]
    if len(below) == 0:
        return 0.0
    i = below[-1]
    crossing = times[i] + (DECISION_MARGIN - values[i]) * (times[i + 1] - times[i]) / (
        values[i + 1] - values[i])
    return crossing - start


def worst_delay(up, down):
    """The longer of the two directions; None, not decided, wins."""
    if up is None or down is None:
        return None
    return max(up, down)


def output_noise_at_input(output_density, input_density):
    """Output noise divided by the gain at the lowest frequency of the run.

    Referred this way, noise above the comparator's own bandwidth is not blown up
    by the falling gain, as the input-referred density would be.
    """
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if output_density.shape != input_density.shape or len(output_density) < 2:
        raise MeasurementError("output and input noise spectra must match")
    if not (output_density[0] > 0 and input_density[0] > 0):
        raise MeasurementError("no noise at the lowest frequency, so no gain to refer by")
    return output_density * (input_density[0] / output_density[0])


def noise_sigma(frequency, density, low, high):
    """Root of the integral of density squared from low to high, along log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise MeasurementError("noise spectrum needs two or more points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise frequencies must be positive and rising")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("noise density must be finite and not negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(
            f"band {low:.4g} to {high:.4g} Hz lies outside the run, "
            f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    # integrate S f d(ln f), exact for 1/f noise between points
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    log_points = np.log(points)
    power = np.exp(np.interp(log_points, np.log(frequency), np.log(density ** 2 + 1e-300)))
    return math.sqrt(np.trapezoid(power * points, log_points))
