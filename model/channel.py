from dataclasses import dataclass, replace

import numpy as np

CLOCK_PERIOD = 10e-9
CALIBRATION_CODE = 50
CODES = 64
TRIM_BITS = 8


def dac_current(base, bits, trim):
    """The trim DAC's current: its always-on units and every bit that the code sets."""
    return base + float(np.dot([(int(trim) >> bit) & 1 for bit in range(TRIM_BITS)], bits))


@dataclass
class Channel:
    """Delay of the channel from LAUNCH to OUT, built from its blocks.

    delay(n) = t_launch + Q(v_n) / I_dac(trim) + t_comparator(slope, v_n) + t_out,
    v_n = V_tap(n) + V_os, slope = I_dac(trim) / C_ramp(v_n), C_ramp = dQ/dv
    """

    dac_base: float
    dac_bits: np.ndarray
    ramp_level: np.ndarray
    ramp_charge: np.ndarray
    launch: float
    taps: np.ndarray
    offset_levels: np.ndarray
    offsets: np.ndarray
    latency_slopes: np.ndarray
    latency: np.ndarray
    out_stage: float
    fire_stage: float

    # trim DAC
    def dac_current(self, trim):
        return dac_current(self.dac_base, self.dac_bits, trim)

    # ramp
    def ramp_time(self, level, trim):
        charge = np.interp(level, self.ramp_level, self.ramp_charge)
        return charge / self.dac_current(trim)

    def ramp_capacitance(self, level):
        capacitance = np.gradient(self.ramp_charge, self.ramp_level)
        return float(np.interp(level, self.ramp_level, capacitance))

    def slope(self, level, trim):
        return self.dac_current(trim) / self.ramp_capacitance(level)

    # comparator
    def offset(self, tap_level):
        return float(np.interp(tap_level, self.offset_levels, self.offsets))

    def comparator_latency(self, slope, tap_level):
        """Latency table in log(slope) and tap level, straight lines beyond its ends."""
        logs = np.log(self.latency_slopes)
        by_level = [_line(np.log(slope), logs, row) for row in self.latency]
        weight = (tap_level - self.offset_levels[0]) / (self.offset_levels[1] - self.offset_levels[0])
        return float(by_level[0] + weight * (by_level[1] - by_level[0]))

    # delays
    def crossing(self, code, trim):
        tap_level = self.taps[code]
        level = tap_level + self.offset(tap_level)
        slope = self.slope(level, trim)
        return self.launch + self.ramp_time(level, trim) + self.comparator_latency(slope, tap_level)

    def delay(self, code, trim):
        return self.crossing(code, trim) + self.out_stage

    def fire_delay(self, code, trim):
        return self.crossing(code, trim) + self.fire_stage

    def delays(self, trim):
        return np.array([self.delay(code, trim) for code in range(CODES)])

    # wake-up search
    def calibrate(self, k):
        """Successive approximation from the top bit, each trial keeping its bit when fire
        is still low at edge k after launch."""
        result = 0
        for bit in reversed(range(TRIM_BITS)):
            trial = result | (1 << bit)
            if self.fire_delay(CALIBRATION_CODE, trial) > k * CLOCK_PERIOD:
                result = trial
        return result

    def with_mismatch(self, dac_base, dac_bits, taps, offset):
        return replace(self, dac_base=float(dac_base), dac_bits=np.asarray(dac_bits),
                       taps=np.asarray(taps), offsets=self.offsets + offset)


def _line(x, points, values):
    """Piecewise-linear interpolation that carries the end segments on beyond the table."""
    index = int(np.clip(np.searchsorted(points, x) - 1, 0, len(points) - 2))
    x0, x1 = points[index], points[index + 1]
    return values[index] + (x - x0) * (values[index + 1] - values[index]) / (x1 - x0)
