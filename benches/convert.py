"""tidycal_sar six DC inputs on transistors, with the DAC block's weights and a captured offset."""

from tidycal import bench, converter, dacsim, model

COUNT_LOG2 = 0


def body():
    root, folder, vdd = bench.context()
    pedestal, weights, full_scale = dacsim.weights(folder, root, vdd)

    stimulus, ready_cycle = bench.start_offset_only(weights, COUNT_LOG2)
    points, windows, stop = bench.dc_schedule(ready_cycle)

    result = bench.simulate(folder, root, vdd, stimulus, points, stop, "convert")
    if not result.calibration:
        raise converter.SimulationError("READY never rose")
    bench.check_ready(folder, ready_cycle)
    codes = bench.window_codes(bench.timed_codes(result, folder), windows)
    inputs = [volts for _, _, volts in windows]

    # the noiseless model with the same weights and the comparator's offsets from its block run
    registers = converter.weight_writes(weights)
    registers.append((converter.ADDR_CONTROL, converter.control_word(converter.MODE_OFFSET, COUNT_LOG2)))
    offsets = model.comparator_offsets(folder, root, vdd)
    model_codes, model_calibration = model.dc_codes(folder, root, pedestal / converter.LSB,
                                                    weights / converter.FULL_SCALE_LSB * full_scale, offsets,
                                                    registers, inputs)

    values = bench.dc_figures(inputs, codes)
    values |= {"model_difference_lsb": model.largest_difference(model_codes, codes) / converter.OUTPUT_GAIN,
               "offset_lsb": result.calibration[-1]["offset"] / converter.WEIGHT_SCALE,
               "model_offset_lsb": model_calibration["offset"] / converter.WEIGHT_SCALE,
               "pedestal_v": pedestal, "dac_full_scale_lsb": full_scale}
    values |= {f"code{index}": code for index, code in enumerate(codes)}
    values |= {f"model_code{index}": code for index, code in enumerate(model_codes)}
    bench.report(values)


bench.main(body)
