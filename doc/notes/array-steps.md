# Input steps on the array

A 300 mV step at one input pulls about 3 uA through that channel's Rg until its output clips, and the
VCM driver has to hold VCMB while it does. The step bench (`benches/array_step.sp`) puts 300 mV into channel 0
at 1 ms, then, in a second power-on, into all sixteen channels at once. It prints how far VCMB and every output
move and when every channel is back within 2 mV of its level before the step. `benches/step.sp` puts the same
step into the single channel. Both run at tt, slow and fast from `make steps`. The array's runs are the
`signoff sim` calls that it makes, run on 2026-12-25 at commit ce2533d, and the single channel's at commit
d48ea71, whose step deck is unchanged since. Every figure is from the schematic netlists of the array, and
from the single channel with its core and loop_ota extracted.

| Figure | tt | slow | fast |
|---|---|---|---|
| single channel, output move (mV) | 546.9 | 511.9 | 486.2 |
| single channel, back within 2 mV (ms) | 16.38 | 18.15 | 14.09 |
| array, one channel stepped, its output move (mV) | 546.8 | 512.2 | 485.9 |
| array, one channel stepped, VCMB move (mV) | 0.75 | 0.67 | 0.87 |
| array, one channel stepped, worst other output (mV) | 0.37 | 0.61 | 0.47 |
| array, one channel stepped, every channel back (ms) | 16.46 | 18.78 | 13.96 |
| array, all sixteen stepped, VCMB move (mV) | 11.9 | 10.5 | 15.7 |
| array, all sixteen stepped, every channel back (ms) | 16.47 | 18.79 | 13.98 |

- One stepped channel moves the other fifteen outputs by well under 1 mV, so none of them leaves the 2 mV
  band. The class-AB output holds VCMB within 0.9 mV while the stepped channel's Rg current flows.
- With all sixteen stepped, VCMB moves 10 to 16 mV, but every channel moves with it and the recovery is the
  stepped channel's own.
- The array recovers within 0.7 ms of the single channel at every corner. The recovery is set by X's
  return through the pseudo-resistor, which the shared loop does not slow. The two benches start from
  different power-ons (the array's 10 ms at 10 us, the single channel's 20 ms at 30 us), and the array's
  core is a schematic while the single channel's is extracted, which accounts for differences of this size.
