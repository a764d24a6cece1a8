import csv
import datetime
import re
import statistics
import subprocess
import sys
from collections import defaultdict

CONFIG = "signoff/array16.toml"
REPORT = "doc/crossings.md"
OUT = "build/array_mismatch"
CORNER = "slow"
SAMPLES = 40
SEED = 4040  # apart from the draws that CI uses
HEADING = f"## {SAMPLES} arrays at slow"
SAMPLE = re.compile(rf"^{CORNER} sample (\d+)$")


def run_stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff"], capture_output=True,
                           text=True).stdout
    return f"{datetime.date.today()} at commit {commit}" + (" with uncommitted cell or bench changes" if dirty else "")


def sample_rows(path):
    """f_low of every channel and the in-band flag, by sample, from signoff sim's values table."""
    f_low, in_band = defaultdict(list), {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            match = SAMPLE.match(row["where"])
            if not match:
                continue
            sample = int(match.group(1))
            if row["row"] == "hp_mismatch_stretch":
                f_low[sample].append(float(row["value"]))
            elif row["row"] == "hp_mismatch":
                in_band[sample] = float(row["value"])
    return f_low, in_band


def section(f_low, in_band, failed):
    good = sum(1 for flag in in_band.values() if flag == 1)
    values = [value for sample in f_low.values() for value in sample]
    spreads = [max(sample) - min(sample) for sample in f_low.values() if len(sample) == 16]
    lines = [
        "",
        HEADING,
        "",
        f"Run on {run_stamp()}: `signoff sim {CONFIG} response --corner {CORNER} --samples {SAMPLES} "
        f"--seed {SEED}`, apart from the draws that CI uses. An array is good when all sixteen channels lie inside "
        "60 to 160 Hz.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| good arrays | {good} of {SAMPLES} |",
        f"| samples without a figure | {failed} |",
    ]
    if values:
        mean = statistics.fmean(values)
        lines += [
            f"| channel f_low, least to greatest (Hz) | {min(values):.1f} to {max(values):.1f} |",
            f"| channel f_low, mean and sigma (Hz) | {mean:.2f}, {statistics.stdev(values):.2f} "
            f"({100 * statistics.stdev(values) / mean:.1f} %) |",
        ]
    if spreads:
        lines.append(f"| spread inside one array, median and greatest (Hz) | {statistics.median(spreads):.1f}, "
                     f"{max(spreads):.1f} |")
    return lines


def main():
    command = ["signoff", "sim", CONFIG, "response", "--corner", CORNER, "--samples", str(SAMPLES),
               "--seed", str(SEED), "-j", "8", "--out", OUT]
    run = subprocess.run(command, capture_output=True, text=True)
    print(run.stdout)
    f_low, in_band = sample_rows(f"{OUT}/spec/values.csv")
    if not in_band:
        sys.exit("array mismatch: no sample gave a figure")

    lines = section(f_low, in_band, SAMPLES - len(in_band))
    with open(REPORT) as handle:
        report = handle.read().split("\n")
    if HEADING in report:
        start = report.index(HEADING) - 1
        end = next((index for index in range(start + 2, len(report)) if report[index].startswith("## ")),
                   len(report))
    else:
        start = end = report.index("## Runs that did not converge on the extracted core")
        lines.append("")
    report[start:end] = lines
    with open(REPORT, "w") as handle:
        handle.write("\n".join(report))
    print("\n".join(lines))
    return 1 if len(in_band) < SAMPLES else 0


if __name__ == "__main__":
    sys.exit(main())
