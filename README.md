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

## Results

Figures from the last whole `signoff run signoff/goanna.toml` (2026-12-23, 5 min on 8 cores), all from the
schematic netlists with estimated wire loads; no layout is extracted yet. Worst means the corner farthest from the
limit. The noise row is taken at 50 C on each process corner.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| hp_corner (Hz) | 60 to 160 | 89.5 | 78.3 | 109.6 | met |
| hp_mismatch (share of 40 in 60 to 160 Hz) | at least 0.95 | 1.0 | 1.0 | 1.0 | met |
| hf_corner (Hz) | 5000 to 12000 | 7595 | 5372 | 11303 | met |
| gain_typ (dB) | 19.8 to 20.2 | 19.94 | | | met |
| gain (dB) | 19.5 to 20.5 | 19.94 | 19.91 | 19.89 | met |
| thd (%) | at most 1 | 0.121 | 0.151 | 0.223 | met |
| noise (uVrms, 50 C) | at most 18 | 17.03 | 15.12 | 20.36 | pending at fast |
| power (uW) | at most 7 | 6.42 | | | met |
| startup (mV) | at most 2 | 0.86 | 1.61 | 0.34 | met |
| loop_pm (deg) | at least 50 | 78.7 | 77.8 | 78.1 | met |
| buffer_pm (deg) | at least 50 | 76.1 | 60.9 | 61.7 | met |
| gain_pm (deg) | at least 50 | 70.2 | 61.0 | 66.5 | met |
| model_agreement (%) | at most 10 | | | | pending, model not built |
| hp_corner_stretch (Hz), stretch | 80 to 125 | 89.5 | 78.3 | 109.6 | missed at slow |
| hp_mismatch_stretch (Hz), stretch | 70 to 140 | 83.1 to 98.5 | 72.6 to 86.6 | up to 120.3 | met |

At tt the replica loop holds the pair at 85.9 MOhm (a 0.01 Hz impedance run at X in the whole circuit), with
26.8 mV across Rref. The noise row misses at fast because the pseudo-resistor alone gives about 17.6 uVrms there
(`doc/notes/pseudo-resistor-noise.md`). Every open item, with its figure and reason, is in `signoff/pending`,
which CI prints.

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
