import re
import statistics
import subprocess
import sys
from pathlib import Path

from crossings import run_stamp

CONFIG = "signoff/array16.toml"
REPORT = "doc/crossings.md"
OUT = "build/array_mismatch"
CORNER = "slow"
SAMPLES = 40
SEED = 4040  # apart from the draws that CI uses
HEADING = f"## {SAMPLES} arrays at slow"
FIGURE = re.compile(r"^f_low_hz = (\S+)$", re.M)
IN_BAND = re.compile(r"^array_in_band = (\S+)$", re.M)


def sample_rows(folder):
    """f_low of every channel and the in-band flag, by sample, from each sample's own run log."""
    f_low, in_band = {}, {}
    for run in sorted(Path(folder).glob(f"{CORNER}_sample_*")):
        sample = run.name.rsplit("_", 1)[1]
        text = (run / "run.log").read_text(errors="replace") if (run / "run.log").exists() else ""
        values = [float(value) for value in FIGURE.findall(text)]
        flag = IN_BAND.search(text)
        if flag and len(values) == 16:
            f_low[sample] = values
            in_band[sample] = float(flag.group(1))
    return f_low, in_band


def section(f_low, in_band, failed, stamp):
    good = sum(1 for flag in in_band.values() if flag == 1)
    values = [value for sample in f_low.values() for value in sample]
    spreads = [max(sample) - min(sample) for sample in f_low.values()]
    lines = [
        "",
        HEADING,
        "",
        f"Run on {stamp}: `signoff sim {CONFIG} response --corner {CORNER} --samples {SAMPLES} "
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


def main(keep_runs=False):
    """keep_runs writes the section from the runs already in OUT, stamped as they were."""
    if not keep_runs:
        stamp = run_stamp(("cells", "benches", "signoff"), "cell, bench or configuration")
        command = ["signoff", "sim", CONFIG, "response", "--corner", CORNER, "--samples", str(SAMPLES),
                   "--seed", str(SEED), "-j", "8", "--out", OUT]
        run = subprocess.run(command, capture_output=True, text=True)
        print(run.stdout)
        Path(OUT, "stamp.txt").write_text(stamp)
    f_low, in_band = sample_rows(f"{OUT}/spec/response")
    if not in_band:
        sys.exit("array mismatch: no sample gave a figure")

    lines = section(f_low, in_band, SAMPLES - len(in_band), Path(OUT, "stamp.txt").read_text().strip())
    with open(REPORT) as handle:
        report = handle.read().split("\n")
    lines.append("")
    if HEADING in report:
        start = report.index(HEADING) - 1
        end = next((index for index in range(start + 2, len(report)) if report[index].startswith("## ")),
                   len(report))
    else:
        start = end = report.index("## Runs that did not converge on the extracted core")
    report[start:end] = lines
    with open(REPORT, "w") as handle:
        handle.write("\n".join(report))
    print("\n".join(lines))
    return 1 if len(in_band) < SAMPLES else 0


if __name__ == "__main__":
    sys.exit(main(keep_runs="--keep-runs" in sys.argv[1:]))
