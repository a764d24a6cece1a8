from pathlib import Path

CHANNELS = 16
ROOT = Path(__file__).resolve().parent.parent

# WIRE LOADS
# The shared nets run along all sixteen channels (about 2.4 mm at a 150 um pitch), the rest as in the
# single channel's top level.
SHARED_WIRES = {"VCTL": "200f", "VCMB": "250f", "IBIAS": "200f", "VD": "2f", "VR": "2f", "IBO": "2f"}
CHANNEL_WIRES = {"X": "5f", "XB": "5f", "FB": "3f", "OUT": "5f", "IBB": "2f", "IBG": "2f"}


def blocks(supply, loop_out, driver_out, ground):
    """Instance lines; supply maps bias, loop, driver and channels to their supply nets."""
    lines = [
        "* SHARED BIAS LOOP AND VCM DRIVER",
        f"XBIAS {supply['bias']} {ground} IBIAS VCMB VD VR VCTL GREP IBO hp_bias",
        f"XLOOP {supply['loop']} {ground} VR VD {loop_out} IBO loop_ota",
        f"XVCM {supply['driver']} {ground} VCM {driver_out} IBIAS vcm_driver",
        *(f"CW_{net} {net} {ground} {value}" for net, value in SHARED_WIRES.items()),
        "",
        "* CHANNELS",
    ]
    vdd = supply["channels"]
    for index in range(CHANNELS):
        n = str(index)
        lines += [
            f"XCH{n} {vdd} {ground} IBIAS VCMB VCTL IN{n} X{n} GPAIR{n} IBB{n} IBG{n} hp_channel",
            f"XBUF{n} {vdd} {ground} X{n} XB{n} XB{n} IBB{n} buffer",
            f"XGAIN{n} {vdd} {ground} XB{n} FB{n} FB{n} OUT{n} VCMB IBG{n} gain_stage",
            *(f"CW_{net}{n} {net}{n} {ground} {value}" for net, value in CHANNEL_WIRES.items()),
            "",
        ]
    return lines[:-1]


def top_level():
    inputs = " ".join(f"IN{n}" for n in range(CHANNELS))
    outputs = " ".join(f"OUT{n}" for n in range(CHANNELS))
    supply = dict.fromkeys(("bias", "loop", "driver", "channels"), "VDD")
    lines = [
        "* written by cells/array16.py",
        f".subckt goanna_array16 VDD VSS IBIAS VCM {inputs} {outputs}",
        *blocks(supply, "VCTL", "VCMB", "VSS"),
        ".ends goanna_array16",
    ]
    return "\n".join(lines) + "\n"


# The power bench reads each shared block's supply current, the loop bench breaks the loop at VCTL and
# the crosstalk bench reads the driver's output current, so the benches place the same blocks with their
# own supply nets and with the loop's and the driver's outputs apart.
def bench_blocks():
    supply = {"bias": "VDD_BIAS", "loop": "VDD_LOOP", "driver": "VDD_VCM", "channels": "VDD_CH"}
    lines = [
        "* written by cells/array16.py",
        "* the blocks of goanna_array16, the loop's output on LOOP_OUT and the driver's on VCMB_OUT",
        *blocks(supply, "LOOP_OUT", "VCMB_OUT", "0"),
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "cells/goanna_array16.spice").write_text(top_level())
    (ROOT / "benches/array16_blocks.spice").write_text(bench_blocks())
