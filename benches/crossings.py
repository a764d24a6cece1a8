import csv
import datetime
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import equations  # noqa: E402

CONFIG = "benches/crossings.toml"
REPORT = "doc/crossings.md"
BENCHES = ["response", "loop_pm", "buffer_pm", "gain_pm", "noise", "model"]
SAMPLES = 40
SAMPLE_VALUES = "build/signoff/crossings.sim.response/spec/values.csv"  # signoff sim's table of every sample

# the model's mean and sigma against the samples at the farthest crossing, set before the run
MEAN_TOLERANCE = 0.03
SIGMA_RATIO = (0.7, 1.4)

# long mismatch runs at the sign-off extremes, on draws apart from CI's
WIDE_CORNERS = ["slow", "fast"]
WIDE_SAMPLES = 200
WIDE_SEED = 2026
WIDE_FIGURES = [("f_low_hz", "f_low (Hz)"), ("loop_error_mv", "loop error (mV)"), ("vd_minus_vr_mv", "VD - VR (mV)")]
WIDE_HEADING = f"## {WIDE_SAMPLES} mismatch samples at slow and fast"

COLUMNS = [
    ("response", "f_low_hz", "f_low (Hz)", 1),
    ("response", "f_high_hz", "f_high (Hz)", 0),
    ("loop_pm", "pm_deg", "loop PM (deg)", 1),
    ("buffer_pm", "pm_deg", "buffer PM (deg)", 1),
    ("gain_pm", "pm_deg", "gain PM (deg)", 1),
    ("noise", "in_uvrms", "noise at 50 C (uV)", 2),
    ("model", "f_low_pred_hz", "model f_low (Hz)", 1),
    ("model", "fc_error_pct", "model error (%)", 2),
]

FIGURES = re.compile(r"^(\w+) (\w+)(?: temp=\S+)?: (.+)$")
PAIR = re.compile(r"(\w+)=([^,=]+?)(?=, \w+=|$)")
MISMATCH = re.compile(r"^(\w+) (\w+) mismatch: (.+)$")
FAILED_SAMPLES = re.compile(r"^(\w+) (\w+) mismatch: (\d+) of (\d+) runs failed")
VERDICT = re.compile(r"^row (\w+), (met|missed) on the [\w ]+?: (.+)$")


def simulate(bench, corner, samples=0, schematic=False, seed=None):
    """One signoff sim run; returns its figures, its row verdicts and the reason it failed, if it did."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    if seed is not None:
        command += ["--seed", str(seed)]
    run = subprocess.run(command, capture_output=True, text=True)
    figures, verdicts, failure = {}, [], None
    for line in run.stdout.splitlines():
        verdict = VERDICT.match(line)
        if verdict:
            verdicts.append(verdict.groups())
            continue
        failed = FAILED_SAMPLES.match(line)
        if failed and failed.group(1) == bench and failed.group(2) == corner:
            figures["failed_samples"] = failed.group(3)
            continue
        spread = MISMATCH.match(line)
        if spread and spread.group(1) == bench and spread.group(2) == corner:
            figures.update({f"{name}_spread": value for name, value in PAIR.findall(spread.group(3))})
            continue
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            if match.group(3).startswith("ngspice:"):
                failure = match.group(3).split(";")[0]
            else:
                figures.update(PAIR.findall(match.group(3)))
    # signoff sim also exits non-zero on a missed row, which is recorded, not fatal
    if not figures and failure is None:
        failure = f"no figures ({run.stdout.strip().splitlines()[-1:] or run.stderr.strip()[-200:]})"
    return figures, verdicts, failure


def bench_column(bench, corners):
    """Each run on the extracted core; one that fails is repeated on the schematic and marked so."""
    # one worker a bench, since a bench's runs share its folder
    column = []
    for corner in corners:
        figures, verdicts, failure = simulate(bench, corner)
        if failure:
            figures, verdicts, schematic_failure = simulate(bench, corner, schematic=True)
            failure = (failure, schematic_failure)
        column.append((figures, verdicts, failure))
    return bench, column


def run_stamp(folders=("cells", "benches", "model"), changes="cell, bench or model"):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", *folders], capture_output=True, text=True).stdout
    return f"{datetime.date.today()} at commit {commit}" + (f" with uncommitted {changes} changes" if dirty else "")


def wide_mismatch():
    """The long mismatch runs at slow and fast; returns the report section and the runs that gave no figure."""
    wide = {corner: simulate("response", corner, WIDE_SAMPLES, seed=WIDE_SEED) for corner in WIDE_CORNERS}
    failures = []
    lines = [
        "",
        WIDE_HEADING,
        "",
        f"Run on {run_stamp()}. The response bench runs {WIDE_SAMPLES} samples at each sign-off extreme with seed "
        f"{WIDE_SEED}, apart from the draws that CI uses. Each cell gives the least and greatest figure and the "
        "sigma. A sample that gave no figure is counted in the last column.",
        "",
        "| Corner | " + " | ".join(title for _, title in WIDE_FIGURES) + " | samples without a figure |",
        "|---" * (2 + len(WIDE_FIGURES)) + "|",
    ]
    for corner, (figures, _, failure) in wide.items():
        if failure or "failed_samples" in figures:
            reason = failure or f"{figures['failed_samples']} of {WIDE_SAMPLES} samples gave no figure"
            failures.append((corner, f"response, {WIDE_SAMPLES} samples", reason, "not run"))
        cells = [corner] + [figures.get(f"{figure}_spread", "none") for figure, _ in WIDE_FIGURES]
        cells.append(figures.get("failed_samples", "all" if failure else "0"))
        lines.append("| " + " | ".join(cells) + " |")
    return lines, failures


def mismatch_only():
    """Reruns only the long mismatch runs and puts their section into the existing report."""
    lines, failures = wide_mismatch()
    with open(REPORT) as handle:
        report = handle.read().split("\n")
    if WIDE_HEADING in report:
        start = report.index(WIDE_HEADING) - 1
        end = next(index for index in range(start + 2, len(report)) if report[index].startswith("## "))
    else:
        start = end = report.index("## Runs that did not converge on the extracted core")
        lines.append("")
    report[start:end] = lines
    for corner, run, reason, _ in failures:
        print(f"{run} at {corner}: {reason}")
    with open(REPORT, "w") as handle:
        handle.write("\n".join(report))
    print("\n".join(lines))
    return 1 if failures else 0


def sample_values(corner, path=SAMPLE_VALUES):
    """f_low of every sample of the last mismatch run at the corner, from signoff sim's values table."""
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle)
                if row["row"] == "hp_mismatch_stretch" and row["where"].startswith(f"{corner} sample ")]
    return [float(row["value"]) for row in rows]


def span_lines(names, table):
    simulated = [float(table[name]["response"]["f_low_hz"]) for name in names if "f_low_hz" in table[name]["response"]]
    predicted = [float(table[name]["model"]["f_low_pred_hz"]) for name in names
                 if "f_low_pred_hz" in table[name]["model"]]
    errors = [float(table[name]["model"]["fc_error_pct"]) for name in names if "fc_error_pct" in table[name]["model"]]
    if not simulated or not predicted:
        return ["", "The model gave no prediction, so its span is not recorded."]
    return [
        "",
        f"Across the {len(names)} crossings f_low spans {min(simulated):.1f} to {max(simulated):.1f} Hz on the "
        f"transistors and {min(predicted):.1f} to {max(predicted):.1f} Hz in the model (model bench, "
        f"{len(predicted)} of {len(names)} crossings), and the model's largest error is {max(errors):.2f} %.",
    ]


def model_against_samples(corner, model, values):
    """The model's predicted mean and sigma of f_low against the mismatch samples at the corner."""
    if len(values) != SAMPLES or "f_low_pred_hz" not in model or "sigma_f_low_pct" not in model:
        return ["", f"The model's spread at {corner} is not compared: {len(values)} sample values and "
                    f"{'a' if 'f_low_pred_hz' in model else 'no'} model run."]
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    predicted_mean = float(model["f_low_pred_hz"])
    predicted_sigma = predicted_mean * float(model["sigma_f_low_pct"]) / 100
    mean_error = abs(predicted_mean - mean) / mean
    ratio = predicted_sigma / sigma
    held = mean_error <= MEAN_TOLERANCE and SIGMA_RATIO[0] <= ratio <= SIGMA_RATIO[1]
    inside = equations.share_inside(values)
    return [
        "",
        f"## Model against the {SAMPLES} samples at {corner}",
        "",
        f"The tolerances were set before the run: the predicted mean within {100 * MEAN_TOLERANCE:.0f} % of the "
        f"samples' mean, and the predicted sigma within {SIGMA_RATIO[0]} to {SIGMA_RATIO[1]} times theirs. "
        f"The model's yield counter finds {round(inside * len(values))} of {len(values)} samples inside 60 to "
        f"160 Hz.",
        "",
        "| Figure | Samples | Model | Tolerance | Held |",
        "|---|---|---|---|---|",
        f"| mean f_low (Hz) | {mean:.2f} | {predicted_mean:.2f} | {100 * mean_error:.2f} % apart, at most "
        f"{100 * MEAN_TOLERANCE:.0f} % | {'yes' if mean_error <= MEAN_TOLERANCE else 'no'} |",
        f"| sigma of f_low (Hz) | {sigma:.2f} | {predicted_sigma:.2f} | ratio {ratio:.2f}, {SIGMA_RATIO[0]} to "
        f"{SIGMA_RATIO[1]} | {'yes' if SIGMA_RATIO[0] <= ratio <= SIGMA_RATIO[1] else 'no'} |",
        "",
        "Both figures hold." if held else "A figure is outside its tolerance, so the miss stands in signoff/pending.",
    ]


def recorded_wide():
    """The long mismatch section as the report holds it, with its own run stamp."""
    with open(REPORT) as handle:
        report = handle.read().split("\n")
    start = report.index(WIDE_HEADING) - 1
    end = next(index for index in range(start + 2, len(report)) if report[index].startswith("## "))
    return report[start:end]


def main(keep_wide=False):
    with open(CONFIG, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    names = [corner["name"] for corner in corners]

    with ThreadPoolExecutor(max_workers=3) as pool:
        results = dict(pool.map(lambda bench: bench_column(bench, names), BENCHES))

    table = {name: {} for name in names}
    misses, failures = [], []
    for bench, runs in results.items():
        for name, (figures, verdicts, failure) in zip(names, runs):
            table[name][bench] = figures
            misses += [(name, row, value) for row, state, value in verdicts if state == "missed"]
            if failure:
                failures.append((name, bench, *failure))

    def f_low(name):
        return float(table[name]["response"]["f_low_hz"])

    farthest = max((name for name in names if "f_low_hz" in table[name]["response"]),
                   key=lambda name: abs(f_low(name) - 100))
    mismatch_figures, mismatch_verdicts, mismatch_failure = simulate("response", farthest, SAMPLES)
    if mismatch_failure:
        failures.append((farthest, f"response, {SAMPLES} samples", mismatch_failure, "not run"))
    misses += [(farthest, row, value) for row, state, value in mismatch_verdicts if state == "missed"]
    model_lines = model_against_samples(farthest, table[farthest]["model"], sample_values(farthest))

    if keep_wide:
        wide_lines = recorded_wide()
    else:
        wide_lines, wide_failures = wide_mismatch()
        failures += wide_failures

    stamp = run_stamp()

    lines = [
        "# Crossings",
        "",
        f"Written by `benches/crossings.py` (`make crossings`), run on {stamp}. Every figure is from the whole "
        "circuit with hp_core and loop_ota extracted and the buffer and gain stage on their schematics, unless it is "
        "marked (s). Each block's shortest bench runs once at each crossing of the specification's ranges, and the "
        "noise bench runs at 50 C with the crossing's process, supply and passives. Row verdicts are signoff's own, "
        "which calls any netlist with a schematic block in it \"the schematic\".",
        "",
        "| Corner | Process | VDD (V) | Temp (C) | Passives | " + " | ".join(title for _, _, title, _ in COLUMNS) + " |",
        "|---" * (5 + len(COLUMNS)) + "|",
    ]
    for corner in corners:
        name = corner["name"]
        cells = [name, corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]), corner.get("res", "typ")]
        for bench, figure, _, digits in COLUMNS:
            value = table[name][bench].get(figure)
            marked = any(failed[:2] == (name, bench) for failed in failures)
            text = f"{float(value.split('..')[0]):.{digits}f}" if value else "none"
            cells.append(text + (" (s)" if marked and value else ""))
        lines.append("| " + " | ".join(cells) + " |")

    lines += [
        "",
        "A figure marked (s) is from the schematic netlists of all four blocks, because the operating point of the "
        "whole circuit with the extracted core did not converge there (listed below).",
        "",
        f"The case whose f_low lies farthest from 100 Hz is {farthest} ({f_low(farthest):.1f} Hz). Its {SAMPLES} "
        f"fixed-seed mismatch samples give f_low from {mismatch_figures.get('f_low_hz_spread', 'none')} Hz, "
        f"and a share of {mismatch_figures.get('f_low_in_band_spread', 'none')} inside 60 to 160 Hz.",
    ]
    lines += span_lines(names, table)
    lines += model_lines
    lines += wide_lines
    lines += [
        "",
        "## Runs that did not converge on the extracted core",
        "",
    ]
    if failures:
        lines += [f"- {bench} at {name}: {extracted}; on the schematic: {schematic or 'ran'}"
                  for name, bench, extracted, schematic in failures]
    else:
        lines.append("Every run converged on the extracted core.")
    lines += [
        "",
        "## Missed rows",
        "",
    ]
    binding = [miss for miss in misses if not miss[1].endswith("_stretch")]
    stretch = [miss for miss in misses if miss[1].endswith("_stretch")]
    if binding:
        lines += [f"- {row} at {name}: {value}" for name, row, value in binding]
    else:
        lines.append("No binding row is missed at any crossing.")
    if stretch:
        lines += ["", "Stretch rows, which gate nothing:", ""]
        lines += [f"- {row} at {name}: {value}" for name, row, value in stretch]

    with open(REPORT, "w") as report:
        report.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if binding or failures else 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--mismatch"]:
        sys.exit(mismatch_only())
    sys.exit(main(keep_wide=sys.argv[1:] == ["--keep-wide"]))
