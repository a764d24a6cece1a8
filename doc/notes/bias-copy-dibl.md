# Bias copies running 1.35 to 2.7 times high

The first hp_core used a single 2 um / 4 um NMOS as the mirror unit. In an operating-point run of hp_core at tt (schematic, loop closed by a bench-only source) the 1:1 copy of Ib into Rref gave
26.4 mV less headroom than planned (34.4 mV across Rref instead of about 26 mV), and the buffer's bias copy pulled
266 nA where 100 nA was meant.

## Cause

In weak inversion the sg13_lv NMOS has a large drain-induced shift. A 2 um / 4 um unit at 18 nA carries 1.35 times
more current at 0.55 V drain than at the diode's 0.13 V, and 1.7 times more at 1.15 V. Even a 10 um long device
rises by half over the same range. The copies sit at 0.57 V (VR) and about 0.8 V (the amplifiers' PMOS diodes),
while the diode sits at 0.13 V.

## Fix

Every unit is now a self-cascoded pair: the 2 um / 4 um device that sets the current, with a 10 um / 1 um device
above it on the same gate. The wide device holds the lower drain within a few mV of the diode's, so a copy at
0.5 V is within about 3 % of the diode current at tt. The diode, the Rref copy, the 1:121 sink and the bias copies
all use the same composite, so the series-parallel ratio stays exact in weak inversion.
