# Operating point falling back to a transient op

One mismatch sample of the response bench at the fast corner (seed 23) did not converge in the DC operating point.
Gmin and source stepping both failed, ngspice fell back to a transient operating point, and the run was still
going after 12 minutes of CPU time. A copy of the buffer at fast landed in a wrong state the same way, with VD
16 mV off VR and OUT at 0.25 V.

## Cause

The default Newton limit of 100 iterations is too small for the replica loop, whose nodes sit at nA currents
behind 80 MOhm and GOhm impedances.

## Fix

`itl1=1000` is set for every simulation, both in the sign-off configuration and in each deck. The response and
noise benches also check that the replica loop is balanced (VD within 1 mV of VR) after the operating point and
stop with an error otherwise, so that a wrong state can never pass as a figure.
