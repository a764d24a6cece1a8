import os
import re
import sys
from collections import defaultdict

BLOCKS = {"xcore": "core", "xch": "core", "xbias": "core", "xbuf": "buffer", "xgain": "gain",
          "xloop": "loop", "xvcm": "driver"}
INSTANCE = re.compile(r"^([a-z]+?)(\d*)$")
SHARE = re.compile(r"^inoise_total_n\.(.+?) = ([-+0-9.eE]+)$")
DEVICE_TOTAL = re.compile(r"^(xdut\.\S+?)\.n(?:sg13_lv_[np]mos|r1)$")


def device_shares(lines):
    """Input-referred noise power of each device, V^2, from its integrated total."""
    shares = {}
    for line in lines:
        line = line.strip()
        if not line.startswith("inoise_total_n."):
            continue
        match = SHARE.match(line)
        if not match:
            raise ValueError(f"unreadable noise share: {line!r}")
        device = DEVICE_TOTAL.match(match.group(1))
        if device:
            shares[device.group(1)] = float(match.group(2)) ** 2
    return shares


def block_of(instance):
    """The array's channels carry an index, and the bench reads channel 0."""
    match = INSTANCE.match(instance)
    if not match or match.group(1) not in BLOCKS:
        return "other"
    if match.group(2) not in ("", "0"):
        return "other_channels"
    return BLOCKS[match.group(1)]


def block_shares(shares):
    blocks = defaultdict(float)
    for device, power in shares.items():
        blocks[block_of(device.split(".")[1])] += power
    return blocks


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_shares.txt")
    with open(path) as listing:
        shares = device_shares(listing)
    if not shares:
        raise SystemExit(f"{path}: no device noise shares")

    for block, power in sorted(block_shares(shares).items()):
        print(f"noise_{block}_uvrms = {1e6 * power ** 0.5:.4g}")

    print("largest input-referred contributors, uVrms:")
    for device, power in sorted(shares.items(), key=lambda item: -item[1])[:6]:
        print(f"  {device} {1e6 * power ** 0.5:.3f}")


if __name__ == "__main__":
    main()
