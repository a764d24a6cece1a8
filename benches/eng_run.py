import datetime
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eng, rawfile  # noqa: E402

import model_figures  # noqa: E402

CONFIG = "benches/eng.toml"
BENCH = "eng"
CORNER = "tt"
INPUT = ROOT / "build" / "eng" / "eng_input.inc"  # named by benches/eng.sp
WAVEFORMS = ROOT / "build" / "eng" / "eng_tran.raw"  # written by benches/eng.sp
FIGURE = ROOT / "doc" / "eng_burst.png"


def simulate():
    """The deck at tt through signoff; returns the wall time in seconds."""
    # A failed run must not leave the last run's waveforms behind for the comparison.
    WAVEFORMS.unlink(missing_ok=True)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", "0"]
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    print(run.stdout, end="")
    if run.returncode != 0 or not WAVEFORMS.exists():
        raise SystemExit(f"{' '.join(command)} failed (exit {run.returncode}): {run.stderr.strip()[-400:]}")
    return elapsed


def transistor_output(times):
    """OUT as its change since the record's start, on the record's sample times."""
    plots = [plot for plot in rawfile.read(WAVEFORMS) if "v(out)" in plot]
    if not plots:
        raise SystemExit(f"{WAVEFORMS}: no v(out)")
    scale, out = plots[-1]["time"], plots[-1]["v(out)"]
    if scale[-1] < times[-1]:
        raise SystemExit(f"{WAVEFORMS}: transient ends at {scale[-1]:.4g} s, before the record's {times[-1]:.4g} s")
    return np.interp(times, scale, out) - out[0]


def relative_error(model, transistors, window):
    """rms(model - transistors) / rms(transistors) over the window."""
    return eng.rms(model[window] - transistors[window]) / eng.rms(transistors[window])


def run_stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "model"], cwd=ROOT,
                           capture_output=True, text=True).stdout
    return f"{datetime.date.today()} at commit {commit}" + (" with uncommitted changes" if dirty else "")


def plot(parts, model, transistors, settle, label, stamp):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    milliseconds = 1e3 * parts.times
    figure, (upper, middle, lower) = pyplot.subplots(3, 1, figsize=(7.5, 6), sharex=True, dpi=90,
                                                     gridspec_kw={"height_ratios": [2, 2, 1]})
    upper.plot(milliseconds, 1e3 * parts.total, color="black", linewidth=0.6, label="input (VSIG)")
    upper.plot(milliseconds, 1e3 * (parts.mains + parts.drift), color="tab:gray", linewidth=0.8,
               label="mains and drift")
    upper.set_ylabel("mV")
    middle.plot(milliseconds, 1e3 * transistors, color="tab:blue", linewidth=0.6, label="transistors, tt")
    middle.plot(milliseconds, 1e3 * model, color="tab:orange", linewidth=0.6, linestyle="--", label=label)
    middle.set_ylabel("OUT change (mV)")
    lower.plot(milliseconds, 1e3 * (transistors - model), color="tab:blue", linewidth=0.6,
               label="transistors minus model")
    lower.set_ylabel("mV")
    lower.set_xlabel("time (ms)")
    for axes in (upper, middle, lower):
        axes.axvline(1e3 * settle, color="tab:red", linewidth=0.6)
        axes.grid(linewidth=0.3)
        axes.legend(loc="upper left", fontsize=8, frameon=False)
    upper.set_title(f"Synthetic ENG record, seed {eng.SEED}\nsignoff sim {CONFIG} {BENCH} --corner {CORNER}, {stamp}",
                    fontsize=9)
    figure.tight_layout()
    FIGURE.parent.mkdir(exist_ok=True)
    figure.savefig(FIGURE)
    pyplot.close(figure)


def compare(response, label, seed=eng.SEED, settle=eng.SETTLE):
    """Runs the transistors on the record and compares them with the model response(f) -> complex V/V."""
    parts = eng.record(seed)
    INPUT.parent.mkdir(parents=True, exist_ok=True)
    eng.write_pwl(INPUT, parts.times, parts.total, seed, writer="benches/eng_run.py")
    elapsed = simulate()

    # Both outputs are taken as their change since the record's start, because the model has no output offset.
    transistors = transistor_output(parts.times)
    model = eng.filtered(parts.times, parts.total, response)
    model -= model[0]
    window = parts.times >= settle

    error = relative_error(model, transistors, window)
    figures = eng.burst_figures(response, seed, settle)
    print(f"eng_error_pct = {100 * error:.3f}")
    print(f"out_rms_mv = {1e3 * eng.rms(transistors[window]):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"sim_seconds = {elapsed:.0f}")
    print(f"model response: {label}")

    plot(parts, model, transistors, settle, label, run_stamp())
    return error


def main():
    figures = model_figures.run(corner=CORNER)
    compare(model_figures.response(figures), f"model bench at {CORNER}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
