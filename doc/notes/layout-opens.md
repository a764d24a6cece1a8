# Opens found by LVS in the first drawings

Two opens came up in the first LVS runs of the drawn core.

## Second-stage gate in loop_ota

LVS found STAGE1 split in two, with the second-stage gate on a net of its own. The route from the gate up to the
Metal3 track asked the via helper for levels 3 to 2, and the helper drew nothing for a falling pair. It now
orders the two levels itself.

## Follower ring in hp_core

LVS refused hp_core because a device reached VSS only through the substrate. The tap ring around the followers and
sinks had no metal path to the mirror array's ring, which carries the VSS label. An M2 strap now joins the two
rings. It lands between two mirror columns, where no channel riser runs.
