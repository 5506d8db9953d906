"""The DAC block's own weights at the corner and sample in force, from operating points."""

import os
from pathlib import Path

import numpy as np

from tidycal.converter import DAC_BITS, FULL_SCALE_LSB, LSB, run


def deck(root, vdd):
    root = Path(root)
    gates = []
    for k in range(DAC_BITS):
        gates.append(f"vbit{k} b{k} 0 0")
        gates.append(f"vbitn{k} b{k}_n 0 {vdd}")
    steps = ["op", "let vdac_off = v(vdac)", "print vdac_off"]
    for k in range(DAC_BITS):
        steps += [f"alter vbit{k} dc = {vdd}", f"alter vbitn{k} dc = 0", "op",
                  f"let vdac_bit{k} = v(vdac)", f"print vdac_bit{k}",
                  f"alter vbit{k} dc = 0", f"alter vbitn{k} dc = {vdd}"]
    ports = " ".join(f"b{k}" for k in range(DAC_BITS)) + " " + " ".join(f"b{k}_n" for k in range(DAC_BITS))
    lines = [
        "tidycal_sar dac weights from operating points",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root / 'benches' / 'fixtures.spice'}",
        "vdd vdd 0 {vdd}",
        "vpd pd 0 0",
        "vboost boost 0 0",
        "xibias ibias 0 ibias_reference",
        "vwake wake 0 0",
        "xbias vdd 0 ibias pd boost wake vbp vcp vbt bias",
        f"xdac vdd 0 vbp vcp vdac {ports} dac",
        *gates,
        ".control",
        *steps,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def weights(folder, root, vdd):
    """Pedestal in volts and the twelve weights in LSB, scaled so that they sum to the nominal full scale."""
    result = run(folder, deck(root, vdd), "dac_weights")
    try:
        off = result.values["vdac_off"]
        raw = np.array([result.values[f"vdac_bit{k}"] - off for k in range(DAC_BITS)])
    except KeyError as missing:
        raise RuntimeError(f"the dac weight run printed no {missing}") from None
    if np.any(raw <= 0):
        raise RuntimeError("a dac bit adds no current")
    scaled = raw / raw.sum() * FULL_SCALE_LSB
    return off, scaled, raw.sum() / LSB
