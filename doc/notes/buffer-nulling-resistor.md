# Buffer loop margin at slow

The first whole-circuit run of buffer_pm gave 42.8 deg at slow, where the buffer alone into 5 pF had shown 65 deg.

## Cause

The nulling resistor was 310 kOhm, set to put the zero at half the output pole of a 5 pF load. In the circuit the
buffer drives only the gain stage's input, so the output pole sits higher and the zero was no longer cancelled. It
lifted the loop gain into a plateau of 10 to 13 dB between 40 and 250 kHz, and the loop crossed at 850 kHz, past
the pole of the load mirror.

## Fix

Rz is now 260 kOhm (rppd, 495 um), just above 1/gm of the second-stage device. Below about 220 kOhm the zero moves
into the right half-plane. The whole-circuit margins are 76.1, 60.9 and 61.7 deg at tt, slow and fast (sign-off
run of 2026-12-23). The margin depends on Rz tracking gm2 over corners, so a larger second-stage current is the
better cure once the power budget allows it.
