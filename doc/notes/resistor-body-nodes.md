# Floating resistor bodies in the extracted hp_core

The first whole `signoff run signoff/hp_core.toml` (2026-12-24) gave the high-pass corner at tt (81.0 Hz) and
slow (71.8 Hz), but the fast run stopped. Newton, gmin stepping and source stepping all failed, ngspice fell back to
a transient operating point, and the replica loop ended 26.5 mV from balance, so the deck's balance check refused
the run. With only one of the two cells extracted the same corner converged (96.4 Hz with hp_core extracted,
96.7 Hz with loop_ota extracted).

## Cause

The extracted hp_core holds six nets that no element joins, one for the body of each rppd segment and one for the
rhigh. Magic puts a resistor body's capacitance on the device's own body node, and ext2spice writes the capacitors
but not a T model that would tie that node to the terminals. Deleting the capacitors on those six nodes made the
fast corner converge at 96.4 Hz. Keeping only their capacitance to VSS still failed, so any node that is reached
only through capacitors is enough to break the operating point here. A `.nodeset` of VCTL at 0.3 V mended fast but
broke tt (115 mV off balance), so it was dropped.

## Fix

- Both configurations set `rshunt=1e15` in their `[spice]` options, which gives every node 1e15 Ohm to ground.
  That is under 1 fA at these voltages, and it moved the tt corner by less than 0.002 Hz.
- At the ss crossing with 1.32 V and 10 C Newton still fails on the whole extracted circuit, where either cell
  alone on its schematic converges. The default transient op lasts 10 us, far shorter than the replica loop and
  X take to settle, so it ended 109 mV off balance. Both configurations now set `optran 1 1 1 10u 30m 0`, and the
  loop_pm bench at that crossing then reads 66.5 deg against 67.5 deg on the schematic.
- The balance check after every operating point fails closed and also requires 10 to 100 mV across Rref,
  because a transient op that never starts leaves VD, VR and VCM together at zero.

The extraction itself is a sign-off tool matter and is reported as such.
