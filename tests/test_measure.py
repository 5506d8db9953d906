import numpy as np
import pytest

from tidycal.measure import MeasurementError, endpoint_error, settling_time, sine_fit_sndr, worst

RATE = 2e6


def quantised_sine(bits, cycles=127, count=4096, amplitude_dbfs=-1.0):
    frequency = cycles / count * RATE
    time = np.arange(count) / RATE
    full = 2 ** bits
    amplitude = full / 2 * 10 ** (amplitude_dbfs / 20)
    return np.round(full / 2 + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)), frequency


def test_sndr_of_an_ideal_quantiser():
    samples, frequency = quantised_sine(10)
    # 6.02 N + 1.76 dB, less 1 dB for the amplitude
    assert sine_fit_sndr(samples, frequency, RATE) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_sndr_drops_6_db_when_the_noise_doubles():
    rng = np.random.default_rng(7)
    time = np.arange(4096) / RATE
    frequency = 127 / 4096 * RATE
    clean = np.sin(2 * np.pi * frequency * time)
    noise = rng.normal(0, 1e-3, time.size)
    first = sine_fit_sndr(clean + noise, frequency, RATE)
    second = sine_fit_sndr(clean + 2 * noise, frequency, RATE)
    assert first - second == pytest.approx(6.02, abs=0.3)
    assert first == pytest.approx(20 * np.log10(1 / np.sqrt(2) / 1e-3), abs=0.3)


def test_sndr_finds_a_slightly_wrong_frequency():
    samples, frequency = quantised_sine(10)
    assert sine_fit_sndr(samples, frequency * 1.0005, RATE) > 59


def test_sndr_rejects_garbled_records():
    with pytest.raises(MeasurementError):
        sine_fit_sndr([], 1e5, RATE)
    with pytest.raises(MeasurementError):
        sine_fit_sndr([1.0, float("nan")] * 20, 1e5, RATE)
    with pytest.raises(MeasurementError):
        sine_fit_sndr(["a"] * 20, 1e5, RATE)
    with pytest.raises(MeasurementError):
        sine_fit_sndr(np.ones(64), RATE, RATE)


def test_endpoint_error_of_a_bowed_line():
    inputs = [0.115, 0.170, 0.2234, 0.2766, 0.330, 0.385]
    codes = [50.0, 238.0, 421.5, 603.0, 786.0, 974.0]
    line = 50 + (974 - 50) / (0.385 - 0.115) * (np.array(inputs) - 0.115)
    assert endpoint_error(inputs, codes) == pytest.approx(np.max(np.abs(np.array(codes) - line)))


def test_endpoint_error_ignores_gain_and_offset():
    inputs = np.linspace(0.1, 0.4, 6)
    assert endpoint_error(inputs, 3.1 * inputs + 17) == pytest.approx(0, abs=1e-12)
    codes = 1000 * inputs
    codes[2] += 2.0
    assert endpoint_error(inputs, codes) == pytest.approx(2.0)
    codes[2] -= 4.0
    assert endpoint_error(inputs, codes) == pytest.approx(2.0)


def test_endpoint_error_rejects_missing_or_garbled_input():
    with pytest.raises(MeasurementError):
        endpoint_error([0.1, 0.2, 0.3], [1, 2])
    with pytest.raises(MeasurementError):
        endpoint_error([0.1, 0.2, 0.1], [1, 2, 3])
    with pytest.raises(MeasurementError):
        endpoint_error([0.1, 0.2, 0.3], [1, None, 3])


def exponential(tau, start=1e-9, step=1.0, count=4001, stop=20e-9, rising=True):
    time = np.linspace(0, stop, count)
    response = np.where(time < start, 0, 1 - np.exp(-(time - start) / tau)) * step
    return time, response if rising else step - response


def test_settling_of_a_first_order_step():
    time, values = exponential(1e-9)
    # within 1/1000 of the step after ln(1000) time constants
    assert settling_time(time, values, 1e-9, 1e-3) == pytest.approx(np.log(1000) * 1e-9, rel=0.01)


def test_settling_scales_with_the_time_constant_and_either_edge():
    time, slow = exponential(2e-9, stop=40e-9, count=8001)
    assert settling_time(time, slow, 1e-9, 1e-3) == pytest.approx(2 * np.log(1000) * 1e-9, rel=0.01)
    time, falling = exponential(1e-9, rising=False)
    assert settling_time(time, falling, 1e-9, 1e-3) == pytest.approx(np.log(1000) * 1e-9, rel=0.01)


def test_settling_fails_on_a_record_that_never_settles():
    time = np.linspace(0, 1e-8, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, np.sin(time * 1e10), 0.0, 1e-3)
    with pytest.raises(MeasurementError):
        settling_time(time, np.ones(50), 0.0, 1e-3)
    with pytest.raises(MeasurementError):
        settling_time(time[::-1], np.ones(101), 0.0, 1e-3)


def test_worst_keeps_the_sign_in_either_order():
    assert worst([3.0, -7.0, 5.0]) == -7.0
    assert worst([-7.0, 3.0, 8.0]) == 8.0
    assert worst([8.0, -7.0]) == 8.0
    with pytest.raises(MeasurementError):
        worst([])
