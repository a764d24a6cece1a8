# Noise row band

The noise row is specified over 100 Hz to 5 kHz. The noise bench swept `dec 20 100 5k`, whose last point is
4467 Hz, and took ngspice's integrated input noise, so it left out 4.47 to 5 kHz. At fast and 50 C it read
17.53 uV against the 18 uV limit (whole sign-off run, commit 787be49).

## Cause

- A decade sweep stops at its last point below the stop frequency, and 5 kHz is not a point of 20 a decade
  from 100 Hz.
- ngspice's own total refers each step's output noise to the input with the gain at the step's upper end. Where
  the gain still rises above f_low, that reads low. On the same 491-point grid at fast and 50 C, its total is
  17.70 uV and the trapezoid of its input-referred density 17.83 uV.

## Fix

The bench sweeps `lin 491 100 5k`, a 10 Hz grid that ends on 5 kHz, and prints as `in_uvrms` the trapezoid of
the input-referred density over it. The density falls with frequency over the whole band, so the trapezoid
reads high rather than low. At fast and 50 C the row now reads 17.83 uV (`signoff sim signoff/goanna.toml
noise --corner fast --at temp=50`, commit 1df4ea7), still inside 18 uV but with 1 % margin instead of 2.6 %.
The block shares that `benches/noise_top.py` prints are still ngspice's own integrals of each device, and so add
up to about 1 % under `in_uvrms`.
