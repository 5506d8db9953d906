#!/usr/bin/env python3
"""Power-on calibration and six conversions of the model around the logic, printed in seconds."""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tidycal import converter, model  # noqa: E402
from tidycal.bench import DC_INPUTS  # noqa: E402

# a DAC a little off its design, a comparator with an offset that moves over the range, and typical noise
PEDESTAL = 205.0
WEIGHTS = [1.0, 1.5, 3.0, 5.5, 10.0, 18.0, 32.0, 57.2, 100.1, 181.0, 317.9, 570.4]
OFFSETS = [-0.004, -0.001, 0.002]


def main():
    figures = model.figures_from(PEDESTAL, WEIGHTS, OFFSETS, comparator_noise=70e-6, dac_white_noise=110e-6,
                                 dac_slow_noise=35e-6, ktc_noise=47e-6, settle_tau=4.6e-9, seed=1)
    with tempfile.TemporaryDirectory() as folder:
        executable = model.build(folder, ROOT)
        calibration, codes = model.simulate(folder, executable, "demo", figures, [], list(DC_INPUTS))
    print(f"offset {calibration['offset'] / 16:+.2f} LSB")
    for bit in range(7, 12):
        print(f"w{bit} measured {calibration[bit] / 16:7.2f} LSB, drawn {WEIGHTS[bit]:7.2f} LSB")
    for volts, code in zip(DC_INPUTS, codes):
        ideal = converter.nominal_code(volts, PEDESTAL)
        print(f"VIN {volts:.4f} V  DOUT {code:4d}  ({code / 4:7.2f} LSB, ideal {ideal:7.2f})")


if __name__ == "__main__":
    main()
