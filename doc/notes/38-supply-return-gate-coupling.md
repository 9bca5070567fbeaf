# Overshoot on the supply return after the wind-up fix

## Seen in

brownout at tt with the d2 follower of note 36: 26.4% against 28.0% before it. The return from the 200 us hold at 1.3 V sets the figure.

## Cause

With d2 held, the gate line sits at 0.184 V in dropout at tt, so the mirror's VSG is about 0.11 V below its regulating value. Had the gate line followed the 0.5 V return, the core would have come back from below. It follows only about 18% of it (0.184 V to 0.274 V over the 1 us edge). With d2 held, the 15 pF Miller capacitor loads the gate line to ground, and in dropout the mirror devices are in triode, so much of their gate capacitance also goes to their drains. M3 is then overdriven by about 0.3 V of VSG and TOP reaches 1.62 V within 3 us. The first stage then slews the gate line at Cc over its small current, about 25 mV/us, so the 1 us filter cannot hide it.

## Fix needed

Not made. A slew assist that acts after the edge comes too late, because TOP is already at the rail within the edge. A clamp of the mirror's VSG would need about 15 mV of accuracy over corners for 5% at VREF. The gate line must follow VDD within the edge, by about three quarters at least, which means that the compensation and the second stage are referred to VDD. The row stays pending.

Note 50 records such a supply-referred gate line. It held the returns from 1.3 V under 3% at tt, but was withdrawn because it slowed every start-up at slow_cold. With the clamp of note 70 and the start assists of note 80 it is now the circuit.

Every figure in this note comes from ngspice runs of the schematic netlists, not from the model or an extracted layout.
