import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def bench_deck(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text()


def control_block(deck):
    return deck[deck.index(".control"):deck.index(".endc") + len(".endc")]


def run_figures(folder, name, netlist, timeout):
    """Runs a deck in ngspice and returns its exit code and the figures it printed as name = number."""
    (folder / f"{name}.sp").write_text(netlist)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=timeout)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", run.stdout, re.M))
    return run.returncode, {key: float(value) for key, value in figures.items()}
