# Simulation cost of the array benches

The array's benches first ran the way the single channel's do: a 20 ms power-on at a 10 us step
(`optran 0 0 0 10u 20m 0`), the THD transient at a 1 us step over 25 ms, the band-pass transient at
2 us and the start-up transient at 1 us. We timed one run of each at slow with
`signoff sim build/scratch/array16_stub.toml BENCH --corner slow --samples 0`, a scratch copy of
`signoff/array16.toml` in which an ideal follower stood for vcm_driver while the driver was still being
designed. The machine ran nine simulations on eight cores during these runs, so the times are upper
bounds.

| Bench | As the single channel runs it (s) | After the changes below (s) |
|---|---|---|
| response | 127 | 54 |
| bandpass | 343 | 115 |
| thd | about 1850 (5 ms of the 25 ms transient took 345 s) | 231 |
| noise | 142 | 71 |
| power | 122 | 80 |
| startup | 1197 | 168 |
| loop_pm | 244 | 107 |
| crosstalk | | 49 |

The power-on dominates every AC bench. Run alone it took 129 s of the response bench's 127 s, so the
251-point AC sweep costs a few seconds.

## Changes

- **Power-on.** Every bench powers on for 10 ms at a 20 us step (`optran 0 0 0 20u 10m 0`). Each
  analysis then solves its own operating point by Newton from the power-on's end and is checked on it, so
  the power-on only has to end close enough for Newton. With the final vcm_driver, slow sample 1 read f_low
  70.8826 Hz against 70.8999 Hz from the full power-on (78 s against 146 s).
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
  each still in the transient operating point after 400 s when the run was stopped.
- The driver's first compensation had 30 to 34 deg of margin with the gain stages as its load. With it, one
  response run with the full power-on took about 15 minutes and a crosstalk run failed with "timestep too
  small" after 766 s, as the driver rang through the power-on (`doc/notes/vcm-driver.md`).
- A 1 ms supply ramp in the power-on (the last argument of `optran`) made it slower, not faster.
- `.nodeset` starts were not tried on the array, since a Newton start must converge on 80 draws at slow
  before it is accepted, and the power-on above already fits the budget.
