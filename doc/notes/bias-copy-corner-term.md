# Transistor-corner term in f_low

With typical passives at 50 C the first circuit gave f_low of 87.1 Hz at ss, 88.7 Hz at tt and 92.9 Hz at ff
(response bench, schematic, scratch corners at 1.2 V, 2026-12-24). The corners of C_hp and Rref were meant to be
the only large terms, so a 6.7 % spread from the transistors alone was a design fault.

## Cause

The 10 um / 1 um upper half of each mirror unit was too wide for the low threshold of the sg13_lv NMOS. At ff and
50 C the Ib diode sat at only 85 mV, so its upper half ran at 26 mV drain-source voltage, out of saturation, and
the lower half's drain sat 22 mV below that of the copies. The copy of Ib into Rref came out 4 % high at ss and
10.6 % high at ff, and the 1:121 sink from -1.8 % to +5.1 % (zero-volt probes in a scratch copy of the whole
circuit). A plain 10 um long device is worse, because the halo implant gives even long sg13_lv NMOS about 20 %
more current at 0.57 V than at the diode's gate voltage.

A second term is the buffer's gate tunnelling conductance at X, which is largest at ff and 50 C. With the buffer's
input replaced by an ideal probe, R_eq moved by only 1.5 % from ss to ff.

## Fix

- The unit is now 1 um / 1 um over 0.5 um / 10 um. The diode rises to 0.15 V at ff and 50 C, and a unit copy at
  0.57 V is 7.0 to 7.3 % above the diode at every corner, so the offset is constant and the design absorbs it.
- Every copy is made of whole units: eleven in parallel for Rref, eleven in series for the replica sink, five in
  parallel for each amplifier bias (100.1 to 100.3 nA at ss, tt and ff), and two in series for loop_ota
  (9.7 nA). A 1.25 um wide copy had drifted from 114 nA at ss to 82 nA at ff through the narrow-width shift.
- Rref is five segments instead of four, so x rises from 0.99 to 1.29 at tt and R_eq follows Rref only as
  Rref^0.50 instead of Rref^0.58.

The same runs now give 78.7, 79.9 and 82.6 Hz (4.9 %). The rest is mostly the buffer's gate conductance.
