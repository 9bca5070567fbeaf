# Slow-ramp settling set by the loop's tracking error

## Seen in

ramp_slow at tt, 105.7 us before and after the d2 follower of note 36. At slow_cold it settles in 14.3 us.

## Cause

While VDD ramps at 1.8 V/ms the gate line must follow it, and the first stage has to charge the Miller capacitor at Cc times that rate. It needs about 2 mV of B above A for that, and VREF then runs 1.7% above its settled value (1.286 V against 1.264 V at code 31) for as long as the ramp lasts. At tt the ramp goes on for 100 us after VDD crosses 1.62 V, so VREF only enters the 1% band when the ramp stops. At slow_cold the ramp ends at 1.62 V, so the error ends with it. The wind-up of note 36 was not the cause.

## Fix tried

A supply feed-forward: a 1 pF MIM capacitor from VDD into an NMOS diode, mirrored fifteen times into d2, so that the Cc current is taken from d2 instead of from the pair. In a tt run of the ramp alone, VREF stayed within 0.1% of its value at 1.1 ms while VDD ramped. When the ramp stopped, the diode discharged its node only as 1/t, its mirror went on sinking from d2 for tens of us, and VREF fell 1% below its value, so settling took 117.9 us. It was removed.

## Fix needed

The Miller capacitor's far plate must follow VDD (a second stage and a Miller node referred to VDD), or the error must reach the gate line without the first stage. The row stays pending.

A second stage into a master diode of the mirror, with the compensation on d2 to VSS, was tried in note 50. It settled the 1 ms ramp in 0 us at every corner, but slowed the other start-ups past their rows and was withdrawn. It is now the circuit, with the start assists of note 80.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
