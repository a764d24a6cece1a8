import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "benches/crossings.toml"
REPORT = "doc/crossings.md"
BENCHES = ["response", "loop_pm", "buffer_pm", "gain_pm", "noise"]
SAMPLES = 40

COLUMNS = [
    ("response", "f_low_hz", "f_low (Hz)", 1),
    ("response", "f_high_hz", "f_high (Hz)", 0),
    ("loop_pm", "pm_deg", "loop PM (deg)", 1),
    ("buffer_pm", "pm_deg", "buffer PM (deg)", 1),
    ("gain_pm", "pm_deg", "gain PM (deg)", 1),
    ("noise", "in_uvrms", "noise at 50 C (uV)", 2),
]

FIGURES = re.compile(r"^(\w+) (\w+)(?: temp=\S+)?: (.+)$")
PAIR = re.compile(r"(\w+)=([^,=]+?)(?=, \w+=|$)")
VERDICT = re.compile(r"^row (\w+), (met|missed) on the schematic: (.+?) at (\w+)")


def simulate(bench, corner, samples=0):
    """One signoff sim run; returns its figures and its row verdicts."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    run = subprocess.run(command, capture_output=True, text=True)
    figures, verdicts = {}, []
    for line in run.stdout.splitlines():
        verdict = VERDICT.match(line)
        if verdict:
            verdicts.append(verdict.groups())
            continue
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            if match.group(3).startswith("ngspice:"):
                raise SystemExit(f"{bench} at {corner} did not run: {match.group(3)}")
            figures.update(PAIR.findall(match.group(3)))
    # signoff sim also exits non-zero on a missed row, which is recorded, not fatal
    if not figures:
        raise SystemExit(f"{bench} at {corner} gave no figures:\n{run.stdout}\n{run.stderr}")
    return figures, verdicts


def bench_column(bench, corners):
    # one worker a bench, since a bench's runs share its folder
    return bench, [simulate(bench, corner) for corner in corners]


def main():
    with open(CONFIG, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    names = [corner["name"] for corner in corners]

    with ThreadPoolExecutor(max_workers=3) as pool:
        results = dict(pool.map(lambda bench: bench_column(bench, names), BENCHES))

    table = {name: {} for name in names}
    misses = []
    for bench, runs in results.items():
        for name, (figures, verdicts) in zip(names, runs):
            table[name][bench] = figures
            misses += [(name, row, value) for row, state, value, _ in verdicts if state == "missed"]

    def f_low(name):
        return float(table[name]["response"]["f_low_hz"])

    farthest = max(names, key=lambda name: abs(f_low(name) - 100))
    mismatch_figures, mismatch_verdicts = simulate("response", farthest, SAMPLES)
    misses += [(farthest, row, value) for row, state, value, _ in mismatch_verdicts if state == "missed"]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], capture_output=True, text=True).stdout
    stamp = f"{datetime.date.today()} at commit {commit}" + (" with uncommitted cell or bench changes" if dirty else "")

    lines = [
        "# Crossings",
        "",
        f"Written by `benches/crossings.py` (`make crossings`), run on {stamp}. Every figure is from the schematic",
        "netlists with estimated wire loads. Each block's shortest bench runs once at each crossing of the",
        "specification's ranges, and the noise bench runs at 50 C with the crossing's process, supply and passives.",
        "",
        "| Corner | Process | VDD (V) | Temp (C) | Passives | " + " | ".join(title for _, _, title, _ in COLUMNS) + " |",
        "|---" * (5 + len(COLUMNS)) + "|",
    ]
    for corner in corners:
        name = corner["name"]
        cells = [name, corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]), corner.get("res", "typ")]
        for bench, figure, _, digits in COLUMNS:
            cells.append(f"{float(table[name][bench][figure].split('..')[0]):.{digits}f}")
        lines.append("| " + " | ".join(cells) + " |")

    lines += [
        "",
        f"The case whose f_low lies farthest from 100 Hz is {farthest} ({f_low(farthest):.1f} Hz). Its {SAMPLES}",
        f"fixed-seed mismatch samples give f_low from {mismatch_figures['f_low_hz'].split('(')[0]} Hz, and",
        f"a share of {mismatch_figures['f_low_in_band']} inside 60 to 160 Hz.",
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
    return 1 if binding else 0


if __name__ == "__main__":
    sys.exit(main())
