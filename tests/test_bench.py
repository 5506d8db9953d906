import numpy as np
import pytest

from tidycal import bench, converter
from tidycal.converter import PERIOD, SimulationError

READY = 34


def offset_only_stimulus(writes=6):
    stimulus = converter.Stimulus()
    converter.power_on(stimulus, [(converter.ADDR_CONTROL, 0)] * writes)
    stimulus.hold(1, cal=0)
    return stimulus


def strobes(ready, count, codes=None):
    """DVALID times of back-to-back conversions from READY, a nanosecond after their edges."""
    codes = codes or list(range(100, 100 + count))
    return [((ready + 14 * (index + 1)) * PERIOD + 1e-9, codes[index]) for index in range(count)]


def test_calibration_start_follows_the_wake_count_or_cal():
    assert bench.calibration_start(offset_only_stimulus(1)) == 20
    assert bench.calibration_start(offset_only_stimulus(6)) == 20
    assert bench.calibration_start(offset_only_stimulus(10)) == 28


def test_calibration_start_needs_cal_to_fall():
    stimulus = converter.Stimulus()
    converter.power_on(stimulus, [])
    stimulus.hold(20)
    with pytest.raises(SimulationError, match="CAL never falls"):
        bench.calibration_start(stimulus)


def test_offset_only_ready_edge():
    stimulus, ready = bench.start_offset_only(np.full(12, 100.0), 0)
    assert ready == READY
    _, ready = bench.start_offset_only(np.full(12, 100.0), 2)
    assert ready == 20 + 4 * 14


def test_each_input_takes_exactly_its_own_conversion():
    points, windows, stop = bench.dc_schedule(READY)
    timed = strobes(READY, 6)
    assert list(bench.window_codes(timed, windows)) == [code / 4 for _, code in timed]
    assert stop == pytest.approx((READY + 85.5) * PERIOD)

    # each step lands a quarter cycle after the hold edge of the conversion before
    steps = [time for (time, volts), (_, before) in zip(points[1:], points) if volts != before]
    holds = [(READY + 2 + 14 * index) * PERIOD for index in range(5)]
    assert np.allclose(np.array(steps) - 1e-9, np.array(holds) + 0.25 * PERIOD)
    assert points[-1][1] == bench.DC_INPUTS[-1]


def test_a_conversion_that_tracked_before_the_step_is_not_taken():
    _, windows, _ = bench.dc_schedule(READY)
    late = strobes(READY - 12, 6)
    with pytest.raises(SimulationError, match="no conversion fell inside"):
        bench.window_codes(late, windows)


def ready_record(path, rise_cycle, end_cycle=120):
    time = np.linspace(0, end_cycle * PERIOD, 4001)
    ready = np.where(time > rise_cycle * PERIOD, 1.2, 0.0)
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), time, ready]))


def test_ready_on_its_edge_passes(tmp_path):
    ready_record(tmp_path / "digital.txt", READY + 0.04)
    bench.check_ready(tmp_path, READY)


def test_ready_a_cycle_late_or_never_fails(tmp_path):
    ready_record(tmp_path / "digital.txt", READY + 1.04)
    with pytest.raises(SimulationError, match="schedule expects 34"):
        bench.check_ready(tmp_path, READY)
    ready_record(tmp_path / "digital.txt", 1000)
    with pytest.raises(SimulationError, match="READY rose 0 times"):
        bench.check_ready(tmp_path, READY)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(SimulationError, match="could not be read"):
        bench.check_ready(tmp_path, READY)
    (tmp_path / "digital.txt").write_text("0 0 0\n1e-9 0 garbled\n")
    with pytest.raises(SimulationError):
        bench.check_ready(tmp_path, READY)


def test_dc_figures_give_the_end_codes_and_the_error_in_dac_lsb():
    inputs = list(bench.DC_INPUTS)
    codes = [0.9 * (volts - 0.09) / converter.LSB for volts in inputs]
    # half an LSB of the DAC is a little less than half a code
    codes[2] += 0.5 * converter.OUTPUT_GAIN
    values = bench.dc_figures(inputs, codes)
    assert values["dout_0v1"] == round(codes[0] * 4)
    assert values["dout_0v4"] == round(codes[-1] * 4)
    assert values["dout_0v1"] < values["dout_0v4"]
    assert values["dc_error_lsb"] == pytest.approx(0.5)


def test_dc_figures_fit_no_line_through_a_clamped_code(capsys):
    inputs = list(bench.DC_INPUTS)
    for end, clamp in ((-1, 4095 / 4), (0, 0.0)):
        codes = [20 + 0.9 * (volts - 0.1) / converter.LSB for volts in inputs]
        codes[end] = clamp
        values = bench.dc_figures(inputs, codes)
        assert "dc_error_lsb" not in values
        assert values["dout_0v4" if end else "dout_0v1"] == round(clamp * 4)
        assert capsys.readouterr().out.endswith(f"clamp at {inputs[end]} V\n")


def test_dc_figures_need_the_ends_of_the_range():
    with pytest.raises(SimulationError, match="0.1 V"):
        bench.dc_figures([0.115, 0.2, 0.385], [50.0, 340.0, 970.0])
