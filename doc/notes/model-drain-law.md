# Replica drain law in the model

The first cut of the model took R_eq = 2 S K Rref g(x) with g(x) = (1 - e^-x)/x and read S, K, Rref and x from
the bias loop's operating point. At tt it gave 91.7 MOhm, while the resistor's conductance at X (admittance of
the whole circuit, a diagnostic run outside the model) was 10.39 nS, or 96.2 MOhm. The model's f_low would have
been about 4 % high.

## Cause

g(x) holds for a channel in weak inversion, whose current is I0 (1 - e^-x). The replica runs at |VGS| of 0.26 V
at tt, close to moderate inversion, where the drain current saturates more slowly with V_DS. The replica's
conductance at zero drain voltage, measured by a 0.2 mV central difference on VD with the gate held at its
operating level, is 83.5 nS. Eight units over that (two in series, four in parallel) give 95.8 MOhm, 4.4 % above
the ideal figure.

## Fix

The model keeps the equation and adds a measured correction, kappa_law = (I_rep / (G0 V_rep)) / g(x), with G0
from the opened loop's block run. It reads 1.040 at tt, 1.046 at slow and 1.032 at fast (model bench, commit
096ef01). The pair's gate-to-well offset against the replica's (-0.16 mV at tt, from the followers and from
the share of X's offset that the pair follower does not pass on) is the second correction, 0.996 at tt. With
both, the model's f_low lies within 0.35 % of the whole circuit at tt, slow and fast (same run).
