import numpy as np
import pytest

from model import extract, fit, montecarlo, noise, steering
from model.channel import CLOCK_PERIOD, Channel, dac_current

CAPACITANCE = 2e-12
UNIT = 23e-9
STEP = 4.69e-3


def ideal_channel(offset=0.0, latency=(2e-9, 2e-9)):
    levels = np.linspace(0.0, 0.6, 601)
    taps = (np.arange(64) + 1.5) * STEP
    return Channel(
        dac_base=83 * UNIT,
        dac_bits=UNIT * 2.0 ** np.arange(8),
        ramp_level=levels,
        ramp_charge=CAPACITANCE * levels,
        launch=0.4e-9,
        taps=taps,
        offset_levels=np.array([taps[0], taps[-1]]),
        offsets=np.array([offset, offset]),
        latency_slopes=np.array([1e6, 2e6, 4e6]),
        latency=np.array([[latency[0]] * 3, [latency[1]] * 3]),
        out_stage=0.7e-9,
        fire_stage=0.6e-9,
    )


def test_delay_follows_the_equation():
    channel = ideal_channel()
    trim = 150
    current = (83 + trim) * UNIT
    expected = 0.4e-9 + CAPACITANCE * (32 + 1.5) * STEP / current + 2e-9 + 0.7e-9
    assert channel.delay(32, trim) == pytest.approx(expected, rel=1e-9)
    assert channel.slope(0.1, trim) == pytest.approx(current / CAPACITANCE, rel=1e-6)


def test_dac_current_adds_each_set_bit_once():
    bits = np.array([1.0, 2.1, 4.3, 7.9, 16.2, 31.7, 64.4, 127.5])
    assert dac_current(83.0, bits, 0) == 83.0
    assert dac_current(83.0, bits, 1) == pytest.approx(84.0)
    assert dac_current(83.0, bits, 128) == pytest.approx(210.5)
    assert dac_current(83.0, bits, 0b10100101) == pytest.approx(83.0 + 1.0 + 4.3 + 31.7 + 127.5)
    assert dac_current(83.0, bits, 255) == pytest.approx(83.0 + bits.sum())


def test_offset_moves_the_crossing_later_when_positive():
    plain = ideal_channel()
    shifted = ideal_channel(offset=1e-3)
    later = shifted.delay(0, 150) - plain.delay(0, 150)
    assert later == pytest.approx(1e-3 * CAPACITANCE / ((83 + 150) * UNIT), rel=1e-6)


def test_search_keeps_the_largest_code_that_misses_edge_k():
    channel = ideal_channel()
    for k in (10, 20):
        trim = channel.calibrate(k)
        assert channel.fire_delay(50, trim) > k * CLOCK_PERIOD
        assert channel.fire_delay(50, trim + 1) <= k * CLOCK_PERIOD


def test_ideal_channel_is_linear_and_common_mode_latency_bows_it():
    delays = ideal_channel().delays(150)
    assert np.max(np.abs(extract.inl(delays))) < 1e-9
    bowed = ideal_channel(latency=(2e-9, 3e-9)).delays(150)
    assert np.max(np.abs(extract.inl(bowed))) < 1e-9
    assert bowed[-1] - bowed[0] == pytest.approx(delays[-1] - delays[0] + 1e-9, rel=1e-9)


def test_white_current_noise_integrates_to_half_the_ramp_time():
    frequency = np.logspace(3, 11, 4000)
    density = np.full_like(frequency, 1e-12)
    ramp_time = 100e-9
    charge = noise.integrated_current_noise(frequency, density, ramp_time)
    assert charge == pytest.approx(np.sqrt(1e-24 * ramp_time / 2), rel=0.03)
    longer = noise.integrated_current_noise(frequency, density, 2 * ramp_time)
    assert longer / charge == pytest.approx(np.sqrt(2), rel=0.03)


def test_jitter_adds_parts_in_quadrature():
    assert noise.jitter({"a": 3e-6, "b": 4e-6}, 2e6) == pytest.approx(2.5e-12)


def test_steering_error_of_a_linear_line_is_only_rounding():
    delays = 5e-9 + 2e-9 * np.arange(64)
    angles, errors = steering.steering_error(delays)
    assert angles[0] == 0 and errors[0] == pytest.approx(0, abs=1e-12)
    largest = np.degrees(np.arcsin(steering.SOUND_SPEED * 63 * 2e-9 / (15 * steering.PITCH)))
    assert angles[-1] == pytest.approx(largest)
    half_lsb = np.degrees(np.arcsin(steering.SOUND_SPEED * 1e-9 / steering.PITCH))
    assert np.max(np.abs(errors)) < half_lsb


def test_steering_error_sign_follows_a_long_line():
    delays = 5e-9 + 2e-9 * np.arange(64)
    delays[1:40] += 0.5e-9
    _, errors = steering.steering_error(delays)
    assert np.max(errors) > 0.01


def test_figures_read_and_missing_or_garbled_fail():
    text = "tap_0 = 7.05e-03\nxstring.n[2] = 7.1e-03\nnoise line\ndac_0 = 1.9E-06\n"
    figures = fit.read_figures(text, ["tap_0", "xstring.n[2]", "dac_0"])
    assert figures["xstring.n[2]"] == pytest.approx(7.1e-3)
    with pytest.raises(fit.FitError):
        fit.read_figures(text, ["tap_1"])
    with pytest.raises(fit.FitError):
        fit.read_figures("tap_0 = nan\n", ["tap_0"])


def test_mismatch_header_uses_the_kit_mismatch_sections_and_the_seed():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
              ".lib /kit/cornerDIO.lib dio_ss\n.option seed=1 method=gear\n")
    text = montecarlo.mismatch_header(header, 7)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text
    assert ".option seed=7 method=gear" in text


def test_mismatch_sigmas_leave_out_the_common_factor():
    generator = np.random.default_rng(3)
    samples = []
    for _ in range(400):
        common = 1 + 0.05 * generator.standard_normal()
        units = 2.0 ** np.arange(8)
        bits = common * UNIT * units * (1 + 0.01 / np.sqrt(units) * generator.standard_normal(8))
        steps = common * STEP * (1 + 0.02 / np.sqrt(2) * generator.standard_normal(63))
        taps = 1.5 * STEP + np.concatenate(([0], np.cumsum(steps)))
        samples.append({"dac_base": common * 97 * UNIT, "dac_bits": bits, "taps": taps,
                        "offsets": np.full(2, 2e-3 * generator.standard_normal())})
    sigma = montecarlo.sigmas(samples)
    assert sigma["dac_unit"] == pytest.approx(0.01, rel=0.1)
    assert sigma["string_half"] == pytest.approx(0.02, rel=0.1)
    assert sigma["offset"] == pytest.approx(2e-3, rel=0.15)
