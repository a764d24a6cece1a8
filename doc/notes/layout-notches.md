# Notches in the first drawn mirror array

The first DRC of the hp_core mirror columns found 174 M1.b and 4 M2.b errors, all in the drawing's own wiring.

## Cause

The kit's transistor cells draw 0.16 um Metal1 strips over their contacts. Our 0.2 um jumpers and stubs ended on
those strips 0.02 um proud of them, and the 0.4 um via pad on the joint between the two halves of a unit stood
0.17 um from the next strip. Each left a notch under 0.18 um. On Metal2, two via pads 0.6 um apart on one vertical
run left 0.2 um notches beside the 0.3 um wire, under the 0.21 um rule.

## Fix

Metal1 wires are now 0.16 um wide, the width of the strips, and the joint between the halves of a unit is a 0.4 um
bar that covers its via pad. A route no longer draws a pad where it stays on one layer. Both cells have been clean
in DRC since.
