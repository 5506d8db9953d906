import importlib.util
import math
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("design_runs", Path(__file__).parent.parent / "model" / "design_runs.py")
design_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(design_runs)


def test_budget_of_the_plan_sums_to_its_total():
    terms = [value for _, value, _ in design_runs.BUDGET]
    total = design_runs.root_sum_square(terms)
    assert total == pytest.approx(169.9, abs=0.05)
    assert design_runs.sndr_of_error(total * 1e-6) == pytest.approx(54.9, abs=0.05)

    # the comparator at its 100 uV limit
    terms[2] = 100.0
    assert design_runs.sndr_of_error(design_runs.root_sum_square(terms) * 1e-6) == pytest.approx(54.4, abs=0.05)


def test_sndr_and_error_are_inverse():
    assert design_runs.error_of_sndr(54.0) == pytest.approx(188.6e-6, rel=1e-3)
    assert design_runs.sndr_of_error(2 * design_runs.error_of_sndr(54.0)) == pytest.approx(54.0 - 6.02, abs=0.01)
    for garbled in (0.0, -1e-6, math.nan):
        with pytest.raises(design_runs.RunError):
            design_runs.sndr_of_error(garbled)
    with pytest.raises(design_runs.RunError):
        design_runs.error_of_sndr(math.inf)


def test_share_of_a_term():
    assert design_runs.share(5.0, 3.0) == pytest.approx(4.0)
    assert design_runs.share(3.0, 5.0) == 0.0
    with pytest.raises(design_runs.RunError):
        design_runs.share(math.nan, 3.0)


def test_root_sum_square_rejects_garbled_terms():
    for garbled in ([], [3.0, -4.0], [3.0, math.nan], ["many"]):
        with pytest.raises((design_runs.RunError, ValueError)):
            design_runs.root_sum_square(garbled)


def test_worst_corner_in_either_order():
    assert design_runs.worst_corner({"ss_cold": 55.05, "ss_hot": 54.49}) == "ss_hot"
    assert design_runs.worst_corner({"ss_hot": 54.49, "ss_cold": 55.05}) == "ss_hot"
    with pytest.raises(design_runs.RunError):
        design_runs.worst_corner({})
    with pytest.raises(design_runs.RunError):
        design_runs.worst_corner({"tt": 55.0, "ff_hot": math.nan})
    with pytest.raises(design_runs.RunError):
        design_runs.worst_corner({"tt": "55 dB"})


def test_figures_file_of_a_bench_run():
    figures = design_runs.read_figures(CASES / "model_ss_hot.figures")
    assert figures["weight11"] == pytest.approx(566.227164)
    assert figures["comparator_noise"] == pytest.approx(83.6168e-6)
    assert figures["seed"] == 231551199
    assert design_runs.weights_of(figures)[7] == pytest.approx(56.27983892)


def test_garbled_figures_file_fails(tmp_path):
    with pytest.raises(design_runs.RunError):
        design_runs.read_figures(CASES / "model_garbled.figures")
    with pytest.raises(design_runs.RunError):
        design_runs.read_figures(tmp_path / "absent.figures")
    text = (CASES / "model_ss_hot.figures").read_text()
    for changed in (text + "seed 7\n", text.replace("settle_tau 5", "settle_tau nan5"),
                    text.replace("droop_rate", "droop")):
        path = tmp_path / "changed.figures"
        path.write_text(changed)
        with pytest.raises(design_runs.RunError):
            design_runs.read_figures(path)
