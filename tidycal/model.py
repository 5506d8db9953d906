"""The real-number model around the RTL: its figures from block runs, its Verilator build and its runs."""

import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from tidycal import dacsim
from tidycal.converter import DAC_BITS, FULL_SCALE_LSB, LSB, PERIOD, WEIGHT_SCALE, SimulationError, run

BOLTZMANN = 1.380649e-23
HIGH_PHASE = PERIOD / 2
CONVERSION = 14 * PERIOD
SLOW_CORNER = 100e3
DESIGNED_WEIGHTS = (1.0, 1.5, 3.0, 5.5, 10.0, 18.0, 32.0)
FIGURE_NAMES = (["lsb", "pedestal"] + [f"weight{k}" for k in range(DAC_BITS)] + [f"offset{k}" for k in range(3)]
                + ["comparator_noise", "dac_white_noise", "dac_slow_noise", "ktc_noise", "droop_rate", "settle_tau"]
                + ["sampler_square", "sampler_cube", "sampler_lag_linear", "sampler_lag_square", "seed"])

# dac codes of the offset runs, near 0.1, 0.25 and 0.4 V
OFFSET_LEVELS = (0.1, 0.25, 0.4)
OFFSET_CODES = (0x144, 0x8a8, 0xec6)

# Steps of up to 1 ns stopped one offset run at ss_cold sample 4 while the switch tracked (a NaN from
# the device model), so the runs through the sampler take 0.25 ns at most.
MAX_STEP = "0.25n"

# how far the latch outputs have parted, for the end of a decision run
PARTED_PROBE = "bparted parted 0 v = abs(v(xlatch.outp) - v(xlatch.outn))"

# dac codes of the noise runs, near 0.25 and 0.38 V
NOISE_CODES = (0x8a8, 0xe29)

# bit 10's trial after bit 11 was kept, each with its guard
SETTLE_FROM = 0x8a6
SETTLE_TO = 0xc53

SOURCES = ["rtl/tidycal_pkg.sv", "rtl/tidycal_clock_gate.sv", "rtl/tidycal_logic.sv", "model/tidycal_model.sv",
           "model/model_bench.sv"]


class ModelError(RuntimeError):
    pass


def bits(code):
    return [(code >> k) & 1 for k in range(DAC_BITS)]


def preamble(root, title):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {Path(root) / 'benches' / 'fixtures.spice'}",
        "vdd vdd 0 {vdd}",
    ]


def bias_lines():
    return ["xibias ibias 0 ibias_reference", "vpd pd 0 0", "vboost boost 0 0", "vwake wake 0 0",
            "xbias vdd 0 ibias pd boost wake vbp vcp vbt bias"]


def dac_lines(levels):
    """The DAC with its switches driven through stdcell inverters from one source a bit."""
    ports = " ".join(f"b{k}" for k in range(DAC_BITS)) + " " + " ".join(f"b{k}_n" for k in range(DAC_BITS))
    lines = [f"xdac vdd 0 vbp vcp vdac {ports} dac"]
    for k in range(DAC_BITS):
        lines += [f"vcode{k} code{k} 0 {levels[k]}",
                  f"xdrvn{k} b{k}_n code{k} vdd 0 sg13g2_inv_1",
                  f"xdrv{k} b{k} b{k}_n vdd 0 sg13g2_inv_1"]
    return lines


def dac_level(code, pedestal, weights):
    """DAC output in volts for a code, from the pedestal and weights in LSB."""
    return LSB * (pedestal + sum(weight for weight, on in zip(weights, bits(code)) if on))


def number(values, name, run_name):
    try:
        value = values[name]
    except KeyError:
        raise SimulationError(f"{run_name} printed no {name}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{run_name} gave {name} = {value}")
    return value


# weights and pedestal

def dac_figures(folder, root, vdd):
    """Pedestal and the twelve weights in LSB, unscaled, from the DAC block's operating points."""
    pedestal_v, scaled, full_scale = dacsim.weights(folder, root, vdd)
    return pedestal_v / LSB, scaled / FULL_SCALE_LSB * full_scale


# comparator offset

def offset_deck(root, vdd):
    """Comparator with the sampler, bias and DAC at three codes, the trip found from the preamp's gain.

    At each level two runs give the preamp's gain and its output at the latch edge, and the input at which
    that output crosses zero. The latch's own offset moves the trip from there by the same amount at
    every level (its offset over gains within 10% of each other), so decisions on a grid of 0.3 mV over
    +-2.4 mV about the estimate at 0.25 V find it within 0.15 mV and it is added at 0.1 and 0.4 V. An error
    there shifts the three offsets alike, which the calibration removes. A trip outside that window is
    searched again on a grid of 0.5 mV over +-32 mV.

    Every run starts from its own operating point with the input and the code altered, so the netlist is
    read once. The gain runs end at the latch edge and the decisions end once the latch has decided."""
    lines = preamble(root, "tidycal_sar comparator offset for the model")
    lines += bias_lines()
    lines += dac_lines([0] * DAC_BITS)
    lines += [
        "cw_vdac vdac 0 60f",
        "vin src 0 0.25",
        "rin src vin 1k",
        "vtrk trk0 0 pwl(0 0 0.5n 0 0.6n {vdd} 8.5n {vdd} 8.6n 0)",
        "xtrk trk trk0 vdd 0 sg13g2_buf_2",
        "vcal cal 0 0",
        "xsamp vdd 0 vin vdac vs trk cal sampler",
        "* the held node tied to the input through the operating point",
        "vtie tie 0 pwl(0 1 10p 0)",
        "btie vs 0 i = v(tie)*(v(vs) - v(src))",
        "xen en trk vdd 0 sg13g2_inv_1",
        "vlen len0 0 pwl(0 0 26.4n 0 26.5n {vdd})",
        "xlen len len0 vdd 0 sg13g2_buf_2",
        "xpre vdd 0 vs vdac vbt en outp outn preamp",
        "xlatch vdd 0 outp outn len q q_n latch",
        "xq qi q vdd 0 sg13g2_inv_1",
        "xqn qni q_n vdd 0 sg13g2_inv_1",
        "* steps held to about 60 ps from the latch edge on, so no step spans the start of regeneration",
        "vwindow window 0 pwl(0 0 26.4n 0 26.5n 1)",
        "blimit steplimit 0 v = 0.1*v(window)*sin(2*pi*1.2e9*time)",
        "climit steplimit 0 1p",
        PARTED_PROBE,
        "* Newton's first 100 iterations never converge at the operating point, so gmin stepping starts at once",
        ".option noopiter",
        ".control",
        "save vs vdac q vdd outp outn xlatch.outp xlatch.outn parted",
        f"let half = {vdd / 2:.6g}",
    ]
    for index in (1, 0, 2):
        level, code = OFFSET_LEVELS[index], OFFSET_CODES[index]
        lines += [f"alter vcode{k} dc = {vdd * on:.6g}" for k, on in enumerate(bits(code))]
        lines += [f"alter vin dc = {level}"] + gain_run()
        lines += [
            'set vod_first = "$&vod_edge"',
            'set level_now = "$&level_edge"',
            "destroy all",
            "setplot const",
            "let level = $level_now",
            f"let first = {level} - level",
            "let second = first + 1m - $vod_first/6.5",
            "let input = level + second",
            "alter vin dc = $&input",
        ] + gain_run() + [
            'set vod_second = "$&vod_edge"',
            "destroy all",
            "setplot const",
            "let gain = ($vod_second - $vod_first)/(second - first)",
            "let estimate = first - $vod_first/gain",
            f'echo "gain{index} = $&gain"',
            f'echo "estimate{index} = $&estimate"',
        ]
        if index != 1:
            lines += ["let trip = estimate + latch_part", f'echo "trip{index} = $&trip"']
            continue
        lines += search_lines(MAX_STEP) + [
            "let latch_part = trip - estimate",
            f'echo "trip{index} = $&trip"',
            'echo "latch_part = $&latch_part"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_run():
    """A run that ends at the latch edge, with the preamp's output and the DAC level there.

    A run can end at its first point on a stop that the decision before it left pending, so such a run is
    done once more."""
    return [
        f"tran 0.1n 26.5n 0 {MAX_STEP}",
        "let points = length(time)",
        "if points lt 2",
        "  destroy all",
        f"  tran 0.1n 26.5n 0 {MAX_STEP}",
        "end",
        "let vod = v(outp) - v(outn)",
        "meas tran vod_edge find vod at=26.4n",
        "meas tran level_edge find v(vdac) at=26.4n",
    ]


def search_lines(max_step):
    """Decisions on the grid about the estimate, then on the wide grid if the trip lies outside.

    The first decision is at the grid boundary nearest the estimate and the next ones step towards the trip,
    halving after four, on either grid. Any order of decisions finds the same cell, because a decision is monotonic in the
    input. A run stops once the latch outputs are half the supply apart. A trial within microvolts of the
    trip can leave them closer at the end of the run, and the sign of what is left counts, because either
    decision puts the trip in a cell next to it. Outputs that never parted end the deck with an error. A
    run that ends at its first point, on a stop left pending by the run before it, is done once more."""
    return [
        "let base = estimate - 2.4m",
        "let below = 0",
        "let above = 16",
        "let tests = 0",
        "let phase = 2",
        "while phase lt 4",
        "  if phase eq 2",
        "    let j = floor((estimate - base)/0.3m + 0.5)",
        "    if tests ge 4",
        "      let j = floor((below + above)/2)",
        "    end",
        "    if j le below",
        "      let j = below + 1",
        "    end",
        "    if j ge above",
        "      let j = above - 1",
        "    end",
        "    let input = level + base + 0.3m*j",
        "  else",
        "    let j = floor((estimate + 32m)/0.5m + 0.5)",
        "    if tests ge 4",
        "      let j = floor((below + above)/2)",
        "    end",
        "    if j le below",
        "      let j = below + 1",
        "    end",
        "    if j ge above",
        "      let j = above - 1",
        "    end",
        "    let input = level - 32m + 0.5m*j",
        "  end",
        "  alter vin dc = $&input",
        "  stop when v(parted) > $&half",
        f"  tran 0.1n 30.5n 0 {max_step}",
        "  delete all",
        "  let points = length(time)",
        "  if points lt 2",
        "    destroy all",
        "    stop when v(parted) > $&half",
        f"    tran 0.1n 30.5n 0 {max_step}",
        "    delete all",
        "  end",
        "  let last = length(time) - 1",
        "  let decided = v(xlatch.outp)[last] - v(xlatch.outn)[last]",
        '  set decided_now = "$&decided"',
        "  destroy all",
        "  setplot const",
        "  if abs($decided_now) lt 50m",
        "    if $decided_now eq 0",
        '      echo "error: the latch outputs never parted at $&input"',
        "      quit",
        "    end",
        "  end",
        "  if $decided_now gt 0",
        "    let above = j",
        "  else",
        "    let below = j",
        "  end",
        "  let tests = tests + 1",
        "  if above - below eq 1",
        "    if phase eq 2",
        "      let phase = 4",
        "      let trip = base + 0.3m*(below + 0.5)",
        "      if (below eq 0) or (above eq 16)",
        "        let phase = 3",
        "        let tests = 0",
        "        if below eq 0",
        "          let above = max(ceil((base + 0.3m + 32m)/0.5m), 1)",
        "          let below = 0",
        "        else",
        "          let below = min(floor((base + 4.5m + 32m)/0.5m), 127)",
        "          let above = 128",
        "        end",
        "      end",
        "    end",
        "    if phase eq 3",
        "      if above - below eq 1",
        "        let phase = 4",
        "        let trip = -32m + 0.5m*(below + 0.5)",
        "      end",
        "    end",
        "  end",
        "end",
    ]


def comparator_offsets(folder, root, vdd):
    """Offset in volts at 0.1, 0.25 and 0.4 V, as the model adds it to the held sample.

    The comparator keeps a bit when VS is above VDAC by the trip, so the model's offset is the trip's negative."""
    result = run(folder, offset_deck(root, vdd), "model_offset")
    return [-number(result.values, f"trip{index}", "model_offset") for index in range(3)]


# comparator noise

def bench_deck(root, name):
    """A plain bench's deck with the header and netlist of the corner and sample in force."""
    text = (Path(root) / "benches" / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include benches/fixtures.spice", f".include {Path(root) / 'benches' / 'fixtures.spice'}")
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      body])


def comparator_noise(folder, root, vdd):
    """Worst input-referred noise of 0.1, 0.25 and 0.4 V, an estimate from .noise, in volts.

    The deck is the noise row's own, so the model and that row read the same estimate."""
    result = run(folder, bench_deck(root, "comparator_noise"), "model_comparator_noise")
    levels = [number(result.values, f"noise_uv_{tag}", "model_comparator_noise") for tag in ("010", "025", "040")]
    return max(levels) * 1e-6


# dac node noise

def dac_noise_deck(root, vdd):
    lines = preamble(root, "tidycal_sar dac node noise below and above 100 khz for the model")
    lines += bias_lines()
    lines += dac_lines([0] * DAC_BITS)
    lines += ["xload vdac 0 cap_cmim w=18.2u l=18.2u",
              "vinput input 0 dc 0 ac 1",
              "rinput input 0 1k",
              ".control"]
    for index, code in enumerate(NOISE_CODES):
        lines += [f"alter vcode{k} dc = {vdd * on}" for k, on in enumerate(bits(code))]
        lines += [
            "op",
            "let level = v(vdac)",
            f'echo "level{index} = $&level"',
            "destroy all",
            f"noise v(vdac) vinput dec 20 1k {SLOW_CORNER:g}",
            "let slow = onoise_total",
            f'echo "slow{index} = $&slow"',
            "destroy all",
            f"noise v(vdac) vinput dec 20 {SLOW_CORNER:g} 50meg",
            "let white = onoise_total",
            f'echo "white{index} = $&white"',
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_noise(folder, root, vdd):
    """White noise (100 kHz to 50 MHz, worst of the two levels) and slow noise (1 to 100 kHz) at 0.38 V.

    The model turns the slow part into a gain error of the whole DAC, so it is scaled to exactly 0.38 V."""
    result = run(folder, dac_noise_deck(root, vdd), "model_dac_noise")
    values = {name: number(result.values, name, "model_dac_noise")
              for name in ("level0", "level1", "slow0", "slow1", "white0", "white1")}
    white = max(values["white0"], values["white1"])
    slow = values["slow1"] * 0.38 / values["level1"]
    return white, slow


# held sample: kT/C and droop

def sampler_capacitance(netlist):
    """Area (m2) of every cap_cmim from VS to VSS in the sampler subcircuit of the netlist."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+sampler\s.*?^\.ends", text)
    if not match:
        raise ModelError(f"{netlist} holds no sampler subcircuit")
    areas = []
    for line in match.group(0).splitlines():
        device = re.match(r"(?i)^x\S+\s+vs\s+vss\s+cap_cmim\s+(.*)$", line.strip())
        if device:
            parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", device.group(1)))
            try:
                areas.append((spice_number(parameters["w"]), spice_number(parameters["l"]),
                              spice_number(parameters.get("m", "1"))))
            except KeyError as missing:
                raise ModelError(f"the sampler's capacitor has no {missing}") from None
    if not areas:
        raise ModelError(f"the sampler in {netlist} has no cap_cmim from vs to vss")
    return areas


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def sampler_deck(root, vdd, capacitors):
    """A lone copy of Cs for its capacitance at the corner, and the held sample's droop over the decisions.

    Cs holds 0.25 V and VIN moves to 0.1 V after the hold edge, so the open switch leaks with the larger
    swing a full-scale input puts across it."""
    lines = preamble(root, "tidycal_sar held sample capacitance and droop for the model")
    for index, (width, length, count) in enumerate(capacitors):
        lines += [f"xcs{index} probe 0 cap_cmim w={width:.6g} l={length:.6g} m={count:g}"]
    lines += [
        "iprobe 0 probe dc 0 ac 1",
        "rprobe probe 0 1g",
        "vsrc src 0 pwl(0 0.25 10n 0.25 10.1n 0.1)",
        "rsrc src vin 1k",
        "vdacsrc dacsrc 0 0.25",
        "rdac dacsrc vdac 2.5k",
        "vtrk trk0 0 pwl(0 0 0.5n 0 0.6n {vdd} 8.5n {vdd} 8.6n 0)",
        "xtrk trk trk0 vdd 0 sg13g2_buf_2",
        "vcal cal 0 0",
        "xsamp vdd 0 vin vdac vs trk cal sampler",
        ".ic v(vs)=0.25",
        ".control",
        "ac lin 1 1meg 1meg",
        "let capacitance = 1/(2*pi*1e6*mag(v(probe)))",
        'echo "capacitance = $&capacitance"',
        "destroy all",
        "save vs",
        f"tran 0.1n 450n 0 {MAX_STEP}",
        "meas tran held_start find v(vs) at=13.5n",
        "meas tran held_end find v(vs) at=443.5n",
        "let droop = (held_start - held_end)/430n",
        'echo "droop = $&droop"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_sample(folder, root, vdd, temperature):
    """kT/C noise in volts, droop in V/s and the capacitance of Cs in farads."""
    capacitors = sampler_capacitance(os.environ["SIGNOFF_NETLIST"])
    result = run(folder, sampler_deck(root, vdd, capacitors), "model_sampler")
    capacitance = number(result.values, "capacitance", "model_sampler")
    if capacitance <= 0:
        raise SimulationError(f"model_sampler gave a capacitance of {capacitance}")
    return ktc(capacitance, temperature), number(result.values, "droop", "model_sampler"), capacitance


def ktc(capacitance, temperature_c):
    if capacitance <= 0 or temperature_c < -273.15:
        raise ModelError("kT/C needs a positive capacitance and a temperature above absolute zero")
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


# held sample: distortion of a sine near nyquist

def sampler_distortion(folder, root):
    """Square and cube of the level (1/V, 1/V2) and the lag's linear and square terms (s/V, s/V2).

    The deck is the sampler_sine row's own, a -1 dBFS sine at 968.75 kHz on the sampler as the top level
    drives it, so the model and that row read the same run."""
    name = "model_sampler_sine"
    result = run(folder, bench_deck(root, "sampler_sine"), name)
    return (number(result.values, "square_per_v", name), number(result.values, "cube_per_v2", name),
            1e-12 * number(result.values, "lag_linear_ps_per_v", name),
            1e-12 * number(result.values, "lag_square_ps_per_v2", name))


# settling

def settle_deck(root, vdd, held, low):
    """Bit 10's trial through the DAC and preamp, run with the held sample above the new level and below it."""
    start, end = bits(SETTLE_FROM), bits(SETTLE_TO)
    lines = preamble(root, "tidycal_sar trial step through dac and preamp for the model")
    lines += bias_lines()
    lines += dac_lines([f"pwl(0 {vdd * a} 20n {vdd * a} 20.1n {vdd * b})" for a, b in zip(start, end)])
    lines += [
        "cw_vdac vdac 0 60f",
        f"vs vs 0 {held:.6f}",
        "xpre vdd 0 vs vdac vbt en outp outn preamp",
        "xlatch vdd 0 outp outn 0 q q_n latch",
        "ven en 0 {vdd}",
        ".control",
        "save vdac outp outn",
        "tran 0.1n 130n",
        "let vod = v(outp) - v(outn)",
        "meas tran vdac_start find v(vdac) at=19.9n",
        "meas tran vdac_end find v(vdac) at=125n",
        "meas tran vod_latch find vod at=37.9n",
        "meas tran vod_end find vod at=125n",
        "let step = vdac_end - vdac_start",
        'echo "settle_step = $&step"',
        'echo "settle_latch = $&vod_latch"',
        'echo "settle_high = $&vod_end"',
        f"alter vs dc = {low:.6f}",
        "tran 0.1n 130n",
        "let vod = v(outp) - v(outn)",
        "meas tran vod_low find vod at=125n",
        'echo "settle_low = $&vod_low"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling(folder, root, vdd, weights, pedestal):
    """Time constant in seconds that leaves the trial's input-referred error at the latch edge.

    The preamp's gain comes from the difference of two held levels, 10 LSB either side of the new DAC
    level, because one level alone reads the sample's comparator offset as a change of gain.
    """
    level = dac_level(SETTLE_TO, pedestal, weights)
    held_high, held_low = level + 10 * LSB, level - 10 * LSB
    result = run(folder, settle_deck(root, vdd, held_high, held_low), "model_settle")
    high, low = (number(result.values, f"settle_{name}", "model_settle") for name in ("high", "low"))
    gain = (high - low) / (held_high - held_low)
    if gain <= 0:
        raise ModelError(f"model_settle gave a preamp gain of {gain:.3g}")
    step = number(result.values, "settle_step", "model_settle")
    error = (high - number(result.values, "settle_latch", "model_settle")) / gain
    return settle_tau(step, error, HIGH_PHASE), step, error


def settle_tau(step, error, elapsed):
    """Single-pole time constant that leaves error of step after elapsed."""
    if step == 0 or elapsed <= 0:
        raise ModelError("a settling time constant needs a step and a time")
    ratio = abs(error / step)
    if ratio >= 1:
        raise ModelError(f"the trial kept {ratio:.3g} of its step at the latch edge")
    if ratio == 0:
        return 0.0
    return elapsed / math.log(1 / ratio)


# figures file

def noise_seed(sample):
    """A well-mixed 31-bit seed for the model's generator from the sample number (0 when none)."""
    value = (int(sample) * 0x9E3779B9 + 0x7F4A7C15) & 0xFFFFFFFF
    value ^= value >> 16
    value = (value * 0x85EBCA6B) & 0xFFFFFFFF
    value ^= value >> 13
    return (value & 0x7FFFFFFF) or 1


def write_figures(path, figures):
    missing = [name for name in FIGURE_NAMES if name not in figures]
    extra = [name for name in figures if name not in FIGURE_NAMES]
    if missing or extra:
        raise ModelError(f"figures file: missing {missing}, unknown {extra}")
    lines = []
    for name in FIGURE_NAMES:
        value = float(figures[name])
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is {value}")
        lines.append(f"{name} {int(value)}" if name == "seed" else f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def figures_from(pedestal, weights, offsets, comparator_noise=0.0, dac_white_noise=0.0, dac_slow_noise=0.0,
                 ktc_noise=0.0, droop_rate=0.0, settle_tau=0.0, sampler_distortion=(0.0, 0.0, 0.0, 0.0), seed=1):
    figures = {"lsb": LSB, "pedestal": pedestal, "comparator_noise": comparator_noise,
               "dac_white_noise": dac_white_noise, "dac_slow_noise": dac_slow_noise, "ktc_noise": ktc_noise,
               "droop_rate": droop_rate, "settle_tau": settle_tau, "seed": seed}
    if len(sampler_distortion) != 4:
        raise ModelError("the sampler's distortion takes a square, a cube and two lag terms")
    figures |= dict(zip(("sampler_square", "sampler_cube", "sampler_lag_linear", "sampler_lag_square"),
                        sampler_distortion))
    if len(weights) != DAC_BITS or len(offsets) != 3:
        raise ModelError("the model takes twelve weights and three offsets")
    figures |= {f"weight{k}": weights[k] for k in range(DAC_BITS)}
    figures |= {f"offset{k}": offsets[k] for k in range(3)}
    return figures


# harness

def build(folder, root):
    """The harness, the model and the RTL as one Verilator executable, built once for the same sources.

    The executable lies in build/model under a key of the sources' text, Verilator's version and the build
    command, and a lock lets one run build it while runs beside it wait. The run folder gets the build's
    log, with the key, so a run names the executable it used."""
    folder, root = Path(folder), Path(root)
    sources = [root / name for name in SOURCES]
    flags = ["--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "model_bench"]
    try:
        version = subprocess.run(["verilator", "--version"], capture_output=True, text=True, timeout=60).stdout
    except OSError as error:
        raise ModelError(f"verilator could not be started: {error}") from error
    digest = hashlib.sha256("\n".join([version, *flags]).encode())
    for source in sources:
        digest.update(source.name.encode() + b"\0" + source.read_bytes() + b"\0")
    key = digest.hexdigest()[:16]
    cache = root / "build" / "model"
    cache.mkdir(parents=True, exist_ok=True)
    home = cache / key
    executable = home / "model_obj" / "model_bench"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not executable.exists():
            shutil.rmtree(home, ignore_errors=True)
            home.mkdir()
            command = ["verilator", *flags, "--Mdir", str(home / "model_obj"), "-o", "model_bench",
                       *map(str, sources)]
            done = subprocess.run(command, cwd=home, capture_output=True, text=True, timeout=1200)
            (home / "model_build.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 or not executable.exists():
                (folder / "model_build.log").write_text(f"build {key}\n" + done.stdout + done.stderr)
                shutil.rmtree(home / "model_obj", ignore_errors=True)
                raise ModelError(f"the Verilator build failed, see {folder / 'model_build.log'}")
    (folder / "model_build.log").write_text(f"build {key} in {home}\n" + (home / "model_build.log").read_text())
    return executable


def write_plan(folder, name, registers, inputs, slopes=None):
    """Register writes as "address value" lines, and the input and its slope (V/s) at each conversion's hold edge.

    DC inputs have no slope."""
    folder = Path(folder)
    slopes = [0.0] * len(inputs) if slopes is None else list(slopes)
    if len(slopes) != len(inputs):
        raise ModelError(f"{len(inputs)} inputs with {len(slopes)} slopes")
    register_file = folder / f"{name}.registers"
    register_file.write_text("".join(f"{address} {value & 0xFFFF}\n" for address, value in registers))
    input_file = folder / f"{name}.inputs"
    input_file.write_text("".join(f"{volts:.9f} {slope:.6e}\n" for volts, slope in zip(inputs, slopes)))
    return register_file, input_file


def simulate(folder, executable, name, figures, registers, inputs, slopes=None, max_cycles=200000):
    """Run the harness and return the calibration record and the codes of the conversions after READY."""
    folder = Path(folder)
    figures_file = folder / f"{name}.figures"
    write_figures(figures_file, figures)
    register_file, input_file = write_plan(folder, name, registers, inputs, slopes)
    command = [str(executable), f"+model_figures={figures_file}", f"+registers={register_file}",
               f"+inputs={input_file}", f"+max_cycles={max_cycles}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "model_bench done" not in log:
        raise ModelError(f"the model run {name} failed, see {folder / (name + '.log')}")
    return parse_log(log, len(inputs))


def parse_log(log, expected):
    ready = re.findall(r"(?m)^tidycal ready offset (-?\d+) w7 (\d+) w8 (\d+) w9 (\d+) w10 (\d+) w11 (\d+)$", log)
    if not ready:
        raise ModelError("the model run logged no calibration result")
    numbers = [int(value) for value in ready[-1]]
    calibration = {"offset": numbers[0], **{k: numbers[k - 6] for k in range(7, 12)}}
    codes = [int(value) for value in re.findall(r"(?m)^tidycal dout (\d+)$", log)]
    if len(codes) != expected:
        raise ModelError(f"the model run logged {len(codes)} codes where {expected} were expected")
    return calibration, codes


# figures of a run

def stored_weights(calibration):
    """Twelve weights the engine uses, in LSB: the designed lower seven and the five it stored."""
    return np.array(list(DESIGNED_WEIGHTS) + [calibration[k] / WEIGHT_SCALE for k in range(7, 12)])


def weight_error(stored, true):
    """Largest error of bits 7 to 11, both sets scaled so the twelve sum to the nominal full scale."""
    stored = np.asarray(stored, dtype=float)
    true = np.asarray(true, dtype=float)
    if stored.shape != (DAC_BITS,) or true.shape != (DAC_BITS,):
        raise ModelError("weight sets must hold twelve weights each")
    if not (np.all(np.isfinite(stored)) and np.all(np.isfinite(true))) or stored.sum() <= 0 or true.sum() <= 0:
        raise ModelError("weight sets must be finite with a positive sum")
    stored = stored / stored.sum() * FULL_SCALE_LSB
    true = true / true.sum() * FULL_SCALE_LSB
    return float(np.max(np.abs(stored[7:] - true[7:])))


def sine_inputs(count=2048, cycles=1021, dbfs=-1.0, centre=0.25, half_range=0.15, phase=0.4):
    amplitude = half_range * 10 ** (dbfs / 20)
    return centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def sine_slopes(count=2048, cycles=1021, dbfs=-1.0, half_range=0.15, phase=0.4):
    """Slope in V/s of the sine of sine_inputs at each conversion's hold edge."""
    amplitude = half_range * 10 ** (dbfs / 20)
    omega = 2 * np.pi * cycles / count / CONVERSION
    return amplitude * omega * np.cos(2 * np.pi * cycles * np.arange(count) / count + phase)


def dc_codes(folder, root, pedestal, weights, offsets, registers, inputs):
    """Codes in LSB of the noiseless model for DC inputs, with the comparator's offsets at 0.1, 0.25 and 0.4 V.

    The registers normally start an offset capture, so the engine keeps what this comparator gives."""
    figures = figures_from(pedestal, weights, offsets)
    executable = build(folder, root)
    calibration, codes = simulate(folder, executable, "model_dc", figures, registers, inputs)
    return np.array(codes, dtype=float) / 4, calibration


def largest_difference(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size == 0:
        raise ModelError("code lists of the same non-zero length are needed")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ModelError("a code list holds a NaN or an infinity")
    return float(np.max(np.abs(first - second)))
