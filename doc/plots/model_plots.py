#!/usr/bin/env python3
"""Spectrum, SNDR against frequency and amplitude, and INL and DNL of the model, from one model bench run.

The block figures are read from the run's log (signoff sim ... model --corner X --out DIR), so the
plots show the model exactly as that run fed it."""

import re
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tidycal import converter, measure, model  # noqa: E402

SAMPLE_RATE = 28e6 / 14
CONVERSIONS = 2048


def run_figures(log):
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", Path(log).read_text())}
    try:
        weights = [values[f"w{k}_lsb"] for k in range(12)]
        offsets = [values[name] / 1e3 for name in ("offset_010_mv", "offset_025_mv", "offset_040_mv")]
        return model.figures_from(values["pedestal_lsb"], weights, offsets,
                                  comparator_noise=values["comparator_noise_uv"] / 1e6,
                                  dac_white_noise=values["dac_white_noise_uv"] / 1e6,
                                  dac_slow_noise=values["dac_slow_noise_uv"] / 1e6,
                                  ktc_noise=values["ktc_noise_uv"] / 1e6,
                                  droop_rate=values["droop_uv_per_us"],
                                  settle_tau=values["settle_tau_ns"] / 1e9,
                                  sampler_distortion=(values["sampler_square_per_v"], values["sampler_cube_per_v2"],
                                                      values["sampler_lag_linear_ps_per_v"] / 1e12,
                                                      values["sampler_lag_square_ps_per_v2"] / 1e12),
                                  seed=model.noise_seed(0))
    except KeyError as missing:
        raise SystemExit(f"{log} has no figure {missing}")


def sine_codes(folder, executable, figures, cycles, dbfs, name):
    inputs = model.sine_inputs(CONVERSIONS, cycles, dbfs)
    slopes = model.sine_slopes(CONVERSIONS, cycles, dbfs)
    _, codes = model.simulate(folder, executable, name, figures, [], inputs, slopes)
    return np.array(codes, dtype=float)


def spectrum(codes, path, title):
    record = codes - codes.mean()
    window = np.blackman(record.size)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    full_scale = (4096 / 2) ** 2 * (window.sum() / 2) ** 2
    frequency = np.arange(power.size) * SAMPLE_RATE / record.size
    figure, axis = plt.subplots(figsize=(7, 3.4))
    axis.plot(frequency / 1e6, 10 * np.log10(power / full_scale + 1e-20), linewidth=0.7, color="black")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_xlim(0, SAMPLE_RATE / 2e6)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: model_plots.py MODEL_COMMAND_LOG OUTPUT_FOLDER")
    figures = run_figures(sys.argv[1])
    corner = Path(sys.argv[1]).parent.name
    out = Path(sys.argv[2])
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        executable = model.build(folder, ROOT)

        # spectrum near Nyquist
        codes = sine_codes(folder, executable, figures, 1021, -1.0, "nyquist")
        sndr = measure.sine_fit_sndr(codes, 1021 / CONVERSIONS * SAMPLE_RATE, SAMPLE_RATE)
        spectrum(codes, out / "model_spectrum.png",
                 f"-1 dBFS at {1021 / CONVERSIONS * SAMPLE_RATE / 1e3:.0f} kHz, 2048 conversions, "
                 f"SNDR {sndr:.1f} dB (model, {corner})")
        print(f"nyquist_sndr_db = {sndr:.2f}")

        # against frequency and amplitude
        cycles = [11, 101, 301, 501, 751, 1021]
        by_frequency = [measure.sine_fit_sndr(sine_codes(folder, executable, figures, count, -1.0, f"f{count}"),
                                              count / CONVERSIONS * SAMPLE_RATE, SAMPLE_RATE) for count in cycles]
        levels = [-1.0, -3.0, -6.0, -12.0, -20.0, -40.0]
        by_level = [measure.sine_fit_sndr(sine_codes(folder, executable, figures, 1021, level, f"a{-level:.0f}"),
                                          1021 / CONVERSIONS * SAMPLE_RATE, SAMPLE_RATE) for level in levels]
        figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
        left.plot([count / CONVERSIONS * SAMPLE_RATE / 1e3 for count in cycles], by_frequency, "o-", color="black")
        left.set_xlabel("input frequency (kHz), -1 dBFS")
        left.set_ylabel("SNDR (dB)")
        right.plot(levels, by_level, "o-", color="black")
        right.set_xlabel(f"input level (dBFS), {1021 / CONVERSIONS * SAMPLE_RATE / 1e3:.0f} kHz")
        for axis in (left, right):
            axis.grid(alpha=0.3)
            axis.axhline(54, color="0.5", linestyle="--", linewidth=0.8)
        figure.suptitle(f"SNDR of the model after its power-on calibration ({corner})", fontsize=9)
        figure.tight_layout()
        figure.savefig(out / "model_sndr.png", dpi=110)
        plt.close(figure)
        for count, value in zip(cycles, by_frequency):
            print(f"sndr_{count}_cycles_db = {value:.2f}")
        for level, value in zip(levels, by_level):
            print(f"sndr_{-level:.0f}_dbfs_db = {value:.2f}")

        # INL and DNL of the 10-bit code from a slow ramp, 16 conversions a code, over DOUT's whole range
        step = model.LSB / converter.OUTPUT_GAIN
        zero = model.LSB * figures["pedestal"] + converter.OUTPUT_OFFSET_LSB * step
        ramp = np.arange(zero - 0.002, zero + 1024 * step + 0.002, step / 16)
        _, codes = model.simulate(folder, executable, "ramp", figures, [], ramp, max_cycles=400000)
        codes = np.array(codes) // 4
        counts = np.bincount(codes, minlength=1024)[1:1023]
        dnl = counts / counts.mean() - 1
        inl = np.cumsum(dnl)
        inl = inl - np.linspace(inl[0], inl[-1], inl.size)
        figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
        upper.plot(np.arange(1, 1023), dnl, linewidth=0.6, color="black")
        upper.set_ylabel("DNL (LSB)")
        lower.plot(np.arange(1, 1023), inl, linewidth=0.6, color="black")
        lower.set_ylabel("INL (LSB)")
        lower.set_xlabel("code")
        for axis in (upper, lower):
            axis.grid(alpha=0.3)
        upper.set_title(f"10-bit code from a ramp, 16 conversions a code, endpoint fit (model, {corner})", fontsize=9)
        figure.tight_layout()
        figure.savefig(out / "model_inl_dnl.png", dpi=110)
        plt.close(figure)
        print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.3f}")
        print(f"inl_max_lsb = {np.max(np.abs(inl)):.3f}")


if __name__ == "__main__":
    main()
