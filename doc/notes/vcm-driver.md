# VCM driver

vcm_driver buffers the VCM pin onto VCMB, which carries the sixteen gain stages' Rg returns
(16 x 94.7 kOhm to AC ground, 5.92 kOhm in all), the 200 nA of hp_bias's Rref and 250 fF of wire.
It is a two-stage follower. The first stage is a telescopic NMOS pair with a degenerated PMOS mirror,
and the second is a class-AB output with a floating control pair. Every current is a copy of IB
through the hp_bias unit (1/1 over 0.5/10), so the block has no bias input of its own.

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
- Compensation: 1.3 pF cap_cmim from GATE_P to VDD through a 52 kOhm rppd, and 0.29 pF from GATE_P
  to GATE_N. A Miller capacitor to OUT would put a right-half-plane zero at gm of the output over
  Cc, near the crossing.

The load sets the loop's shape. The output stage's gm (about 65 uS at tt) is still below
1/5.92 kOhm, so GATE_P to OUT has a gain of about 0.32 and most of the loop gain must come from
the first stage. Closed-loop output impedance is then 5.92 kOhm over (1 + T). At 5 kHz, T is set
both by the crossing and by the loop gain at low frequency, which is only 52 to 54 dB.

The resistor in series with the compensation capacitor places a zero at 2.3 MHz, above the
crossing. It returns most of the phase taken by the mirror pole (near 0.5 MHz, with a zero at twice
that) and by the self-cascode nodes. The capacitor from GATE_P to GATE_N drives the NMOS output
directly above the floating pair's pole near 4 MHz. Without it the output stage lost about 10 deg at
the crossing. Values of 0.5 pF and more lose margin at fast again. The loop analysis of the vcm_pm
deck, run with `ngspice -b` at each corner, gives 14 dB of gain margin everywhere, and the loop
gain stays under -9 dB above 3 MHz.

## Figures

Run from the worktree's root with a scratch configuration holding the three corners, the cells
hp_bias and vcm_driver and the vcm_pm bench:
`signoff sim build/scratch/vcm/vcm.toml vcm_pm --corner CORNER --samples 0 --out build/scratch/vcm/CORNER`.
The 50 C column adds `--at temp=50` at tt.

| Figure | Budget | tt | slow | fast | tt at 50 C |
|---|---|---|---|---|---|
| pm_deg | at least 50 | 58.9 | 64.0 | 55.7 | 59.3 |
| ugb_hz | | 1.22 M | 1.10 M | 1.29 M | 1.15 M |
| zout_ohm_100 | at most 30 | 11.5 | 14.5 | 13.7 | 13.0 |
| zout_ohm_1k | at most 30 | 12.0 | 15.1 | 14.2 | 13.5 |
| zout_ohm_5k | at most 30 | 21.3 | 24.8 | 21.9 | 23.2 |
| noise_uvrms | at most 1.5 (50 C) | 1.91 | 1.86 | 1.94 | 1.98 |
| idd_ua | at most 6 (tt) | 5.91 | 5.19 | 6.39 | 5.98 |
| out_offset_mv | | 0.05 | 0.15 | 0.11 | 0.06 |

Twenty mismatch samples at slow (the same command with `--corner slow --samples 20`) gave 60.4 to
67.4 deg of margin, 22.0 to 28.1 Ohm at 5 kHz, an output offset of -0.09 to 0.48 mV (0.16 mV sigma)
and 1.84 to 1.91 uV of noise.

Phase margin, supply current at tt and output impedance are met at every corner. Noise is not.

## Noise

The noise at tt and 50 C (1.96 uV in the breakdown of the same deck's noise analysis) splits as
follows:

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

Two further steps were checked on the way to attempt 3, with the vcm_pm deck run as in attempt 1.
Four times the first cut's pair area (20/10) brought the noise to 1.90 uV at tt and 50 C but left
46 deg there and 42 deg at fast, because the pair's gate capacitance on OUT makes a pole near the
crossing. Source resistors of 104 kOhm raised the noise at slow and fast to 2.4 uV and the offset
to 0.4 to 0.5 mV, because the pair runs out of drain headroom, so 88 kOhm is the limit.

## Second round

Each entry changes the one before it. The figures of attempt 1 come from the vcm_pm deck run with
`ngspice -b` on the corner's model sections, and those of attempts 2 and 3 from the signoff command
above.

1. Load units from 10/2 to 20/4 and 0.5 pF from GATE_P to GATE_N. The load's flicker falls with
   area, and the gate capacitor gives back the phase that the larger mirror takes. Noise went from
   2.18 to 1.98 uV at tt (2.05 uV at 50 C) and phase margin held (58.9, 61.6 and 58.8 deg at tt, slow
   and fast). Zout at 5 kHz stayed at 36.8, 43.2 and 40.0 Ohm, because the crossing did not rise.
2. Tail from 48 to 40 units (4.5 to 3.78 uA), output from four to eight units a side, 1.8 pF of
   compensation and 0.29 pF from GATE_P to GATE_N. The current taken from the tail doubles the output
   stage's gm, which raises both the low-frequency loop gain and the crossing. Zout at 5 kHz became
   26.5, 29.8 and 25.1 Ohm at tt, slow and fast, with 51.0, 52.5 and 50.6 deg. Twenty mismatch samples
   at slow reached 48.8 deg and 35.7 Ohm, and noise rose to 2.20 uV at tt and 50 C from the smaller
   tail.
3. A 52 kOhm resistor in series with a 1.3 pF compensation capacitor, source resistors from 73 to
   88 kOhm, pair lower halves from 10/5 to 14/7 and 39 tail units. The zero buys the margin for a
   faster crossing, the larger resistors raise the load's output resistance (1 to 2 dB of loop
   gain) and lower their own noise, and the larger pair halves its flicker. One tail unit less keeps
   the supply current under 6 uA at tt. This is the design in the table above.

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
- The tail is 3.71 uA at tt but 3.34 uA at slow, where all currents follow the slow devices.
- At slow the mirror side's upper pair halves sit at 89 mV of drain-source voltage against a
  saturation voltage of 102 mV. The figures at slow show no loss from it, but the source resistors
  leave no room to grow.
- The 5 uA peak of the class-AB stage has not been run as a transient. The output units reach far
  more than 5 uA at full gate drive, and the floating pair keeps the opposite device on.
- The cell holds no wire capacitance, so these figures will move once the layout exists.
