# VCM driver

vcm_driver buffers the VCM pin onto VCMB, which carries the Rg returns of the sixteen gain stages,
the 200 nA of hp_bias's Rref and 250 fF of wire. It is a two-stage follower. The first stage is a
telescopic NMOS pair with a degenerated PMOS mirror, and the second is a class-AB output with a
floating control pair. Every current is a copy of IB through the hp_bias unit (1/1 over 0.5/10), so
the block has no bias input of its own.

## Topology

- Input pair: twenty self-cascoded units a side (14/7 under 40/1), 3.71 uA of tail at tt from 39 tail
  units on a diode fed by the PMOS bias. The self-cascode raises the pair's output resistance about
  ten times at 0.2 V of drain headroom.
- First-stage output: one NMOS cascode (gate NCAS, one diode drop above MIRROR) and one PMOS cascode
  (gate PCAS, two diodes under VDD) on the GATE_P side only. The mirror side needs none because
  MIRROR is a diode node.
- Load mirror: four PMOS units a side (20/4) with 88 kOhm rppd source resistors, 0.16 V of drop.
- Output: eight PMOS and eight NMOS units (1/2), driven through a Monticelli floating pair whose
  diode stacks set the quiescent current (1.84 uA PMOS, 1.63 uA NMOS at tt).
- Compensation: 3.0 pF cap_cmim from GATE_P to VDD through a 53 kOhm rppd, and 0.29 pF from GATE_P
  to GATE_N. A Miller capacitor to OUT would put a right-half-plane zero at gm of the output over
  Cc, near the crossing.

## Load

Each Rg (94.7 kOhm) ends on its gain stage's inverting input FB. Below the gain stage's own crossing
(0.3 to 0.6 MHz) FB is held at VCM and the sixteen returns are 5.92 kOhm to AC ground. Above it FB is
no longer held, so the load seen at VCMB rises to a peak near 1 MHz and lags above it. An AC run of
one gain stage at tt under `ngspice -b`, driven at its VCM port, gives the following once divided by
sixteen:

| Frequency | Load | Phase |
|---|---|---|
| 1 kHz | 5.8 kOhm | 0 deg |
| 0.4 MHz | 7.7 kOhm | +13 deg |
| 1.0 MHz | 10.6 kOhm | -3 deg |
| 1.6 MHz | 8.9 kOhm | -20 deg |
| 4.0 MHz | 6.0 kOhm | -12 deg |

The vcm_pm bench therefore loads the driver with sixteen gain_stage instances, each with its 100 nA
bias sink, 1 pF on its output and 3 fF on FB, and with its input on an ideal source at VDD/2 in place
of the buffer. The first two rounds used sixteen 94.7 kOhm resistors to VDD/2, which hold FB at every
frequency. That load hid the bump, and the design of those rounds (a96d742) fell from 58.9 to 32.5 deg
at tt once the gain stages were in place (signoff command of the Figures section, tt).

## Loop

The output stage's gm (about 65 uS at tt) is below 1/5.92 kOhm, so GATE_P to OUT has a gain of
about 0.32 at low frequency and most of the loop gain comes from the first stage. The bump nearly
doubles that gain between 0.3 and 1 MHz, which raises the crossing, and the lag above 1 MHz then
falls just where the loop crosses.

The closed-loop output impedance at 5 kHz is close to 2 pi f Cc over the product of the two stages'
gm, and it does not depend on the load. For a given supply current, Zout at 5 kHz and phase margin
are traded through Cc alone (about 10 Ohm per pF at tt). With the gain stages as the load, 55 deg at
every corner needs 3.0 pF, and Zout at 5 kHz is then 36 to 43 Ohm.

The 53 kOhm resistor in series with the compensation capacitor places a zero at 1.0 MHz, just under
the crossing. It returns part of the phase taken by the mirror pole (near 0.5 MHz, with a zero at
twice that), by the self-cascode nodes and by the load. The capacitor from GATE_P to GATE_N drives
the NMOS output directly above the floating pair's pole near 4 MHz.

The loop gain of the scratch deck used in the third round's attempts 1 and 2 gives 15, 13 and 18 dB
of gain margin at tt, slow and fast, and stays under -7.9 dB above 3 MHz.

## Figures

Run from the worktree's root with a scratch configuration holding the three corners, the cells
hp_bias, vcm_driver and gain_stage and the vcm_pm bench:
`signoff sim build/scratch/vcm/vcm.toml vcm_pm --corner CORNER --samples 0 --out build/scratch/vcm/CORNER`.
The 50 C column adds `--at temp=50` at tt. Every figure is taken with the gain stages as the load.

| Figure | Budget | tt | slow | fast | tt at 50 C |
|---|---|---|---|---|---|
| pm_deg | at least 50 (aim 55) | 60.6 | 60.1 | 58.4 | 60.9 |
| ugb_hz | | 1.33 M | 1.53 M | 1.16 M | 1.23 M |
| zout_ohm_100 | at most 30 | 11.6 | 14.6 | 13.8 | 13.1 |
| zout_ohm_1k | at most 30 | 13.6 | 16.6 | 15.3 | 15.1 |
| zout_ohm_5k | at most 30, never over 60 | 37.5 | 42.8 | 36.3 | 40.2 |
| noise_uvrms | at most 1.5 (50 C) | 1.91 | 1.86 | 1.93 | 1.98 |
| idd_ua | at most 6 (tt) | 5.92 | 5.20 | 6.43 | 6.00 |
| out_offset_mv | | 0.05 | 0.15 | 0.11 | 0.06 |

Twenty mismatch samples at slow (the same command with `--corner slow --samples 20`) gave 56.9 to
67.7 deg of margin (2.7 deg sigma), 39.0 to 51.0 Ohm at 5 kHz, an output offset of -0.13 to 0.34 mV
(0.13 mV sigma) and 1.84 to 1.91 uV of noise.

Phase margin, supply current at tt and output impedance at 100 Hz and 1 kHz are met at every corner.
Output impedance at 5 kHz stays under 60 Ohm but misses 30 Ohm, and noise misses its budget.

## Noise

The breakdown below was taken on a96d742 with the resistor load. The compensation does not enter
the noise in the 100 Hz to 5 kHz band, and the totals above are within 0.01 uV of a96d742's. The noise at
tt and 50 C (1.96 uV in the breakdown of the same deck's noise analysis) splits as follows:

| Source | uVrms | Share |
|---|---|---|
| Pair, white (both halves) | 1.16 | 35 % |
| Pair, flicker | 0.88 | 20 % |
| Load source resistors | 0.68 | 12 % |
| Pair, induced gate noise | 0.65 | 11 % |
| Load, flicker | 0.56 | 8 % |
| Bias and the rest | 0.73 | 14 % |

The pair's white noise, its gate noise and the resistors already add up to 1.49 uV, so the 1.5 uV
budget cannot be met at 3.71 uA of tail by adding area. The white floor falls only with more tail
current, and the output stage needs about 1.9 uA of the 6 uA for the output impedance.

Two further steps were checked in the second round, with the vcm_pm deck run under `ngspice -b`.
Four times the first cut's pair area (20/10) brought the noise to 1.90 uV at tt and 50 C but left
46 deg there and 42 deg at fast, because the pair's gate capacitance on OUT makes a pole near the
crossing. Source resistors of 104 kOhm raised the noise at slow and fast to 2.4 uV and the offset
to 0.4 to 0.5 mV, because the pair runs out of drain headroom, so 88 kOhm is the limit.

## Third round

The vcm_pm bench now loads the driver with the gain stages. Each entry starts from a96d742 (32.5,
34.0 and 30.4 deg at tt, slow and fast, 21.5 to 24.9 Ohm at 5 kHz). The figures of attempts 1 and 2
come from a scratch copy of the vcm_pm deck with one gain stage whose VCM current is copied fifteen
times by a current-controlled source, run with `ngspice -b` on the corner's model sections. On
a96d742 it gives exactly the figures of the signoff command. Those of attempt 3 come from the signoff
command above.

1. Compensation capacitor from 1.3 to 2.7 pF (42 um square), resistor unchanged at 52 kOhm. A larger
   capacitor lowers the crossing and the zero together. This gave 55.8, 56.9 and 52.7 deg at tt, slow
   and fast, with 1.33, 1.51 and 1.18 MHz and 33.7, 38.5 and 32.8 Ohm at 5 kHz. Fast misses the 55 deg
   aim.
2. Output units from 1/2 to 2/2 and stack units from 0.5/4 to 0.9/4, which keeps the quiescent
   current near its old value, with 3.5 pF and 41 kOhm. A wider output would raise gm per current and
   let a smaller capacitor hold the same Zout. At tt this gave 65.1 deg, 1.14 MHz and 43.0 Ohm at
   5.68 uA, against 65.4 deg and 41.6 Ohm at 5.92 uA with the same compensation on the old output.
   The output units already run near weak inversion, so the gain came only with the current. It was
   not run at slow and fast.
3. 3.0 pF (45 um square) through 53 kOhm (105 um of rppd), which puts the zero at 1.0 MHz, just
   under the crossing. The larger resistor moves margin from slow to fast, where it was short. This
   is the design in the table above.

Two other fixes were checked at tt on the way, as in attempts 1 and 2, and dropped:

- A capacitor from OUT to ground (5 to 20 pF) to swamp the load's bump. It adds the output pole
  below the crossing, and with a96d742's compensation the margin fell from 32.5 to 22 deg and less.
- A series network of 10 to 20 kOhm and 33 to 59 pF from OUT to ground, as a lag that would lower
  the load near the crossing only. OUT was still 44 to 63 mV from IN at the end of the 20 ms
  power-on, so the bench's operating-point check failed.

## Second round

These figures were taken with the resistor load described above. Its last design (a96d742) lost 25
to 30 deg of margin once the gain stages were in place. Each entry changes the one before it.

1. Load units from 10/2 to 20/4 and 0.5 pF from GATE_P to GATE_N, for a quarter of the load's
   flicker. Noise went from 2.18 to 1.98 uV at tt.
2. Tail from 48 to 40 units (4.5 to 3.78 uA), output from four to eight units a side, 1.8 pF of
   compensation and 0.29 pF from GATE_P to GATE_N. The current taken from the tail doubles the output
   stage's gm, and Zout at 5 kHz fell by about a third, to 25 to 30 Ohm.
3. A 52 kOhm resistor in series with a 1.3 pF compensation capacitor, source resistors from 73 to
   88 kOhm, pair lower halves from 10/5 to 14/7 and 39 tail units. With the resistor load this gave
   58.9, 64.0 and 55.7 deg at tt, slow and fast and 21.3 to 24.8 Ohm at 5 kHz (a96d742).

## Attempts that failed

These were found on the first cut.

| Attempt | Result | Cause | Fix |
|---|---|---|---|
| First cut as found (160 input units, 63 tail units) | 9.6 uA, loop gain 10.6 dB at 10 Hz, 1345 Ohm | 6 uA of tail, and the pair in triode under 0.7 V of load drop | Rewritten with 4.5 uA of tail and a wider load |
| Plain pair and plain mirror | 14.7 dB at 10 Hz | Weak-inversion NMOS reach an early voltage of only 1.1 to 2 V here (10/5 to 20/20), so the pair's output resistance is 0.5 MOhm | Cascodes |
| NCAS referred to OUT through a diode | Tian loop 77 dB, yet Zout 138 Ohm | A local path from OUT back to GATE_P with a loop gain near one, which inflated the broken loop's figure without lowering Zout | NCAS referred to MIRROR |
| NMOS cascode on the mirror side | that cascode at 11 mV of drain-source voltage | MIRROR sits too low for it | Cascode on the GATE_P side only |
| PMOS cascode bias 0.66 V under VDD | 2.36 uV of noise, tail and bias chain on top | The load under the cascode sat at 87 mV, 4 % of mirror gain was lost and the tail's noise stopped cancelling | PCAS 0.71 V under VDD |
| Smaller load units (5/1) for a faster mirror | 2.84 uV, PM barely moved | Load flicker doubled, and the mirror was not the limiting pole | Back to 10/2 |
| Upper pair half 10/0.5 | PM 63 deg but loop gain 37 dB | Self-cascode ratio too small | 40/1 |
| Cascode diode on TAIL instead of MIRROR | 27 to 42 deg, 3 to 5 mV offset | DP fell to 0.52 V and the upper pair halves left saturation | Kept on MIRROR |

## Open items

- Noise (1.86 to 1.98 uV) misses its budget at every corner, for the reason given above.
- Zout at 5 kHz (36 to 43 Ohm, up to 51 Ohm in the mismatch samples) misses 30 Ohm. Lowering it
  at the same margin needs more gm in either stage, and so more current.
- The array adds wire and pair loads on VCMB that the bench does not hold, which is why the margin
  aims at 55 deg.
- The tail is 3.71 uA at tt but 3.34 uA at slow, where all currents follow the slow devices.
- At slow the mirror side's upper pair halves sit at 89 mV of drain-source voltage against a
  saturation voltage of 102 mV. The figures at slow show no loss from it, but the source resistors
  leave no room to grow.
- The 5 uA peak of the class-AB stage has been run only through the array's step bench, where one
  stepped channel moved VCMB by at most 0.87 mV and sixteen by at most 15.7 mV (`make steps`,
  `doc/notes/array-steps.md`). A 50 uA artefact common to all inputs has not been run.
- With this compensation the array powered on at a 10 us step, and at 15 to 30 us some runs stalled in the
  power-on. The array benches now start by Newton from settled node voltages instead
  (`doc/notes/array-simulation-cost.md`); the start-up bench's power-on at 10 us still converges.
- The cell holds no wire capacitance, so these figures will move once the layout exists.

## Light load

The margin depends on the load, because the output stage's gain rises as the load lightens. With the sixteen
gain stages taken out of the vcm_pm bench, leaving Rref, the driver crossed at 2.6 MHz with -1.8 deg of margin
at tt (`signoff sim` of that scratch copy of the bench, `--corner tt`). The array always carries its sixteen Rg
returns, so no row depends on it, but a wiring fault that moved them to the VCM pin left the driver ringing
through the power-on, and that band-pass run stalled. A driver that holds its margin from no load to full load
needs its output pole fixed inside the cell, which is open.
