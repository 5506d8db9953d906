"""Whole-converter transient runs: the transistor top with the logic cosimulated."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

PERIOD = 1 / 28e6
LSB = 0.3 / 1024
FULL_SCALE_LSB = 1295.7
WEIGHT_SCALE = 16

# the correction DOUT = OUTPUT_GAIN (sum + offset) - OUTPUT_OFFSET_LSB, in LSB of the DAC
OUTPUT_GAIN = 29 / 32
OUTPUT_OFFSET_LSB = 83.25


def nominal_code(volts, pedestal_lsb):
    """DOUT in LSB of a converter whose held sample and DAC are ideal, through the correction."""
    return OUTPUT_GAIN * (volts / LSB - pedestal_lsb) - OUTPUT_OFFSET_LSB

ADDR_CONTROL = 0
ADDR_WAKE = 1
ADDR_OFFSET = 2
ADDR_WEIGHT = {7: 3, 8: 4, 9: 5, 10: 6, 11: 7}

MODE_FULL = 0
MODE_OFFSET = 1
MODE_FROM_K = 2

DAC_BITS = 12
RELEASE_VECTOR = 3
WAKE_RESET_COUNT = 17
RELTOL = 1e-3

# breakpoints while the latch regenerates
STEP_WINDOW = (0.3e-9, 6e-9)
STEP_SPACING = 80e-12
LOGIC_OUTPUTS = ([f"dac_b{k}" for k in reversed(range(DAC_BITS))]
                 + ["trk", "cal_sw", "pen", "pd_a", "boost", "wake", "dvalid", "ready"])
ANALOG_CONTROLS = [f"dac_b{k}" for k in range(DAC_BITS)] + ["trk", "cal_sw", "pen", "pd_a", "boost", "wake"]


class SimulationError(RuntimeError):
    pass


def regeneration_breakpoints(stop_time, clock_stop=None):
    """PWL corners every STEP_SPACING in a window after each falling clock edge.

    ngspice's step control lets a step grow while the StrongARM integrates and then span the start of
    regeneration, where Newton runs away and PSP103 returns NaN ('timestep too small'). Each corner of
    this source is a breakpoint, so no step crosses the window."""
    end = stop_time if clock_stop is None else min(stop_time, clock_stop)
    offsets = []
    offset = STEP_WINDOW[0]
    while offset <= STEP_WINDOW[1] + 1e-15:
        offsets.append(offset)
        offset += STEP_SPACING
    points = [(0.0, 0)]
    edge = PERIOD / 2
    while edge + STEP_WINDOW[1] < end:
        for index, offset in enumerate(offsets):
            points.append((edge + offset, index % 2))
        edge += PERIOD
    return points


def control_word(mode, log2_count, first_bit=7):
    return (log2_count << 8) | (first_bit << 4) | mode


@dataclass
class Stimulus:
    """Digital inputs of the logic, one vector per clock cycle, changed in the clock's low phase."""

    cycles: list = field(default_factory=list)
    state: dict = field(default_factory=lambda: {"rst_n": 0, "pd": 0, "cal": 1, "we": 0, "addr": 0, "data": 0})

    def hold(self, count=1, **changes):
        self.state.update(changes)
        for _ in range(count):
            self.cycles.append(dict(self.state))

    def write(self, address, value):
        self.hold(1, we=1, addr=address, data=value & 0xFFFF)
        self.hold(1, we=0)

    def now(self):
        """Time of the next vector's change."""
        return (len(self.cycles) + 0.75) * PERIOD

    def text(self):
        lines = []
        for index, vector in enumerate(self.cycles):
            bits = f"{vector['rst_n']}{vector['pd']}{vector['cal']}{vector['we']}"
            bits += format(vector["addr"], "04b") + format(vector["data"], "016b")
            time = 0.0 if index == 0 else (index + 0.75) * PERIOD
            lines.append(f"{time:.6e} " + " ".join(bit + "s" for bit in bits))
        return "\n".join(lines) + "\n"


def power_on(stimulus, writes):
    """Reset with CAL held high, then the register writes."""
    stimulus.hold(RELEASE_VECTOR, rst_n=0, cal=1)
    stimulus.hold(2, rst_n=1)
    for address, value in writes:
        stimulus.write(address, value)


def weight_writes(weights_lsb, bits=(7, 8, 9, 10, 11)):
    return [(ADDR_WEIGHT[k], round(weights_lsb[k] * WEIGHT_SCALE)) for k in bits]


def deck(root, vin_points, stimulus_file, stop_time, vdd, saves=(), measures=(), title="tidycal_sar whole converter",
         clock_stop=None):
    """The ngspice deck around the top: sources, bench fixtures, bridges and the cosimulated logic."""
    root = Path(root)
    vin = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in vin_points)
    digital_in = "clk_d rst_n pd cal cmp_d we a3 a2 a1 a0 " + " ".join(f"d{k}" for k in reversed(range(16)))
    outputs_digital = " ".join(f"{name}_d" for name in LOGIC_OUTPUTS)
    controls_digital = " ".join(f"{name}_d" for name in ANALOG_CONTROLS)
    controls_analog = " ".join(ANALOG_CONTROLS)
    top_ports = "vdd 0 vin ibias clk clk_logic " + controls_analog + " cmp"
    steps = " ".join(f"{time:.6e} {level}" for time, level in regeneration_breakpoints(stop_time, clock_stop))
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        "* whole-converter runs take ngspice's default relative tolerance, 1.6 times faster than 1e-4.",
        "* rshunt (1 pA/V, 0.1 uV on the held sample over a conversion) ends timestep failures on nodes",
        "* that float for a moment when a switch pair changes over.",
        f".option reltol={RELTOL} rshunt=1e12",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root / 'spice' / 'tidycal_sar.spice'}",
        f".include {root / 'benches' / 'fixtures.spice'}",
        "",
        "vdd vdd 0 {vdd}",
        "xibias ibias 0 ibias_reference",
        f"vsource vin_source 0 pwl({vin})",
        "rsource vin_source vin 1k",
        f"vclock {'clk_free' if clock_stop else 'clk'} 0 pulse(0 {{vdd}} 0 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
        f"bclock clk 0 v = time < {clock_stop:.6e} ? v(clk_free) : 0" if clock_stop else "",
        f"xip {top_ports} tidycal_sar",
        f"vsteps steps 0 pwl({steps})",
        "rsteps steps 0 1meg",
        "",
        "aclock [clk_logic cmp] [clk_d cmp_d] to_digital",
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p)",
        f"astimulus [rst_n pd cal we a3 a2 a1 a0 {' '.join(f'd{k}' for k in reversed(range(16)))}] stimulus",
        f'.model stimulus d_source(input_file="{stimulus_file}")',
        f"alogic [{digital_in}] [{outputs_digital}] logic",
        f'.model logic d_cosim(simulation="{root / "build" / "rtl" / "tidycal_cosim.so"}")',
        f"acontrols [{controls_digital} dvalid_d ready_d] [{controls_analog} dvalid ready] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        "",
        ".control",
        "save " + " ".join(["dvalid", "ready", *saves, "i(vdd)"]),
        f"tran 1n {stop_time:.6e}",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    codes: list
    calibration: list
    values: dict
    log: str


def run(folder, text, name, minutes=60):
    """Run one deck in folder and collect the logic's log lines and the printed measures."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|simulation interrupted)|doAnalyses: TRAN|timestep too small", log):
        raise SimulationError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return parse(log, name)


def parse(log, name="run"):
    codes = [int(value) for value in re.findall(r"tidycal dout (\d+)", log)]
    calibration = []
    for match in re.finditer(r"tidycal ready offset (-?\d+) w7 (\d+) w8 (\d+) w9 (\d+) w10 (\d+) w11 (\d+)", log):
        numbers = [int(value) for value in match.groups()]
        calibration.append({"offset": numbers[0], **{k: numbers[k - 6] for k in range(7, 12)}})
    values = {}
    for key, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log):
        values[key.lower()] = float(value)
    failed = re.findall(r"(?im)^\s*meas\w*\s+\w+\s+(\w+).*failed", log)
    if failed:
        raise SimulationError(f"{name}: measure {failed[0]} failed")
    return Result(codes, calibration, values, log)
