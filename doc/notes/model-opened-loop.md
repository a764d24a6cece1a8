# Opened-loop block run

The model reads the mirror copies, the unit conductances, the followers and the loop amplifier's offset from one
DC sweep of copies of hp_core and loop_ota with the loop opened. The amplifier is held at its output level by a
controlled source that closes it at unity gain. Two runs came out wrong:

- Draw 1001 at tt put the first sweep point 103 mV from balance at the amplifier's input, and the later points
  on the right state. The pair's conductance read from that sweep was -4.9 uS.
- The nominal run at 1.32 V (tt corner) held the wrong state for three points of four, 93 mV from balance.

## Cause

Each run started from gmin stepping without starting values, and the opened loop with the unity-gain source has
a second operating point that stepping can end in. A wrong point is a solution of the netlist, so ngspice gave
no warning.

## Fix

- The nominal run takes its starting values from the closed bias loop's operating point, node for node for every
  copy of hp_core and for loop_ota, and the draws take theirs from the nominal run. Both converge without
  stepping, and a draw takes 2 s instead of 17 s.
- Every figure that the sweep does not move must hold over its four points, and the loop offset must stay within
  3 mV. A run that breaks either stops the bench.
- The copies that only the nominal run needs (slope, tracking and sink steps) come last in the deck. Placed
  earlier, they shifted the draws of the copies after them although `.if` leaves them out of a draw. Draw 1002
  at slow gave the loop amplifier 0.11 mV with them last and -0.34 mV with them before the followers, while
  the mirror copy ahead of both places read the same.

## Step of the central difference

The first sweep moved VD and X 0.1 mV either side of VCM. The replica's current then changes by 17 pA on 1.7 nA,
close to what the solver's tolerance leaves (1e-4 of the current), and the replica's conductance at tt moved by
0.34 % with the starting values (83.55 nS from gmin stepping, 83.83 nS from the closed loop's values). With 1 mV
either side both starts give 83.853 nS, and the step's own curvature adds (1 mV / U_T)^2 / 6, 0.02 %.
