# Writes the datasheet's PNG curves into doc/. Every curve comes from signoff sim runs that this script starts
# itself, on benches/datasheet.toml, benches/crossings.toml and benches/eng.toml, and the runs' figures are
# printed as tables beside it.

import argparse
import datetime
import os
import re
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import rawfile
import crossings
import eng_run
import model_figures
import noise_top

CONFIG = "benches/datasheet.toml"
RUNS = "build/datasheet"
DOC = "doc"
JOBS = 2  # ngspice runs at a time, one thread each
PNG_LIMIT_KB = 100

GAIN_CORNERS = ["tt", "slow", "fast"]
LOW_WINDOW_HZ = (60, 160)  # hp_corner row
HIGH_WINDOW_HZ = (5000, 12000)  # hf_corner row

NOISE_CORNER = "fast"
NOISE_TEMP = 50  # the noise row's at
NOISE_BLOCKS = [("core", "hp_core"), ("loop", "loop_ota"), ("buffer", "buffer"), ("gain", "gain_stage")]
NOISE_SOURCES = [("rsig", "RSIG, 10 kOhm source"), ("rcm", "RCM, VCM feed")]
NOISE_AGREEMENT_PCT = 0.5

CROSSINGS = "benches/crossings.toml"
FARTHEST = "ss_wcs_hot"  # the crossing whose f_low lies farthest from 100 Hz in doc/crossings.md
SAMPLES = 40
SAMPLE_JOBS = 4

THD_CORNERS = ["tt", "fast"]
THD_VOUT_PP = [0.05, 0.1, 0.15, 0.2, 0.3, 0.4]  # V
THD_LIMIT_PCT = 1.0

FIGURES = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.+)$")
PAIR = re.compile(r"(\w+)=([^,=]+?)(?=, \w+=|$)")
NETLIST = re.compile(r"^Not a sign-off\. (.*); runs in (\S+)$")
EXTRACTED = ["hp_core", "loop_ota"]


class CurveFailed(Exception):
    pass


# RUNS

class Run:
    """One signoff sim call, its figures by (bench, corner, at) and the folder of each of its runs."""

    def __init__(self, name, benches, corners, at):
        self.out = os.path.join(RUNS, name)
        self.command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(JOBS),
                        "--out", self.out]
        for key, values in at.items():
            self.command += ["--at", f"{key}={','.join(str(value) for value in values)}"]
        self.figures = {}
        self.failures = {}
        self.netlist = None
        self.started = None
        self.seconds = None

    def text(self):
        return " ".join(self.command)

    def start(self):
        self.started = time.time()
        run = subprocess.run(self.command, capture_output=True, text=True)
        self.seconds = time.time() - self.started
        for line in run.stdout.splitlines():
            netlist = NETLIST.match(line)
            if netlist:
                self.netlist = netlist.group(1)
                continue
            match = FIGURES.match(line)
            if not match:
                continue
            key = (match.group(1), match.group(2), match.group(3).strip())
            if match.group(4).startswith("ngspice:"):
                self.failures[key] = match.group(4)
            else:
                self.figures[key] = dict(PAIR.findall(match.group(4)))
        if not self.figures and not self.failures:
            tail = run.stdout.strip().splitlines()[-3:] or run.stderr.strip().splitlines()[-3:]
            raise CurveFailed(f"{self.text()} gave no figures: {' / '.join(tail)}")

        # The datasheet shows the drawn core, so a run on its schematic is no figure for it.
        netlists = os.path.join(self.out, "netlists")
        for cell in EXTRACTED:
            if not os.path.exists(os.path.join(netlists, f"{cell}.spice")) or \
                    os.path.exists(os.path.join(netlists, f"{cell}.schematic.spice")):
                raise CurveFailed(f"{self.text()} did not simulate {cell} from its layout ({self.netlist})")

    def result(self, bench, corner, at, names):
        """The named figures of one run, each printed once."""
        key = (bench, corner, at)
        if key in self.failures:
            raise CurveFailed(f"{bench} at {corner} {at}: {self.failures[key]}")
        figures = self.figures.get(key, {})
        values = {}
        for name in names:
            text = figures.get(name)
            if text is None or ".." in text:
                raise CurveFailed(f"{bench} at {corner} {at}: {name} is {text or 'missing'} in {self.text()}")
            values[name] = float(text)
        return values

    def file(self, bench, corner, at, name):
        """A file that the run wrote in its own folder during this call."""
        folder = corner + "".join(f"_{pair.replace('=', '_')}" for pair in at.split())
        path = os.path.join(self.out, "spec", bench, folder, name)
        if not os.path.exists(path):
            raise CurveFailed(f"{bench} at {corner} {at}: {path} was not written")
        if os.path.getmtime(path) < self.started:
            raise CurveFailed(f"{path} is older than {self.text()}")
        return path


def simulate(name, benches, corners, at=None):
    run = Run(name, benches, corners, at or {})
    print(f"run: {run.text()}", flush=True)
    run.start()
    print(f"  {run.seconds:.0f} s, {run.netlist}", flush=True)
    return run


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size_kb = os.path.getsize(path) / 1024
    if size_kb > PNG_LIMIT_KB:
        raise CurveFailed(f"{path} is {size_kb:.0f} kB, above {PNG_LIMIT_KB} kB")
    return path


def table(title, header, rows):
    print(f"\n{title}")
    print("| " + " | ".join(header) + " |")
    print("|---" * len(header) + "|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()


# GAIN

def gain_curve():
    run = simulate("gain", ["gain_curve"], GAIN_CORNERS)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.axvspan(*LOW_WINDOW_HZ, color="tab:gray", alpha=0.2, label="hp_corner window")
    axes.axvspan(*HIGH_WINDOW_HZ, color="tab:olive", alpha=0.2, label="hf_corner window")
    rows = []
    for corner in GAIN_CORNERS:
        figures = run.result("gain_curve", corner, "", ["gain_1k_db", "f_low_hz", "f_high_hz"])
        data = np.loadtxt(run.file("gain_curve", corner, "", "gain_curve.txt"), skiprows=1)
        axes.semilogx(data[:, 0], data[:, 1], label=corner)
        rows.append([corner, f"{figures['gain_1k_db']:.2f}", f"{figures['f_low_hz']:.1f}",
                     f"{figures['f_high_hz']:.0f}"])
    axes.set_xlim(1, 1e5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center", fontsize="small")

    table("Gain, AC from the response bench's source and load",
          ["Corner", "Gain at 1 kHz (dB)", "f_low (Hz)", "f_high (Hz)"], rows)
    return save(figure, "gain.png"), [run]


# NOISE

def read_raw(path):
    """Vectors of an ngspice raw file with one real plot."""
    try:
        plot = rawfile.read_one(path)
    except rawfile.RawFileError as error:
        raise CurveFailed(str(error)) from None
    if plot.is_complex:
        raise CurveFailed(f"{path}: not one real plot")
    return dict(plot.vectors)


def block_densities(vectors):
    """Input-referred density of each block, V/sqrt(Hz), from the device totals that noise_top.py counts."""
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    power = {}
    for name, density in vectors.items():
        if not name.startswith("onoise_n."):
            continue
        device = noise_top.DEVICE_TOTAL.match(name[len("onoise_n."):])
        if device:
            block = noise_top.BLOCKS.get(device.group(1).split(".")[1], "other")
            power[block] = power.get(block, 0) + density ** 2
    return {block: np.sqrt(power[block]) / gain for block in power}


def source_shares(path):
    """Input-referred noise of the bench's own resistors, uVrms, from the integrated listing."""
    shares = {}
    with open(path) as listing:
        for line in listing:
            name, _, value = line.strip().partition(" = ")
            for source, _ in NOISE_SOURCES:
                if name == f"inoise_total_{source}":
                    shares[source] = 1e6 * float(value)
    missing = [source for source, _ in NOISE_SOURCES if source not in shares]
    if missing:
        raise CurveFailed(f"{path}: no share for {', '.join(missing)}")
    return shares


def integrate(frequency, power):
    """Integral of a density in V^2/Hz, taken as a power law between points."""
    total = 0.0
    for low, high, first, last in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        slope = np.log(last / first) / np.log(high / low)
        if abs(slope + 1) < 1e-6:
            total += first * low * np.log(high / low)
        else:
            total += first * low * ((high / low) ** (slope + 1) - 1) / (slope + 1)
    return total


def noise_curve():
    at = f"temp={NOISE_TEMP:.1f}"
    run = simulate("noise", ["noise", "noise_curve"], [NOISE_CORNER], {"temp": [NOISE_TEMP]})
    bench = run.result("noise", NOISE_CORNER, at, ["in_uvrms"])
    curve = run.result("noise_curve", NOISE_CORNER, at,
                       ["in_uvrms"] + [f"noise_{key}_uvrms" for key, _ in NOISE_BLOCKS])
    vectors = read_raw(run.file("noise_curve", NOISE_CORNER, at, "noise_spectrum.raw"))
    sources = source_shares(run.file("noise_curve", NOISE_CORNER, at, "noise_shares.txt"))
    frequency = vectors["frequency"]
    densities = block_densities(vectors)
    missing = [key for key, _ in NOISE_BLOCKS if key not in densities]
    if missing:
        raise CurveFailed(f"noise_curve at {NOISE_CORNER} {at}: no density for {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.loglog(frequency, 1e9 * vectors["inoise_spectrum"], color="black", label="total")
    for key, cell in NOISE_BLOCKS:
        axes.loglog(frequency, 1e9 * densities[key], label=cell)
    axes.set_xlim(100, 5000)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axes.set_title(f"{NOISE_CORNER} (ff, 1.32 V, bcs passives), {NOISE_TEMP} C", fontsize="medium")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")

    # The block shares are ngspice's own integrals, which apply each step's upper gain over the whole step and
    # read about 1 % lower than in_uvrms, the trapezoid of the density.
    total = curve["in_uvrms"]
    shares = [(cell, curve[f"noise_{key}_uvrms"]) for key, cell in NOISE_BLOCKS]
    shares += [(name, sources[source]) for source, name in NOISE_SOURCES]
    counted = np.sqrt(sum(value ** 2 for _, value in shares))
    plotted = 1e6 * np.sqrt(integrate(frequency, vectors["inoise_spectrum"] ** 2))
    rows = [[name, f"{value:.2f}"] for name, value in shares]
    rows.append(["root sum of squares of the above", f"{counted:.2f}"])
    rows.append(["total, in_uvrms", f"{total:.2f}"])
    table(f"Input-referred noise, {frequency[0]:.0f} to {frequency[-1]:.0f} Hz, {NOISE_CORNER} at {NOISE_TEMP} C",
          ["Block", "Noise (uVrms)"], rows)
    print(f"noise bench in_uvrms: {bench['in_uvrms']:.3f} uV, noise_curve in_uvrms: {total:.3f} uV")
    print(f"plotted total density integrates to {plotted:.3f} uV over the same points")

    error_pct = 100 * abs(total - bench["in_uvrms"]) / bench["in_uvrms"]
    if error_pct > NOISE_AGREEMENT_PCT:
        raise CurveFailed(f"noise_curve total {total:.3f} uV is {error_pct:.2f} % from the noise bench's "
                          f"{bench['in_uvrms']:.3f} uV")
    if abs(counted - total) > 0.01 * total:
        raise CurveFailed(f"the counted shares give {counted:.3f} uV against in_uvrms {total:.3f} uV")
    return save(figure, "noise.png"), [run]


# DISTORTION

def thd_curve():
    run = simulate("thd", ["thd_curve"], THD_CORNERS, {"vout_pp": THD_VOUT_PP})

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    rows = []
    for corner in THD_CORNERS:
        amplitude, distortion = [], []
        for vout_pp in THD_VOUT_PP:
            figures = run.result("thd_curve", corner, f"vout_pp={vout_pp}", ["vout_pp_mv", "thd_pct"])
            amplitude.append(figures["vout_pp_mv"])
            distortion.append(figures["thd_pct"])
            rows.append([corner, f"{1000 * vout_pp:.0f}", f"{figures['vout_pp_mv']:.1f}",
                         f"{figures['thd_pct']:.3f}"])
        axes.plot(amplitude, distortion, marker="o", label=corner)
    axes.axhline(THD_LIMIT_PCT, color="tab:red", linestyle="--", label="thd row limit")
    axes.set_yscale("log")
    axes.set_xlim(0, 450)
    axes.set_xlabel("Output amplitude (mVpp)")
    axes.set_ylabel("THD (%)")
    axes.set_title("200 Hz, harmonics 2 to 9", fontsize="medium")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")

    table("THD at 200 Hz", ["Corner", "Target (mVpp)", "Output (mVpp)", "THD (%)"], rows)
    return save(figure, "thd.png"), [run]


# MISMATCH AT THE FARTHEST CROSSING

class Command:
    """A run that another script starts, named in the summary like a signoff sim call."""

    def __init__(self, text):
        self.command = text

    def text(self):
        return self.command


def mismatch_curve():
    out = os.path.join(RUNS, "mismatch")
    command = ["signoff", "sim", CROSSINGS, "response", "--corner", FARTHEST, "--samples", str(SAMPLES),
               "-j", str(SAMPLE_JOBS), "--out", out]
    print(f"run: {' '.join(command)}", flush=True)
    started = time.time()
    subprocess.run(command, capture_output=True, text=True)
    path = os.path.join(out, "spec", "values.csv")
    if not os.path.exists(path) or os.path.getmtime(path) < started:
        raise CurveFailed(f"{' '.join(command)} wrote no values table")
    values = np.array(crossings.sample_values(FARTHEST, path))
    if len(values) != SAMPLES:
        raise CurveFailed(f"{' '.join(command)} gave {len(values)} samples of {SAMPLES}")
    model = model_figures.run(CROSSINGS, FARTHEST)
    mean, sigma = model["f_low_pred_hz"], model["f_low_pred_hz"] * model["sigma_f_low_pct"] / 100

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    width = 1.0
    bins = np.arange(np.floor(values.min()) - 2, np.ceil(values.max()) + 3, width)
    axes.hist(values, bins=bins, color="tab:blue", alpha=0.6, label=f"{SAMPLES} mismatch samples, transistors")
    frequency = np.linspace(bins[0], bins[-1], 400)
    density = np.exp(-0.5 * ((frequency - mean) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
    axes.plot(frequency, SAMPLES * width * density, color="tab:orange",
              label=f"model, {mean:.1f} Hz, sigma {sigma:.2f} Hz")
    axes.axvline(LOW_WINDOW_HZ[0], color="tab:red", linestyle="--", label="hp_corner lower limit")
    axes.set_xlabel("f_low (Hz)")
    axes.set_ylabel("Samples per 1 Hz")
    axes.set_title(f"{FARTHEST}, the crossing farthest from 100 Hz", fontsize="medium")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")

    table(f"f_low at {FARTHEST}", ["Source", "Mean (Hz)", "Sigma (Hz)", "Least (Hz)", "Greatest (Hz)"], [
        [f"{SAMPLES} samples", f"{values.mean():.2f}", f"{values.std(ddof=1):.2f}", f"{values.min():.2f}",
         f"{values.max():.2f}"],
        ["model", f"{mean:.2f}", f"{sigma:.2f}", "", ""],
    ])
    runs = [Command(" ".join(command)), Command(f"signoff sim {CROSSINGS} model --corner {FARTHEST}")]
    return save(figure, "mismatch.png"), runs


# ENG BURST

def eng_curve():
    figures = model_figures.run(corner="tt")
    eng_run.compare(model_figures.response(figures), "model bench at tt")
    runs = [Command("signoff sim signoff/goanna.toml model --corner tt"),
            Command(f"signoff sim {eng_run.CONFIG} {eng_run.BENCH} --corner {eng_run.CORNER} --samples 0")]
    return os.path.relpath(eng_run.FIGURE), runs


# MAIN

CURVES = {
    "gain": gain_curve,
    "noise": noise_curve,
    "thd": thd_curve,
    "mismatch": mismatch_curve,
    "eng": eng_curve,
}


def stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], capture_output=True, text=True)
    return f"{datetime.date.today()} at commit {commit}" + (" with uncommitted cell or bench changes"
                                                             if dirty.stdout else "")


def main():
    parser = argparse.ArgumentParser(description="datasheet curves into doc/")
    parser.add_argument("--only", choices=list(CURVES), action="append", help="this curve alone (repeatable)")
    names = parser.parse_args().only or list(CURVES)

    summary, failed = [], False
    for name in names:
        print(f"\n## {name}", flush=True)
        started = time.time()
        try:
            path, runs = CURVES[name]()
        except CurveFailed as error:
            print(f"{name}: FAILED, {error}", flush=True)
            summary.append((name, "failed", time.time() - started, str(error)))
            failed = True
            continue
        commands = "; ".join(run.text() for run in runs)
        summary.append((name, path, time.time() - started, commands))

    print(f"\n## summary, run on {stamp()}")
    for name, path, seconds, detail in summary:
        print(f"{name}: {path}, {seconds / 60:.1f} min, {detail}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
