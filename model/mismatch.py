import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# REPLICA AGAINST THE PAIR, AND THE MIRROR COPIES
# Instance names of the schematic, grouped as the Pelgrom sums need them.
REPLICA = r"XMP\d[AB]"
PAIR = r"XM[AB][AB]"
REPLICA_FOLLOWER = r"XMFR\d"
PAIR_FOLLOWER = r"XMFP\d"
REPLICA_SINK = r"XMSR\d"
PAIR_SINK = r"XMSP\d"
COPY_UPPER, COPY_LOWER = r"XMVT\d+", r"XMVB\d+"
SINK_UPPER, SINK_LOWER = r"XMKT\d+", r"XMKB\d+"
LOOP_INPUT = r"XM1[AB]"
LOOP_LOAD = r"XM3[A-T]"


def number(text):
    text = text.strip().lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def kit_coefficients(pdk_root=None):
    """A_VT (V um) and A_beta (um) of the sg13_lv devices from the kit's mismatch library."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MISMATCH
    values = dict(re.findall(r"^\.param\s+sg13g2_lv_(\w+?)\s*=\s*(\S+)", path.read_text(), re.M))
    try:
        return {
            "nmos": (float(values["nmos_delvto_mm"]), float(values["nmos_factuo_mm"])),
            "pmos": (float(values["pmos_delvto_mm"]), float(values["pmos_factuo_mm"])),
        }
    except KeyError as missing:
        raise ValueError(f"{path}: no {missing} coefficient") from None


def devices(cell_path):
    """Each MOS instance of a schematic subcircuit and of the files it includes: name -> (type, W um, L um)."""
    cell_path = Path(cell_path)
    text = cell_path.read_text()
    found = {}
    for name in re.findall(r"^\.include\s+['\"]?([^'\"\s]+)", text, re.M | re.I):
        found.update(devices(cell_path.parent / name))
    parameters = {name: number(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+[fpnumk]?)\b", "\n".join(
        line for line in text.splitlines() if line.startswith(".param")))}
    for line in text.splitlines():
        match = re.match(r"^(X\w+)\s.*?\s(sg13_lv_[np]mos)\s+w=(\S+)\s+l=(\S+)", line)
        if not match:
            continue
        width, length = (parameters[value[1:-1]] if value.startswith("{") else number(value)
                         for value in match.group(3, 4))
        found[match.group(1)] = (match.group(2)[-4:], width * 1e6, length * 1e6)
    return found


def group(found, pattern):
    members = [found[name] for name in found if re.fullmatch(pattern, name)]
    if not members:
        raise ValueError(f"no device matches {pattern}")
    if len({member[:3] for member in members}) != 1:
        raise ValueError(f"devices of {pattern} differ in type or size")
    return members


def sigma_vt(coefficients, members):
    """sigma(V_T) = A_VT / sqrt(sum of W L) of identical units in series or in parallel, in volts.

    In weak inversion identical units in series share the current equally, and so do units in parallel,
    so either way the group behaves as one device of the summed area.
    """
    kind = members[0][0]
    area = sum(width * length for _, width, length in members)
    return coefficients[kind][0] / math.sqrt(area)


def loop_offset(coefficients, loop_cell):
    """sigma(V_os) = sqrt(2 sigma_in^2 + 2 sigma_load^2).

    Input pair and load mirror both run in weak inversion at the same current, so the load's gm over the
    pair's is close to 1. The current-factor terms add under 1 % and are left out.
    """
    found = devices(loop_cell)
    return math.sqrt(2 * sigma_vt(coefficients, group(found, LOOP_INPUT)) ** 2
                     + 2 * sigma_vt(coefficients, group(found, LOOP_LOAD)) ** 2)


def copy_ratio(coefficients, core_cell, mirror_gm_over_id):
    """sigma(ln K) = (gm/ID) sqrt(sigma_copy^2 + sigma_sink^2), K = I_copy / I_sink.

    Each output is eleven self-cascoded units. In a unit the lower device sets the current and carries
    weight S_U / (S_L + S_U), the upper one S_L / (S_L + S_U). The Ib diode is common to both outputs and
    drops out of the ratio.
    """
    found = devices(core_cell)
    total = 0.0
    for upper_pattern, lower_pattern in ((COPY_UPPER, COPY_LOWER), (SINK_UPPER, SINK_LOWER)):
        upper, lower = group(found, upper_pattern), group(found, lower_pattern)
        if len(upper) != len(lower):
            raise ValueError(f"{upper_pattern} and {lower_pattern} differ in count")
        ratio_upper = upper[0][1] / upper[0][2]
        ratio_lower = lower[0][1] / lower[0][2]
        weight_lower = ratio_upper / (ratio_lower + ratio_upper)
        unit = math.hypot(weight_lower * sigma_vt(coefficients, lower[:1]),
                          (1 - weight_lower) * sigma_vt(coefficients, upper[:1]))
        total += unit ** 2 / len(lower)
    return mirror_gm_over_id * math.sqrt(total)


def replica_pair(coefficients, core_cell, sink_gain):
    """sigma(V_rp) = sqrt(sigma_replica^2 + sigma_pair^2 + 2 sigma_follower^2 + 2 (b sigma_sink)^2), in volts.

    V_rp is the replica's gate-referred offset against the pair. A sink's threshold offset moves its
    follower's current, and the follower's V_GS moves by b = (gm/ID)_sink / (gm/ID)_follower times that
    offset, which a VCTL step measures. The sinks run closer to moderate inversion than the followers.
    """
    found = devices(core_cell)
    terms = [sigma_vt(coefficients, group(found, pattern))
             for pattern in (REPLICA, PAIR, REPLICA_FOLLOWER, PAIR_FOLLOWER)]
    terms += [sink_gain * sigma_vt(coefficients, group(found, pattern)) for pattern in (REPLICA_SINK, PAIR_SINK)]
    return math.sqrt(sum(term ** 2 for term in terms))
