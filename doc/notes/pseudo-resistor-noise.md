# Pseudo-resistor noise above kT/C

The first whole-circuit noise run (schematic, noise bench at tt and 50 C) gave 18.6 uVrms against the 18 uVrms limit, and the four PMOS
of the balanced pair carried 15.9 uVrms of it. An ideal 80 MOhm resistor against 20 pF gives 11.6 uVrms over
100 Hz to 5 kHz at 50 C.

## Cause

In the kit's PSP cards a subthreshold PMOS at zero drain-source voltage has 1.86 times the thermal noise power of
a resistor of the same small-signal value (a 1 um / 20 um unit, 50 C, |VGS| from 0.14 to 0.40 V, measured as
S_v times the device's conductance over 4kT). The same factor shows as white channel noise of about 1.7 times
2qI in the amplifiers' input pairs. The resistor's input-referred share scales as the square root of f_low over
C_hp, and C_hp is held at 20 pF, so the only free lever on it is the corner frequency.

## Fix

- Rref was lengthened so that f_low is 90 Hz at tt (it was 97.6 Hz), which lowers the resistor's share to
  15.3 uVrms.
- The buffer and the gain stage were redrawn for lower noise: larger input pairs, longer load mirrors, more tail
  current, and Rf and Rg at 0.4 times their first values with Cf raised to 24 pF. Their shares fell from 6.4 and
  7.2 uVrms to 5.8 and 4.7 uVrms.

The whole circuit now reads 17.0 uVrms at tt and 50 C (schematic, sign-off run of 2026-12-23). At the fast corner C_hp is 18 pF and f_low near 110 Hz, so
the resistor alone gives about 17.6 uVrms and the row is not met there. The gate tunnelling current of the
buffer's input pair adds shot noise that the 80 MOhm node turns into voltage, which is the buffer's largest term
at fast.
