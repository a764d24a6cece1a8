# Simulation cost of the array benches

The array's benches first ran the way the single channel's do: a 20 ms power-on at a 10 us step
(`optran 0 0 0 10u 20m 0`), the THD transient at a 1 us step over 25 ms, the band-pass transient at
2 us and the start-up transient at 1 us. One run of each was timed at slow with
`signoff sim build/scratch/array16_stub.toml BENCH --corner slow --samples 0`, a scratch copy of
`signoff/array16.toml` in which an ideal follower stood for vcm_driver while the driver was still being
designed. The machine ran nine simulations on eight cores during these runs, so the times are upper
bounds.

| Bench | As the single channel runs it (s) | 10 ms power-on, eight runs at once (s) | Newton start, eight runs at once (s) |
|---|---|---|---|
| response | 127 | 106 (120 for each of the 40 samples) | 10 (8 to 13 for each of the 40 samples) |
| bandpass | 343 | 190 | 66 |
| thd | about 1850 (5 ms of the 25 ms transient took 345 s) | 348 | 137 |
| noise | 142 | 116 | 24 |
| power | 122 | 125 | 31 |
| startup | 1197 | 212 | 202 (its own power-on) |
| loop_pm | 244 | 202 | 23 |
| vcm_pm | | 211 | 226 (its own 20 ms power-ons) |
| crosstalk | | 89 | 11 |

The third column is from the whole `signoff run signoff/array16.toml -j 8` at commit ce2533d, with the final
vcm_driver, in which each run shared the machine with seven others. Its spec check took 1241 s. In the clean-clone
`.ci/run` at commit 6b651af the whole configuration took 1548 s (spec 1428 s, the planted fault 119 s), more
than twice its 12 minute budget. The
40 mismatch samples take 4800 s of the 9350 core-seconds that its runs add up to.

The power-on dominates every AC bench. Run alone it took 129 s of the response bench's 127 s, so the
251-point AC sweep costs a few seconds.

The last column is from the whole `signoff run signoff/array16.toml -j 8` at commit 786d436, with the Newton
start below: SIGNOFF PASS in 406 s, of which the spec check took 394 s and the planted fault 11 s. Start-up,
vcm_pm and THD, each a transient of 20 to 25 ms or a power-on, now set the time.

## Newton start

Every array bench but start-up now solves its operating point by Newton from guesses, with no power-on.
`benches/array_nodeset.py` (`make nodeset`, outside CI) runs `benches/array_settle.sp`, the idle array after
the single channel's 20 ms power-on at a 10 us step, at tt, slow and fast, and writes a `.nodeset` for every
named node into `benches/array_nodeset.spice` (the array placed as XDUT) and `benches/array_blocks_nodeset.spice`
(its blocks at the top level). Each guess picks its corner's value by the run's supply (1.08, 1.2 or 1.32 V).
The start-up bench still powers on from zero, because the power-on is what it measures, and vcm_pm, which
holds only the driver and sixteen gain stages, keeps its 20 ms power-on.
The tolerance, figure and fallback cases below ran on scratch copies of the slow response deck, made by
`signoff sim` at commits 35dd254 to 271f3e9, whose cells are the same.

- **Tolerance.** From the guesses at ngspice's 1 pA abstol Newton took 14 iterations on one channel (the
  array netlist cut down to channel 0), 586 on four channels, and did not converge in 1000 on eight or sixteen.
  Neither the default pivrel of 1e-3, nor a vntol of 10 uV, nor a gmin of 1e-13 changed that on eight channels.
  At an abstol of 10 pA it took 7 iterations on eight channels and converges on the full array, so the array
  decks run at 10 pA. On the single channel at slow, 10 pA moved THD from 0.17229 % to 0.17217 % and left the
  band-pass gain at 19.9115 dB. The settle runs stay at 1 pA: at 10 pA the 20 ms power-on at fast was still
  running after 7 minutes, against 2.3 minutes at 1 pA.
- **Figures.** Newton finds the settled point that the power-on approaches. At slow the response bench read
  f_low 72.039 Hz against 71.990 Hz after the 10 ms power-on, and gain 19.969 dB as before. The single
  channel's response deck started the same way from its own guesses read 71.453 Hz against 71.419 Hz after its
  20 ms power-on.
- **A failed Newton.** ngspice falls back on a transient operating point when Newton fails. A 10 us fallback
  from the failed Newton handed the AC analysis a point that passed the balance check but read f_low 71.05 Hz and
  gain 20.014 dB (with the abstol at 1 pA, where Newton fails), and a 10 ms power-on fallback at 10 pA was still
  running after 6 minutes when every guess was set to a quarter of the supply. The start is now
  `optran 1 0 0 100n 10u 10u`: no gmin or source stepping, and a fallback that ramps the supply over its 10 us,
  so that X is still far from VCMB. Both failures above then stopped at the check ("operating point is off",
  X 554 mV from VCMB) after 37 s. A run whose Newton fails therefore gives no figure and fails its row; the
  guesses are then rewritten with `make nodeset`.
- **Validation.** Newton converged, with no fallback, on the three corners of every bench and on all 40 CI
  draws at slow in that run at commit 786d436 (all 40 arrays good, channel corners 63.4 to 81.9 Hz), and on the
  40 held-out draws at slow (`benches/array_mismatch.py`, seed 4040) at the same commit, sample 40400040
  among them, which had stalled in its 10 ms power-on. The logs were searched for ngspice's "Transient op
  started", which only vcm_pm and start-up print. The same held on the decks of commit 271f3e9, which fell
  back on the 10 ms power-on.

## Changes before the Newton start

- **Power-on.** Every bench powered on for 10 ms at a 10 us step (`optran 0 0 0 10u 10m 0`), against the
  single channel's 20 ms. Each analysis started its operating point from the power-on's end, and the length set
  how far X had settled. With the final vcm_driver at slow the response bench read f_low 71.9903 Hz, and on
  slow sample 1 the full 20 ms read 70.8999 Hz.
- **Transient steps.** On the single channel at slow a 10 us step read THD 0.17235 % against 0.17229 % at
  1 us, the start-up error 0.0586 mV against 0.0588 mV, and the band-pass gain 19.9117 dB against
  19.9115 dB at 2 us. A 20 us step moved THD by 2 %, so the array benches use 10 us. This still holds.

## Levers that failed

- A 100 us power-on step converged on the single channel at tt but ended in NaN on the array at slow
  after 692 s.
- KLU (`.options klu`) found the matrix singular at a gate of the Ib diode during the power-on on the
  array at slow and the operating point diverged. The array runs on ngspice's default solver.
- A 10 ms power-on at 30 us from X and M at mid-rail (`.ic`) read f_low within 0.004 % at slow, but
  failed on 2 of the 43 runs of a whole configuration run (fast, and slow sample 18) with "timestep too
  small" after 834 and 750 s. The same two decks converged with the `.ic` at a 20 us step, without it at
  30 us, and with the full power-on, so the `.ic` was dropped. Shorter power-ons from it also left X further
  from its settled value (5 ms at 10 us read 71.85 Hz at slow).
- A `.ic` on every node of the single channel, taken from a settled run, made the loop drift during a
  short power-on (14 to 32 mV from balance after 1 ms).
- A 30 us step, with the ideal follower in place of the driver, read f_low within 0.01 % and converged
  on sample 18 and at fast. With the final driver (3.0 pF of compensation) it stalled in the power-on
  on six of the first eighteen runs of a whole configuration run (fast, and slow samples 1, 2, 8, 9 and 13),
  each still in the transient operating point after 400 s when the run was stopped. 20 us stalled at slow
  and fast nominal and on slow sample 4, and 15 us at slow and fast. 10 us converged on every run.
- A 5 ms power-on at 10 us read f_low 0.35 to 0.4 % low (71.74 Hz at slow, 70.64 Hz on sample 1), with or
  without X and M started at mid-rail, and saved only a tenth of the time. The first milliseconds, while
  every node moves, cost most of the power-on.
- The driver's first compensation had 30 to 34 deg of margin with the gain stages as its load. With it, one
  response run with the full power-on took about 15 minutes and a crosstalk run failed with "timestep too
  small" after 766 s, as the driver rang through the power-on (`doc/notes/vcm-driver.md`).
- A 1 ms supply ramp in the power-on (the last argument of `optran`) made it slower, not faster.

## Open

- Sample 40400040 stalled in the 10 ms power-on at 10 us that the benches used before the Newton start. Its
  cause was not traced; with the Newton start it gives its figures like every other draw.
