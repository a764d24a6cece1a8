# Gate leakage into X

The plan allowed 2 pA of leakage into X, where the buffer's input gate sits on the 80 MOhm node. The buffer's IN
gate current is 28 pA at tt, 16 pA at slow and 6.5 pA at fast, and up to 47 pA at ff with 1.08 V and 50 C
(schematic, buffer alone in an operating-point deck outside the sign-off run).

## Cause

The sg13_lv PMOS has gate tunnelling of 0.04 to 0.13 pA per um2 at |VGS| of 0.1 to 0.3 V. The input pair needs
1000 um2 of gate per side to bring its flicker noise under budget, so the leakage follows from the noise target.

## Consequence and status

Into 80 MOhm, 28 pA moves X by about 2.2 mV at DC, which the gain stage multiplies by ten at OUT. The shot noise
of the same current is part of the buffer's in-circuit noise at fast. No locked row covers the leakage, so it is
recorded here and stays a known limit of the present buffer.
