import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import eng, equations, mismatch, rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
TOP = ROOT / "cells" / "goanna_bridge.spice"
CORE_CELL = ROOT / "cells" / "hp_core.spice"
LOOP_CELL = ROOT / "cells" / "loop_ota.spice"

SUPPLIES = (1.08, 1.2, 1.32)  # the specification's supply range
SEEDS = tuple(range(1001, 1041))  # Monte Carlo draws, apart from the sign-off samples
WORKERS = 4  # ngspice runs at a time, one thread each
UNITS = 4  # S, replica units in parallel
STEP = 1e-3  # VD and X either side of VCM for the central difference, V
GATE_STEP = 1e-3  # replica gate step for the slope factor, V
IB_STEP = 1.01  # Ib step for the mirror's gm/ID
R_SIG = 10e3  # the benches' source resistance
CAP_HZ = 100.0  # C_X and C_hp are read here
PELGROM_FACTOR = 1.5  # a Monte Carlo sigma further than this from its Pelgrom figure stops the bench
LOOP_OFFSET_LIMIT = 3e-3  # eight sigma of loop_ota's Pelgrom offset, as the benches' balance check
COPIES = ("xsink", "xunit", "xfol", "xslope", "xstep", "xsinkstep")  # hp_core instances of the opened loop

# nets of the nominal run that the draws leave out
NOMINAL_ONLY = ("slope_", "step_", "sinkstep_", "xslope.", "xstep.", "xsinkstep.")


class SimulationError(RuntimeError):
    pass


# RUNS

def mismatch_header(text, seed):
    """The kit's plain sections swapped for their _mismatch twins, with this draw's seed."""
    swapped, count = re.subn(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+\w+?)(?<!_mismatch)$",
                             r"\1_mismatch", text, flags=re.M | re.I)
    if count != 4:
        raise SimulationError(f"mismatch header: swapped {count} sections, expected 4")
    swapped, count = re.subn(r"\bseed=\d+", f"seed={seed}", swapped)
    if count != 1:
        raise SimulationError("mismatch header: no seed option to set")
    return swapped


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header).read_text()
        self.netlist = Path(netlist).resolve()

    def run(self, deck, name, parameters, header=None, nodeset=""):
        """Runs one deck in its own folder and returns that folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header or self.header)
        (folder / "nodeset.spice").write_text(nodeset or "* no starting values\n")
        for link, target in (("cells.spice", self.netlist), ("top.spice", TOP)):
            path = folder / link
            if path.is_symlink() or path.exists():
                path.unlink()
            path.symlink_to(target)
        lines = [".param " + " ".join(f"{key}={value!r}" for key, value in parameters.items())]
        lines += [f".csparam {key}={{{key}}}" for key in parameters]
        (folder / "params.spice").write_text("\n".join(lines) + "\n")
        (folder / "deck.sp").write_text((DECKS / deck).read_text())
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if status.returncode != 0:
            raise SimulationError(f"{deck} in {folder} stopped with status {status.returncode}")
        return folder


def read(folder, raw, point=0):
    plot = rawfile.read(Path(folder) / raw)[-1]
    return plot if point is None else {name: vector[point] for name, vector in plot.vectors.items()}


# BLOCK FIGURES

def operating_point(folder):
    values = read(folder, "bias.raw")
    return {name: float(values[f"v({name})"].real) for name in ("vcm", "vr", "vd", "vctl", "grep", "gpair")}


def block_figures(folder, nominal=True):
    """Currents, conductances and offsets of the opened bias loop."""
    plot = read(folder, "blocks.raw", point=None)
    figures = {
        "i_sink": -plot["i(vvd)"][0],
        "i_copy": -plot["i(vvr)"][0],
        "g_replica": (plot["i(vau)"][1] - plot["i(vau)"][0]) / (2 * STEP),
        "g_pair": -(plot["i(vxu)"][2] - plot["i(vxu)"][0]) / (2 * STEP),
        "loop_offset": plot["v(inn)"][0] - plot["v(vrl)"][0],
        "follower_offset": plot["v(gpairf)"][0] - plot["v(grepf)"][0],
    }
    if nominal:
        replica_up = (plot["i(vas)"][1] - plot["i(vas)"][0]) / (2 * STEP)
        figures["slope"] = GATE_STEP / math.log(figures["g_replica"] / replica_up)
        figures["tracking_gain"] = (plot["v(step_grep)"][0] - plot["v(grepf)"][0]) / GATE_STEP
        figures["mirror_gm_over_id"] = math.log(IB_STEP) / (plot["v(step_ib)"][0] - plot["v(ibf)"][0])
        figures["sink_gain"] = -(plot["v(sinkstep_grep)"][0] - plot["v(grepf)"][0]) / GATE_STEP
    figures = {name: float(np.real(value)) for name, value in figures.items()}
    for name in ("i_sink", "i_copy", "g_replica", "g_pair"):
        if not figures[name] > 0:
            raise SimulationError(f"{folder}: {name} is {figures[name]:.4g}, not positive")

    # The sweep moves only the units' VD and X, so every other figure must hold over its four points.
    for name in ("v(inn)", "v(gpairf)", "i(vvd)", "i(vvr)"):
        values = plot[name].real
        if np.ptp(values) > 1e-3 * abs(values).max() + 2e-5 * name.startswith("v"):
            raise SimulationError(f"{folder}: {name} moves over the sweep, so a point did not converge")
    if abs(figures["loop_offset"]) > LOOP_OFFSET_LIMIT:
        raise SimulationError(f"{folder}: loop offset {1e3 * figures['loop_offset']:.3g} mV")
    return figures


def node_voltages(folder, raw):
    plot = read(folder, raw, point=0)
    voltages = {}
    for name, value in plot.items():
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if match and match.group(1) != "v-sweep":
            voltages[match.group(1)] = float(value.real)
    return voltages


def nodeset(voltages):
    return "".join(f".nodeset v({node})={value!r}\n" for node, value in voltages.items())


def opened_hints(folder):
    """Starting values for the opened loop from the closed loop's operating point.

    Every copy of hp_core in the opened loop runs at nearly the bias loop's point, and the amplifier's
    inverting input sits on VD.
    """
    voltages = node_voltages(folder, "bias_nodes.raw")
    hints = {"inn": voltages["vd"], "out": voltages["vctl"]}
    for node, value in voltages.items():
        if node.startswith("xcore."):
            for copy in COPIES:
                hints[copy + node[len("xcore"):]] = value
        elif node.startswith("xloop."):
            hints[node] = value
    return nodeset(hints)


def draw_hints(folder):
    """Starting values for the draws from the nominal run's first point."""
    voltages = node_voltages(folder, "blocks.raw")
    return nodeset({node: value for node, value in voltages.items() if not node.startswith(NOMINAL_ONLY)})


def load_figures(folder):
    """C_X, C_hp, the buffer and gain stage as one pole, and the DC current of X's loads."""
    plot = read(folder, "chain.raw", point=None)
    frequency = plot["frequency"].real
    x = plot["v(x)"] - plot["v(vcm)"]
    omega = 2 * np.pi * frequency
    c_x = np.interp(CAP_HZ, frequency, (-plot["i(vx)"] / x).imag / omega)
    c_hp = np.interp(CAP_HZ, frequency, (plot["v(in)"] / (1j * omega * R_SIG * (plot["v(x)"] - plot["v(in)"]))).real)
    chain = np.abs(plot["v(out)"] / plot["v(x)"])
    gain = float(np.interp(math.log(20.0), np.log(frequency), chain))
    f_high = equations.upper_corner(frequency, chain, reference_hz=20.0)
    leak = float(read(folder, "loads_op.raw")["i(vx)"].real)
    return {"c_x": float(c_x), "c_hp": float(c_hp), "chain_gain": gain, "f_high_chain": f_high, "x_leak": leak}


def noise_by_block(folder, raw, scale=None):
    """Output noise density of each block from the device totals, which must add up to the whole."""
    plot = read(folder, raw, point=None)
    device = re.compile(r"^onoise_n\.(\S+?)\.n(?:sg13_\w+?mos|r1)$")
    resistor = re.compile(r"^onoise_(r\.\S+|r[a-z0-9_]+?)$")
    blocks = {}
    for name in plot.vectors:
        match = device.match(name) or (resistor.match(name) if not name.endswith(("_thermal", "_1overf")) else None)
        if not match:
            continue
        path = match.group(1)
        block = path.split(".")[1] if path.startswith("r.") else path.split(".")[0]
        blocks[block] = blocks.get(block, 0) + plot.vectors[name].real ** 2
    total = plot["onoise_spectrum"].real ** 2
    if not np.allclose(sum(blocks.values()), total, rtol=0.01):
        raise SimulationError(f"{folder}/{raw}: device noise does not add up to the total")
    if scale is not None:
        blocks = {block: power * scale(plot) ** 2 for block, power in blocks.items()}
    return plot["frequency"].real, {block: np.sqrt(power) for block, power in blocks.items()}


# MODEL

def predict(op, blocks, loads, temp_c):
    """R_eq and f_low from one supply's block runs."""
    ut = equations.thermal_voltage(temp_c)
    v_ref = op["vcm"] - op["vr"]
    v_rep = op["vcm"] - op["vd"]
    x = v_rep / ut
    copy_ratio = blocks["i_copy"] / blocks["i_sink"]
    r_ref = v_ref / blocks["i_copy"]
    ideal = equations.r_eq_ideal(UNITS, copy_ratio, r_ref, x) * v_rep / v_ref
    law = equations.law_correction(blocks["g_replica"], blocks["i_sink"], v_rep, x)
    r_law = ideal * law

    # X's DC offset is the leakage of its loads through R_eq, and M sits halfway.
    x_offset = loads["x_leak"] * r_law
    offset = equations.gate_offset(blocks["follower_offset"], blocks["tracking_gain"], x_offset)
    tracking = equations.tracking_correction(offset, blocks["slope"])
    r_eq = r_law * tracking
    f_low = equations.model_corner(r_eq, loads["c_x"], loads["c_hp"], loads["chain_gain"], loads["f_high_chain"])
    return {"ut": ut, "x": x, "v_ref": v_ref, "v_rep": v_rep, "copy_ratio": copy_ratio, "r_ref": r_ref,
            "r_ideal": ideal, "law": law, "tracking": tracking, "gate_offset": offset, "r_eq": r_eq,
            "f_low": f_low}


def spread(draws, prediction, slope):
    """Monte Carlo sigmas and their shares of sigma(f_low) / f_low through the model's sensitivities."""
    offsets = np.array([draw["loop_offset"] for draw in draws])
    copies = np.log([draw["i_copy"] for draw in draws])
    sinks = np.log([draw["i_sink"] for draw in draws])
    ratio = np.array([2 * UNITS * draw["g_pair"] / draw["g_replica"] for draw in draws])
    replica_pair = np.array([draw["follower_offset"] for draw in draws]) - slope * np.log(ratio)

    loop_share = equations.loop_sensitivity(prediction["x"], prediction["ut"]) * np.std(offsets, ddof=1)
    copy_share = np.std(equations.copy_sensitivity(prediction["x"]) * copies - sinks, ddof=1)
    pair_share = np.std(replica_pair, ddof=1) / slope
    return {
        "sigma_loop": float(np.std(offsets, ddof=1)),
        "sigma_k": float(np.std(copies - sinks, ddof=1)),
        "sigma_rp": float(np.std(replica_pair, ddof=1)),
        "share_loop": float(loop_share),
        "share_k": float(copy_share),
        "share_rp": float(pair_share),
        "sigma_f_low": float(math.sqrt(loop_share ** 2 + copy_share ** 2 + pair_share ** 2)),
    }


def input_noise(core_noise, chain_noise, prediction, loads):
    """The model's input-referred noise by block, uVrms over 100 Hz to 5 kHz."""
    frequency, currents = core_noise
    chain_frequency, voltages = chain_noise
    if not np.allclose(frequency, chain_frequency):
        raise SimulationError("core and chain noise are on different frequencies")
    names = {"xcore": "core", "xloop": "loop", "xbuf": "buffer", "xgain": "gain"}
    shares = {}
    for block, density in currents.items():
        referred, _ = equations.input_noise(frequency, density, 0, prediction["r_eq"], loads["c_x"], loads["c_hp"])
        shares[names.get(block, "bench")] = equations.band_rms(frequency, referred) ** 2
    for block, density in voltages.items():
        _, referred = equations.input_noise(frequency, 0, density, prediction["r_eq"], loads["c_x"], loads["c_hp"])
        name = names.get(block, "bench")
        name = "bias" if name in ("core", "loop") else name
        shares[name] = shares.get(name, 0) + equations.band_rms(frequency, referred) ** 2
    return {name: 1e6 * math.sqrt(power) for name, power in shares.items()}


# BENCH

def supply_name(supply):
    return f"{supply:.2f}".replace(".", "v")


def main():
    try:
        corner_supply = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        runner = Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"model bench: {missing} is not set; run it through signoff")
    supplies = sorted(set(SUPPLIES) | {corner_supply})

    def noise_flag(supply):
        return 1 if supply == corner_supply else 0

    with ThreadPoolExecutor(WORKERS) as pool:
        # CLOSED LOOP AND THE WHOLE CIRCUIT
        bias = {supply: pool.submit(runner.run, "bias.sp", f"bias_{supply_name(supply)}",
                                    {"supply": supply, "with_noise": noise_flag(supply)})
                for supply in supplies}
        whole = pool.submit(runner.run, "response.sp", "response", {"supply": corner_supply})
        ops = {supply: operating_point(future.result()) for supply, future in bias.items()}

        # LOADS AND THE OPENED LOOP AT EACH SUPPLY
        def parameters(supply, nominal=1):
            op = ops[supply]
            return {"supply": supply, "nominal": nominal, "with_noise": noise_flag(supply), "step": STEP,
                    "vcm_op": op["vcm"], "vr_op": op["vr"], "vd_op": op["vd"], "vctl_op": op["vctl"],
                    "grep_op": op["grep"]}

        loads = {supply: pool.submit(runner.run, "loads.sp", f"loads_{supply_name(supply)}", parameters(supply))
                 for supply in supplies}
        nominal = {supply: pool.submit(runner.run, "blocks.sp", f"blocks_{supply_name(supply)}", parameters(supply),
                                       nodeset=opened_hints(bias[supply].result()))
                   for supply in supplies}

        # DRAWS AT THE CORNER'S SUPPLY
        hints = draw_hints(nominal[corner_supply].result())
        draws = [pool.submit(runner.run, "blocks.sp", f"draw_{seed}", parameters(corner_supply, nominal=0),
                             header=mismatch_header(runner.header, seed), nodeset=hints)
                 for seed in SEEDS]

        blocks = {supply: block_figures(future.result()) for supply, future in nominal.items()}
        loaded = {supply: load_figures(future.result()) for supply, future in loads.items()}
        draw_figures = [block_figures(future.result(), nominal=False) for future in draws]
        response_folder = whole.result()

    # PREDICTION AND AGREEMENT
    predictions = {supply: predict(ops[supply], blocks[supply], loaded[supply], temp_c) for supply in supplies}
    own = predictions[corner_supply]
    plot = read(response_folder, "response.raw", point=None)
    simulated = equations.corner(plot["frequency"].real, np.abs(plot["v(out)"]))
    error = equations.fc_error_pct(own["f_low"], simulated)

    # SPREAD, PELGROM AND YIELD
    sigmas = spread(draw_figures, own, blocks[corner_supply]["slope"])
    coefficients = mismatch.kit_coefficients()
    pelgrom = {
        "sigma_loop": mismatch.loop_offset(coefficients, LOOP_CELL),
        "sigma_k": mismatch.copy_ratio(coefficients, CORE_CELL, blocks[corner_supply]["mirror_gm_over_id"]),
        "sigma_rp": mismatch.replica_pair(coefficients, CORE_CELL, blocks[corner_supply]["sink_gain"]),
    }
    yields = {supply: equations.normal_share(prediction["f_low"], sigmas["sigma_f_low"] * prediction["f_low"])
              for supply, prediction in predictions.items()}

    # NOISE
    core_noise = noise_by_block(runner.folder / f"bias_{supply_name(corner_supply)}", "core_noise.raw")
    chain_noise = noise_by_block(runner.folder / f"loads_{supply_name(corner_supply)}", "chain_noise.raw",
                                 scale=lambda noise: noise["inoise_spectrum"].real / noise["onoise_spectrum"].real)
    noise = input_noise(core_noise, chain_noise, own, loaded[corner_supply])

    # FIGURES
    load = loaded[corner_supply]
    figures = {
        "f_low_pred_hz": own["f_low"],
        "f_low_sim_hz": simulated,
        "fc_error_pct": error,
        "r_eq_pred_mohm": own["r_eq"] / 1e6,
        "c_x_pf": load["c_x"] * 1e12,
        "c_hp_pf": load["c_hp"] * 1e12,
        "sigma_f_low_pct": 100 * sigmas["sigma_f_low"],
        "yield_pct": 100 * min(yields.values()),
        "r_ref_kohm": own["r_ref"] / 1e3,
        "k_copy": own["copy_ratio"],
        "x_replica": own["x"],
        "g_x": equations.g(own["x"]),
        "r_eq_ideal_mohm": own["r_ideal"] / 1e6,
        "law_correction": own["law"],
        "tracking_correction": own["tracking"],
        "gate_offset_mv": 1e3 * own["gate_offset"],
        "tracking_gain": blocks[corner_supply]["tracking_gain"],
        "sink_gain": blocks[corner_supply]["sink_gain"],
        "mirror_gm_over_id": blocks[corner_supply]["mirror_gm_over_id"],
        "slope_mv": 1e3 * blocks[corner_supply]["slope"],
        "x_leak_pa": 1e12 * load["x_leak"],
        "chain_gain_db": 20 * math.log10(load["chain_gain"]),
        "f_high_chain_hz": load["f_high_chain"],
        "sigma_loop_mv": 1e3 * sigmas["sigma_loop"],
        "sigma_loop_pelgrom_mv": 1e3 * pelgrom["sigma_loop"],
        "sigma_k_pct": 100 * sigmas["sigma_k"],
        "sigma_k_pelgrom_pct": 100 * pelgrom["sigma_k"],
        "sigma_rp_mv": 1e3 * sigmas["sigma_rp"],
        "sigma_rp_pelgrom_mv": 1e3 * pelgrom["sigma_rp"],
        "share_loop_pct": 100 * sigmas["share_loop"],
        "share_k_pct": 100 * sigmas["share_k"],
        "share_rp_pct": 100 * sigmas["share_rp"],
    }
    for supply in supplies:
        figures[f"f_low_pred_{supply_name(supply)}_hz"] = predictions[supply]["f_low"]
        figures[f"yield_{supply_name(supply)}_pct"] = 100 * yields[supply]
    figures.update(eng.burst_figures(lambda frequency: equations.response(
        frequency, own["r_eq"], load["c_x"], load["c_hp"], load["chain_gain"], load["f_high_chain"])))
    figures["noise_model_uvrms"] = math.sqrt(sum(value ** 2 for value in noise.values()))
    for block, value in sorted(noise.items()):
        figures[f"noise_model_{block}_uvrms"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # MONTE CARLO AGAINST PELGROM
    failed = False
    for name, figure in pelgrom.items():
        ratio = sigmas[name] / figure
        if not sigmas[name] > 0 or not 1 / PELGROM_FACTOR <= ratio <= PELGROM_FACTOR:
            print(f"model bench: {name} from {len(SEEDS)} draws is {ratio:.3g} times its Pelgrom figure",
                  file=sys.stderr)
            failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rawfile.RawFileError, ValueError, KeyError) as problem:
        raise SystemExit(f"model bench: {problem}")
