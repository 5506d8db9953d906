"""tidycal_sar power-on calibration, then six DC inputs through the engine's own correction, on transistors."""

from tidycal import bench, converter
from tidycal.converter import ADDR_CONTROL, MODE_FULL, Stimulus

COUNT_LOG2 = 0
CALIBRATION_CYCLES = 158


def body():
    root, folder, vdd = bench.context()

    stimulus = Stimulus()
    converter.power_on(stimulus, [(ADDR_CONTROL, converter.control_word(MODE_FULL, COUNT_LOG2))])
    stimulus.hold(1, cal=0)
    # one cycle more for the third sampling cycle of the first weight sample
    ready_cycle = bench.calibration_start(stimulus) + CALIBRATION_CYCLES * (1 << COUNT_LOG2) + 1
    points, windows, stop = bench.dc_schedule(ready_cycle)

    result = bench.simulate(folder, root, vdd, stimulus, points, stop, "calibrate")
    if not result.calibration:
        raise converter.SimulationError("READY never rose")
    bench.check_ready(folder, ready_cycle)
    calibration = result.calibration[-1]
    codes = bench.window_codes(bench.timed_codes(result, folder), windows)
    inputs = [volts for _, _, volts in windows]

    values = bench.dc_figures(inputs, codes)
    values |= {"offset_lsb": calibration["offset"] / converter.WEIGHT_SCALE}
    values |= {f"w{k}_lsb": calibration[k] / converter.WEIGHT_SCALE for k in range(7, 12)}
    values |= {f"code{index}": code for index, code in enumerate(codes)}
    bench.report(values)


bench.main(body)
