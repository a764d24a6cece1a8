# Simulation cost of the array benches

The array's benches first ran the way the single channel's do: a 20 ms power-on at a 10 us step
(`optran 0 0 0 10u 20m 0`), the THD transient at a 1 us step over 25 ms, the band-pass transient at
2 us and the start-up transient at 1 us. We timed one run of each at slow with
`signoff sim build/scratch/array16_stub.toml BENCH --corner slow --samples 0`, a scratch copy of
`signoff/array16.toml` in which an ideal follower stood for vcm_driver while the driver was still being
designed. The machine ran nine simulations on eight cores during these runs, so the times are upper
bounds.

| Bench | As the single channel runs it (s) | Final, eight runs at once (s) |
|---|---|---|
| response | 127 | 106 (120 for each of the 40 samples) |
| bandpass | 343 | 190 |
| thd | about 1850 (5 ms of the 25 ms transient took 345 s) | 348 |
| noise | 142 | 116 |
| power | 122 | 125 |
| startup | 1197 | 212 |
| loop_pm | 244 | 202 |
| vcm_pm | | 211 |
| crosstalk | | 89 |

The final column is from the whole `signoff run signoff/array16.toml -j 8` at commit ce2533d, with the final
vcm_driver, in which each run shared the machine with seven others. Its spec check took 1241 s. In the clean-clone
`.ci/run` at commit 6b651af the whole configuration took 1548 s (spec 1428 s, the planted fault 119 s), more
than twice its 12 minute budget. The
40 mismatch samples take 4800 s of the 9350 core-seconds that its runs add up to.

The power-on dominates every AC bench. Run alone it took 129 s of the response bench's 127 s, so the
251-point AC sweep costs a few seconds.

## Changes

- **Power-on.** Every bench powers on for 10 ms at a 10 us step (`optran 0 0 0 10u 10m 0`), against the
  single channel's 20 ms. Each analysis starts its operating point from the power-on's end, and the length sets
  how far X has settled. With the final vcm_driver at slow the response bench read f_low 71.9903 Hz, and on
  slow sample 1 the full 20 ms read 70.8999 Hz.
- **Transient steps.** On the single channel at slow a 10 us step read THD 0.17235 % against 0.17229 % at
  1 us, the start-up error 0.0586 mV against 0.0588 mV, and the band-pass gain 19.9117 dB against
  19.9115 dB at 2 us. A 20 us step moved THD by 2 %, so the array benches use 10 us.

## Levers that failed

- A 100 us power-on step converged on the single channel at tt but ended in NaN on the array at slow
  after 692 s.
- KLU (`.options klu`) found the matrix singular at a gate of the Ib diode during the power-on on the
  array at slow and the operating point diverged. The array runs on ngspice's default solver.
- A 10 ms power-on at 30 us from X and M at mid-rail (`.ic`) read f_low within 0.004 % at slow, but
  failed on 2 of the 43 runs of a whole configuration run (fast, and slow sample 18) with "timestep too
  small" after 834 and 750 s. The same two decks converged with the `.ic` at a 20 us step, without it at
  30 us, and with the full power-on. We dropped the `.ic`. Shorter power-ons from it also left X further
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
- `.nodeset` starts were not tried on the array. A Newton start must converge on 40 CI draws and 40 other
  draws at slow before it is accepted, and that validation did not fit the time left. It is the lever that
  remains for the budget.

## Open

- Sample 40400040 of the 40 held-out arrays (`make mismatch`, seed 4040) was still in its 10 us power-on after
  750 s and was stopped, so it gave no figure. The other 39 took about 120 s each. The 40 CI draws and the
  three corners converged at ce2533d. A power-on that converges on every draw, and inside the time budget, is
  not found yet. The `.nodeset` start is the lever that remains.
