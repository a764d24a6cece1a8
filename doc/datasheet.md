# goanna-bridge datasheet

goanna-bridge is the band-pass and ADC-driver stage of an implantable nerve-recording (ENG) channel on IHP
SG13G2. It follows the channel's low-noise amplifier, passes 100 Hz to 5 kHz with 20 dB of gain, and drives a
1 pF ADC input. The high-pass corner is set by an on-chip PMOS pseudo-resistor of about 95 MOhm against a 20 pF
cap_cmim. A replica loop holds the resistor's gate, so its value is set by the bias current, an on-chip rppd
resistor and a mirror ratio instead of the PMOS threshold. The stage needs no trim and no external part.

## Features

- High-pass corner 80 Hz typical, 67 to 94 Hz over process, supply, temperature and the passives' corners
- Upper corner 7.6 kHz typical, 5.3 to 11.3 kHz
- Gain 19.95 dB at 1 kHz, 0.17 % THD at 200 mVpp out
- 17.8 uVrms input-referred noise over 100 Hz to 5 kHz at 50 C, worst process corner
- 6.5 uW at 1.2 V, from 1.08 to 1.32 V and 10 to 50 C
- Drawn and extracted core (replica loop, pseudo-resistor and capacitor), 33000 um2
- A model of the corner and its spread, checked against the transistors at every corner and crossing

The figures above are those of the tables below, from the extracted core, and each names its run there.

## Block diagram

```
 IBIAS ──► hp_core* ────────────── VD, VR ──► loop_ota* ──► VCTL ─┐
 VCM ───►  rppd reference, series-parallel mirror,                 │
           replica, followers, balanced resistor ◄─────────────────┘
 IN ──10k──► C_hp 20 pF ──► X ──► buffer ──► XB ──► gain_stage ──► OUT (1 pF)
                            └── balanced PMOS pair to VCM
 * drawn, extracted and simulated from the layout
```

The bias current Ib is copied into Rref (five rppd segments, 160 kOhm), which hangs from VCM. A mirror sinks
Ib/121 from a replica of four PMOS units, and loop_ota drives the followers' sinks until the replica's
drain-source voltage equals the drop across Rref. The resistor between X and VCM is two units of the same PMOS
in series, with their well on the middle node M and their gate following M, so it conducts close to
tanh(v/2U_T) and stays linear at the 20 mVpp that X carries. The buffer is a two-stage Miller follower with an
NMOS input pair, and the gain stage a non-inverting amplifier with rhigh feedback and a cap_cmim pole.

## Pins

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | 5.27 uA at 1.2 V, 37 C, tt |
| VSS | ground | 0 V | |
| IBIAS | bias input | 0.21 V at tt | takes 200 nA from a current source to VDD |
| VCM | reference input | VDD/2 | 0.22 uA from a source of at most 1 kOhm and 2.3 uVrms of noise (array 1.5 uVrms) |
| IN | signal input | VCM | 20 pF to X, driven through 10 kOhm, at most 20 mVpp for 200 mVpp out |
| OUT | signal output | VCM - 4 mV at tt | 1 pF, 200 mVpp at 0.17 % THD |

## Recommended operating conditions

| Parameter | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 10 | 37 | 50 | C |
| Bias current into IBIAS | | 200 | | nA |
| VCM | | VDD/2 | | V |
| VCM source resistance | | | 1 | kOhm |
| VCM source noise, 100 Hz to 5 kHz, single channel | | | 2.3 | uVrms |
| VCM source noise, 100 Hz to 5 kHz, array | | | 1.5 | uVrms |
| Signal source resistance | | 10 | | kOhm |
| Load on OUT | | 1 | | pF |
| Output swing for THD under 0.5 % | | | 400 | mVpp |

Every figure is taken with 200 nA into IBIAS from a current source, and f_low moves about half as much as IBIAS
(error budget of f_low). The VCM noise limits count noise beyond the source resistance's own. Referred to the
input at 0.94 (Noise and power), they take the highest noise figure to the specification's 18 uVrms. For the
single channel that is 17.86 uVrms at ff_hot_lo, with the core extracted (`make crossings` at commit 24aef65,
`doc/crossings.md`). For the array it is 17.94 uVrms on channel 0 at fast, with loop_ota extracted and the other
blocks as schematics (whole `signoff run signoff/array16.toml` at commit 786d436). The array's crossings were not
run.

## Electrical characteristics

Each binding row of the specification at the sign-off corners, from the whole `signoff run
signoff/goanna.toml` at commit 1df4ea7 (2026-12-24). The corners are tt (1.2 V, 37 C, typical passives), slow
(ss, 1.08 V, 10 C, wcs passives) and fast (ff, 1.32 V, 50 C, bcs passives), and the noise row runs at 50 C on
each process corner. In every whole-circuit figure hp_core and loop_ota are extracted from their layout, and the
buffer and gain stage are schematics with estimated wire loads; signoff calls that mix "the schematic".

| Row | Limit | Least | tt | Greatest | Netlist |
|---|---|---|---|---|---|
| High-pass corner, 3 dB below the 1 kHz gain (Hz) | 60 to 160 | 71.4 (slow) | 79.9 | 93.6 (fast) | extracted core |
| High-pass corner, hp_core.toml (Hz) | 60 to 160 | 71.4 (slow) | 79.9 | 93.6 (fast) | extracted core, buffer and gain stage in the deck |
| Share of 40 mismatch samples in 60 to 160 Hz | at least 0.95 | 1.0 | 1.0 | 1.0 | extracted core |
| Upper -3 dB corner (Hz) | 5000 to 12000 | 5335 (slow) | 7551 | 11246 (fast) | extracted core |
| Gain at 1 kHz, transient, typical (dB) | 19.8 to 20.2 | | 19.95 | | extracted core |
| Gain at 1 kHz, transient (dB) | 19.5 to 20.5 | 19.91 (fast) | 19.95 | 19.95 (tt) | extracted core |
| THD at 200 Hz, 200 mVpp out (%) | at most 1 | 0.168 (tt) | 0.168 | 0.204 (fast) | extracted core |
| Input-referred noise, 100 Hz to 5 kHz, 50 C (uVrms) | at most 18 | 14.48 (slow) | 15.88 | 17.83 (fast) | extracted core, estimated from .noise |
| Power at 1.2 V, 37 C (uW) | at most 7 | | 6.45 | | extracted core |
| Replica gate error 5 ms after a 10 us supply ramp (mV) | at most 2 | 0.011 (fast) | 0.028 | 0.059 (slow) | extracted core |
| Replica loop phase margin (deg) | at least 50 | 68.4 (slow) | 71.6 | 73.3 (fast) | extracted core |
| Follower phase margin (deg) | at least 50 | 73.2 (fast) | 101.1 | 101.1 (tt) | extracted core |
| Gain stage phase margin (deg) | at least 50 | 59.5 (slow) | 66.2 | 66.2 (tt) | extracted core |
| Model against the transistors, high-pass corner (%) | at most 10 | 0.24 (fast) | 0.29 | 0.35 (slow) | model against extracted core |

The hp_core.toml row is from the clean-clone `.ci/run` at commit 787be49, whose core and deck are unchanged
since. THD is 0.172 % at slow. At the eleven crossings of the ranges (`doc/crossings.md`) f_low spans
67.3 to 93.9 Hz, f_high 5340 to 11252 Hz, the noise at 50 C reaches 17.86 uV and every phase margin stays
above 56 deg.

The stretch rows gate nothing and are missed:

| Stretch row | Band | Figure | Status |
|---|---|---|---|
| High-pass corner | 80 to 125 Hz | 79.9 Hz at tt, 71.4 Hz at slow | missed at tt and slow |
| Every one of 40 mismatch samples | 70 to 140 Hz | lowest 65.2 Hz (slow, sample 36) | missed at slow |

f_low is placed low in its window on purpose. The pair's channel gives 1.85 times a resistor's thermal noise, and
its share of the noise grows as the square root of f_low, so the stretch band's lower edge is given up to meet
the binding noise row at fast.

![Gain against frequency](gain.png)

![THD against output amplitude](thd.png)

The gain curves are from `benches/datasheet.py` (`signoff sim benches/datasheet.toml gain_curve --corner
tt,slow,fast`), run at commit 111e9e5 and again at commit 24aef65 with the same figures. The THD curve is from the same script's `thd_curve` run at tt and fast at commit
111e9e5, whose thd bench and cells are unchanged since: 0.040 % at 50 mVpp and 0.354 % at 400 mVpp at tt, 0.048 %
and 0.475 % at fast.

## Model

The model in `model/` predicts the high-pass corner from block runs at the same corner and never reads the
pair's response at X or OUT. The model bench (the `model` command of `signoff/goanna.toml`, described in the
README) takes:

- Rref, K = I_copy / I_sink and x = V_rep / U_T from the bias loop's operating point and from copies of hp_core
  with the loop opened at that point;
- the replica's conductance at zero drain voltage, which corrects g(x) for the replica's moderate inversion
  (kappa_law, 1.04 at tt);
- the pair's gate-to-well offset against the replica's, from the followers' offset, their tracking gain and X's
  leakage (kappa_track, 0.996 at tt);
- C_X and C_hp from the drawn core with X driven and the pair off, and the buffer and gain stage as one pole.

It then computes R_eq = 2 S K Rref g(x) (V_rep / V_ref) kappa_law kappa_track and the response
(C_hp / C_X) s R_eq C_X / (1 + s R_eq C_X) A0 / (1 + j f / f_h), and reads f_low where that response falls 3 dB
below its own 1 kHz value, as the response bench reads the transistors.

### Model against the transistors

From `signoff sim signoff/goanna.toml model --corner tt,slow,fast` at commit 096ef01. f_low on the transistors is
the model bench's own AC run of the whole circuit.

| Corner | f_low, transistors (Hz) | f_low, model (Hz) | Error (%) | R_eq (MOhm) | C_X (pF) | C_hp (pF) | kappa_law | kappa_track | f_h of buffer and gain stage (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 79.87 | 80.10 | 0.29 | 94.98 | 20.41 | 20.04 | 1.040 | 0.9955 | 7367 |
| slow | 71.40 | 71.65 | 0.35 | 95.31 | 22.35 | 22.03 | 1.046 | 0.9973 | 5114 |
| fast | 93.55 | 93.32 | 0.24 | 90.71 | 18.49 | 18.04 | 1.032 | 0.9919 | 11058 |

The model bench took 108 s for the three corners run side by side on 8 cores, and 76 s for tt alone.

At the eleven crossings (`make crossings` at commit 24aef65, `doc/crossings.md`) the model lies within 0.81 % of
the transistors except at tt_bcs_cold, where it reads 97.9 Hz against 93.9 Hz, 4.2 % high. Across the crossings
f_low spans 67.3 to 93.9 Hz on the transistors and 67.1 to 97.9 Hz in the model.

At the sign-off corners the remaining error is a few tenths of a percent. It comes from the one-pole stand-in for
the buffer and gain stage, which puts the 1 kHz droop slightly off, and from C_X read with the pair held off
instead of conducting. The resistor itself agrees to about 0.5 % with the pair's admittance at X. At tt_bcs_cold
the resistor and C_X agree as well (86.8 against 87.0 MOhm, 18.2 against 18.4 pF), and the 4 % sits between X
and the buffer's output, which moves 1.042 times X in the whole circuit and 1.0005 times with X driven
(`doc/notes/model-buffer-gain-cold.md`).

### Spread and yield

Each sigma is the spread of 40 fixed-seed draws (seeds 1001 to 1040, the kit's `_mismatch` sections) of its
block in the opened loop, beside the figure that `model/mismatch.py` computes from the kit's Pelgrom
coefficients and the devices' areas. The bench stops if a draw's sigma is zero or more than 1.5 times from its
Pelgrom figure.

Same runs as above, at each corner's own supply.

| Figure | tt | slow | fast | Pelgrom (tt) |
|---|---|---|---|---|
| loop amplifier offset (mV) | 0.365 | 0.365 | 0.365 | 0.375 |
| mirror copy ratio K (%) | 1.69 | 1.89 | 1.61 | 1.60 |
| replica against the pair (mV) | 1.78 | 1.77 | 1.81 | 1.40 |
| share of sigma(f_low)/f_low: loop (%) | 0.52 | 0.41 | 0.63 | |
| share: K (%) | 1.39 | 1.59 | 1.32 | |
| share: replica against the pair (%) | 5.06 | 5.51 | 4.93 | |
| sigma(f_low)/f_low (%) | 5.28 | 5.75 | 5.14 | |
| mean f_low at 1.08 / 1.2 / 1.32 V (Hz) | 80.3 / 80.1 / 79.9 | 71.6 / 71.4 / 71.1 | 93.8 / 93.6 / 93.3 | |
| yield_pct, least over the supplies | 99.9999 | 99.67 | 100.0 | |

The Pelgrom figure of the replica against the pair weighs each sink by its measured gm/ID over its follower's
(0.55 at tt), because the sinks run closer to moderate inversion (`doc/notes/model-pelgrom-sinks.md`). The
replica against the pair, mostly the two followers and their sinks, carries almost all of the spread.

At the crossing farthest from 100 Hz (ss_wcs_hot, ss, 1.08 V, 50 C, wcs passives) the model was compared with the
40 mismatch samples of the response bench, against tolerances set before the run (`make crossings` at commit
24aef65). The model's yield counter finds all 40 samples inside 60 to 160 Hz.

| Figure | Samples | Model | Tolerance | Held |
|---|---|---|---|---|
| mean f_low (Hz) | 67.54 | 67.53 | within 3 % (0.02 %) | yes |
| sigma of f_low (Hz) | 2.67 | 3.46 | ratio 0.7 to 1.4 (1.30) | yes |

The model's sigma is 30 % above the samples'. Its Monte Carlo sigma of the replica against the pair lies 1.2 to
1.3 times above its Pelgrom figure at every corner, and 40 samples give the samples' own sigma to about 11 %.

![f_low of the 40 mismatch samples at ss_wcs_hot with the model's distribution](mismatch.png)

From `benches/datasheet.py` at commit 096ef01 (`signoff sim benches/crossings.toml response --corner ss_wcs_hot
--samples 40` and the model bench at that crossing).

### Error budget of f_low (model)

The model's own figures, at tt unless named. The passives' corners are the kit's sheet values (rppd 234 and
286 Ohm/sq, cap_cmim 0.9 and 1.1 times typical) through the model's equation, as is the bias current, and the
temperature and supply terms are model bench runs at tt.

| Term | Range | f_low change |
|---|---|---|
| Rref sheet resistance | bcs to wcs (-10 to +10 %) | +5.5 to -4.4 % |
| bias current into IBIAS | 180 to 220 nA (-10 to +10 %) | -5.0 to +5.2 % |
| C_hp area capacitance | bcs to wcs (-10 to +10 %) | +11.1 to -9.1 % |
| temperature | 10 to 50 C (against 37 C) | +4.0 to -1.9 % |
| supply | 1.08 to 1.32 V (against 1.2 V) | +0.3 to -0.3 % |
| mirror copy ratio K | one sigma | 1.4 % |
| loop amplifier offset | one sigma | 0.5 % |
| replica against the pair | one sigma | 5.1 % |
| all mismatch | one sigma | 5.3 % |

The Rref term is smaller than Rref's own spread because R_eq follows V_ref g(x), which moves as x/(e^x - 1),
0.49 of Rref at x = 1.29. The bias current enters through x alone, so f_low follows it as 1 - x/(e^x - 1), 0.51
of IBIAS. The temperature and supply terms are from the model bench at tt (`signoff sim
signoff/goanna.toml model --corner tt --at temp=10,50`, commit 096ef01, 83.3 and 78.5 Hz), and the mismatch
terms from the table above.

### Checks of the model

- The planted fault `tests/faults/model_replica_two_units.patch` takes the replica as two units. It moves the
  model's f_low to twice the transistors' and fails model_agreement with 93.9 to 97.6 % at the three corners (faults check of the whole sign-off run at commit 1df4ea7).
- With C_hp built from one unit of four (`tests/faults/chp_one_unit.patch`, netlist and drawing) the model bench
  at tt reads C_hp 5.01 pF and predicts 289.1 Hz against 287.7 Hz on the transistors (0.49 %). The model moves
  3.62 times where the extracted corner moves 3.60 times, so C_hp is read from the drawn core
  (`doc/design_review.rst`, row 21).

### ENG burst

`model/eng.py` writes a fixed-seed synthetic ENG record as the stage sees it after a 40 dB low-noise amplifier:
four bursts of about 40 triphasic spikes band-limited to 500 Hz to 5 kHz at 3 mVpp, 4 mVpp of 50 Hz and an
electrode drift of 40 mV/s, 6.5 mVpp in all over 50 ms. The model bench prints the model's gain on the bursts
and its rejection of the mains and of the drift against that gain.

Model bench at commit 096ef01:

| Corner | Burst gain (dB) | Mains rejection (dB) | Drift rejection (dB) |
|---|---|---|---|
| tt | 19.70 | 5.41 | 24.13 |
| slow | 19.53 | 4.58 | 23.07 |
| fast | 19.71 | 6.49 | 25.52 |

A high-pass near 80 Hz passes most of a 50 Hz line, so the mains must be rejected ahead of this stage or after
the ADC.

![ENG burst: input, model output and transistor output at tt](eng_burst.png)

From `benches/datasheet.py` at commit 096ef01: the model bench at tt, and a 50 ms transient of the whole circuit at
tt on the same record (`signoff sim benches/eng.toml eng --corner tt`, 4 minutes). After the first 10 ms the
transistors' output differs from the model's by 1.09 % of its rms (8.12 mV).

## Noise and power

Input-referred noise at fast and 50 C, by block, from the noise bench's post script (`signoff sim
signoff/goanna.toml noise --corner fast --at temp=50` in the whole sign-off run at commit 1df4ea7). The block
figures are ngspice's own integrals of each device and add up to about 1 % under the row's figure, which is the
trapezoid of the input-referred density over 100 Hz to 5 kHz (`doc/notes/noise-band-integration.md`). The noise
bench gives VCM only the thermal noise of its 1 kOhm source. Noise on the VCM pin reaches OUT through the gain
stage's Rf/Rg of 9.27 (through the driver's unity gain in the array), so it adds to the input-referred noise at
about 0.9 times. Against the 1 kHz gain at fast (19.91 dB, extracted core, run at commit 1df4ea7) it is 0.94.
Rf/Rg is the ratio of the schematic's rhigh values.

| Block | Noise (uVrms) |
|---|---|
| hp_core (the pair and its followers) | 16.54 |
| buffer | 4.18 |
| gain stage | 4.61 |
| loop_ota | 0.23 |
| total, the noise row | 17.83 |

![Input-referred noise density at fast and 50 C](noise.png)

The density curve is from `benches/datasheet.py` (`signoff sim benches/datasheet.toml noise noise_curve
--corner fast --at temp=50`) at commit 24aef65. Its total integrates to 17.82 uV taken as a power law between
points and to 17.83 uV as the row's trapezoid, and the 10 kOhm source adds 0.93 uV of its own.

The model's own noise at the same corner, from the block noise densities of the model bench (the pair's current
into X referred through C_hp, the buffer and gain stage referred through the high-pass), is 17.71 uVrms at fast
(core 16.65, gain stage 4.69, buffer 3.75, bias copies 0.25 and loop 0.24 uVrms), against 17.83 uVrms on the
transistors with the source's 0.93 uVrms, which the model leaves out (model bench at fast, commit 096ef01).

Supply current by block at tt (1.2 V, 37 C), each from its own source in the power bench (whole sign-off run at
commit 1df4ea7):

| Source | Current (uA) |
|---|---|
| hp_core from VDD (followers) | 0.033 |
| loop_ota from VDD | 0.050 |
| buffer from VDD | 2.384 |
| gain stage from VDD | 2.601 |
| bench current into IBIAS | 0.200 |
| VCM (the copy into Rref and the gain stage's Rg) | 0.220 |

Every bias copy is counted in the block that it biases. The VDD total is 5.269 uA and the power 6.455 uW. OUT's
DC offset from VCM is -4.1 mV at tt.

## Drawn cells

| Cell | Size (um) | Area (um2) | Picture |
|---|---|---|---|
| hp_core | 138.4 x 174.7 | 24183 | ![hp_core](hp_core.png) |
| loop_ota | 112.6 x 78.9 | 8883 | ![loop_ota](loop_ota.png) |

`layout/draw.py` (`make layout`) draws both from the kit's PCells. The replica's four units and the pair's four
units sit in one common-centroid array with dummy rows, the 45 mirror units are interdigitated with dummies, and
loop_ota's input pair is a common centroid in its own well. Both cells pass the kit's DRC and LVS in
`signoff/hp_core.toml`, which also runs the high-pass corner on their extraction. The buffer and the gain stage
are not drawn, and every figure above carries them as schematics with estimated wire loads.

## Open items

Nothing of the specification stays open: `signoff/pending` holds no row, and both configurations end SIGNOFF
PASS in the clean-clone `.ci/run`. What remains is written down here.

- The stretch rows are missed at tt and slow, by the choice of f_low explained above.
- The noise row at fast has 1 % margin (17.83 uV against 18 uV).
- The model reads 4.2 % high at tt_bcs_cold, where the buffer in the whole circuit moves 1.042 times X
  against 1.0005 times with X driven. The AC point there comes from a power-on whose last step leaves the
  buffer isolbox junction's conductance in the AC circuit; from a Newton point the model lies 0.42 % off
  (`doc/notes/model-buffer-gain-cold.md`).
- The buffer and the gain stage are not drawn, so their figures carry estimated wire loads.
- Every whole-circuit operating point comes from a 20 ms power-on transient, because gmin stepping through the
  buffer's p-well junction ends in NaN. signoff notes it on every bench, and each deck checks the point that
  every analysis used (`doc/notes/operating-point-start.md`).
