# Operating point at every mismatch draw

Every operating point of the benches is now a 20 ms power-on from zero, and every analysis is checked on the
operating point that it used. Before this, `signoff sim signoff/goanna.toml response --corner slow --samples 40
--seed 1000` on the extracted core gave a figure for 38 of 40 samples.

## What failed

- Sample 10000020 found no operating point at all. The plain Newton pass, dynamic and true gmin stepping,
  source stepping and the 30 ms transient fallback all failed, the last with "timestep too small; trouble with
  node vcm", and every node was NaN.
- Sample 10000013 converged, 1.15 mV from loop balance, and the old 1 mV balance check refused it. That is a
  legitimate draw of loop_ota's offset (see the limit below).

## Cause

We reran sample 10000020's deck by hand with the ngspice `optran` settings changed one at a time.

| Start (`optran`) | Result |
|---|---|
| plain Newton, then the 30 ms transient | transient fails after 95 s, all nodes NaN |
| plain Newton, gmin, source, 30 ms transient (the old setting) | the same |
| gmin and source stepping only, no plain Newton | gmin stepping converges at once, f_low 69.552 Hz, 11.5 s |
| 30 ms transient from zero only | converges, f_low 69.552 Hz, 53 s |
| 30 ms transient from zero, 100 us or 1 ms step | transient fails after about 190 s |

So the failed plain Newton pass leaves a state from which every later method fails. During that pass the
kit's r3_cmc resistors warn that V(i,c) exceeds vmax, and ngspice reports a singular matrix at the nodes between
the Rref segments. The stepping methods and the transient fallback start from the state it left, not from zero.

With the plain Newton pass skipped, 36 of the same 40 slow draws converged by gmin stepping. Samples 10000013, 15,
27 and 39 still failed gmin and source stepping, and ngspice's 10 us transient fallback ended 100 to 106 mV from
balance. A 30 ms fallback after the failed stepping ended 1.383 mV from balance for sample 13, against 1.152 mV
from a fresh power-on (gmin stepping had found 1.1525 mV in the first run), so that fallback also starts where
stepping stopped and is not settled after 30 ms. A `reset` of the circuit before the power-on restored a clean
start and gave 1.15244 mV.

ngspice also solves the operating point again for each analysis, and a failed stepping changes the path of the
next one. The power bench at tt found its operating point by source stepping, but its transient's own
operating point failed stepping and took the 10 us fallback, so the 3 to 4 ms average read 6.511 uW and an output
offset of -91.7 mV instead of 6.455 uW and -4.1 mV. The old check had passed, because it read only the first
operating point. A `reset` before the transient did not make the second solution repeat the first. The thd
bench at slow had the same fault: its transient started from the 30 ms fallback after failed stepping and read
0.199 % THD, where the same transient from a checked operating point reads 0.172 %.

## A first fix that did not hold

We first skipped the plain Newton pass (`optran 0 1 1 100n 10u 0`), checked each analysis's own operating
point, and on a miss reset the circuit and powered it on from zero for 30 ms. That gave a figure for all 200
slow samples with seed 2026 on the buffer without its isolbox (33 of them needed the power-on). With the
isolbox back in the buffer, gmin and source stepping fail at the slow corner itself, and the failed operating
point prints an ngspice error. signoff voids a run on any ngspice error, so a deck cannot recover from a failed
first try.

## Fix

- Every operating point is `optran 0 0 0 10u 20m 0`, a 20 ms transient from zero with every source at its value
  and no Newton pass or stepping before it. The start-up bench keeps ngspice's default, because its sources
  start at zero.
- A reset restores ngspice's default start, so the loop benches set the power-on again after theirs.
- Each analysis runs with `keepopinfo`, and its own operating point is checked: the operating point plot of an
  AC or noise analysis, and the first point of a transient. The check fails closed.
- 20 ms is taken from the settling of X, the slowest node. At slow with the isolbox, X sat 1.18, 0.28, 0.197 and
  0.1875 mV below VCM after 5, 10, 15 and 30 ms, and f_low read 71.14, 71.39, 71.417 and 71.419 Hz, so X settles
  with about 2.2 ms and 20 ms leaves it within 1 uV. A step of 100 us or 1 ms made the power-on fail.
- The balance limit is 3 mV. loop_ota's input offset is 0.38 mV sigma by the kit's Pelgrom figures (input pair
  2 x 75 um2 PMOS a side at 2.2 mV um, 0.25 mV; load mirror 20 x 20 um2 NMOS a side at 3.9 mV um, 0.28 mV), and
  200 samples at slow gave 0.34 mV sigma for VD - VR. Every wrong state seen sat 25 mV or more off. The check also
  asks 10 to 100 mV across Rref, X within 20 mV of VCM, and VCTL at least 0.1 V inside the rails.
