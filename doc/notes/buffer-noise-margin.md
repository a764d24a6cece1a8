# Buffer noise at fast

These are attempts at the buffer's share of the noise row at fast. The project's `cells/buffer.spice` keeps
its two-by-two load mirror, because the attempts below, with the gain stage's, do not reach 17.46 uVrms
(`doc/notes/noise-margin-fast.md`). The best attempt keeps the NMOS input pair (twelve 10/5 um units a side at
75 nA, isolated p-well on SRC), the self-cascoded tail and sink, XM6 and the Miller compensation, and makes the
load mirror five by five 10/10 um units a side instead of two by two. The W/L stays at 1, so MIRROR, the pair's
drain headroom and XM6's current density are unchanged, while the gate area of each side grows from 400 to
2500 um2 and the load's flicker falls with it. The 50 load units hold 5000 um2 of gate, about a quarter of the
Miller plates' 19600 um2. That cell was committed on a side branch as b637d19, which is not part of the
project's history, so its change is given here in full: each side's two-by-two load (XM3A to XM3D, XM4A to XM4D)
becomes five levels in series of five 10/10 um units in parallel (XM3A to XM3Y, XM4A to XM4Y).

The larger gate capacitance puts the mirror pole below the buffer's loop crossing. Above that pole the loop
has the single-sided gain of the pair, so it crosses lower. The margin rises at slow and falls at tt and fast.

## Results

Every figure is from one run of that cell (b637d19, the project at cb5ea48 with the load changed), `signoff sim signoff/goanna.toml response bandpass thd startup
loop_pm buffer_pm gain_pm power noise --corner tt,slow,fast --samples 0 -j 2`. The figures before are from
`signoff sim signoff/goanna.toml noise --corner fast --samples 0` at cb5ea48 for the noise split and from the
README for the rest.

| Row | Before tt | slow | fast | Now tt | slow | fast |
|---|---|---|---|---|---|---|
| noise (uVrms, 50 C) | 15.88 | 14.48 | 17.83 | 15.80 | 14.39 | 17.76 |
| buffer share of noise (uVrms, 50 C) | 3.98 | 4.02 | 4.18 | 3.66 | 3.69 | 3.89 |
| power (uW) | 6.45 | | | 6.454 | | |
| hp_corner (Hz) | 79.9 | 71.4 | 93.6 | 79.88 | 71.40 | 93.43 |
| hf_corner (Hz) | 7551 | 5335 | 11246 | 7601 | 5352 | 11444 |
| gain (dB) | 19.95 | 19.91 | 19.91 | 19.95 | 19.91 | 19.91 |
| thd (%) | 0.168 | 0.172 | 0.204 | 0.167 | 0.172 | 0.206 |
| startup (mV) | 0.028 | 0.059 | 0.011 | 0.028 | 0.059 | 0.011 |
| loop_pm (deg) | 71.6 | 68.4 | 73.3 | 71.6 | 68.4 | 73.3 |
| buffer_pm (deg) | 101.1 | 78.6 | 73.2 | 88.2 | 116.9 | 64.8 |
| gain_pm (deg) | 66.2 | 59.5 | 63.3 | 70.1 | 66.5 | 67.9 |

The buffer draws 2.384 uA at tt as before, and the whole channel 6.454 uW against 6.455 uW. The power row
is held at tt only. Forced to fast by `--corner` it reads 7.160 uW, as it did before (7.16 uW), and the
stretch row of f_low misses at tt and slow as before. gain_pm rises at every corner, because the gain
stage's loop includes the buffer's output impedance at XB.

f_high at fast rose by 198 Hz to 11444 Hz. The row (5 to 12 kHz) holds, but the figure is 44 Hz above the
5 % budget of 11400 Hz that the README sets for every corner and crossing. We take it to come from the
buffer's closed-loop response near 10 kHz, which the mirror's pole-zero pair now shapes, but we did not trace
it. This has to be settled before the cell is taken further.

## Why the buffer stays near 3.9 uVrms

The buffer's share at fast splits as follows (V2 of each group from the integrated device totals of the noise
run at b637d19).

| Group | Total (uV2) | Flicker | Gate shot (igd, igs) | Channel, with its induced gate term |
|---|---|---|---|---|
| input pair | 9.95 | 2.94 | 2.52 | 4.49 |
| load mirror | 4.48 | 0.42 | 0.03 | 4.04 |
| XM6 | 0.28 | 0.24 | | 0.03 |
| bias chain (XMB, XMC, NMOS diode) | 0.40 | 0.18 | | 0.22 |
| tail, sink and Rz | 0.05 | | | |
| buffer | 15.16 (3.89 uVrms) | | | |

A share of 3.5 uVrms is 12.25 uV2. The channel noise of the pair and the load alone is 8.5 uV2 (2.9 uVrms), and
it depends only on the tail current, because the pair already sits at gm/ID of 28.6 at fast, the weak-inversion
limit. That leaves 3.7 uV2 for the pair's flicker and gate shot noise and everything else, against 5.5 uV2 for
the pair's two terms at their best. The pair is at that optimum now:

- Flicker falls as 1/(W L), channel tunnelling rises with W L and steeply with VGS, and drain overlap tunnelling
  rises with W. At fast the IN side carries 6.5 pA of drain overlap current (VGD of -0.25 V), 3.7 pA through
  the channel and 0.3 pA of source overlap, each giving about 0.24 uV2 a pA.
- A narrower, longer pair (16 x 5/10) raises VGS by 46 mV and the channel tunnelling 4.6 times (4.90 uVrms).
- A wider pair (18 x 10/5) lowers the channel term but adds drain overlap (4.18 uVrms).

Below 3.5 uVrms the buffer needs either more tail current, which the power row does not allow, or a lower
drain voltage on the IN side at fast. The second is blocked by headroom at fs and 1.08 V, where the pair runs at
0.12 V drain-source against a saturation voltage of about 0.116 V at 50 C.

## Attempts

Each attempt is the cell at cb5ea48 with the one change named, run with `signoff sim signoff/goanna.toml BENCH
--corner C --samples 0`. Figures in uVrms at fast unless a unit is given.

| Attempt | Change | Buffer | in_uvrms | Other figures | Outcome |
|---|---|---|---|---|---|
| 1 | XM6 4.4/10, four times the area at the same W/L | 4.151 | 17.824 | buffer_pm 54.7 deg at slow | margin lost for 0.03 uV, dropped |
| 2 | tail of 19 units, sink of 3 (0.3 uA), XM6 1.65/5, Rz 650 um | 4.136 | 17.820 | buffer_pm 58.7 deg at slow | dropped |
| 3 | load of 3 x 3 units a side (900 um2) | 3.996 | 17.787 | buffer_pm 99.4 deg at slow | superseded |
| 4 | load of 4 x 4 units a side (1600 um2) | | | buffer_pm 90.1, 113.0, 64.9 deg | noise bench gave no figure |
| 5 | load of 5 x 5 units a side (2500 um2), b637d19 | 3.893 | 17.763 | see the results | best |

In attempt 4 the operating point and in_uvrms (17.771) were fine, but two of hp_core's shorted dummy units
(`xdut.xcore.x37` and `x50`, every terminal on M) gave a noise share of NaN, so `benches/noise_top.py` stopped
and the row read "not measured". Attempt 5 did not show it.

We also ran copies of the noise deck at fast directly in ngspice with the sign-off models and options
(schematic core, cb5ea48). Load units of 5/10 (W/L 0.5) gave 4.152 uVrms with XM6 unchanged and 4.158 with
XM6 1.5/5. With XM6 2.2/10 or 1.1/5, which match that load's current density, the power-on transient stopped on
"timestep too small". Halving the load's W/L lowers its channel noise but doubles its flicker at the same area,
and it takes 55 mV of the pair's drain headroom.

## Open items

- f_high at fast is 11444 Hz, above the 11400 Hz budget.
- buffer_pm has not been run at the crossings of process, supply and temperature with the new load, nor the
  planted Miller fault (its patch still applies, 48 lines lower).
- The gain stage must take the channel from 17.76 to 17.46 uVrms at fast.
