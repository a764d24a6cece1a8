"""Writes the array benches' Newton guesses from a settled power-on at each corner.

For tt, slow and fast it runs benches/array_settle.sp (the idle array after a 20 ms power-on) through
`signoff sim`, reads every named node's voltage, and writes benches/array_nodeset.spice for the decks
that place goanna_array16 as XDUT and benches/array_blocks_nodeset.spice for the decks that place its
blocks at the top level. Each guess picks its corner's value by the run's supply, since the three
corners run at 1.08, 1.2 and 1.32 V. A guess only starts Newton: the operating point is solved and
checked in every run.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"slow": 1.08, "tt": 1.2, "fast": 1.32}
# Nodes of the blocks benches that the array's top level does not have, and the node each one equals.
BLOCKS_ALIASES = {"vdd_bias": "vdd", "vdd_loop": "vdd", "vdd_vcm": "vdd", "vdd_ch": "vdd",
                  "loop_out": "vctl", "vcmb_out": "vcmb"}


def folder(corner):
    return ROOT / "build/nodeset" / corner


def start(corner):
    """One settle run; the three corners run at once, one thread each."""
    return subprocess.Popen(["signoff", "sim", "benches/array_settle.toml", "settle", "--corner", corner,
                             "--samples", "0", "--out", str(folder(corner))], cwd=ROOT)


def settled(corner):
    nodes = {}
    for line in (folder(corner) / "spec/settle" / corner / "nodes.txt").read_text().splitlines():
        if " = " not in line:
            continue
        name, value = (part.strip() for part in line.split(" = ", 1))
        # device-internal nodes (n.*, *#*), branch currents and the kit subcircuits' numbered terminals
        # are left to Newton: a .nodeset on a node that a deck lacks stops the run
        if name.startswith("n.") or "#" in name or "(" in name or "[" in name or "@" in name:
            continue
        if name.rsplit(".", 1)[-1].isdigit():
            continue
        nodes[name] = float(value)
    if not nodes:
        sys.exit(f"no node voltages in the settle run at {corner}")
    return nodes


def guess(values):
    """The corner's value, chosen by the supply halfway between two corners'."""
    slow, tt, fast = (f"{values[c]:.6f}" for c in ("slow", "tt", "fast"))
    low = (CORNERS["slow"] + CORNERS["tt"]) / 2
    high = (CORNERS["tt"] + CORNERS["fast"]) / 2
    return f"{{vdd < {low:g} ? {slow} : vdd > {high:g} ? {fast} : {tt}}}"


def write(path, names, title):
    lines = [f"* written by benches/array_nodeset.py: {title}",
             "* Newton guesses from the idle array after a 20 ms power-on at slow (1.08 V), tt (1.2 V) and",
             "* fast (1.32 V), each chosen by the run's supply"]
    lines += [f".nodeset v({name})={guess(values)}" for name, values in names]
    path.write_text("\n".join(lines) + "\n")


def main():
    jobs = {corner: start(corner) for corner in CORNERS}
    for corner, job in jobs.items():
        if job.wait() != 0:
            sys.exit(f"the settle run at {corner} failed")
    runs = {corner: settled(corner) for corner in CORNERS}
    common = sorted(set.intersection(*(set(nodes) for nodes in runs.values())))
    table = {name: {c: runs[c][name] for c in CORNERS} for name in common}
    write(ROOT / "benches/array_nodeset.spice", table.items(), "goanna_array16 placed as XDUT")
    blocks = {}
    for name, values in table.items():
        if name.startswith("xdut."):
            blocks[name[len("xdut."):]] = values
        elif name not in blocks:
            blocks[name] = values
    for alias, node in BLOCKS_ALIASES.items():
        blocks[alias] = table[f"xdut.{node}"] if f"xdut.{node}" in table else table[node]
    write(ROOT / "benches/array_blocks_nodeset.spice", sorted(blocks.items()),
          "the blocks of goanna_array16 placed at the top level")


if __name__ == "__main__":
    main()
