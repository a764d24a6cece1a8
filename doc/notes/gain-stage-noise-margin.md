# Gain stage noise margin

The gain stage is a two-stage Miller op-amp in a 20 dB non-inverting loop (Rf 878 kOhm, Rg 94.7 kOhm,
Cf 24 pF). Its PMOS input pair runs at 0.9 uA a side from an eighteen-unit tail into an NMOS load mirror of long
series stacks, and its second stage runs at 0.7 uA. At fast (ff, 1.32 V, 50 C, bcs passives) its share of the
channel's input-referred noise was 4.61 uVrms, with the noise row at 17.83 uVrms against 18. We want the buffer and
the gain stage together to bring the row to 17.46 uVrms, and the gain stage's part of that is about 3.7 uVrms.

Rf and Rg are kept, because a lower Rg raises the current that each channel returns to VCM, and every bias current
is kept, because the power must not rise. That leaves the flicker noise of the input pair and of the load mirror,
which falls with device area.

The project's `cells/gain_stage.spice` keeps the earlier devices, because these attempts, with the buffer's, do
not reach 17.46 uVrms (`doc/notes/noise-margin-fast.md`). The best attempt (5) was committed on a side branch as
41a5631, which is not part of the project's history, so its devices are given below in full.

## Best attempt

- The input pair is forty-two 10/4.25 um units a side (1785 um2, twice the old 900 um2) at the same current. W/L
  stays near 100, so |VGS| and the tail's VDS do not move.
- The load mirror is two stacks of twelve 4/7.5 um units a side. W/L stays that of the old single stack of six
  (8/90 against 4/45), so the mirror gate and gm/ID do not move, and the area grows fourfold (720 um2 a side).
- XRZERO grows from 147 to 196 um (about 300 to 400 kOhm). The compensation zero moves down and gives back the phase
  that the larger pair takes at fast.

The gain stage's share at fast splits as below (ngspice's own device integrals from `benches/noise_top.py`,
summed by device group, from `signoff sim signoff/goanna.toml noise --corner fast --samples 0`).

| Source | Before (uVrms) | After (uVrms) |
|---|---|---|
| input pair, both sides | 3.66 | 3.28 |
| load mirror, both sides | 1.54 | 1.27 |
| Rg | 2.22 | 2.22 |
| Rf | 0.75 | 0.75 |
| tail, bias and second stage | 0.10 | 0.25 |
| gain stage | 4.61 | 4.24 |

Of the pair's 3.66 uV before the change, about 2.86 uV is channel noise and 2.29 uV flicker. Four times the
mirror's area takes only a third off its noise power, so a good part of the mirror's share does not scale with
area. The bias diode's share grows from 0.04 to 0.23 uV, which is still small.

## Attempts

Each attempt is the tree at commit cb5ea48 with only `cells/gain_stage.spice` changed. The share and in_uvrms are
from `signoff sim signoff/goanna.toml noise --corner fast --samples 0`, the phase margins from `signoff sim
signoff/goanna.toml gain_pm --corner tt,slow,fast --samples 0 -j 2`, and power from `signoff sim
signoff/goanna.toml power --corner tt --samples 0`.

| # | Change from the design before | Gain share, fast (uVrms) | in_uvrms, fast (uVrms) | Power, tt (uW) | gain_pm tt / slow / fast (deg) | Result |
|---|---|---|---|---|---|---|
| 0 | none | 4.61 | 17.83 | 6.4546 | 66.1 / 59.5 / 63.3 | met |
| 1 | pair 60 units of 10/6 (4x area), mirror 2 x 12 units (4x area) | 4.08 | 17.70 | not run | 35.1 / 41.8 / 24.9 | gain_pm broken |
| 2 | pair 45 units of 10/3 (1.5x), mirror 2 x 12 units | 4.32 | 17.76 | not run | 62.2 / 67.7 / 54.0 | met, little gain |
| 3 | pair 60 units of 10/3 (2x, W/L 200), mirror 2 x 12 units, XRZERO 400 kOhm | 4.22 | 17.74 | 6.4565 | 63.3 / 59.4 / 55.2 | power up 1.9 nW |
| 4 | pair 60 units of 10/4.5 (3x), mirror 2 x 12 units, XRZERO 500 kOhm | 4.12 | 17.71 | not run | 55.8 / 46.9 / 49.5 | gain_pm broken |
| 5 | pair 42 units of 10/4.25 (2x, W/L 99), mirror 2 x 12 units, XRZERO 400 kOhm | 4.24 | 17.74 | 6.4546 | 63.9 / 59.8 / 55.4 | kept |

- Attempt 3 met every other row that was run (its THD run was stopped for attempt 5), but the gain stage drew 2.603
  uA instead of 2.601 uA. With W/L 200 the pair's |VGS| falls, the tail's VDS widens and its current rises through
  channel-length modulation. It also moved f_low at fast from 93.6 to 90.6 Hz and took buffer_pm at fast to 63.9
  deg. Attempt 5 keeps the area and restores W/L, which returned the power to 6.4546 uW and f_low to 93.6 Hz.
- On the old cell, the pair at 4x area alone gave 4.17 uV and gain_pm 30.7 deg at fast, while the mirror at 4x area
  alone gave 4.53 uV and 64.0 deg, with the crossing down from 296 to 233 kHz. The phase is lost in the pair.
- XRZERO at 400 kOhm took attempt 3's devices at fast from 46.4 deg (300 kOhm) to 55.2 deg.
- A single mirror stack of twelve units (L = 90 um) gave 4.52 uV but lowered the output noise more than the input
  noise, so the closed-loop response had moved, and it was not taken further.

## Rows with the kept design

Every figure below is from `signoff sim signoff/goanna.toml BENCH --corner tt,slow,fast --samples 0 -j 2` (power at
tt alone) on the tree at commit cb5ea48 with attempt 5's devices, which are exactly those of 41a5631 (only
comments differ).
The "before" figures are the README's table.

| Row | Limit | tt | slow | fast | Before (tt / slow / fast) |
|---|---|---|---|---|---|
| noise (uVrms, 50 C) | at most 18 | 15.78 | 14.36 | 17.74 | 15.88 / 14.48 / 17.83 |
| gain stage share (uVrms, 50 C) | | 4.47 | 4.69 | 4.24 | 4.61 at fast |
| power (uW) | at most 7 | 6.4546 | | | 6.4546 (rerun at cb5ea48) |
| hp_corner (Hz) | 60 to 160 | 79.9 | 71.4 | 93.6 | 79.9 / 71.4 / 93.6 |
| hf_corner (Hz) | 5000 to 12000 | 7563 | 5338 | 11289 | 7551 / 5335 / 11246 |
| gain (dB) | 19.5 to 20.5, 19.8 to 20.2 at tt | 19.96 | 19.92 | 19.91 | 19.95 / 19.91 / 19.91 |
| thd (%) | at most 1 | 0.166 | 0.172 | 0.223 | 0.168 / 0.172 / 0.204 |
| startup (mV) | at most 2 | 0.028 | 0.059 | 0.011 | 0.028 / 0.059 / 0.011 |
| loop_pm (deg) | at least 50 | 71.6 | 68.4 | 73.3 | 71.6 / 68.4 / 73.3 |
| buffer_pm (deg) | at least 50 | 89.0 | 74.3 | 65.6 | 101.1 / 78.6 / 73.2 |
| gain_pm (deg) | at least 50 | 63.9 | 59.8 | 55.4 | 66.2 / 59.5 / 63.3 |

Note that buffer_pm falls at every corner, because the larger pair loads the buffer's output with more gate
capacitance, that THD at fast rises from 0.204 to 0.223 %, and that gain_pm at fast now has 5.4 deg to spare.

## What limits the share

The 3.7 uV share is not reached in five recorded attempts. The best figure that holds every row is 4.24 uV at fast
(in_uvrms 17.74 uV). The lowest of any attempt is 4.08 uV, which leaves gain_pm at 24.9 deg.

- With every flicker term removed, the share would still be sqrt(2.86^2 + 2.35^2) = 3.70 uV from the pair's
  channel noise and Rf parallel Rg, before the mirror's own channel noise. The target therefore needs no flicker at
  all, which area cannot give.
- Area trades against phase margin. At 0.9 uA a side the pair's gm is fixed while its gate capacitance grows with
  area, so the pair's transit frequency falls towards the loop's crossing. Of the areas tried, twice the old one is the
  largest that keeps gain_pm above 50 deg at every corner, even with the zero moved down.
- The crossing cannot simply be lowered for more phase, because f_high at slow (5338 Hz against 5000 Hz) depends on
  the loop gain near 10 kHz.
- Below about 3.9 uV the pair's channel noise itself has to fall, which needs more tail current. At no power that
  current can only come from the second stage (0.7 uA), which lowers the output pole that gain_pm at fast already
  depends on.

With the buffer at 4.18 uV, the 17.46 uV target needs a gain stage share of about 2.9 uV. With the gain stage at
4.24 uV it needs the buffer at about 2.8 uV instead. Both figures take the row as 1.0075 times the quadrature sum of
the block shares, the 10 kOhm source (0.93 uV) and the loop, which reproduces 17.74 uV for attempt 5.
