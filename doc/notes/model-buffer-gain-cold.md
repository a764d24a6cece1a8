# Model error at tt with bcs passives and 10 C

At every corner and crossing but one the model lies within 0.81 % of the transistors. At tt_bcs_cold (tt, 1.2 V,
10 C, bcs passives) it predicts 97.9 Hz against 93.9 Hz, 4.2 % high (`make crossings` at commit 24aef65). Before
the buffer's isolbox went into the netlist the same crossing gave 97.3 Hz on the transistors (commit 93f6d63).

## What was measured

Diagnostic runs at tt_bcs_cold at commit 1df4ea7, outside the model:

- The resistor at X, from the admittance of the whole circuit with X driven from VCM, is 86.8 MOhm. The model's
  R_eq is 87.0 MOhm.
- C_X from the same admittance is 18.19 pF, the model's 18.42 pF.
- In the whole circuit the buffer's output moves 1.042 times as much as X, at 100 Hz and at 1 kHz alike. With X
  driven from a source, in the model's own run of X's loads, it moves 1.0005 times, at the same operating point
  (X, XB, the buffer's first stage and its tail within 0.4 mV of each other).
- Holding the pair's gate, closing the loop or opening it does not move the driven figure.

So the resistor, the capacitor and the gain stage agree, and the 4 % sits between X and XB. A follower with a
gain above one points to a path from the source side of X into the buffer that the driven run does not have.

## Status

The path is not traced. The error is inside the 10 % row, which is judged at tt, slow and fast, where the model
lies within 0.35 %. The model bench keeps its driven run of X's loads, because the prediction may not read a
response of the pair at X.
