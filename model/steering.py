import numpy as np

from model import extract

PITCH = 0.3e-3
SOUND_SPEED = 1540.0
CHANNELS = 16


def steering_error(delays, angles=201):
    """Steering-angle error of a CHANNELS-element array launched together, each element's code
    rounded from its ideal delay i·a·sin(theta)/c in units of the endpoint line's LSB. The
    angle steered is the one whose plane wave fits the delays best, by least squares.
    Returns the angles and their errors, both in degrees."""
    delays = np.asarray(delays, dtype=float)
    _, lsb = extract.endpoint_line(delays)
    relative = delays - delays[0]
    last = len(delays) - 1
    largest = np.arcsin(SOUND_SPEED * last * lsb / ((CHANNELS - 1) * PITCH))

    elements = np.arange(CHANNELS)
    theta = np.linspace(0.0, largest, angles)
    errors = np.empty_like(theta)
    for index, angle in enumerate(theta):
        target = elements * PITCH * np.sin(angle) / SOUND_SPEED
        codes = np.clip(np.rint(target / lsb).astype(int), 0, last)
        step = np.polyfit(elements, relative[codes], 1)[0]
        errors[index] = np.arcsin(SOUND_SPEED * step / PITCH) - angle
    return np.degrees(theta), np.degrees(errors)
