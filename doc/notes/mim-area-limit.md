# MIM area limit of one capacitor

The former buffer drew its 16.5 pF Miller capacitor as one cap_cmim of 105 by 105 um (11025 um2). The kit's
DRC deck limits one MIM device to 5625 um2 (rule MIM.g), so that plate would fail DRC once drawn. The ngspice
model has no such limit and simulates it without a warning.

## Fix

The buffer's 29.4 pF Miller capacitor is four 70 by 70 um plates (4900 um2 each) in parallel inside a small
subcircuit, buffer_miller, which the buffer instantiates once as XCC. A fault patch can still disconnect the
whole capacitor through that one instance. The other cap_cmim devices in the project are 57.7, 72.97, 44 and
20 um square, all within the limit.
