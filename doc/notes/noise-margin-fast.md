# Noise margin at fast

The noise row reads 17.83 uVrms at fast against its 18 uVrms limit, and 3 % of margin asks for 17.46 uVrms. The
core's 16.54 uV is set by f_low and C_hp, so the margin has to come from the buffer (4.18 uV) and the gain stage
(4.61 uV), which together may give 5.1 uV in quadrature, at no more power than today's 6.45 uW at tt. We tried
each block on its own (`doc/notes/buffer-noise-margin.md`, `doc/notes/gain-stage-noise-margin.md`) and then the
two best attempts together. The target was not reached, and the project's cells stay as they were.

## The two best attempts together

Run of the project at commit 40d32c5 with the buffer's five-by-five load (attempt 5 of the buffer note) and the
gain stage's twice-area pair, fourfold mirror and 400 kOhm nulling resistor (attempt 5 of the gain stage note):
`signoff sim signoff/goanna.toml response bandpass thd noise power startup loop_pm buffer_pm gain_pm --corner
tt,slow,fast --samples 0 -j 8`.

| Figure | Limit | tt | slow | fast | Cells as they are (tt / slow / fast) |
|---|---|---|---|---|---|
| noise (uVrms, 50 C) | at most 18 | 15.69 | 14.26 | 17.67 | 15.88 / 14.48 / 17.83 |
| buffer share (uVrms) | | 3.66 | 3.69 | 3.89 | 3.98 / 4.02 / 4.18 |
| gain stage share (uVrms) | | 4.46 | 4.69 | 4.24 | 4.61 at fast |
| power (uW) | at most 7 at tt | 6.454 | no figure | 7.161 | 6.455 at tt |
| f_low (Hz) | 60 to 160 | 79.90 | 71.43 | 93.48 | 79.9 / 71.4 / 93.6 |
| f_high (Hz) | 5000 to 12000 | 7612 | 5354 | 11476 | 7551 / 5335 / 11246 |
| gain (dB) | 19.5 to 20.5 | 19.96 | 19.92 | 19.91 | 19.95 / 19.91 / 19.91 |
| thd (%) | at most 1 | 0.166 | 0.172 | 0.226 | 0.168 / 0.172 / 0.204 |
| loop_pm (deg) | at least 50 | 71.6 | 68.4 | 73.3 | unchanged |
| buffer_pm (deg) | at least 50 | 86.5 | 111.0 | 62.2 | 101.1 / 78.6 / 73.2 |
| gain_pm (deg) | at least 50 | 67.0 | 66.1 | 60.7 | 66.2 / 59.5 / 63.3 |

At fast this gives 17.67 uVrms, 1.8 % of margin against 0.9 % today, for 11 deg of buffer_pm, and f_high at fast
moves 230 Hz towards its upper limit. The power bench at slow stopped in its 20 ms power-on with "timestep too
small", which neither block gave alone. The power row is held at tt, where it read 6.454 uW, but a power-on that
fails at one corner can fail on a mismatch sample, and the cause has not been traced.

## What limits the share

Both notes reach the same floor. The channel noise of the buffer's pair and load is 2.9 uV and depends only on its
tail current, because the pair already runs at the weak-inversion limit. The gain stage's pair channel noise
(2.86 uV) and Rf parallel Rg (2.35 uV) give 3.70 uV with no flicker at all. Flicker falls with area, but the
buffer's pair is at its optimum between flicker and gate tunnelling, its load's area is held by buffer_pm, and the
gain stage's pair area by gain_pm. With the two floors and the core, the row cannot fall much below 17.6 uV at
fast without more current in one of the two amplifiers, which the power row does not leave.

## Status

The row holds at 17.83 uV and the 3 % target stands in `signoff/pending` (noise_margin_fast) with this best
figure. The combined cells are not taken, because they miss the target and bring a power-on failure at slow that
has not been traced.
