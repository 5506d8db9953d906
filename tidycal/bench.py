"""Shared steps of the whole-converter command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tidycal import converter, measure
from tidycal.converter import PERIOD, SimulationError

DC_INPUTS = (0.100, 0.160, 0.2234, 0.2766, 0.340, 0.400)
DOUT_CLAMPS = (0, 4095)
CONVERSION_CYCLES = 14
HOLD_BEFORE_DVALID = 12
TRACK_CYCLES = 2
STEP_AFTER_HOLD = 0.25


def context():
    folder = Path(os.environ["SIGNOFF_DIR"])
    return Path.cwd(), folder, float(os.environ["SIGNOFF_VDD"])


def rising_edges(path, column):
    """Times at which a wrdata column rises through half its swing, and the record's last time."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path} could not be read: {error}") from error
    if data.ndim != 2 or data.shape[1] <= 2 * column + 1:
        raise SimulationError(f"{path} lacks column {column}")
    time, value = data[:, 2 * column], data[:, 2 * column + 1]
    level = 0.5 * (value.max() + value.min())
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index + 1], time[-1]


def timed_codes(result, folder):
    """Each code with the time of its DVALID strobe; the two lists must agree."""
    times, end = rising_edges(folder / "digital.txt", 0)
    # the wrapper logs a code on the clock edge after its strobe, so a strobe in the last cycle has no line
    if len(times) == len(result.codes) + 1 and times[-1] > end - 1.5 * PERIOD:
        times = times[:-1]
    if len(times) != len(result.codes):
        raise SimulationError(f"{len(result.codes)} codes were logged but DVALID rose {len(times)} times")
    return list(zip(times, result.codes))


def dc_schedule(ready_cycle, inputs=DC_INPUTS):
    """VIN steps for the DC inputs, one conversion each from the READY edge on, and the run's stop.

    Conversions follow READY back to back, so an input steps just after the hold edge of the conversion
    before its own, and its own conversion starts tracking 12 cycles later on the settled input."""
    points = [(0.0, inputs[0])]
    windows = []
    begin = 0.0
    for index, volts in enumerate(inputs):
        hold = (ready_cycle + index * CONVERSION_CYCLES + TRACK_CYCLES) * PERIOD
        end = hold + STEP_AFTER_HOLD * PERIOD
        windows.append((begin, end, volts))
        if index + 1 < len(inputs):
            points += [(end, volts), (end + 1e-9, inputs[index + 1])]
        begin = end
    return points, windows, last_code_stop(ready_cycle, len(inputs))


def last_code_stop(ready_cycle, conversions):
    """Stop time that takes in the log line of the last of that many conversions from READY.

    The wrapper logs a code on the clock edge after its strobe."""
    return (ready_cycle + conversions * CONVERSION_CYCLES + 1.5) * PERIOD


def window_codes(timed, windows, settle_cycles=3):
    """Mean code (in LSB) of the conversions sampled inside each window.

    A conversion counts when its hold edge comes settle_cycles after the step, so its whole tracking
    phase saw the new input."""
    means = []
    for begin, end, volts in windows:
        inside = [code for time, code in timed
                  if begin + settle_cycles * PERIOD <= time - HOLD_BEFORE_DVALID * PERIOD <= end]
        if not inside:
            raise SimulationError(f"no conversion fell inside the window at {volts} V")
        means.append(np.mean(inside) / 4)
    return np.array(means)


def dc_figures(inputs, codes):
    """DOUT at both ends of the input range and the endpoint error in LSB of the DAC.

    DOUT steps by OUTPUT_GAIN of an LSB of the DAC, so the error in codes is divided by it. A code on a
    clamp is no conversion result, so no line is fitted and dc_error_lsb is left unprinted, which fails
    its row."""
    if inputs[0] != 0.1 or inputs[-1] != 0.4:
        raise SimulationError("the DC inputs must start at 0.1 V and end at 0.4 V")
    dout = [round(code * 4) for code in codes]
    values = {"dout_0v1": dout[0], "dout_0v4": dout[-1]}
    clamped = [f"{volts} V" for volts, code in zip(inputs, dout) if code in DOUT_CLAMPS]
    if clamped:
        print(f"no endpoint fit, DOUT sits on a clamp at {', '.join(clamped)}")
    else:
        values["dc_error_lsb"] = measure.endpoint_error(inputs, codes) / converter.OUTPUT_GAIN
    return values


def calibration_start(stimulus):
    """Clock edge, in cycles from the run's start, on which the power-on calibration takes its first sample.

    The wake count runs from the release of RST_N. A fall of CAL reaches the sequencer through its
    two-flop synchroniser, so it starts the calibration on the third edge after the vector that clears it."""
    falls = [index for index, vector in enumerate(stimulus.cycles)
             if index >= converter.RELEASE_VECTOR and not vector["cal"]]
    if not falls:
        raise SimulationError("CAL never falls after the reset")
    return max(converter.RELEASE_VECTOR + converter.WAKE_RESET_COUNT, falls[0] + 3)


def check_ready(folder, ready_cycle):
    """READY must rise on the clock edge that the schedule of VIN and the stop were built on."""
    times, _ = rising_edges(folder / "digital.txt", 1)
    if len(times) != 1:
        raise SimulationError(f"READY rose {len(times)} times")
    cycle = times[0] / PERIOD
    if not 0 < cycle - ready_cycle < 0.25:
        raise SimulationError(f"READY rose {cycle:.2f} cycles into the run, the schedule expects {ready_cycle}")


def start_offset_only(weights, count_log2):
    """Power-on with the DAC block's weights written, then an offset-only calibration.

    Returns the stimulus and the clock edge on which READY rises, in cycles from the run's start."""
    stimulus = converter.Stimulus()
    writes = converter.weight_writes(weights)
    writes.append((converter.ADDR_CONTROL, converter.control_word(converter.MODE_OFFSET, count_log2)))
    converter.power_on(stimulus, writes)
    stimulus.hold(1, cal=0)
    return stimulus, calibration_start(stimulus) + (1 << count_log2) * CONVERSION_CYCLES


def logic_activity(root, folder, netlist="build/synth/tidycal_logic.v"):
    """VCD of the logic over 100 conversions, from a gate-level Icarus run of the netlist."""
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    if not (root / netlist).is_file():
        raise SimulationError(f"{netlist} is missing")
    sources = [root / "flow" / "logic_activity.sv", root / netlist,
               cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v"]
    steps = [["iverilog", "-g2012", "-o", "logic_activity.vvp", *map(str, sources)],
             ["vvp", "-n", "logic_activity.vvp"]]
    log = ""
    for step in steps:
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=600)
        log += done.stdout + done.stderr
        if done.returncode != 0:
            break
    (folder / "logic_activity.log").write_text(log)
    vcd = folder / "logic_activity.vcd"
    if done.returncode != 0 or "worst code error" not in log or not vcd.exists():
        raise SimulationError(f"the logic's activity run failed, see {folder / 'logic_activity.log'}")
    return vcd


def logic_power(root, folder, script, vcd=None):
    """OpenSTA's total row for the logic: internal, switching, leakage and total in watts."""
    environment = dict(os.environ)
    if vcd is not None:
        environment["LOGIC_ACTIVITY_VCD"] = str(vcd)
    name = Path(script).stem
    done = subprocess.run(["sta", "-no_init", "-exit", str(root / script)], cwd=root, capture_output=True, text=True,
                          timeout=600, env=environment)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    match = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", done.stdout)
    if done.returncode != 0 or not match:
        raise SimulationError(f"OpenSTA gave no power for the logic, see {folder / (name + '.log')}")
    if vcd is not None and not re.search(r"(?m)^unannotated\s+0$", done.stdout):
        raise SimulationError(f"the VCD left pins of the logic unannotated, see {folder / (name + '.log')}")
    return [float(value) for value in match.groups()]


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(body):
    try:
        body()
    except (SimulationError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def simulate(folder, root, vdd, stimulus, vin_points, stop, name, saves=(), measures=(), clock_stop=None):
    stimulus_file = folder / f"{name}.stimulus"
    stimulus_file.write_text(stimulus.text())
    measures = [f"wrdata {folder / 'digital.txt'} v(dvalid) v(ready)", *measures]
    text = converter.deck(root, vin_points, stimulus_file, stop, vdd, saves=saves, measures=measures,
                          title=f"tidycal_sar {name}", clock_stop=clock_stop)
    return converter.run(folder, text, name)
