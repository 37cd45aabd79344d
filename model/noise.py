import numpy as np


def integrated_current_noise(frequency, current_density, ramp_time):
    """Rms charge that current noise of density current_density (A/rtHz) puts on the ramp
    between release and the crossing. Each frequency is weighted by (sin(pi f T)/(pi f))^2,
    with its mean 1/(2 (pi f)^2) taken above 4/T."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(current_density, dtype=float)
    corner = 4.0 / ramp_time
    weight = np.where(frequency < corner,
                      (np.sin(np.pi * frequency * ramp_time) / (np.pi * frequency)) ** 2,
                      0.5 / (np.pi * frequency) ** 2)
    return float(np.sqrt(_integral(weight * density ** 2, frequency)))


def jitter(contributions, slope):
    """Rms time of the crossing from named voltage contributions (V rms) at a slope (V/s)."""
    total = float(np.sqrt(sum(value ** 2 for value in contributions.values())))
    return total / slope


def _integral(values, points):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
