"""Energy and di/dt of supplies from their raw vectors."""

import math

import numpy
from scipy import integrate

GRID_PS = 10.0
SMOOTHING_PS = 50.0


class AnalysisError(Exception):
    pass


# energy

def window_integral(times, values, start, stop):
    """Trapezoid integral of values over [start, stop], with both ends interpolated."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise AnalysisError("times and values must be vectors of equal length, at least two points")
    slack = 1e-9 * (times[-1] - times[0])
    if not (times[0] - slack <= start < stop <= times[-1] + slack):
        raise AnalysisError(f"window {start:g} to {stop:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    inside = (times > start) & (times < stop)
    points = numpy.concatenate(([start], times[inside], [stop]))
    samples = numpy.concatenate(([numpy.interp(start, times, values)], values[inside],
                                 [numpy.interp(stop, times, values)]))
    return float(integrate.trapezoid(samples, points))


def supply_energy(times, volts, amps, start, stop):
    """Energy that a voltage source delivers over the window. ngspice counts a source's
    current from its plus node through the source, so the delivered power is -v * i."""
    return window_integral(times, -numpy.asarray(volts) * numpy.asarray(amps), start, stop)


def integration_error_pct(integrated, measured):
    if measured == 0:
        raise AnalysisError("ngspice measured no energy, so the integration cannot be compared")
    return abs(integrated - measured) / abs(measured) * 100


# di/dt over a stated bandwidth

def resample(times, values, grid):
    times = numpy.asarray(times, dtype=float)
    count = int(math.floor((times[-1] - times[0]) / grid)) + 1
    if count < 2:
        raise AnalysisError(f"the run is shorter than one {grid:g} s grid step")
    grid_times = times[0] + grid * numpy.arange(count)
    return grid_times, numpy.interp(grid_times, times, values)


def smoothing_points(grid=GRID_PS, smoothing=SMOOTHING_PS):
    points = smoothing / grid
    if points < 1 or abs(points - round(points)) > 1e-9:
        raise AnalysisError(f"the smoothing of {smoothing:g} ps is no whole number of {grid:g} ps steps")
    return int(round(points))


def moving_average(times, values, points):
    """Mean of each run of points samples, placed at the run's centre."""
    if len(values) < points:
        raise AnalysisError(f"{len(values)} samples are fewer than the {points} to average")
    kernel = numpy.full(points, 1.0 / points)
    centres = numpy.convolve(times, kernel, mode="valid")
    return centres, numpy.convolve(values, kernel, mode="valid")


def derivative(times, amps, grid_ps=GRID_PS, smoothing_ps=SMOOTHING_PS):
    """di/dt in A/s on the grid, after resampling and the moving average."""
    grid_times, grid_values = resample(times, amps, grid_ps * 1e-12)
    centres, smooth = moving_average(grid_times, grid_values, smoothing_points(grid_ps, smoothing_ps))
    return (centres[1:] + centres[:-1]) / 2, numpy.diff(smooth) / (grid_ps * 1e-12)


def peak(values):
    """Index and value of the sample of largest magnitude; the first one wins a tie."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise AnalysisError("no sample to pick a peak from")
    index = int(numpy.argmax(numpy.abs(values)))
    return index, float(values[index])


def peak_didt(times, amps, start, stop, grid_ps=GRID_PS, smoothing_ps=SMOOTHING_PS):
    """Largest |di/dt| in A/s inside the window, and the time at which it falls."""
    centres, slopes = derivative(times, amps, grid_ps, smoothing_ps)
    inside = (centres >= start) & (centres <= stop)
    if not inside.any():
        raise AnalysisError(f"no di/dt sample falls in the window {start:g} to {stop:g} s")
    index, value = peak(slopes[inside])
    return abs(value), float(centres[inside][index])


def bandwidth_ghz(grid_ps=GRID_PS, smoothing_ps=SMOOTHING_PS):
    """Frequency at which the moving average passes half the power of a slow signal."""
    points = smoothing_points(grid_ps, smoothing_ps)
    if points == 1:
        return 1e3 / (2 * grid_ps)

    def gain(frequency):
        phase = math.pi * frequency * grid_ps * 1e-3
        return abs(math.sin(points * phase) / (points * math.sin(phase)))

    # bisection below the first null, where the gain falls monotonically
    low, high = 1e-9, 1e3 / (points * grid_ps)
    for _ in range(100):
        middle = (low + high) / 2
        if gain(middle) > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# worst of several

def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise AnalysisError("no figure to pick the worst from")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def step_changes_pct(full, half):
    """Change of each supply's peak di/dt at half the maximum step, in % of the full-step figure."""
    if set(full) != set(half):
        raise AnalysisError(f"the two runs have different supplies: {sorted(full)} and {sorted(half)}")
    changes = {}
    for name, value in full.items():
        if value <= 0:
            raise AnalysisError(f"supply {name} has no di/dt to compare")
        changes[name] = abs(half[name] - value) / value * 100
    return changes
