import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")


def run(config="signoff/goanna.toml", corner="tt"):
    """The model bench at one corner through signoff sim; returns every figure that it printed."""
    command = ["signoff", "sim", config, "model", "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.model" / "spec" / "model" / corner / "command.log"
    figures = {}
    if log.exists():
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    if "fc_error_pct" not in figures:
        raise SystemExit(f"{' '.join(command)} gave no model figures: {result.stdout.strip()[-400:]}")
    return figures


def response(figures):
    """The model's whole response at the corner that printed these figures, as a callable of frequency."""
    from model import equations

    def stage(frequency):
        return equations.response(frequency, 1e6 * figures["r_eq_pred_mohm"], 1e-12 * figures["c_x_pf"],
                                  1e-12 * figures["c_hp_pf"], 10 ** (figures["chain_gain_db"] / 20),
                                  figures["f_high_chain_hz"])
    return stage
