"""tidycal_sar real-number model around the RTL, fed with block runs at the corner and sample in force."""

import os

import numpy as np

from tidycal import bench, measure, model

SAMPLE_RATE = 28e6 / 14
CONVERSIONS = 2048
SINE_CYCLES = 1021


def body():
    root, folder, vdd = bench.context()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)

    # block runs
    pedestal, weights = model.dac_figures(folder, root, vdd)
    offsets = model.comparator_offsets(folder, root, vdd)
    comparator_noise = model.comparator_noise(folder, root, vdd)
    dac_white, dac_slow = model.dac_noise(folder, root, vdd)
    ktc, droop, capacitance = model.held_sample(folder, root, vdd, temperature)
    distortion = model.sampler_distortion(folder, root)
    tau, step, error = model.settling(folder, root, vdd, weights, pedestal)

    # power-on calibration at the register default, then the sine
    figures = model.figures_from(pedestal, weights, offsets, comparator_noise=comparator_noise,
                                 dac_white_noise=dac_white, dac_slow_noise=dac_slow, ktc_noise=ktc,
                                 droop_rate=droop, settle_tau=tau, sampler_distortion=distortion,
                                 seed=model.noise_seed(sample))
    executable = model.build(folder, root)
    inputs = model.sine_inputs(CONVERSIONS, SINE_CYCLES)
    slopes = model.sine_slopes(CONVERSIONS, SINE_CYCLES)
    calibration, codes = model.simulate(folder, executable, "model_sine", figures, [], inputs, slopes)

    frequency = SINE_CYCLES / CONVERSIONS * SAMPLE_RATE
    codes = np.array(codes, dtype=float)
    values = {
        "sndr_db": measure.sine_fit_sndr(codes, frequency, SAMPLE_RATE),
        "sndr_10bit_db": measure.sine_fit_sndr(np.floor(codes / 4), frequency, SAMPLE_RATE),
        "weight_error_lsb": model.weight_error(model.stored_weights(calibration), weights),
        "offset_lsb": calibration["offset"] / 16,
        "pedestal_lsb": pedestal,
        "offset_010_mv": 1e3 * offsets[0],
        "offset_025_mv": 1e3 * offsets[1],
        "offset_040_mv": 1e3 * offsets[2],
        "comparator_noise_uv": 1e6 * comparator_noise,
        "dac_white_noise_uv": 1e6 * dac_white,
        "dac_slow_noise_uv": 1e6 * dac_slow,
        "cs_pf": 1e12 * capacitance,
        "ktc_noise_uv": 1e6 * ktc,
        "droop_uv_per_us": droop,
        "settle_tau_ns": 1e9 * tau,
        "settle_error_lsb": error / model.LSB,
        "sampler_square_per_v": distortion[0],
        "sampler_cube_per_v2": distortion[1],
        "sampler_lag_linear_ps_per_v": 1e12 * distortion[2],
        "sampler_lag_square_ps_per_v2": 1e12 * distortion[3],
    }
    values |= {f"w{k}_lsb": weights[k] for k in range(len(weights))}
    bench.report(values)


bench.main(body)
