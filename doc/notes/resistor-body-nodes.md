# Resistor body nodes and the shunt

Both configurations used to set `rshunt=1e15`, which gives every node 1e15 Ohm to ground, and a 30 ms transient
fallback for the operating point. Both are gone. The earlier version of this note blamed nets that no element
joins, one for the body of each rppd and rhigh in the extracted hp_core, on the extraction. No run reproduces
that now.

## What the runs show

- In the extraction that signoff makes of the present drawing (`signoff sim signoff/goanna.toml response
  --corner tt`, 2026-12-24), every rppd and rhigh of hp_core has its third terminal on VSS, and no node of hp_core
  or loop_ota is reached only through capacitors, as the netlists under `netlists/` of the run folder show.
- The drawing of commit 7cac4f9, where the shunt first went in, extracts the same way today: six resistors with
  their bodies on VSS and no node reached only through capacitors.
- That commit's response deck at fast on its extracted core converges with its `.option rshunt=1e15` (96.38 Hz).
  Without the shunt, gmin and source stepping fail and ngspice's 10 us transient fallback ends 26.5 mV from
  balance, as the first sign-off run had recorded. So the shunt changed the path of the stepping, and the failure
  was the one described in `operating-point-start.md`, not a floating node.
- With the decks' present start (a 20 ms power-on from zero and a check of each analysis's own operating point),
  every bench at tt, slow and fast and every mismatch sample of the runs recorded in `doc/crossings.md` gives a
  figure without the shunt.

No fault of signoff is known here, so no `tool:` row stands for it.
