import importlib.util
import re
from pathlib import Path

import pytest

from tidycal.converter import OUTPUT_GAIN, OUTPUT_OFFSET_LSB, SimulationError

spec = importlib.util.spec_from_file_location("logic", Path(__file__).parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

NAMES = ["first", "second", "third"]


def bench_log(results, summary=True):
    lines = [f"case {name} {'pass' if passed else 'fail'} value 3 against 3" for name, passed in results]
    if summary:
        failed = sum(not passed for _, passed in results)
        lines.append(f"logic_bench cases {len(results)} failures {failed}")
    return "\n".join(lines) + "\n"


def test_failed_cases_are_counted():
    log = bench_log([("first", True), ("second", False), ("third", False)])
    assert logic.verdicts(log, NAMES) == ["second", "third"]
    log = bench_log([("first", False), ("second", True), ("third", True)])
    assert logic.verdicts(log, NAMES) == ["first"]


def test_a_clean_run_has_no_failures():
    assert logic.verdicts(bench_log([(name, True) for name in NAMES]), NAMES) == []


def test_a_missing_case_fails():
    with pytest.raises(SimulationError, match="missing"):
        logic.verdicts(bench_log([("first", True), ("third", True)]), NAMES)


def test_an_unlisted_or_repeated_case_fails():
    with pytest.raises(SimulationError, match="not listed"):
        logic.verdicts(bench_log([(name, True) for name in [*NAMES, "fourth"]]), NAMES)
    with pytest.raises(SimulationError, match="twice"):
        logic.verdicts(bench_log([("first", True), ("first", True), ("second", True), ("third", True)]), NAMES)


def test_a_run_without_its_summary_fails():
    with pytest.raises(SimulationError, match="summary"):
        logic.verdicts(bench_log([(name, True) for name in NAMES], summary=False), NAMES)


def test_a_garbled_case_line_fails():
    log = bench_log([(name, True) for name in NAMES]).replace("case second pass", "case second maybe")
    with pytest.raises(SimulationError, match="unreadable"):
        logic.verdicts(log, NAMES)


def test_a_summary_that_disagrees_fails():
    log = bench_log([("first", True), ("second", False), ("third", True)])
    with pytest.raises(SimulationError, match="disagrees"):
        logic.verdicts(log.replace("failures 1", "failures 0"), NAMES)


def test_the_worst_scaled_error_in_either_order():
    runs = ["low", "high"]
    assert logic.scaled_error("scaled low 0.125\nscaled high 0.5\n", runs) == 0.5
    assert logic.scaled_error("scaled high 0.5\nscaled low 0.125\n", runs) == 0.5
    with pytest.raises(SimulationError):
        logic.scaled_error("scaled low 0.125\n", runs)
    with pytest.raises(SimulationError):
        logic.scaled_error("scaled low 0.125\nscaled high nothing\n", runs)


def test_unknown_outputs_are_read_and_required():
    assert logic.unknown_outputs("logic_reset unknown_outputs 3 checks 384\n") == 3
    assert logic.unknown_outputs("logic_reset unknown_outputs 0 checks 384\n") == 0
    with pytest.raises(SimulationError):
        logic.unknown_outputs("logic_reset unknown output bit 4\n")
    with pytest.raises(SimulationError):
        logic.unknown_outputs("logic_reset unknown_outputs 0 checks 0\n")


def test_the_correction_constants_agree_with_the_rtl_and_its_benches():
    root = Path(__file__).parent.parent
    package = (root / "rtl" / "tidycal_pkg.sv").read_text()
    assert int(re.search(r"C0 = 16'd(\d+);", package).group(1)) == OUTPUT_OFFSET_LSB * 16

    correction = re.search(r"corrected = (\w+) (.*) - \$signed\(19'\(C0\)\)", (root / "rtl" / "tidycal_logic.sv").read_text())
    shifts = re.findall(rf"([+-]) \({correction.group(1)} >>> (\d+)\)", correction.group(2))
    assert len(shifts) == 2
    assert 1 + sum((1 if sign == "+" else -1) / 2 ** int(shift) for sign, shift in shifts) == OUTPUT_GAIN

    for bench in ("benches/logic_bench.sv", "flow/logic_activity.sv"):
        text = (root / bench).read_text()
        numerator, denominator = re.search(r"GAIN\s*=\s*([\d.]+) / ([\d.]+);", text).groups()
        assert float(numerator) / float(denominator) == OUTPUT_GAIN
        assert f"{OUTPUT_OFFSET_LSB} / GAIN" in text
