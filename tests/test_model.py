import math
from pathlib import Path

import numpy as np
import pytest

from tidycal import converter, measure, model

NOMINAL = [1.0, 1.5, 3.0, 5.5, 10.0, 18.0, 32.0, 56.5, 101.0, 179.5, 319.5, 568.5]
ROOT = Path(__file__).resolve().parents[1]


def test_weight_error_ignores_a_common_scale():
    assert model.weight_error(np.array(NOMINAL) * 1.03, NOMINAL) == pytest.approx(0, abs=1e-12)


def test_weight_error_of_one_upper_weight():
    stored = list(NOMINAL)
    stored[9] += 2.0
    expected = stored[9] * 1295.7 / sum(stored) - NOMINAL[9] * 1295.7 / sum(NOMINAL)
    assert model.weight_error(stored, NOMINAL) == pytest.approx(abs(expected), rel=1e-9)

    # with the sum kept, the error is the step itself
    stored[6] -= 2.0
    assert model.weight_error(stored, NOMINAL) == pytest.approx(2.0 * 1295.7 / sum(NOMINAL), rel=1e-9)


def test_weight_error_picks_the_worst_in_either_order():
    first, second = list(NOMINAL), list(NOMINAL)
    first[7] += 0.4
    first[11] -= 0.2
    first[6] -= 0.2
    second[7] += 0.2
    second[11] -= 0.4
    second[6] += 0.2
    scale = 1295.7 / sum(NOMINAL)
    assert model.weight_error(first, NOMINAL) == pytest.approx(0.4 * scale, rel=1e-9)
    assert model.weight_error(second, NOMINAL) == pytest.approx(0.4 * scale, rel=1e-9)


def test_weight_error_rejects_garbled_sets():
    with pytest.raises(model.ModelError):
        model.weight_error(NOMINAL[:11], NOMINAL)
    with pytest.raises(model.ModelError):
        model.weight_error([math.nan] + NOMINAL[1:], NOMINAL)


def test_stored_weights_from_the_engine_record():
    record = {"offset": -8, 7: 904, 8: 1616, 9: 2872, 10: 5112, 11: 9096}
    assert np.allclose(model.stored_weights(record), NOMINAL)


def test_ktc_of_the_sampling_capacitor():
    assert model.ktc(2e-12, 27) == pytest.approx(45.5e-6, rel=0.01)
    assert model.ktc(2e-12, 125) == pytest.approx(52.4e-6, rel=0.01)
    assert model.ktc(0.2e-12, 27) == pytest.approx(math.sqrt(10) * model.ktc(2e-12, 27))
    with pytest.raises(model.ModelError):
        model.ktc(0, 27)


def test_settle_tau_of_a_known_exponential():
    assert model.settle_tau(0.08, 0.08 * math.exp(-4), 17.9e-9) == pytest.approx(17.9e-9 / 4)
    assert model.settle_tau(0.08, -0.08 * math.exp(-4), 17.9e-9) == pytest.approx(17.9e-9 / 4)
    assert model.settle_tau(-0.08, 0.08 * math.exp(-2), 17.9e-9) == pytest.approx(17.9e-9 / 2)
    with pytest.raises(model.ModelError):
        model.settle_tau(0.08, 0.09, 17.9e-9)
    with pytest.raises(model.ModelError):
        model.settle_tau(0, 0.01, 17.9e-9)


def test_sampler_capacitor_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nXC a b cap_cmim w=99u l=99u\n.ends\n"
                       ".subckt sampler vdd vss vin vdac vs trk cal\n"
                       "Xtrack vdd vss vin vs trk sampler_switch wsw=1u\n"
                       "XCs vs vss cap_cmim w=36.5u l=11.54u\n.ends\n")
    assert model.sampler_capacitance(netlist) == [(pytest.approx(36.5e-6), pytest.approx(11.54e-6), 1.0)]


def test_sampler_capacitor_must_be_found(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sampler vdd vss vin vdac vs trk cal\n.ends\n")
    with pytest.raises(model.ModelError):
        model.sampler_capacitance(netlist)
    netlist.write_text(".subckt preamp a b\n.ends\n")
    with pytest.raises(model.ModelError):
        model.sampler_capacitance(netlist)


def test_spice_numbers():
    assert model.spice_number("36.5u") == pytest.approx(36.5e-6)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    assert model.spice_number("2m") == pytest.approx(2e-3)
    assert model.spice_number("1e-12") == pytest.approx(1e-12)
    with pytest.raises(model.ModelError):
        model.spice_number("wide")


def test_figures_file_round_trip(tmp_path):
    figures = model.figures_from(205.0, NOMINAL, [1e-3, 2e-3, 3e-3], ktc_noise=45e-6, seed=12345)
    path = tmp_path / "figures"
    model.write_figures(path, figures)
    lines = dict(line.split() for line in path.read_text().splitlines())
    assert list(lines) == model.FIGURE_NAMES
    assert float(lines["weight11"]) == 568.5
    assert float(lines["offset2"]) == 3e-3
    assert lines["seed"] == "12345"


def test_figures_file_rejects_gaps_and_nan(tmp_path):
    figures = model.figures_from(205.0, NOMINAL, [0, 0, 0])
    del figures["droop_rate"]
    with pytest.raises(model.ModelError):
        model.write_figures(tmp_path / "figures", figures)
    with pytest.raises(model.ModelError):
        model.write_figures(tmp_path / "figures", model.figures_from(205.0, NOMINAL, [0, 0, math.nan]))
    with pytest.raises(model.ModelError):
        model.figures_from(205.0, NOMINAL[:11], [0, 0, 0])


def test_noise_seeds_differ_and_repeat():
    seeds = [model.noise_seed(sample) for sample in range(11)]
    assert len(set(seeds)) == 11
    assert all(0 < seed < 2 ** 31 for seed in seeds)
    assert seeds == [model.noise_seed(sample) for sample in range(11)]


def test_sine_is_minus_one_dbfs_and_coherent():
    inputs = model.sine_inputs()
    assert np.sqrt(np.mean((inputs - 0.25) ** 2)) == pytest.approx(94.5e-3, rel=0.002)
    assert 0.1 < inputs.min() and inputs.max() < 0.4
    spectrum = np.abs(np.fft.rfft(inputs - 0.25))
    assert np.argmax(spectrum) == 1021


def test_sine_slopes_are_the_derivative():
    amplitude = 0.15 * 10 ** (-1 / 20)
    omega = 2 * np.pi * 1021 / 2048 * 2e6
    slopes = model.sine_slopes()
    assert np.max(np.abs(slopes)) == pytest.approx(amplitude * omega, rel=1e-4)
    step = 1e-6
    change = model.sine_inputs(phase=0.4 + step) - model.sine_inputs(phase=0.4 - step)
    assert np.allclose(slopes, change / (2 * step) * omega, rtol=0, atol=1e-6 * amplitude * omega)


def test_log_parsing():
    log = "tidycal ready offset -8 w7 904 w8 1616 w9 2872 w10 5112 w11 9096\ntidycal dout 12\ntidycal dout 4095\n"
    calibration, codes = model.parse_log(log, 2)
    assert calibration["offset"] == -8 and calibration[11] == 9096
    assert codes == [12, 4095]
    with pytest.raises(model.ModelError):
        model.parse_log(log, 3)
    with pytest.raises(model.ModelError):
        model.parse_log("tidycal dout 12\n", 1)


def test_largest_difference():
    assert model.largest_difference([1, 2, 3], [1, 2.5, 2]) == pytest.approx(1.0)
    assert model.largest_difference([1, 2.5, 2], [1, 2, 3]) == pytest.approx(1.0)
    with pytest.raises(model.ModelError):
        model.largest_difference([1, 2], [1, 2, 3])
    with pytest.raises(model.ModelError):
        model.largest_difference([1, math.nan], [1, 2])


def test_dac_level():
    assert model.dac_level(0, 205.0, NOMINAL) == pytest.approx(205.0 * converter.LSB)
    assert model.dac_level(0x801, 205.0, NOMINAL) == pytest.approx((205.0 + 568.5 + 1.0) * converter.LSB)


# the harness in Verilator, noiseless

@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.build(folder, ROOT)


def test_noiseless_model_calibrates_and_converts(harness):
    folder, executable = harness
    figures = model.figures_from(205.0, NOMINAL, [0.0, 0.0, 0.0])
    calibration, codes = model.simulate(folder, executable, "ideal", figures, [], model.sine_inputs())
    assert model.weight_error(model.stored_weights(calibration), NOMINAL) < 0.5
    assert abs(calibration["offset"]) <= 16
    assert measure.sine_fit_sndr(codes, 1021 / 2048 * 2e6, 2e6) > 55


def test_sampler_lag_gives_the_second_harmonic_of_its_equation(harness):
    folder, executable = harness
    lag = 10e-9
    figures = model.figures_from(205.0, NOMINAL, [0.0, 0.0, 0.0], sampler_distortion=(0.0, 0.0, lag, 0.0))
    inputs, slopes = model.sine_inputs(), model.sine_slopes()
    _, codes = model.simulate(folder, executable, "lag", figures, [], inputs, slopes)
    amplitude = 0.15 * 10 ** (-1 / 20)
    omega = 2 * np.pi * 1021 / 2048 * 2e6
    expected = lag * amplitude ** 2 * omega / 2 / converter.LSB * converter.OUTPUT_GAIN * 4
    spectrum = 2 * np.abs(np.fft.rfft(np.array(codes, dtype=float))) / len(codes)
    assert spectrum[2048 - 2 * 1021] == pytest.approx(expected, rel=0.1)


def test_model_captures_its_comparator_offset(tmp_path):
    registers = [(converter.ADDR_CONTROL, converter.control_word(converter.MODE_OFFSET, 3))]
    codes, calibration = model.dc_codes(tmp_path, ROOT, 205.0, NOMINAL, [5e-3] * 3, registers, [0.25, 0.115])
    assert calibration["offset"] / 16 == pytest.approx(-5e-3 / converter.LSB, abs=1)
    assert codes[0] == pytest.approx(converter.nominal_code(0.25, 205.0), abs=1)
    assert codes[1] == pytest.approx(converter.nominal_code(0.115, 205.0), abs=1)


def test_offset_slope_makes_the_codes_steeper(tmp_path):
    registers = [(converter.ADDR_CONTROL, converter.control_word(converter.MODE_OFFSET, 3))]
    codes, _ = model.dc_codes(tmp_path, ROOT, 205.0, NOMINAL, [-3e-3, 0.0, 3e-3], registers, [0.115, 0.385])
    assert codes[1] - codes[0] == pytest.approx(converter.OUTPUT_GAIN * 0.27 * 1.02 / converter.LSB, abs=1.5)
