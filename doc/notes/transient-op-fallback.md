# Operating point falling back to a transient op

One mismatch sample of the response bench at the fast corner (seed 23) did not converge in the DC operating point.
Gmin and source stepping both failed, ngspice fell back to a transient operating point, and the run was still
going after 12 minutes of CPU time. A copy of the buffer at fast landed in a wrong state the same way, with VD
16 mV off VR and OUT at 0.25 V.

## Cause

The default Newton limit of 100 iterations is too small for the replica loop, whose nodes sit at nA currents
behind 80 MOhm and GOhm impedances.

## Fix

Raising the Newton limit to `itl1=1000` was not enough: the buffer loop bench at fast still fell back to a
transient op and reported 73.2 deg at a wrong operating point (VD 12 mV off VR, OUT at 0.38 V). Skipping the
plain Newton step (`noopiter`) mended that case but broke the slow corner of four other benches. A relative pivot
tolerance of `pivrel=1e-5` converged every bench at every corner and every mismatch sample without the fallback,
and gives 61.7 deg for that case. Every simulation now runs with `itl1=1000 pivrel=1e-5`, both in the sign-off
configuration and in each deck. Every bench also checks after its operating point that the replica loop is
balanced (VD within 1 mV of VR) and stops with an error otherwise, so that a wrong state can never pass as a
figure.

That held on the schematic core. On the extracted core some mismatch draws still failed every method, and the
1 mV balance limit refused a legitimate loop offset. The start and the check that replace this are in
`operating-point-start.md`.
