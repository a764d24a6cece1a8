# Pelgrom figure of the replica against the pair

The model bench stops when a Monte Carlo sigma lies more than a factor 1.5 from its Pelgrom figure. Its first
run at tt stopped there: 20 draws gave the replica against the pair 1.27 mV, and the Pelgrom figure was
1.93 mV, 0.66 times (model bench at tt, before commit 42e3258).

## Cause

The Pelgrom sum took each sink's threshold offset into its follower's V_GS one to one, which holds when sink and
follower are both in weak inversion. The sinks (0.3/10 um, four in series, W/L 1/133) run close to moderate
inversion at 16 nA, and the followers (1/10 um, three in series) deeper in weak inversion. A sink offset moves
the current by (gm/ID)_sink times the offset, and the follower's V_GS moves by that over (gm/ID)_follower.
The split of the 20 draws showed it: the units alone gave 0.35 mV against 0.43 mV, the followers with their
sinks 1.30 mV against 1.88 mV.

## Fix

The opened-loop run measures b = (gm/ID)_sink / (gm/ID)_follower with VCTL 1 mV higher on one copy of hp_core,
and the Pelgrom sum weighs each sink by b. b is 0.55 at tt, 0.51 at slow and 0.61 at fast. With 40 draws the Monte
Carlo sigma is 1.27, 1.30 and 1.24 times its Pelgrom figure at tt, slow and fast (model bench, commit 096ef01).
