#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np
from scipy.interpolate import CubicSpline

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from model import rawfile  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", 37.0),
    "slow": ("mos_ss", 10.0),
    "fast": ("mos_ff", 50.0),
}
DEVICES = {"sg13_lv_nmos": 1.0, "sg13_lv_pmos": -1.0}
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 5.0, 10.0)
WIDTH_UM = 5.0
VDS_V = (0.3, 0.6)
VGS_STOP_V = 1.2
VGS_STEP_V = 0.005
VDS_STEP_V = 0.01
FLICKER_HZ = 1000.0
DIFFUSION_UM = 0.34
MAX_JOBS = 2

COLUMNS = (
    "l_um", "w_um", "vds", "vgs", "id_a", "gm_over_id", "id_per_w_over_l", "gm_s", "gds_s",
    "gm_over_gds", "vn_flicker_1k_v_per_rthz_um", "vn_1k_v_per_rthz",
)


class SweepError(ValueError):
    pass


# ARITHMETIC

def gm_over_id(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise SweepError(f"gate voltage and current must be 1-D of one length, got {vgs.shape} and {current.shape}")
    if len(vgs) < 4:
        raise SweepError(f"sweep has {len(vgs)} points, at least 4 are needed")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise SweepError("sweep contains non-finite values")
    if np.any(np.diff(vgs) <= 0):
        raise SweepError("gate voltage must rise strictly along the sweep")
    if np.any(current <= 0):
        raise SweepError("drain current must be nonzero at every point")
    return CubicSpline(vgs, np.log(current))(vgs, 1)


def input_noise(flicker_at_1hz, white, gm, frequency=FLICKER_HZ):
    # the PSP flicker exponent (ef) is 1 in both lv models
    flicker = np.sqrt(np.asarray(flicker_at_1hz, dtype=float) / frequency) / gm
    total = np.sqrt(np.asarray(flicker_at_1hz, dtype=float) / frequency + np.asarray(white, dtype=float)) / gm
    return flicker, total


# RAW FILES

def read_dc_sweeps(path, expected_vds):
    return dc_sweeps(path, rawfile.read(path), expected_vds)


def dc_sweeps(path, plots, expected_vds):
    if len(plots) != len(expected_vds):
        raise SweepError(f"{path}: {len(plots)} plots, expected {len(expected_vds)}")
    sweeps = []
    for plot, vds in zip(plots, expected_vds):
        if not plot.name.startswith("DC transfer"):
            raise SweepError(f"{path}: plot {plot.name!r} is not a DC sweep")
        for name in ("v(v-sweep)", "v(drain)", "i(vsense)"):
            if name not in plot:
                raise SweepError(f"{path}: vector {name} missing")
        if not np.allclose(np.abs(plot["v(drain)"]), vds, atol=1e-9):
            raise SweepError(f"{path}: drain not held at {vds} V")
        sweeps.append((np.abs(plot["v(v-sweep)"]), np.abs(plot["i(vsense)"])))
    return sweeps


def device_vector(path, plot, parameter):
    names = [name for name in plot.vectors if name.endswith(f"[{parameter}])") or name.endswith(f"[{parameter}]")]
    if len(names) != 1:
        raise SweepError(f"{path}: expected one vector for {parameter}, found {names}")
    return np.abs(plot[names[0]])


# DECKS

def vgs_grid():
    count = int(round(VGS_STOP_V / VGS_STEP_V))
    return np.arange(count + 1) * VGS_STEP_V


def write_deck(folder, template, device, corner, length_um, vds):
    section, temperature = CORNERS[corner]
    sign = DEVICES[device]
    tag = f"{device}_{corner}_l{length_um:g}_vds{vds:g}"
    deck = template.substitute(
        device=device,
        corner=corner,
        pdk_root=os.environ["PDK_ROOT"],
        section=section,
        temperature=f"{temperature:g}",
        length_um=f"{length_um:g}",
        width_um=f"{WIDTH_UM:g}",
        junction_area=f"{WIDTH_UM * DIFFUSION_UM:.4g}",
        junction_perimeter=f"{2 * (WIDTH_UM + DIFFUSION_UM):.4g}",
        vds_v=f"{vds:g}",
        vds=f"{sign * vds:g}",
        vds_low=f"{sign * (vds - VDS_STEP_V):g}",
        vds_high=f"{sign * (vds + VDS_STEP_V):g}",
        vgs_start="0",
        vgs_stop=f"{sign * VGS_STOP_V:g}",
        vgs_step=f"{sign * VGS_STEP_V:g}",
        tag=tag,
    )
    for suffix in ("_dc.raw", ".log"):
        (folder / f"{tag}{suffix}").unlink(missing_ok=True)
    (folder / f"{tag}.sp").write_text(deck)
    return tag


def write_spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, tag):
    with open(folder / f"{tag}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{tag}.log").read_text(errors="replace")
    problems = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or problems:
        raise SweepError(f"ngspice failed on {tag} (exit {result.returncode}): {problems[:3]}")
    return tag


# TABLES

def table_rows(folder, tag, length_um, vds):
    vgs_values = vgs_grid()
    path = folder / f"{tag}_dc.raw"
    plots = rawfile.read(path)
    sweeps = dc_sweeps(path, plots, (vds, vds - VDS_STEP_V, vds + VDS_STEP_V))
    plot = plots[0]
    (vgs, current), (_, current_low), (_, current_high) = sweeps
    if len(vgs) != len(vgs_values) or not np.allclose(vgs, vgs_values, atol=1e-9):
        raise SweepError(f"{tag}: gate sweep does not match the grid")

    ratio = gm_over_id(vgs, current)
    gm = ratio * current
    gds = (current_high - current_low) / (2 * VDS_STEP_V)
    flicker, total = input_noise(device_vector(path, plot, "sfl"), device_vector(path, plot, "sid"), gm)
    area_um2 = WIDTH_UM * length_um

    return np.column_stack([
        np.full_like(vgs, length_um), np.full_like(vgs, WIDTH_UM), np.full_like(vgs, vds), vgs, current,
        ratio, current * length_um / WIDTH_UM, gm, gds, gm / gds,
        flicker * np.sqrt(area_um2), total,
    ])


def write_table(path, device, corner, rows):
    section, temperature = CORNERS[corner]
    with open(path, "w") as stream:
        stream.write("# generated by gmid/build_tables.py, do not edit\n")
        stream.write(f"# {device}, {corner} ({section}, {temperature:g} C), VSB 0, "
                     f"magnitudes of VGS, VDS and ID, flicker noise input-referred and scaled to 1 um2\n")
        stream.write(",".join(COLUMNS) + "\n")
        for row in rows:
            stream.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Build gm/ID tables for the sg13_lv devices.")
    parser.add_argument("--work", default="build/gmid", help="work folder, relative to the repository root")
    parser.add_argument("--tables", default="gmid/tables", help="output folder, relative to the repository root")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow"], choices=sorted(CORNERS))
    parser.add_argument("--devices", nargs="+", default=sorted(DEVICES), choices=sorted(DEVICES))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    folder = REPO / arguments.work
    tables = REPO / arguments.tables
    folder.mkdir(parents=True, exist_ok=True)
    tables.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    template = Template((REPO / "gmid/sweep.sp").read_text())
    start = time.monotonic()

    # SIMULATE
    runs = []
    for device in arguments.devices:
        for corner in arguments.corners:
            for length_um in LENGTHS_UM:
                for vds in VDS_V:
                    tag = write_deck(folder, template, device, corner, length_um, vds)
                    runs.append((device, corner, length_um, vds, tag))
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(lambda run: run_deck(folder, run[-1]), runs))

    # TABULATE
    for device in arguments.devices:
        for corner in arguments.corners:
            rows = [table_rows(folder, tag, length_um, vds)
                    for run_device, run_corner, length_um, vds, tag in runs
                    if (run_device, run_corner) == (device, corner)]
            path = tables / f"{device}_{corner}.csv"
            write_table(path, device, corner, np.vstack(rows))
            print(f"wrote {path}")

    print(f"{len(runs)} ngspice runs, {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
