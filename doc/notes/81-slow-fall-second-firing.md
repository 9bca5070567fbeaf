# Start-up firing on a slow supply fall

## Seen in

The slow-fall bench, run outside CI by `make slow-fall`: from a settled part at code 16, VDD falls from its corner's value to 0 V over 1 ms, stays at 0 V for 50 µs and returns over 1 ms. The start-up fires once while VDD falls, at VDD 0.914 V at tt, 1.097 V at slow_cold and 0.751 V at fast_hot, stays kicked through 0 V, and is still kicked when VDD passes 0.6 V on the return, which the count sees as the return's firing. VREF settles within its 1% band before VDD reaches 1.62 V, and its highest point is 1.88% above its settled value at tt, 0.12% at slow_cold and 0.98% at fast_hot. The same bench with a 100 µs fall fires only on the return, at VDD 0.72 V at tt, as on any power-up.

## Cause

The start-up reads a dead core, which it is. Below about 1.4 V at tt the gate line nears VSS, the mirror runs out of headroom and TOP follows the supply down, to 0.80 V at VDD 1.08 V and 0.56 V at 1.01 V. The two L = 16 sense devices on TOP then let go of kick: at VDD 1.01 V the stack sinks 3.6 nA against the 5.5 nA of the two current-limited pull-ups, whose gates on ib and the gate line now both sit near VSS. kick charges to the kick buffer's threshold, about 0.44 V at that supply, and kickb falls through half of VDD at 0.914 V. At slow_cold the same happens earlier on the fall: the stack lets go near VDD 1.13 V with TOP at 0.65 V, and kickb falls at 1.097 V. At fast_hot it fires later, at 0.751 V.

The fall rate decides whether kick gets there. The 0.3 pF from VDD to kick, which lifts kick on a power-up ramp, pulls it down on a fall with C·dV/dt: about 0.5 nA on the 1 ms fall, well under the pull-ups' few nA, but about 5 nA on the 100 µs fall, as much as the pull-ups give near 1 V, so there kick does not reach the buffer's threshold before VDD is below 0.6 V.

## Fix

None yet. The firing happens after the reference has already lost regulation, and VREF returns as on a power-up. Either the datasheet states that a fall slower than the 100 µs fall fires the start-up once, below the supply at which the core regulates, or the start-up is kept from kicking on a falling supply, which the next revision of the start-up would have to do without delaying the kick of a power-up.

Every figure in this note comes from `signoff sim` runs of the slow-fall configuration (benches/slow_fall.toml, then in signoff/) on the extracted core with the resistor coefficient, and from copies of their decks with more nodes saved.
