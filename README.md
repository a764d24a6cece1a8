# goanna-bridge

goanna-bridge is the band-pass and ADC-driver stage of an implantable nerve-recording (ENG) channel on IHP SG13G2.
It follows the channel's low-noise amplifier, passes 100 Hz to 5 kHz with 20 dB of gain, and drives a 1 pF ADC
input from 1.08 to 1.32 V over 10 to 50 C. The high-pass corner comes from an on-chip MOS pseudo-resistor of about
90 MOhm against a 20 pF cap_cmim. A replica loop holds the resistor's gate, so its value is set by the bias current,
an on-chip rppd resistor and a mirror ratio instead of the PMOS threshold.

```
 IBIAS ──► hp_core* ────────────── VD, VR ──► loop_ota* ──► VCTL ─┐
 VCM ───►  rppd reference, series-parallel mirror,                 │
           replica, followers, balanced resistor ◄─────────────────┘
 IN ──10k──► C_hp 20 pF ──► X ──► buffer ──► XB ──► gain_stage ──► OUT (1 pF)
                            └── balanced PMOS pair to VCM
 * drawn, extracted and simulated from the layout
```

## How it works

The bench current Ib (200 nA) is copied into the rppd resistor Rref (five segments, 161 kOhm), which hangs from
VCM, so the reference node VR sits 34 mV below VCM at tt (x = 1.29 thermal voltages). A series-parallel NMOS
mirror (eleven units in parallel against eleven in series) sinks Ib/121 from a replica of four PMOS units, and
loop_ota drives the gate of the followers' current sinks until the replica's drain VD equals VR. The replica's
gate GREP and the resistor's gate GPAIR come from matched NMOS followers, so both sit at the same gate-to-well
voltage. The resistor is a balanced pair of PMOS units in series (X to M, M to VCM) with their well on the middle
node M and their gate following M, which makes it conduct close to tanh(v/2UT) and keeps THD low at the 20 mVpp
that X carries.

With g(x) = (1 - e^-x)/x the resistor is R_eq = 2 S K Rref g(x), where S = 4 replica units and K = 121. At x = 1.29
it follows Rref as Rref^0.49 and the bias current as Ib^-0.51, so f_low moves about half as much as Ib. Every
mirror is built from one unit, a 1/1 um NMOS over a 0.5/10 um NMOS on the same gate, and every copy is a whole
number of units. That unit keeps the copy error flat within 0.3 % over the process corners, which removed most of
the transistor corner's share of the f_low spread (`doc/notes/bias-copy-corner-term.md`).

| Block | File | Ports |
|---|---|---|
| hp_core | `cells/hp_core.spice` | VDD VSS IBIAS VCM IN X VD VR VCTL GREP GPAIR IB_OTA IB_BUF IB_GAIN |
| hp_bias | `cells/hp_bias.spice` | VDD VSS IBIAS VCM VD VR VCTL GREP IB_OTA |
| hp_channel | `cells/hp_channel.spice` | VDD VSS IBIAS VCM VCTL IN X GPAIR IB_BUF IB_GAIN |
| loop_ota | `cells/loop_ota.spice` | VDD VSS INP INN OUT IB |
| buffer | `cells/buffer.spice` | VDD VSS IN INN OUT IB |
| gain_stage | `cells/gain_stage.spice` | VDD VSS IN INN FB OUT VCM IB |
| vcm_driver | `cells/vcm_driver.spice` | VDD VSS IN OUT IB |
| top level | `cells/goanna_bridge.spice` | VDD VSS IBIAS VCM IN OUT |
| array top level | `cells/goanna_array16.spice`, written by `cells/array16.py` | VDD VSS IBIAS VCM IN0 to IN15 OUT0 to OUT15 |

hp_core is one hp_bias (Ib diode, Rref and its copy, replica with its sink and follower, loop_ota's bias copy)
and one hp_channel (balanced pair, pair follower and sink with its low-pass from VCTL, C_hp, the buffer's and gain
stage's bias copies). It is drawn, extracted and checked as one cell, so an inner net of the extracted core
carries its part's instance name (M is `xch_m` there and `xch.m` in the schematic).

The buffer's INN and the gain stage's INN and FB are ports so that the loop benches can break each loop at the
amplifier's inverting input; the top level ties them. GREP and GPAIR are ports for the start-up bench. That bench
also reads M, so it places the four blocks itself, as the loop benches do. signoff renames an extracted cell's
inner nets only on an instance that the deck itself places.

## Drawn core

`layout/draw.py` (gdstk) draws hp_core and loop_ota from kit PCells that `layout/devices.py` writes one at a time
into a device library. The four replica units and the four pair units sit in one array of three wells
(VCM, M, VCM) with dummy rows, the 45 mirror units are interdigitated by column with dummies, and loop_ota's input
pair is a common centroid in its own well. Every port is labelled on metal in the top cell. `make layout` writes
`build/gds/hp_core.gds` and `build/gds/loop_ota.gds`.

| Cell | Size (um) | Area (um2) | Picture |
|---|---|---|---|
| hp_core | 138.4 x 174.7 | 24183 | `doc/hp_core.png` |
| loop_ota | 112.6 x 78.9 | 8883 | `doc/loop_ota.png` |

`signoff/hp_core.toml` (kind analog) runs the kit's DRC, LVS and a capacitance extraction on both cells, and
holds the high-pass corner on the extracted core. `signoff/goanna.toml` gives both cells their layout keys, so
every whole-circuit bench there simulates the extracted hp_core and loop_ota with the buffer and gain stage on
their schematics. `layout/rule_check.py` (`make rules`) measures LU.b and the wide-line spacing rules on both
cells apart from the kit's deck.

## Results

The transistor rows are from the whole `signoff run signoff/goanna.toml` at commit 1df4ea7 (2026-12-24), the
hp_core.toml row from the clean-clone `.ci/run` at commit 787be49, whose core and deck are unchanged since, and
the model row from `signoff sim signoff/goanna.toml model --corner tt,slow,fast` at commit 096ef01. In every whole-circuit bench hp_core and loop_ota are extracted from their layout
(capacitance only) and the buffer and gain stage are schematics with estimated wire loads; signoff labels such a
mix "met on the schematic". Noise is taken at 50 C on each process corner.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| hp_corner (Hz) | 60 to 160 | 79.9 | 71.4 | 93.6 | extracted core | met |
| hp_corner_extracted (Hz), hp_core.toml | 60 to 160 | 79.9 | 71.4 | 93.6 | extracted core | met |
| hp_mismatch (share of 40 in 60 to 160 Hz) | at least 0.95 | 1.0 | 1.0 | 1.0 | extracted core | met |
| hf_corner (Hz) | 5000 to 12000 | 7551 | 5335 | 11246 | extracted core | met |
| gain_typ (dB) | 19.8 to 20.2 | 19.95 | | | extracted core | met |
| gain (dB) | 19.5 to 20.5 | 19.95 | 19.91 | 19.91 | extracted core | met |
| thd (%) | at most 1 | 0.168 | 0.172 | 0.204 | extracted core | met |
| noise (uVrms, 50 C) | at most 18 | 15.88 | 14.48 | 17.83 | extracted core | met |
| power (uW) | at most 7 | 6.45 | | | extracted core | met |
| startup (mV) | at most 2 | 0.028 | 0.059 | 0.011 | extracted core | met |
| loop_pm (deg) | at least 50 | 71.6 | 68.4 | 73.3 | extracted core | met |
| buffer_pm (deg) | at least 50 | 101.1 | 78.6 | 73.2 | extracted core | met |
| gain_pm (deg) | at least 50 | 66.2 | 59.5 | 63.3 | extracted core | met |
| model_agreement (%) | at most 10 | 0.29 | 0.35 | 0.24 | model against extracted core | met |
| hp_corner_stretch (Hz), stretch | 80 to 125 | 79.9 | 71.4 | 93.6 | extracted core | missed at tt and slow |
| hp_mismatch_stretch (Hz), stretch | 70 to 140 | | 65.2 lowest | | extracted core | missed at slow |

f_low is placed low in its window on purpose. The pair's channel gives 1.85 times a resistor's thermal noise
(`doc/notes/pseudo-resistor-noise.md`), and its share of the noise grows as the square root of f_low, so the
stretch band's lower edge is given up to meet the binding noise row at fast. At fast the noise splits into core
16.54, buffer 4.18, gain stage 4.61 and loop 0.23 uVrms. The noise row is the trapezoid of the input-referred
density over exactly 100 Hz to 5 kHz, and the block figures are ngspice's own integrals, about 1 % under it
(`doc/notes/noise-band-integration.md`).

The start-up row reads the replica gate GREP and the pair's gate-to-well voltage GPAIR - M, whichever is larger.
GPAIR itself follows M and so carries X's own R_eq C_hp settling, which does not move the resistor. The bench
prints both absolute errors beside the row's figure (at slow 0.44 mV for GPAIR and 1.0 mV for X).

The power bench reads each block's supply current from its own source. At tt (1.2 V, 37 C) the figures are:

| Source | Current (uA) |
|---|---|
| hp_core from VDD (followers) | 0.033 |
| loop_ota from VDD | 0.050 |
| buffer from VDD | 2.384 |
| gain stage from VDD | 2.601 |
| bench current into IBIAS | 0.200 |
| VCM (the copy into Rref and the gain stage's Rg) | 0.220 |

Every bias copy is counted in the block that it biases. The VDD total is 5.269 uA and the power 6.455 uW.

OUT's DC offset from VCM (`out_offset_mv` of the power bench, no row) is -4.1 mV at tt, -1.8 mV at slow and
-2.3 mV at fast. The NMOS buffer input draws only 1 to 3 pA from X, so the offset is now set by the core and the
gain stage instead of the buffer's gate current.

Every open item, with its figure and reason, is in `signoff/pending`, which CI prints. The crossings of the
specification's ranges, with the model beside the transistors at each, are recorded in `doc/crossings.md`, and
the datasheet is `doc/datasheet.md`.

## Budgets that moved

- The gain stage's crossing was budgeted at 0.75 to 1.5 MHz at every corner. It now reads 0.41 MHz at tt,
  0.62 MHz at slow and 0.30 MHz at fast (`ugb_hz` of the gain_pm bench). Above the Rf Cf pole the op-amp adds
  (G - 1)/(2 pi GBW) to Rf Cf, and the crossing is lowest at fast, where Rf Cf is shortest, and highest at slow,
  where Rf Cf is longest. That narrows the f_high spread instead of widening it, so the budget is now the f_high
  window held 5 % inside 5 to 12 kHz (5250 to 11400 Hz) at every corner and crossing. The runs give 5335 Hz at
  slow and 11249 Hz at ss with bcs passives at 50 C (`doc/crossings.md`).
- R_eq is about 95 MOhm at tt instead of 80 MOhm, because f_low is placed at 80 Hz at tt for the noise row.

## Sixteen-channel array

goanna_array16 is a second top level beside the single channel. One hp_bias, one loop_ota and one VCM driver
serve sixteen channels, each an hp_channel, a buffer and a gain stage. The single channel's hp_core is the same
hp_bias plus one hp_channel, so both products share one netlist.

```
 IBIAS ─► hp_bias ── VD, VR ─► loop_ota* ─► VCTL ──┬──────────────┬── ... 16
 VCM ───► vcm_driver ─► VCMB (every channel's VCM) │              │
                                           hp_channel 0 ... hp_channel 15
 IN0 ──10k──► C_hp ─► X0 ─► buffer ─► gain_stage ─► OUT0 (1 pF)   ... IN15, OUT15
 * drawn and extracted; the rest are schematics with estimated wire loads
```

| Port | Use |
|---|---|
| VDD, VSS | 1.08 to 1.32 V supply |
| IBIAS | 200 nA bench current into the Ib diode, shared by every bias copy and the driver |
| VCM | mid-rail reference, which feeds only the driver's gate |
| IN0 to IN15 | inputs, each through its own 10 kOhm source |
| OUT0 to OUT15 | outputs, each into 1 pF |

`cells/array16.py` writes `cells/goanna_array16.spice`, and `benches/array16_blocks.spice` with the same blocks
on their own supply nets for the power, loop, start-up and crosstalk benches. The shared nets carry estimated
wire loads of 200 fF (VCTL, IBIAS) and 250 fF (VCMB).

### VCM driver

Each gain stage returns its Rg (94.7 kOhm) to VCM. Through the bench's 1 kOhm VCM source one channel would move
every other output by about -40 dB, and sixteen channels in phase would lose about 1.4 dB of gain. vcm_driver
(`cells/vcm_driver.spice`) is a follower from the VCM pin onto VCMB, which carries every internal use of VCM. It
has a self-cascoded NMOS input pair on 3.7 uA of tail, a degenerated PMOS mirror, and a class-AB output through a
floating control pair, compensated by 3.0 pF through 53 kOhm at the first stage's output. Every current is a copy
of IB through the hp_bias unit. The loop bench (`benches/vcm_pm.sp`) loads it with the sixteen gain stages
themselves, because above the gain stages' own crossing their inverting inputs are no longer held and sixteen
resistors to a fixed node overstate the load. Its design and failed attempts are in `doc/notes/vcm-driver.md`.

| vcm_pm figure | Budget | tt | slow | fast |
|---|---|---|---|---|
| phase margin (deg) | at least 50 (row) | 60.6 | 60.1 | 58.4 |
| crossing (MHz) | | 1.33 | 1.53 | 1.16 |
| output impedance at 100 Hz, 1 kHz, 5 kHz (Ohm) | at most 30 | 11.6, 13.6, 37.5 | 14.6, 16.6, 42.8 | 13.8, 15.3, 36.3 |
| noise at VCMB, 100 Hz to 5 kHz (uVrms) | at most 1.5 | 1.91 | 1.86 | 1.93 |
| supply current (uA) | at most 6 at tt | 5.92 | 5.20 | 6.43 |
| output offset (mV) | | 0.05 | 0.15 | 0.11 |

These are from the vcm_pm bench of the same whole run as the results below. The output impedance at 5 kHz and
the noise miss the plan's budgets at every corner. At 5 kHz the impedance is set by the compensation capacitor
over the two stages' gm, and the capacitor that keeps the margin with the gain stages as load leaves 36 to 43 Ohm.
The noise of the pair, its gate noise and the load resistors add up to 1.49 uV at 3.7 uA of tail before any
flicker. Both stand in `signoff/pending` as the project's own items.

### Benches

Every array bench drives all sixteen inputs through their own 10 kOhm and loads every output with 1 pF. The
decks are written by `benches/array_benches.py`. Response, band-pass, THD and start-up print one figure a channel
under one name, so every channel is held to the row. `array_in_band` is 1 only when all sixteen channels lie
inside 60 to 160 Hz. Band-pass and THD drive all sixteen channels in phase, which is the worst case for VCMB and
VCTL. The noise bench reads channel 0 at 50 C, and `benches/noise_top.py` prints the driver's share. The power
bench divides everything drawn from VDD and the VCM source by sixteen and prints the driver's, the bias's and
the loop amplifier's currents.

The crosstalk bench drives channel 0 to 200 mVpp out with the other inputs idle and prints the worst victim's
isolation (`isolation_db`) and the driver's output impedance (`zout_ohm`) at 200 Hz, 1 kHz and 5 kHz. It is an
AC run, so the ratio does not depend on the level. Isolation is held at 60 dB by a row of the project's own in
`signoff/array16.toml`.

Every array bench but start-up solves its operating point by Newton from settled node voltages, which
`make nodeset` (`benches/array_nodeset.py`) writes into `benches/array_nodeset.spice` and
`benches/array_blocks_nodeset.spice` from a 20 ms power-on of the idle array at each corner. The decks run at an
abstol of 10 pA, at which Newton converges on the sixteen channels. A Newton that fails stops the run at the
check of its operating point (the loop balanced, every X within 20 mV of VCMB, the driver within 20 mV of the
VCM pin), because ngspice's transient fallback is set to ramp the supply and so leaves X off balance. The
start-up bench powers on from zero, and vcm_pm keeps its own 20 ms power-on. The start and the transient steps
were set from timed runs of each bench (`doc/notes/array-simulation-cost.md`): the array configuration now
takes 406 s of eight cores (`signoff run signoff/array16.toml -j 8` at commit 786d436), against 1548 s with
the 10 ms power-on.

### Results

The figures are from the spec check of the whole `signoff run signoff/array16.toml -j 8` at commit 786d436
(2026-12-25), which ended SIGNOFF PASS with all twelve rows and its planted fault (channel 1's buffer on X0)
caught. Each cell is the worst of the sixteen channels, and at nominal the
channels agree to the printed digits. hp_bias, hp_channel, vcm_driver, the buffer and the gain stage are
schematics with estimated wire loads, loop_ota is extracted from its layout, and signoff labels the mix "met on
the schematic". Noise is taken at 50 C on each process corner.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| hp_corner (Hz) | 60 to 160 | 80.8 | 72.0 | 95.0 | met |
| hp_mismatch (share of 40 arrays with every channel in 60 to 160 Hz) | at least 0.95 | | 1.0 | | met |
| hf_corner (Hz) | 5000 to 12000 | 7532 | 5327 | 11183 | met |
| gain_typ (dB), all channels in phase | 19.8 to 20.2 | 20.02 | | | met |
| gain (dB), all channels in phase | 19.5 to 20.5 | 20.02 | 19.97 | 20.01 | met |
| thd (%), all channels in phase | at most 1 | 0.174 | 0.178 | 0.206 | met |
| noise (uVrms, 50 C), channel 0 | at most 18 | 16.00 | 14.64 | 17.94 | met |
| power (uW per channel) | at most 7 | 6.47 | | | met |
| startup (mV) | at most 2 | 0.027 | 0.058 | 0.009 | met |
| loop_pm (deg), sixteen channels on VCTL | at least 50 | 67.7 | 63.4 | 69.9 | met |
| vcm_pm (deg), sixteen gain stages as load | at least 50 | 60.6 | 60.1 | 58.4 | met |
| isolation (dB) at 200 Hz, 1 kHz, 5 kHz, own row | at least 60 | 79.5, 77.5, 68.8 | 80.0, 78.3, 70.2 | 75.6, 73.9, 66.4 | met |
| hp_corner_stretch (Hz), stretch | 80 to 125 | 80.8 | 72.0 | 95.0 | missed at slow |
| hp_mismatch_stretch (Hz), stretch | 70 to 140 | | 63.4 lowest | | missed at slow (138 of 640 channels) |

The plan's 70 dB of isolation (30 Ohm) is reached at 200 Hz and 1 kHz at every corner, and at 5 kHz only at slow.
The driver's output impedance there is 38.2, 43.0 and 36.3 Ohm (`zout_ohm` of the crosstalk bench).

At fast the noise splits into core 16.57, buffer 4.17, gain stage 4.61, driver 1.74, loop 0.22 and the other
fifteen channels 0.02 uVrms (`benches/noise_top.py`). The driver's share is 1.78 uV at tt and 2.00 uV at slow.
The row holds at fast by 0.3 %.

At tt the power bench reads 5.000 uA for each channel from VDD, 5.946 uA for the driver, 0.016 uA for hp_bias's
followers, 0.050 uA for loop_ota and the 0.2 uA bench current, so the array draws 103.5 uW and 6.47 uW a channel.
The VCM pin carries only the driver's gate current. The Rref copy's 200 nA now comes from the driver.

### Steps

A 300 mV step into channel 0 moves VCMB by at most 0.87 mV and every other output by at most 0.61 mV, so no
other channel leaves its 2 mV band, and every channel is back within 2 mV after 16.5, 18.8 and 14.0 ms at tt,
slow and fast. The single channel takes 16.4, 18.2 and 14.1 ms. With all sixteen inputs stepped VCMB moves up to
15.7 mV, and the recovery is unchanged. The runs are the `signoff sim` calls that `make steps` makes, at commit ce2533d with the 10 ms power-on start that the array benches then used, and
`doc/notes/array-steps.md` holds the table.

### Mismatch

In CI the hp_mismatch row runs 40 samples at slow, and in the run at commit 786d436 all 40 arrays had every
channel inside 60 to 160 Hz, with channel corners from 63.4 to 81.9 Hz. `make mismatch` ran 40 more arrays at slow
with seed 4040 at the same commit (`doc/crossings.md`), and all 40 were good, sample 40400040 among them, which had
stalled in the 10 ms power-on before the Newton start (`doc/notes/array-simulation-cost.md`).
Over those runs the channel corners spread from 60.5 to 80.7 Hz with a sigma of 4.8 %, and the corners inside
one array spread by 10.6 Hz at most.

## Model

The model in `model/` predicts f_low from block runs at the corner, and the model bench (`model/bench.py`, the
`model` command bench of `signoff/goanna.toml`) then runs the whole circuit once and prints the absolute error
`fc_error_pct`. Its decks are in `model/decks/`, each including `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the
drawn core is its extraction.

| Run | Circuit | Gives |
|---|---|---|
| `bias.sp` | hp_core and loop_ota, X held on VCM, 20 ms power-on | the operating point (VR, VD, VCTL, GREP, GPAIR), the core's and the loop's noise current into X |
| `blocks.sp` | copies of hp_core and loop_ota with the loop opened at that point | I_copy, I_sink, the replica's conductance at zero drain voltage and its gate slope, the followers' offset and gains, the loop amplifier's offset, the mirror's gm/ID |
| `loads.sp` | every block, X driven, the pair's gate on VCM so that it is off | C_X, C_hp, the buffer and gain stage as one pole, X's leakage, their noise referred to X |
| `blocks.sp`, 40 draws | as above with the kit's `_mismatch` sections and seeds 1001 to 1040 | the sigmas of the loop offset, of K and of the replica against the pair |
| `response.sp` | the whole circuit | f_low_sim_hz, for the comparison only |

The equations are in `model/equations.py`:

    R_eq = 2 S K Rref g(x) (V_rep / V_ref) kappa_law kappa_track,   g(x) = (1 - e^-x) / x
    H(f) = (C_hp / C_X) s R_eq C_X / (1 + s R_eq C_X) A0 / (1 + j f / f_h)

f_low_pred_hz is where |H| falls 3 dB below its own 1 kHz value. kappa_law is the replica's measured
conductance at zero drain voltage against the weak-inversion law (`doc/notes/model-drain-law.md`), and
kappa_track carries the pair's gate-to-well offset against the replica's. Each Monte Carlo sigma enters
sigma(f_low)/f_low through its sensitivity, and the bench stops when one lies more than a factor 1.5 from the
figure that `model/mismatch.py` computes from the kit's Pelgrom coefficients and the devices' areas. The
same runs at 1.08, 1.2 and 1.32 V give the mean f_low at each supply and `yield_pct`, the least share of the
predicted population inside 60 to 160 Hz. `model/eng.py` writes a fixed-seed synthetic ENG record, and the bench
prints the model's gain on its bursts and its rejection of the 50 Hz and of the drift.

## Own checks and planted faults

`make rules` runs `layout/rule_check.py` on both drawn cells. On 2026-12-24 the worst LU.b distance was 7.5 um
in hp_core and 18.1 um in loop_ota (limit 20 um), and no wide-line spacing case came under its rule. Its tests
write their layouts at test time (`tests/cases/rule_layouts.py`).

| Fault | Configuration | Must fail |
|---|---|---|
| C_hp of one unit instead of four, netlist and drawing (`tests/faults/chp_one_unit.patch`) | hp_core.toml | hp_corner_extracted |
| the pair's well strapped to VCM in the drawing (`tests/faults/pair_well_vcm.patch`) | hp_core.toml | lvs |
| the buffer's Miller capacitor with one plate of four (`tests/faults/buffer_miller_one_plate.patch`) | goanna.toml | buffer_pm |
| the model's replica taken as two units instead of four (`tests/faults/model_replica_two_units.patch`) | goanna.toml | model_agreement |
| channel 1's buffer wired to X0 in the array's top level (`tests/faults/buffer_on_wrong_x.patch`) | array16.toml | isolation |

## Operating points

Every single-channel bench takes each operating point from a 20 ms power-on transient from zero
(`optran 0 0 0 10u 20m 0` in its control block), because gmin and source stepping fail on some draws and corners, among them the slow
response, bandpass, thd and power runs with the buffer's isolbox, and leave a state from which ngspice's own fallback fails too. Each analysis solves
its operating point again, so each is checked on the point that it used: the replica loop within 3 mV of balance
(eight sigma of loop_ota's offset), 10 to 100 mV across Rref, X within 20 mV of VCM and VCTL inside the rails. A
check that fails stops the run (`doc/notes/operating-point-start.md`). No shunt resistance is set
(`doc/notes/resistor-body-nodes.md`). `make mismatch` runs 200 samples of the response bench at slow and at
fast on draws apart from CI's and writes their spread into `doc/crossings.md`. The array benches start by Newton from settled node
voltages instead (see the array's benches above).

## Known limits

- signoff notes on every whole-circuit bench that its operating point converged only by ngspice's transient
  fallback, because the power-on is that transient. The decks' own checks and the 20 ms chosen from X's settling
  stand in for a Newton solution.
- With the buffer's Miller capacitor left open, the power-on oscillates and a buffer_pm run took longer than
  signoff's 30 minute limit. The planted fault on the buffer is therefore one plate of the four (buffer_pm
  39.4, 50.0 and 17.3 deg at tt, slow and fast).
- The power-on costs 10 to 30 s a run against gmin stepping, which CI's time carries.
- The model lies within 0.81 % of the transistors at every corner and crossing but tt_bcs_cold, where it
  reads 4.2 % high. The benches there take their AC point from a power-on, and ngspice keeps the buffer
  isolbox junction's conductance of the last power-on step in the AC circuit (69.6 uS from SRC to VDD). From a
  Newton point the model lies 0.42 % off. The single channel's decks do not start by Newton yet
  (`doc/notes/model-buffer-gain-cold.md`, `signoff/pending`).
- The noise row at fast reads 17.83 uV against 18 uV, 1 % margin, and 17.94 uV on channel 0 of the array.
  Larger input and load devices in the buffer and the gain stage gave at best 17.67 uV together, against the
  17.46 uV that 3 % of margin asks, and are not taken (`doc/notes/noise-margin-fast.md`).
- The VCM driver misses the plan's noise (1.5 uV) and 5 kHz output impedance (30 Ohm) budgets, and has no
  margin without its sixteen Rg returns (`signoff/pending`, `doc/notes/vcm-driver.md`).
- The buffer's isolbox costs buffer_pm 12 deg at slow (78.6 deg against 90.6 without it), through its 2.6 pF on
  the tail node (`doc/notes/buffer-isolbox-convergence.md`).

## Set-up on a fresh machine

The machine needs ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), and the project's sign-off tool `signoff` on the PATH. Only a `signoff` verdict of SIGNOFF PASS
means signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`. Every Python
step runs in a virtual environment that make builds under `build/venv`, because a system Python may refuse pip.

Main job, the whole circuit at typical with every bench printing its figures, in one `signoff sim` call on
eight cores with no mismatch samples (2.0 minutes at commit 67dbd7a in a checkout whose virtual environment was built, against 3.7 minutes for `make array` at commit 786d436; a fresh clone first builds the environment and the drawing):

    make typical

Tests, the pytest suite, the drawn core and its own rule check, and then the whole sign-off run on every
configuration in `signoff/`:

    make check

`make array` runs the array's benches at typical in one `signoff sim` call, `make nodeset` rewrites the array
benches' Newton guesses after a change to the array's circuit, and `make steps` runs the 300 mV
step bench on the single channel and on the array at tt, slow and fast (`doc/notes/array-steps.md`).
`make sim BENCH=thd CORNER=slow` runs one bench at one corner (`BENCH=model` the model bench), `make crossings`
runs each block's shortest bench and the model at the crossings and rewrites `doc/crossings.md`, `make datasheet`
writes the datasheet's curves into `doc/` (about 50 minutes, of which the THD curve takes 35), and `make tables`
rebuilds the gm/ID tables in `gmid/tables/` from ngspice sweeps of the kit.
