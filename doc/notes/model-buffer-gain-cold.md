# Buffer gain and f_low at tt_bcs_cold

At every corner and crossing but one the model lies within 0.81 % of the transistors. At tt_bcs_cold (tt, 1.2 V,
10 C, bcs passives) `make crossings` at commit 24aef65 gave 93.9 Hz on the transistors against the model's
97.9 Hz, and the buffer's output XB moved 1.042 times X. At commit cb5ea48 the response bench reads 94.71 Hz and
XB/X 1.0328 at the same crossing.

Neither figure belongs to the circuit. Both come from a conductance that ngspice puts into the small-signal
circuit at the buffer's SRC node and that the circuit does not have. With the operating point solved by Newton,
the follower gain is 1.00006 and f_low is 97.49 Hz, 0.42 % below the model.

## Where the conductance comes from

The buffer's input pair sits in an isolated p-well on SRC, modelled by the kit's `isolbox`. Its p-well to deep
n-well junction (`dpwdnw`, 2.61 pF at 0.72 V reverse bias) is the only junction in the deck that uses ngspice's
own diode model, because the MOS junctions are inside the PSP models.

During a transient, ngspice's diode adds the integration conductance of its capacitance (C times a0/h for the
step h) to the conductance it stores. The small-signal setup of an AC or noise analysis refreshes only the
capacitance and keeps the stored conductance. The response bench takes its point from `optran 0 0 0 10u 20m 0`, a
20 ms power-on, so the AC analysis sees the last power-on step as a resistor from SRC to VDD.

At tt_bcs_cold that resistor is 14.4 kOhm (69.6 uS, a C/g of 37 ns). At tt it is 1.6 MOhm (0.62 uS), which leaves
XB/X at 1.0007. The value follows the step history of the whole deck and has nothing to do with 10 C or the bcs
passives. A 0 V source in series with the isolbox, which changes nothing in the circuit, raises it to 306 uS.
Without the isolbox the power-on gives the Newton figures, which matches the 97.3 Hz that the crossing read
before the isolbox went into the netlist (commit 93f6d63).

## The path to XB and f_low

With 69.6 uS on SRC against 58 uS of gm in the 24 input units, the tail node stops following the input.

- SRC moves 0.451 times X instead of 0.978, so the pair carries X as a large common-mode swing.
- The load mirror turns it into a differential signal (MIRROR moves -1.43 times X), and XB moves 1.0328 times X.
- The pair's gate capacitance to its source and to its p-well no longer follows X. The buffer's input at X grows
  from 0.097 pF and 4.3 pS to 0.687 pF and 38.9 pS. The extra 0.59 pF, about 3 % of the capacitance at X,
  lowers f_low from 97.49 to 94.71 Hz.
  The gain error of the follower is flat from 100 Hz to 1 kHz and does not move f_low.

The excess at XB is carried by X, not by VCM. With the signal source off and 1 mA AC driven into VCM, X moves
0.0975 times VCM and XB still moves 1.0327 times X. The bench's 1 kOhm to VCM changes the result only because it
changes the power-on steps (0.63 uS with 1 mOhm in its place).

VCM's source impedance has a real effect of its own. VCM moves 1.33 % of X because the gain stage's Rg current
flows through the 1 kOhm, so the pair carries (1 - 0.0133) of X and f_low drops by the same share. With Newton
points, f_low is 98.77 Hz with 1 mOhm and 97.49 Hz with 1 kOhm, and 98.77 Hz times 0.9867 gives 97.46 Hz.

## Figures

All runs are at commit cb5ea48. The base decks come from
`signoff sim benches/crossings.toml response --corner tt_bcs_cold --samples 0 --out /tmp/h_cold/base` (and
`--corner tt --out /tmp/h_cold/base_tt`). Each case is `ngspice -b` on a copy of that run's
`spec/response/<corner>/run.sp` with its `cells.spice` and `spice/.spiceinit`, with the change listed. The
copies also save every node and print the ratios. "Stamp" is `@d.xdut.xbuf.xiso.xdpwdnw.dincaparea[gd]` in the
AC analysis, where gmin (1 pS) is the DC value.

| Case | Deck change | Stamp (S) | SRC/X | XB/X at 1 kHz | f_low (Hz) |
|---|---|---|---|---|---|
| bench at tt_bcs_cold | none | 69.6u | 0.451 | 1.0328 | 94.71 |
| 1 mOhm to VCM | `RCM` 1m | 0.630u | 0.968 | 1.0007 | 98.72 |
| 0 V source at the isolbox | `VISO` between SRC and `XISO` | 306u | 0.160 | 1.0509 | 93.27 |
| isolbox removed | `XISO` commented out | none | 0.978 | 1.00006 | 97.49 |
| Newton point | `.nodeset` of every node from the power-on, `optran` removed | 1p | 0.978 | 1.00006 | 97.49 |
| Newton point, 1 mOhm to VCM | as above, `RCM` 1m | 1p | 0.978 | 1.00006 | 98.77 |
| Newton point with the stamp as a part | as the Newton point, 14.38 kOhm in series with 1 F from SRC to VDD | 1p | 0.451 | 1.0328 | 94.71 |
| bench at tt | none | 0.619u | 0.965 | 1.0007 | 79.88 |

The Newton point is the power-on's point (loop error 0.204 mV and X 0.365 mV below VCM, against 0.203 mV and
0.368 mV), and ngspice converged from the guesses without any stepping. The last Newton case puts back exactly
the bench's 94.71 Hz and 1.0328 with a physical resistor, so the stamp alone accounts for the error. The buffer's
input admittance comes from a 0 V probe between X and the buffer's IN in the two Newton decks without and with the
resistor.

## Verdict

The drawn core, the buffer and the gain stage work as drawn, and the model is right at this crossing to 0.42 %.
The fault is in how the benches take their small-signal point. We would fix it as follows:

- Every AC and noise deck that contains the buffer starts Newton from settled node voltages, as the array benches
  do (`benches/array_nodeset.py`), so that the isolbox's conductance is its DC value.
- Each such deck checks the stamp on its analysis's own point and fails when
  `@d.xdut.xbuf.xiso.xdpwdnw.dincaparea[gd]` exceeds 1 nS, because a power-on fallback brings the stamp back.
- The model's `model/decks/loads.sp` takes its point from a 2 ms power-on with the same isolbox and should
  start the same way.

Until then, every AC and noise figure from a deck with the buffer carries a stamp of unknown size (0.62 uS at tt
gives 0.07 % at XB), and the crossings table should be rerun after the change.

## At the sign-off corners

The stamp is small at tt, slow and fast. Each bench below ran with `signoff sim signoff/goanna.toml BENCH --corner
X --samples 0` at commit 25f33e9 (the slow response at commit 35dd254, with the same cells), and its deck was then run again with `.nodeset` guesses from its own power-on's
end and no power-on, where ngspice converged by Newton with no stepping.

| Corner | Bench | Stamp in the bench (S) | Figure from the power-on | Figure from Newton |
|---|---|---|---|---|
| tt | response | 0.62u | f_low 79.877 Hz, gain 19.947 dB | 79.923 Hz, 19.946 dB |
| slow | response | 0.60u | f_low 71.419 Hz, gain 19.911 dB | 71.453 Hz, 19.909 dB |
| fast | response | 0.52u | f_low 93.581 Hz, gain 19.909 dB | 93.620 Hz, 19.910 dB |
| tt, 50 C | noise | 0.58u | 15.885 uVrms | 15.885 uVrms |
| slow, 50 C | noise | 2.39u | 14.481 uVrms | 14.483 uVrms |
| fast, 50 C | noise | | 17.830 uVrms | 17.830 uVrms |

So the signed-off rows move by less than 0.06 %, and the stamp matters where it grows past the pair's gm, as at
tt_bcs_cold.
