# VCM driver

vcm_driver buffers the VCM pin onto VCMB, which carries the sixteen gain stages' Rg returns
(16 x 94.7 kOhm to AC ground, 5.92 kOhm in all), the 200 nA of hp_bias's Rref and 250 fF of wire.
It is a two-stage follower. The first stage is a telescopic NMOS pair with a degenerated PMOS mirror,
and the second is a class-AB output with a floating control pair. Every current is a copy of IB
through the hp_bias unit (1/1 over 0.5/10), so the block has no bias input of its own.

## Topology

- Input pair: twenty self-cascoded units a side (10/5 under 40/1), 4.5 uA of tail at tt from 48 tail
  units on a diode fed by the PMOS bias. The self-cascode raises the pair's output resistance about
  ten times at 0.2 V of drain headroom.
- First-stage output: one NMOS cascode (gate NCAS, one diode drop above MIRROR) and one PMOS cascode
  (gate PCAS, two diodes under VDD) on the GATE_P side only. The mirror side needs none because
  MIRROR is a diode node.
- Load mirror: four PMOS units a side with 73 kOhm rppd source resistors, 0.16 V of drop.
- Output: four PMOS and four NMOS units (1/2), driven through a Monticelli floating pair whose
  diode stacks set the quiescent current (0.98 uA PMOS, 0.77 uA NMOS at tt).
- Compensation: 1.5 pF cap_cmim from GATE_P to VDD. A Miller capacitor to OUT would put a
  right-half-plane zero at gm of the output over Cc, near the crossing.

The load sets the loop's shape. The output stage's gm (about 30 uS) is well below 1/5.92 kOhm, so
GATE_P to OUT has a gain of only 0.15 to 0.19 and all of the loop gain must come from the first
stage. Closed-loop output impedance is then 5.92 kOhm over (1 + T), which needs T of about 200 at
100 Hz and a crossing above 1 MHz for 30 Ohm at 5 kHz.

## Figures

Run from the worktree's root with a scratch configuration holding the three corners, the cells
hp_bias and vcm_driver and the vcm_pm bench:
`signoff sim build/scratch/vcm/vcm.toml vcm_pm --corner CORNER --samples 0 --out build/scratch/vcm/CORNER`.
The 50 C row adds `--at temp=50` at tt.

| Figure | Budget | tt | slow | fast | tt at 50 C |
|---|---|---|---|---|---|
| pm_deg | at least 50 | 57.4 | 60.9 | 57.4 | 58.6 |
| ugb_hz | | 0.81 M | 0.72 M | 0.85 M | 0.77 M |
| zout_ohm_100 | at most 30 | 17.3 | 21.2 | 25.2 | 19.9 |
| zout_ohm_1k | at most 30 | 18.6 | 22.5 | 25.9 | 21.1 |
| zout_ohm_5k | at most 30 | 37.5 | 43.6 | 40.3 | 40.7 |
| noise_uvrms | at most 1.5 (50 C) | 2.18 | 2.10 | 2.28 | 2.26 |
| idd_ua | at most 6 (tt) | 5.86 | 5.22 | 6.34 | 5.92 |
| out_offset_mv | | 0.08 | 0.11 | 0.26 | 0.10 |

Twenty mismatch samples at slow (`--corner slow --samples 20`, the same command with `--samples 20`)
gave 58.5 to 64.2 deg of margin, an output offset of -0.33 to 0.59 mV (0.23 mV sigma) and 41.3 to
47.7 Ohm at 5 kHz.

Phase margin, supply current at tt and output impedance up to 1 kHz are met. Output impedance at
5 kHz and noise are not.

- Zout at 5 kHz follows the crossing, which the mirror and cascode nodes hold under 1 MHz. A 1.2 pF
  capacitor (28 um square) gives 31.9 Ohm at 5 kHz and 0.97 MHz at tt, but only 51 deg, too little
  to carry to slow and fast.
- Noise at tt and 50 C splits into the pair's flicker (1.25 uV for both halves), the load's flicker
  (1.1 uV), the pair's white noise (1.04 uV) and the pair's gate current noise (0.63 uV). The white
  floor alone fits the budget. More pair and load area is the next step, and it costs the same
  mirror pole that limits the crossing.

## Attempts that failed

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

- Zout at 5 kHz (37 to 44 Ohm) and noise (2.1 to 2.3 uV) miss their budgets at every corner.
- The 5 uA peak of the class-AB stage has not been run as a transient. The output units reach far
  more than 5 uA at full gate drive, and the floating pair keeps the opposite device on.
- The cell holds no wire capacitance, so these figures will move once the layout exists.
