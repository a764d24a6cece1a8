# Buffer input on NMOS for low gate tunnelling

The buffer is a two-stage Miller follower with an NMOS input pair. The pair has twelve 10/5 um units a side at
75 nA each. It sits in an isolated p-well (the kit's isolbox) tied to its tail node SRC, so its gate-to-body
capacitance follows X. A PMOS mirror of 2 by 2 units of 10/10 um a side loads the pair, and a small PMOS
(2.2/5 um) with an NMOS sink forms the second stage. The bias comes from the 100 nA that hp_core sinks at IB,
copied once into a self-cascoded NMOS diode that feeds the 1.8 uA tail and the 0.4 uA sink. Compensation is
rppd Rz of 487 um (248 kOhm typical) in series with 29.4 pF of cap_cmim, drawn as four plates in one instance
XCC.

## Why the input moved to NMOS

At fast the former PMOS pair (25 units of 10/4 um a side) put 266 pA of gross gate current on X, while the
net current was only 6.5 pA. Most of the gross current was overlap tunnelling, which scales with gate width
and hardly with |VGS|:

| Component into IN, former pair, fast | pA |
|---|---|
| source overlap (igsov) | 102 |
| drain overlap (igdov) | 130 |
| channel, both ends (igcs, igcd) | 34 |

Its shot noise, turned into voltage by the 80 MOhm node, gave most of the buffer's 9.14 uVrms. We weighed
the levers on unit devices at ff and 50 C:

- Holding the IN drain at the gate removes only the drain overlap, so a PMOS pair keeps about 135 pA.
- A smaller PMOS pair trades gate shot noise against flicker. From the fast shares we estimate that the best
  split still leaves about 6 uVrms.
- The sg13_lv NMOS runs at |VGS| of 0.02 to 0.16 V at tens of nA in every process corner. There its source
  overlap tunnelling is a hundredth of a PMOS unit's per um of width, its channel tunnelling a fifth to a
  twelfth, and its drain overlap about a fifth. Its input-referred flicker is 0.4 times a PMOS unit's of the
  same size and its thermal coefficient is 1.0 against 1.85.

A bootstrapped cascode to hold the NMOS drain at the gate has no room at fs and 1.08 V, where the pair
already runs at 0.12 V drain-source (50 C). The drain instead sits at the load's diode voltage, 0.25 V above
the gate at fast and near it at slow.

## Results

Noise shares in uVrms at the 50 C cases, from the noise bench through a scratch configuration with these
corners (sign-off sim, schematic, 2026-12-24). The former cell's shares come from the same deck run directly
in ngspice with the sign-off models and options (schematic, 2026-12-24).

| Case | Total | Core | Buffer | Gain | Loop | Former buffer |
|---|---|---|---|---|---|---|
| ff, 1.32 V, bcs (fast) | 18.60 | 17.57 | 4.06 | 4.45 | 0.25 | 9.14 |
| tt, 1.2 V, wcs | 14.84 | 13.47 | 3.82 | 4.82 | 0.18 | 5.55 |
| tt, 1.2 V, bcs | 18.40 | 17.38 | 3.91 | 4.51 | 0.28 | 6.18 |
| ss, 1.08 V, bcs | 18.35 | 17.31 | 3.93 | 4.55 | 0.29 | 5.13 |
| ff, 1.08 V, bcs | 18.60 | 17.58 | 4.00 | 4.47 | 0.28 | 8.61 |
| sf, 1.08 V | 16.35 | 15.17 | 3.84 | 4.64 | 0.20 | 6.51 |
| sf, 1.32 V | 16.31 | 15.16 | 3.77 | 4.61 | 0.19 | 6.77 |
| fs, 1.08 V | 16.49 | 15.27 | 3.96 | 4.69 | 0.27 | 5.27 |
| fs, 1.32 V | 16.45 | 15.25 | 3.88 | 4.68 | 0.25 | 5.35 |

At fast the buffer's share now splits into the load mirror (2.5 uVrms), the pair's thermal noise (2.1 with
its correlated gate term), the pair's flicker (1.7), gate shot noise (1.5), the bias chain (0.7) and XM6 (0.5).

Gate current into IN and the DC offset of X from VCM, from operating points of the whole circuit (schematic,
2026-12-24). The offset includes the core's own part, which is what remains with the new cell.

| Corner | Gross (pA) | Net (pA) | X offset (mV) | Former gross | Former net | Former X offset |
|---|---|---|---|---|---|---|
| tt | 2.4 | 1.7 | -0.37 | 70.8 | 27.3 | 2.18 |
| slow | 0.8 | 0.8 | -0.18 | 21.7 | 16.1 | 1.31 |
| fast | 10.5 | -2.5 | -0.20 | 266 | 6.5 | 0.18 |
| tt, 1.2 V, wcs, 50 C | 2.4 | 1.6 | -0.37 | 74.0 | 25.7 | 2.20 |
| ff, 1.08 V, bcs, 50 C | 6.2 | 2.6 | -0.67 | 225 | 45.6 | 3.21 |
| sf, 1.08 V, 50 C | 1.3 | 1.1 | -0.26 | 118 | 45.8 | 3.84 |
| fs, 1.08 V, 50 C | 3.5 | 3.1 | -0.87 | 40.6 | 19.7 | 1.11 |

Rows of the whole sign-off run on the models configuration (schematic, 2026-12-24), against the former cell:

| Row | tt | slow | fast | Former tt, slow, fast |
|---|---|---|---|---|
| buffer_pm (deg) | 101.5 | 72.7 | 72.7 | 76.1, 60.9, 61.7 |
| thd (%) | 0.184 | 0.189 | 0.226 | 0.121, 0.151, 0.223 |
| f_high (Hz) | 7561 | 5347 | 11274 | 7595, 5372, 11303 |
| f_low (Hz) | 88.47 | 77.92 | 106.90 | 89.52, 78.34, 109.6 |
| gain (dB) | 19.95 | 19.92 | 19.90 | 19.94, 19.91, 19.89 |
| gain_pm (deg) | 66.5 | 57.2 | 63.4 | 70.2, 61.0, 66.5 |
| power (uW) | 6.42 | | | 6.42 |

The buffer draws 2.375, 2.472 and 2.398 uA at tt, slow and fast, against 2.388, 2.487 and 2.415 uA before.
buffer_pm stays at 67.7 deg or more at every crossing of process, supply, temperature and passives that we
ran (seventeen cases, buffer loop bench deck run directly, schematic, 2026-12-24).

## Side effects

- f_low falls by 1.2 % at tt, 0.5 % at slow and 2.5 % at fast. The capacitance on X fell by 26 to 29 fF, but
  the former pair's tunnelling current also acted as a conductance of 0.15 nS (tt) to 0.34 nS (fast) beside
  the 80 MOhm resistor (0.01 Hz admittance of X in the whole circuit). The replica loop setting was made
  with that conductance in place.
- THD at OUT rose at tt. XB carries the same distortion as X in both cells, so the buffer adds none. The
  figure depends on the DC position of X by about 0.025 % per mV. With the new cell and 29 pA forced into X
  it reads 0.123 %, and with 29 pA drawn out 0.245 % (THD deck at tt). The former leakage offset of +2.2 mV
  happened to sit on the favourable side.
- gain_pm fell by 3 to 4 deg at each corner, because the gain stage's loop includes the buffer's output
  impedance at XB. It does not depend on Cc (56.2 to 57.2 deg at slow for 23 to 29 pF).

## Attempts

Shares at fast in uVrms (total, core, buffer, gain, loop), from the noise bench deck run directly with the
sign-off models and options (schematic, 2026-12-24), unless the row says otherwise.

| Attempt | Shares at fast | Outcome |
|---|---|---|
| Former cell, PMOS pair 25 x 10/4 | 20.36, 17.61, 9.14, 4.47, 0.30 | gross gate current 266 pA |
| NMOS pair 25 x 10/4, PMOS load 2 x 5/10, plain NMOS copies | 18.81, 17.59, 4.83, 4.48, 0.35 | 2.75 uA, copies 15 % high |
| Self-cascoded copies, load 2 x 2 of 10/10, XM6 two 9/10 in series | 18.67, 17.60, 4.23, 4.48, 0.40 | buffer_pm -12 deg at slow |
| Load 1 x 2 of 10/10 | 18.64, 17.59, 4.14, 4.47, 0.28 | pair at 0.075 V drain-source at slow |
| Pair 10 x 10/10 a side | 18.81, 17.58, 4.88, 4.45, 0.46 | channel tunnelling 18 pA |
| Pair 20 x 10/5 a side | 18.66, 17.59, 4.22, 4.47, 0.31 | kept |
| Bias chain at gm/ID near 11 to 14 | 18.61, 17.59, 4.01, 4.47, 0.32 | bias share 1.7 to 0.9 |
| XM6 2.2/5, Rz 550 um, no isolbox | 18.63, 17.59, 4.08, 4.47, 0.33 | buffer_pm 77.5, 61.9, 69.3 deg |
| Isolbox on SRC | same | buffer_pm 43.6 deg at slow |
| XM6 10/1 or 10/2.5, Rz 250 to 400 um | 18.65, 17.58, 4.24 to 4.34, 4.44, 0.42 to 0.50 | 2.9 to 3.5 mV systematic offset |
| Pair 12 x 10/5, Cc 29.4 pF, Rz 487 um (final) | 18.60, 17.57, 4.06, 4.45, 0.25 | sign-off sim, 2026-12-24 |

## Failures met on the way

- Plain 1/10 NMOS copies ran 15 % high, because the tail sits at 0.4 to 0.6 V and the diode at 0.2 V. Every
  NMOS unit is now self-cascoded with a 10/1 device, as in hp_core.
- A second-stage PMOS of 180 um2 put about 2 pF on STAGE1. With Cc much larger than both node
  capacitances, the output pole fell to gm6 over their sum, near 250 kHz, and buffer_pm went negative. XM6
  is now 2.2/5 um at the load's current density, so STAGE1 also sits at MIRROR.
- The isolbox adds about 2 pF on SRC. Above the mirror pole the pair acts single-sided and that capacitance
  costs about 18 deg at slow. Raising Cc from 16.5 to 29.4 pF lowers the crossing and widens the band of Rz
  that holds the margin. 1/gm6 stays within 198 to 215 kOhm over the corners, so the band is set by the
  rppd corner spread of 222 to 273 kOhm.
- With a single 10/10 load unit a side the whole circuit settled at slow with the replica loop 108 mV off
  balance, and the bench stopped. That variant was dropped. The final cell converged in every bench of the
  sign-off run and in every crossing run.
- The former 105 um Miller plate broke the kit's MIM area limit (see the note on the MIM area limit).

The notes on gate leakage into X and on the buffer loop margin at slow describe the former PMOS cell.
