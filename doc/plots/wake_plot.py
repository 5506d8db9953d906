#!/usr/bin/env python3
"""Codes before power-down and after the wake, from a wake bench run on transistors."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tidycal.bench import rising_edges  # noqa: E402
from tidycal.converter import OUTPUT_GAIN, PERIOD  # noqa: E402


def power_down_window(stimulus):
    times, levels = [], []
    for line in Path(stimulus).read_text().splitlines():
        fields = line.split()
        times.append(float(fields[0]))
        levels.append(fields[2] == "1s")
    start = next(time for time, level in zip(times, levels) if level)
    end = next(time for time, level in zip(times, levels) if time > start and not level)
    return start, end


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: wake_plot.py WAKE_RUN_FOLDER OUTPUT_PNG")
    folder = Path(sys.argv[1])
    codes = [int(value) / 4 for value in re.findall(r"(?m)^tidycal dout (\d+)$", (folder / "wake.log").read_text())]
    strobes, end = rising_edges(folder / "digital.txt", 0)
    if len(strobes) == len(codes) + 1 and strobes[-1] > end - 1.5 * PERIOD:
        strobes = strobes[:-1]
    if len(strobes) != len(codes) or not codes:
        raise SystemExit(f"{len(codes)} codes against {len(strobes)} strobes in {folder}")
    start, release = power_down_window(folder / "wake.stimulus")
    before = [code for time, code in zip(strobes, codes) if time < start]
    reference = np.mean(before[-4:])
    summary = re.findall(r"(?m)^(\w+) = (\S+)$", (folder / "command.log").read_text())
    corner = folder.name

    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.axvspan(start * 1e6, release * 1e6, color="0.85", label="PD high")
    # 1 LSB of the DAC is 29/32 of a DOUT LSB
    axis.axhspan(reference - OUTPUT_GAIN, reference + OUTPUT_GAIN, color="#cfe3ff",
                 label="within 1 LSB of the DAC of the mean before PD")
    axis.plot(np.array(strobes) * 1e6, codes, "o", color="black", markersize=4, label="codes (DVALID)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("DOUT (LSB)")
    wake = dict(summary).get("wake_us", "?")
    axis.set_title(f"Codes of 0.2766 V around a power-down, first code {wake} us after the release "
                   f"(transistors, extracted DAC, {corner})", fontsize=8)
    axis.set_ylim(reference - 6, reference + 6)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110)
    plt.close(figure)


if __name__ == "__main__":
    main()
