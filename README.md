# goanna-bridge

goanna-bridge is the band-pass and ADC-driver stage of an implantable nerve-recording (ENG) channel on IHP SG13G2.
It follows the channel's low-noise amplifier, passes 100 Hz to 5 kHz with 20 dB of gain, and drives a 1 pF ADC
input from 1.08 to 1.32 V over 10 to 50 C. The high-pass corner comes from an on-chip MOS pseudo-resistor of about
90 MOhm against a 20 pF cap_cmim. A replica loop holds the resistor's gate, so its value follows an on-chip rppd
resistor and a mirror ratio instead of the PMOS threshold.

```
 IBIAS ──► hp_core* ────────────── VD, VR ──► loop_ota* ──► VCTL ─┐
 VCM ───►  rppd reference, series-parallel mirror,                 │
           replica, followers, balanced resistor ◄─────────────────┘
 IN ──10k──► C_hp 20 pF ──► X ──► buffer ──► XB ──► gain_stage ──► OUT (1 pF)
                            └── balanced PMOS pair to VCM
 * drawn, extracted and simulated from the layout
```

## How it works

The bench current Ib (200 nA) is copied into the rppd resistor Rref (five segments, 161 kOhm), which hangs from
VCM, so the reference node VR sits 34 mV below VCM at tt (x = 1.29 thermal voltages). A series-parallel NMOS
mirror (eleven units in parallel against eleven in series) sinks Ib/121 from a replica of four PMOS units, and
loop_ota drives the gate of the followers' current sinks until the replica's drain VD equals VR. The replica's
gate GREP and the resistor's gate GPAIR come from matched NMOS followers, so both sit at the same gate-to-well
voltage. The resistor is a balanced pair of PMOS units in series (X to M, M to VCM) with their well on the middle
node M and their gate following M, which makes it conduct close to tanh(v/2UT) and keeps THD low at the 20 mVpp
that X carries.

With g(x) = (1 - e^-x)/x the resistor is R_eq = 2 S K Rref g(x), where S = 4 replica units and K = 121. It follows
Rref as Rref^0.50 at x = 1.29. Every mirror is built from one unit, a 1/1 um NMOS over a 0.5/10 um NMOS on the same
gate, and every copy is a whole number of units. That unit keeps the copy error flat within 0.3 % over the process
corners, which removed most of the transistor corner's share of the f_low spread
(`doc/notes/bias-copy-corner-term.md`).

| Block | File | Ports |
|---|---|---|
| hp_core | `cells/hp_core.spice` | VDD VSS IBIAS VCM IN X VD VR VCTL GREP GPAIR IB_OTA IB_BUF IB_GAIN |
| loop_ota | `cells/loop_ota.spice` | VDD VSS INP INN OUT IB |
| buffer | `cells/buffer.spice` | VDD VSS IN INN OUT IB |
| gain_stage | `cells/gain_stage.spice` | VDD VSS IN INN FB OUT VCM IB |
| top level | `cells/goanna_bridge.spice` | VDD VSS IBIAS VCM IN OUT |

The buffer's INN and the gain stage's INN and FB are ports so that the loop benches can break each loop at the
amplifier's inverting input; the top level ties them. GREP and GPAIR are ports for the start-up bench.

## Drawn core

`layout/draw.py` (gdstk) draws hp_core and loop_ota from kit PCells that `layout/devices.py` writes one at a time
into a device library. The four replica units and the four pair units sit in one array of three wells
(VCM, M, VCM) with dummy rows, the 45 mirror units are interdigitated by column with dummies, and loop_ota's input
pair is a common centroid in its own well. Every port is labelled on metal in the top cell. `make layout` writes
`build/gds/hp_core.gds` and `build/gds/loop_ota.gds`.

| Cell | Size (um) | Area (um2) | Picture |
|---|---|---|---|
| hp_core | 138.4 x 174.7 | 24183 | `doc/hp_core.png` |
| loop_ota | 112.6 x 78.9 | 8883 | `doc/loop_ota.png` |

`signoff/hp_core.toml` (kind analog) runs the kit's DRC, LVS and a capacitance extraction on both cells, and
holds the high-pass corner on the extracted core. `signoff/goanna.toml` gives both cells their layout keys, so
every whole-circuit bench there simulates the extracted hp_core and loop_ota with the buffer and gain stage on
their schematics. `layout/rule_check.py` (`make rules`) measures LU.b and the wide-line spacing rules on both
cells apart from the kit's deck.

RESULTS_PLACEHOLDER

## Set-up on a fresh machine

The machine needs ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), and the project's sign-off tool `signoff` on the PATH. Only a `signoff` verdict of SIGNOFF PASS
means signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`. Every Python
step runs in a virtual environment that make builds under `build/venv`, because a system Python may refuse pip.

Main job, the whole circuit at typical with every bench printing its figures:

    make typical

Tests, the pytest suite, the drawn core and its own rule check, and then the whole sign-off run on every
configuration in `signoff/`:

    make check

`make sim BENCH=thd CORNER=slow` runs one bench at one corner, `make crossings` runs each block's shortest bench
at the crossings and rewrites `doc/crossings.md`, and `make tables` rebuilds the gm/ID tables in `gmid/tables/`
from ngspice sweeps of the kit.
