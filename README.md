# goanna-bridge

goanna-bridge is the band-pass and ADC-driver stage of an implantable nerve-recording (ENG) channel on IHP SG13G2.
It follows the channel's low-noise amplifier, passes 100 Hz to 5 kHz with 20 dB of gain, and drives a 1 pF ADC
input from 1.08 to 1.32 V over 10 to 50 C. The high-pass corner comes from an on-chip MOS pseudo-resistor of about
80 MOhm against a 20 pF cap_cmim. A replica loop holds the resistor's gate, so its value follows an on-chip rppd
resistor and a mirror ratio instead of the PMOS threshold.

```
 IBIAS ──► hp_core ─────────────── VD, VR ──► loop_ota ──► VCTL ─┐
 VCM ───►  rppd reference, series-parallel mirror,                │
           replica, followers, balanced resistor ◄────────────────┘
 IN ──10k──► C_hp 20 pF ──► X ──► buffer ──► XB ──► gain_stage ──► OUT (1 pF)
                            └── balanced PMOS pair to VCM (80 MOhm)
```

## How it works

The bench current Ib (200 nA) is copied 1:1 into the rppd resistor Rref, which hangs from VCM, so the reference
node VR sits one thermal voltage below VCM. A series-parallel NMOS mirror (eleven units in parallel against eleven
in series) sinks Ib/121 from a replica of four PMOS units, and loop_ota drives the gate of the followers' current
sinks until the replica's drain VD equals VR. The replica's gate GREP and the resistor's gate GPAIR come from
matched NMOS followers, so both sit at the same gate-to-well voltage. The resistor is a balanced pair of PMOS units
in series (X to M, M to VCM) with their well on the middle node M and their gate following M, which makes it
conduct close to tanh(v/2UT) and keeps THD low at the 20 mVpp that X carries.

| Block | File | Ports |
|---|---|---|
| hp_core | `cells/hp_core.spice` | VDD VSS IBIAS VCM IN X VD VR VCTL GREP GPAIR IB_OTA IB_BUF IB_GAIN |
| loop_ota | `cells/loop_ota.spice` | VDD VSS INP INN OUT IB |
| buffer | `cells/buffer.spice` | VDD VSS IN INN OUT IB |
| gain_stage | `cells/gain_stage.spice` | VDD VSS IN INN FB OUT VCM IB |
| top level | `cells/goanna_bridge.spice` | VDD VSS IBIAS VCM IN OUT |

The buffer's INN and the gain stage's INN and FB are ports so that the loop benches can break each loop at the
amplifier's inverting input; the top level ties them. GREP and GPAIR are ports for the start-up bench.

RESULTS_PLACEHOLDER

## Set-up on a fresh machine

The machine needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the project's
sign-off tool `signoff` on the PATH. Only a `signoff` verdict of SIGNOFF PASS means signed off; SIGNOFF OPEN means
that every failing item is on the list in `signoff/pending`.

Main job, the whole circuit at typical with every bench printing its figures:

    python3 -m pip install numpy scipy && make typical

Tests, the pytest suite and then the whole sign-off run on `signoff/goanna.toml`:

    python3 -m pip install numpy scipy pytest matplotlib && make check

`make sim BENCH=thd CORNER=slow` runs one bench at one corner, and `make tables` rebuilds the gm/ID tables in
`gmid/tables/` from ngspice sweeps of the kit.
