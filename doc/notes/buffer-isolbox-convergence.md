# Buffer isolbox and the operating point

The buffer's NMOS input pair sits in an isolated p-well tied to its tail node SRC, and the well's isolbox is in
`cells/buffer.spice` as `XISO SRC VDD VSS isolbox l=45u w=80u`. The deep n-well is on VDD and the substrate on
VSS, so the netlist is the circuit as it would be drawn. Every operating point of the benches is now found by a
power-on transient from zero, because gmin stepping through the isolbox can end in NaN.

## Size

The isolbox's l and w are the outer edges of its NWell ring, and the isolated p-well inside is 2.1 um smaller
each way. We sized it for the pair array drawn in the style of loop_ota's pair, with the 24 units in four rows
of six and a dummy row above and below.

| Item | x (um) | y (um) |
|---|---|---|
| 6 x 6 units of 5.68 x 10.36 um, 1.0 um gaps in x and 2.2 um gaps in y | 39.08 | 73.16 |
| gate contact heads of the outer rows | | 0.86 |
| SRC tap ring and its 1.0 um margin, both sides | 2.72 | 2.72 |
| tap to NWell ring, 0.4 um each side | 0.8 | 0.8 |
| NWell ring, 1.05 um each side | 2.1 | 2.1 |
| total | 44.7 | 79.64 |

That is rounded up to 45 x 80 um. The p-well junction is then 3342 um2, about 2.6 pF at its 0.70 V of reverse
bias by the kit's junction parameters, from SRC to VDD.

## Junction bias and leakage

We read the junction from op-only copies of the response decks of the runs below, with a 0 V source in series
with XISO.

| Corner | VDD (V) | SRC (V) | VDD - SRC (V) | Current from VDD into SRC |
|---|---|---|---|---|
| tt, 37 C | 1.20 | 0.505 | 0.695 | 4.18 pA |
| slow, 10 C | 1.08 | 0.384 | 0.696 | 4.18 pA |
| fast, 50 C | 1.32 | 0.612 | 0.708 | 4.26 pA |

The junction is reverse-biased by about 0.7 V at every corner. Almost all of the 4.2 pA is ngspice's gmin of
1 pS across each of the six junctions of the p-well model. With gmin set to 1e-18 the same deck at fast gives
10 fA. Either figure is a few ppm of the 1.8 uA tail, and it reaches both halves of the pair alike.

## Failures met and their fix

With the start that the benches then used (`optran 0 1 1 100n 10u 0`, gmin stepping from zero),
the isolbox made five of the 17 runs at tt and slow give no figure: buffer_pm at tt, and response, bandpass, thd
and power at slow (that pass was stopped before fast). Dynamic gmin stepping, true gmin stepping and source
stepping failed, the node voltages went to NaN, and ngspice's own transient op from that state stopped on "Transient op failed, timestep too small". That error voids the run before the deck's own reset and power-on can act. The outcome turns on
small changes: with l=46u the same start converged everywhere except gain_pm at slow, where the deck's power-on
gave a balanced point.

We replaced XISO in op-only copies of the failing decks, still with stepping from zero.

| XISO replaced by | Deck | Operating point |
|---|---|---|
| a 2.6 pF capacitor | buffer_pm, tt | converges |
| the deep n-well to substrate part (ddnwpsub) alone | buffer_pm, tt | converges |
| the p-well to deep n-well part (dpwdnw) alone | buffer_pm, tt and response, slow | NaN, as with the whole isolbox |
| dpwdnw without the series resistances | buffer_pm, tt | NaN |
| dpwdnw without the breakdown terms (bv, ibv, nbv, tcv) | buffer_pm, tt, response, slow and power, slow | gmin stepping converges |

The breakdown of the two forward diodes sits at 9.7 V with nbv=0.1, one decade per 6 mV. The circuit never
comes near it, so we take it that a stepping iterate drives SRC far below VSS and the breakdown current overflows. We did not
trace the iterate itself.

The kit's model is not ours to change, so the benches now start differently. Each deck sets
`optran 0 0 0 10u 20m 0`, which finds every operating point by a 20 ms power-on transient from zero with no
Newton pass and no stepping (`operating-point-start.md`). Each operating point costs 10 to 30 s more, and the
figures move in the fourth digit against those from stepping (f_low at tt 79.88 Hz against 79.92 Hz).

## Runs

Every run is `signoff sim signoff/goanna.toml BENCH --corner C --samples 0` with the isolbox and the 20 ms
power-on (2026-12-24). The figures before are those of the README, without the isolbox.

| Row | Before tt | slow | fast | After tt | slow | fast |
|---|---|---|---|---|---|---|
| hp_corner (Hz) | 79.9 | 71.5 | 93.6 | 79.88 | 71.42 | 93.58 |
| hf_corner (Hz) | 7552 | 5335 | 11248 | 7551 | 5335 | 11246 |
| gain (dB) | 19.95 | 19.91 | 19.91 | 19.95 | 19.91 | 19.91 |
| thd (%) | 0.168 | 0.199 | 0.204 | 0.168 | 0.172 | 0.204 |
| noise (uVrms, 50 C) | 15.64 | 14.27 | 17.53 | 15.64 | 14.27 | 17.53 |
| power (uW) | 6.45 | | | 6.45 | 5.73 | 7.16 |
| startup (mV) | 0.028 | 0.058 | 0.011 | 0.028 | 0.059 | 0.011 |
| loop_pm (deg) | 71.6 | 68.4 | 73.3 | 71.6 | 68.4 | 73.3 |
| buffer_pm (deg) | 102.5 | 90.6 | 73.9 | 101.1 | 78.6 | 73.2 |
| gain_pm (deg) | 67.5 | 62.5 | 64.2 | 66.2 | 59.5 | 63.3 |

- The junction's capacitance on SRC costs 12 deg of buffer_pm at slow and 0.7 deg at fast.
- gain_pm falls by 1 to 3 deg with the isolbox. Deck copies of gain_pm without XISO give 67.49 deg at tt and
  62.46 deg at slow. The buffer drives the gain stage's input, so its output impedance is part of that loop.
- thd at slow moved with the bench change and not with the isolbox. A copy of the thd deck at slow without XISO
  gives 0.1723 %. The old figure came from a transient that started from an unsettled fallback
  (`operating-point-start.md`).
- The power row is held at tt only. At fast a copy of the power deck without XISO gives the same 7.163 uW.

## Mismatch

The 200 samples at slow and at fast are recorded in `doc/crossings.md`.
