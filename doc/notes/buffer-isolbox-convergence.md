# Operating point stalled by the buffer's isolated well

The first whole `signoff run signoff/goanna.toml` with the NMOS buffer and the extracted core (2026-12-24) gave no
value in 12 of the 120 mismatch samples of the response bench, in loop_pm at slow and in gain_pm at tt. Newton,
gmin stepping and source stepping failed, and the 30 ms transient fallback stopped with "Timestep too small;
trouble with xbuf.xiso.xdpwdnw:dinner", the p-well to deep n-well diode of the kit's isolbox.

## Cause

The isolbox adds the junctions of the pair's isolated p-well as plain level-1 diodes of 2500 um2 between SRC and
VDD. From the all-zero start of the transient fallback that junction is driven forward, and the step control stalls
in it. With the schematic core the same buffer converged, so the extracted core only moved the Newton search
into the region where the fallback is needed. With XISO removed, the five failing decks converged (gain_pm at tt
67.5 deg, loop_pm at slow 68.4 deg, buffer_pm at tt 102.5 deg, and two response runs).

## Fix

XISO is left out of the buffer's netlist, with a comment at the pair. The junction is reverse-biased by VDD - SRC
in normal operation, so its DC current is leakage only. Its 2 pF sits on the tail node, which is driven through
1/gm of the pair, and adds a pole near 3 MHz, well above the buffer's crossing. The omission is recorded here and
in the README. A drawn buffer will bring the well back through extraction, and its simulation needs the same
question answered again.
