#!/usr/bin/env python3
"""Design runs of the model outside CI from the figures of model-bench runs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tidycal import converter, measure, model  # noqa: E402
from tidycal.bench import DC_INPUTS  # noqa: E402

SAMPLE_RATE = 28e6 / 14
CONVERSIONS = 2048
SINE_CYCLES = 1021
DC_REPEATS = 16
SIGNAL_RMS = 0.15 * 10 ** (-1 / 20) / math.sqrt(2)
COUNT_LOG2 = 5
LONG_COUNT_LOG2 = 7

# weights captured at the first run and converted at the second, runs named as signoff names their folders
SWAPS = (("ss_cold", "ss_hot"), ("ss_hot", "ss_cold"), ("tt", "tt_temp_125.0"), ("tt_temp_125.0", "tt"),
         ("ss_cold_sample_1", "ss_hot_sample_1"), ("ss_hot_sample_1", "ss_cold_sample_1"),
         ("ss_cold_sample_2", "ss_hot_sample_2"), ("ss_hot_sample_2", "ss_cold_sample_2"),
         ("tt", "ff_hot"), ("ff_hot", "tt"))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# the model's noise and error terms, and the budget in uV rms with the terms that fall under each
TERMS = (("kT/C", ("ktc_noise",)), ("comparator", ("comparator_noise",)), ("DAC white", ("dac_white_noise",)),
         ("DAC slow", ("dac_slow_noise",)), ("droop", ("droop_rate",)), ("settling", ("settle_tau",)),
         ("offset bow", ("offset0", "offset2")),
         ("sampler", ("sampler_square", "sampler_cube", "sampler_lag_linear", "sampler_lag_square")))
BUDGET = (("quantisation", 87.0, ("quantisation",)), ("kT/C", 52.0, ("kT/C",)),
          ("comparator", 80.0, ("comparator",)), ("DAC node", 90.0, ("DAC white", "DAC slow")),
          ("weight errors", 40.0, ("weight errors",)), ("distortion", 50.0, ("droop", "settling", "offset bow", "sampler")))


class RunError(RuntimeError):
    pass


# figures and logs of the bench

def read_figures(path):
    """A figures file as the model bench wrote it, every name exactly once and every value finite."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path} could not be read: {error}") from None
    figures = {}
    for line in lines:
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in model.FIGURE_NAMES or parts[0] in figures:
            raise RunError(f"{path}: unreadable or repeated line {line!r}")
        try:
            value = float(parts[1])
        except ValueError:
            raise RunError(f"{path}: {parts[0]} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: {parts[0]} is {value}")
        figures[parts[0]] = value
    missing = [name for name in model.FIGURE_NAMES if name not in figures]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    figures["seed"] = int(figures["seed"])
    return figures


def read_values(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            try:
                values[parts[0]] = float(parts[2])
            except ValueError:
                pass
    missing = [name for name in ("sndr_db", "weight_error_lsb") if name not in values]
    if missing:
        raise RunError(f"{path} holds no {' or '.join(missing)}")
    return values


def bench_runs(runs):
    """Figures and printed values of every model-bench run under runs, by the name of its folder.

    A run that left no figures or no SNDR is listed with its reason, so a failed corner is reported
    beside the rest."""
    found, failed = {}, {}
    for log in sorted(Path(runs).glob("*/spec/model/*/command.log")):
        name = log.parent.name
        if name in found or name in failed:
            raise RunError(f"two model-bench runs in {runs} are named {name}")
        try:
            found[name] = (read_figures(log.parent / "model_sine.figures"), read_values(log))
        except (RunError, OSError) as error:
            failed[name] = str(error)
    return found, failed


def weights_of(figures):
    return np.array([figures[f"weight{k}"] for k in range(converter.DAC_BITS)])


# budget arithmetic

def root_sum_square(terms):
    values = np.asarray(list(terms), dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise RunError("a root sum of squares needs one or more finite, non-negative terms")
    return float(np.sqrt(np.sum(values ** 2)))


def sndr_of_error(error_rms, signal_rms=SIGNAL_RMS):
    if not (math.isfinite(error_rms) and error_rms > 0 and signal_rms > 0):
        raise RunError("SNDR needs a positive error and signal")
    return 20 * math.log10(signal_rms / error_rms)


def error_of_sndr(sndr_db, signal_rms=SIGNAL_RMS):
    if not math.isfinite(sndr_db):
        raise RunError(f"an SNDR of {sndr_db} dB has no error")
    return signal_rms * 10 ** (-sndr_db / 20)


def share(alone, floor):
    """Part of an error that one term adds to the floor of a run without it, in power (0 when it lowers it)."""
    if not (math.isfinite(alone) and math.isfinite(floor)) or alone < 0 or floor < 0:
        raise RunError("shares need finite, non-negative errors")
    return math.sqrt(max(alone ** 2 - floor ** 2, 0.0))


def worst_corner(sndr_by_corner):
    """Corner of the lowest SNDR."""
    if not sndr_by_corner:
        raise RunError("no corner to choose from")
    for corner, value in sndr_by_corner.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{corner} has an SNDR of {value!r}")
    return min(sndr_by_corner, key=sndr_by_corner.get)


# model runs

def convert(folder, executable, name, figures, registers=()):
    """Calibration, the sine and the DC inputs (mean of DC_REPEATS codes, in LSB) of one model run."""
    inputs = list(model.sine_inputs(CONVERSIONS, SINE_CYCLES))
    slopes = list(model.sine_slopes(CONVERSIONS, SINE_CYCLES))
    inputs += [volts for volts in DC_INPUTS for _ in range(DC_REPEATS)]
    slopes += [0.0] * (len(inputs) - len(slopes))
    calibration, codes = model.simulate(folder, executable, name, figures, list(registers), inputs, slopes)
    codes = np.array(codes, dtype=float)
    sndr = measure.sine_fit_sndr(codes[:CONVERSIONS], SINE_CYCLES / CONVERSIONS * SAMPLE_RATE, SAMPLE_RATE)
    dc = codes[CONVERSIONS:].reshape(len(DC_INPUTS), DC_REPEATS).mean(axis=1) / 4
    return {"calibration": calibration, "sndr": sndr, "dc": dc}


def restore_writes(calibration):
    """Registers as a user restores a calibration: the five weights, the offset and an offset-only mode.

    The harness lowers CAL after its writes, which always starts a calibration, so the offset-only mode
    keeps the written weights and captures the offset again at the corner in force."""
    writes = [(converter.ADDR_WEIGHT[k], calibration[k]) for k in range(7, 12)]
    writes.append((converter.ADDR_OFFSET, calibration["offset"]))
    writes.append((converter.ADDR_CONTROL, converter.control_word(converter.MODE_OFFSET, COUNT_LOG2)))
    return writes


def swap_table(folder, executable, figures, own):
    """Each swap against the same corner's own weights, both written and followed by an offset-only calibration.

    Both runs then draw the same noise in the same order, so their difference is the weights' alone. Each
    swap is also run with weights from a power-on calibration at N = 128, the longest that fits its 1 ms."""
    rows, missing = [], []
    restored, long = {}, {}
    long_writes = [(converter.ADDR_CONTROL, converter.control_word(converter.MODE_FULL, LONG_COUNT_LOG2))]
    for capture, use in SWAPS:
        if capture not in figures or use not in figures:
            missing.append((capture, use))
            continue
        if use not in restored:
            restored[use] = convert(folder, executable, f"restore_{use}", figures[use],
                                    restore_writes(own[use]["calibration"]))
        if capture not in long:
            long[capture] = convert(folder, executable, f"long_{capture}", figures[capture], long_writes)
        swapped = convert(folder, executable, f"swap_{capture}_{use}", figures[use],
                          restore_writes(own[capture]["calibration"]))
        swapped_long = convert(folder, executable, f"swap_long_{capture}_{use}", figures[use],
                               restore_writes(long[capture]["calibration"]))
        true_weights = weights_of(figures[use])
        offset_kept = own[capture]["calibration"]["offset"] / converter.WEIGHT_SCALE
        offset_here = swapped["calibration"]["offset"] / converter.WEIGHT_SCALE
        rows.append({
            "capture": capture, "use": use,
            "sndr_own": own[use]["sndr"], "sndr_restored": restored[use]["sndr"], "sndr_swap": swapped["sndr"],
            "weight_error_own": model.weight_error(model.stored_weights(own[use]["calibration"]), true_weights),
            "weight_error_swap": model.weight_error(model.stored_weights(own[capture]["calibration"]),
                                                    true_weights),
            "sndr_long": swapped_long["sndr"],
            "weight_error_long": model.weight_error(model.stored_weights(long[capture]["calibration"]),
                                                    true_weights),
            "weight_drift": model.weight_error(weights_of(figures[capture]), true_weights),
            "dc_difference": model.largest_difference(swapped["dc"], restored[use]["dc"]),
            "dc_bow": measure.endpoint_error(DC_INPUTS, swapped["dc"] - restored[use]["dc"]),
            "offset_captured": offset_kept, "offset_here": offset_here, "offset_drift": offset_kept - offset_here,
        })
    return rows, missing


def ideal_calibration(figures):
    """Stored weights that match the DAC exactly on the scale of the designed lower seven, and no offset."""
    true = weights_of(figures)
    scale = sum(model.DESIGNED_WEIGHTS) / true[:7].sum()
    return {"offset": 0, **{k: round(true[k] * scale * converter.WEIGHT_SCALE) for k in range(7, 12)}}


def quiet(figures, keep=()):
    """Figures with every term but those kept turned off.

    The offset's outer points are set to its value at 0.25 V, which leaves the offset and drops its
    movement over the range."""
    figures = dict(figures)
    for term, names in TERMS:
        if term not in keep:
            for name in names:
                figures[name] = figures["offset1"] if name.startswith("offset") else 0.0
    return figures


def budget_table(folder, executable, figures, calibration):
    """The worst corner's sine term by term, with the weights of its own calibration written.

    Writing the weights keeps the calibration out of the comparison. A term alone also dithers the
    calibration's residues and can leave better weights than a run without it, which the whole-run
    column shows."""
    def sndr(name, chosen, stored=None):
        writes = restore_writes(stored) if stored else ()
        return convert(folder, executable, f"budget_{name}", chosen, writes)["sndr"]

    rows = [{"term": "quantisation", "sndr": sndr("ideal", quiet(figures), ideal_calibration(figures)),
             "whole": None},
            {"term": "weight errors", "sndr": sndr("none", quiet(figures), calibration),
             "whole": sndr("none_whole", quiet(figures))}]
    for term, names in TERMS:
        rows.append({"term": term, "sndr": sndr(names[0], quiet(figures, (term,)), calibration),
                     "whole": sndr(f"{names[0]}_whole", quiet(figures, (term,)))})
    rows.append({"term": "all", "sndr": sndr("all", figures, calibration), "whole": sndr("all_whole", figures)})

    for row in rows:
        row["error"] = error_of_sndr(row["sndr"])
    quantisation, weights = rows[0]["error"], rows[1]["error"]
    rows[0]["share"] = quantisation
    rows[1]["share"] = share(weights, quantisation)
    for row in rows[2:-1]:
        row["share"] = share(row["error"], weights)
    rows[-1]["share"] = None
    return rows


# printing

def print_swaps(rows, missing):
    print("capture           use               SNDR own  restored  swap  N=128  werr own  swap   N=128  DAC    "
          "DC diff  bow    offset capture  use     drift")
    for row in rows:
        print(f"{row['capture']:17} {row['use']:17} {row['sndr_own']:8.2f}  {row['sndr_restored']:8.2f}  "
              f"{row['sndr_swap']:5.2f}  {row['sndr_long']:5.2f}  {row['weight_error_own']:8.3f}  "
              f"{row['weight_error_swap']:5.3f}  {row['weight_error_long']:5.3f}  "
              f"{row['weight_drift']:5.3f}  {row['dc_difference']:7.3f}  {row['dc_bow']:5.3f}  "
              f"{row['offset_captured']:14.3f}  {row['offset_here']:6.3f}  {row['offset_drift']:+7.3f}")
    for capture, use in missing:
        print(f"{capture:17} {use:17} not run, a model-bench run is missing")


def print_budget(corner, figures, rows, bench_sndr):
    seen = {"kT/C": f"{1e6 * figures['ktc_noise']:.1f} uV",
            "comparator": f"{1e6 * figures['comparator_noise']:.1f} uV",
            "DAC white": f"{1e6 * figures['dac_white_noise']:.1f} uV",
            "DAC slow": f"{1e6 * figures['dac_slow_noise']:.1f} uV at 0.38 V",
            "droop": f"{1e6 * figures['droop_rate'] * 430e-9:.2f} uV in 430 ns",
            "settling": f"tau {1e9 * figures['settle_tau']:.2f} ns",
            "offset bow": "{:.2f}, {:.2f}, {:.2f} mV".format(*(1e3 * figures[f"offset{k}"] for k in range(3))),
            "sampler": f"lag {1e12 * figures['sampler_lag_linear']:.0f} ps/V"}
    print(f"worst corner {corner}, bench SNDR {bench_sndr:.2f} dB")
    print("term           model figure            SNDR  error uV  share uV  whole run")
    for row in rows:
        share_text = "" if row["share"] is None else f"{1e6 * row['share']:8.1f}"
        whole_text = "" if row["whole"] is None else f"{row['whole']:9.2f}"
        print(f"{row['term']:14} {seen.get(row['term'], ''):22} {row['sndr']:5.2f}  {1e6 * row['error']:8.1f}  "
              f"{share_text:>8}  {whole_text:>9}")

    shares = {row["term"]: row["share"] for row in rows if row["share"] is not None}
    print()
    print("budget         budget uV  model uV")
    for group, budget, terms in BUDGET:
        print(f"{group:14} {budget:9.0f}  {1e6 * root_sum_square(shares[term] for term in terms):8.1f}")
    total = root_sum_square(shares.values())
    budget = root_sum_square(value for _, value, _ in BUDGET) * 1e-6
    print(f"{'total':14} {1e6 * budget:9.1f}  {1e6 * total:8.1f}")
    print(f"{'SNDR dB':14} {sndr_of_error(budget):9.2f}  {sndr_of_error(total):8.2f}  (all terms together "
          f"{rows[-1]['sndr']:.2f})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the model-bench runs, as make model-runs leaves it")
    arguments = parser.parse_args()
    runs = Path(arguments.runs).resolve()
    found, failed = bench_runs(runs)
    figures = {name: found[name][0] for name in found}
    values = {name: found[name][1] for name in found}
    for name, reason in failed.items():
        print(f"{name}: model-bench run failed, {reason}")
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise RunError(f"no model-bench run for {', '.join(missing)} in {runs}")

    folder = runs / "design"
    folder.mkdir(parents=True, exist_ok=True)
    executable = model.build(folder, ROOT)

    own = {name: convert(folder, executable, f"own_{name}", figures[name]) for name in figures}
    for name in figures:
        print(f"{name}: bench SNDR {values[name]['sndr_db']:.2f} dB, this run {own[name]['sndr']:.2f} dB, "
              f"weight error {values[name]['weight_error_lsb']:.3f} LSB")
    print()
    rows, missing_swaps = swap_table(folder, executable, figures, own)
    print_swaps(rows, missing_swaps)
    print()
    worst = worst_corner({corner: values[corner]["sndr_db"] for corner in CORNERS})
    rows = budget_table(folder, executable, figures[worst], own[worst]["calibration"])
    print_budget(worst, figures[worst], rows, values[worst]["sndr_db"])
    return 1 if failed or missing_swaps else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, model.ModelError, measure.MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
