"""tidycal_sar power-down release to the first valid code, on transistors."""

import numpy as np

from tidycal import bench, converter, dacsim
from tidycal.converter import PERIOD

COUNT_LOG2 = 0
CODES_BEFORE = 4
SLEEP_CYCLES = 30
VIN = 0.2766


def body():
    root, folder, vdd = bench.context()
    _, weights, _ = dacsim.weights(folder, root, vdd)

    # The first conversion after READY follows the offset capture, whose zero input moves its code, so it
    # is dropped and the next four are the reference. PD rises just after the fifth strobe.
    stimulus, ready_cycle = bench.start_offset_only(weights, COUNT_LOG2)
    stimulus.hold(ready_cycle - len(stimulus.cycles) + (CODES_BEFORE + 1) * bench.CONVERSION_CYCLES)
    sleep = stimulus.now()
    stimulus.hold(SLEEP_CYCLES, pd=1)
    release = stimulus.now()
    stimulus.hold(1, pd=0)
    stop = release + (20 + 3 * bench.CONVERSION_CYCLES) * PERIOD

    result = bench.simulate(folder, root, vdd, stimulus, [(0.0, VIN)], stop, "wake")
    bench.check_ready(folder, ready_cycle)
    timed = bench.timed_codes(result, folder)
    before = [code / 4 for time, code in timed if time < sleep]
    after = [(time, code / 4) for time, code in timed if time > release]
    if len(before) < CODES_BEFORE:
        raise converter.SimulationError(f"only {len(before)} codes came before power-down")
    if not after:
        raise converter.SimulationError("no code came after the wake")
    reference = np.mean(before[-CODES_BEFORE:])

    # A code is valid within 1 LSB of the conversions of the same input before power-down. DOUT steps by
    # 29/32 of an LSB of the DAC, so the distance is taken in LSB of the DAC.
    def error(code):
        return abs(code - reference) / converter.OUTPUT_GAIN

    for time, code in after:
        if error(code) <= 1:
            bench.report({"wake_us": (time - release) * 1e6, "first_code_lsb": after[0][1],
                          "reference_code_lsb": reference, "first_error_lsb": error(after[0][1])})
            return
    raise converter.SimulationError(f"no code after the wake came within 1 LSB of {reference:.2f} LSB")


bench.main(body)
