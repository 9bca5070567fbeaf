# VREF overshoot after EN returns, with the compensation to ground

## Seen in

brownout at tt, the 2 us EN pulse, with the supply-referred gate line and 15 pF from d2 to VSS: VREF peaked at 1.467 V, 22% over. The former amplifier gave 1.246 V for the same pulse.

## Cause

After EN rises the core charges the pair's gate capacitance on A and B at a small current, and while it does the error keeps the first stage driving d2 up. With the gate line on the master diode, d2 sets the second stage's current directly, and d2 ran 0.2 V past its level (0.763 V against 0.555 V) before the core arrived. The mirror then gave several times its current and TOP reached 1.56 V. With the error reversed, B only about 30 mV above A, the pair had a fraction of its tail to pull d2 back through the capacitor.

## Fix

A larger capacitor slows the run-up, and a larger series resistor pulls d2 back at once by the pair's current times the resistor when the error reverses. In brownout runs at tt with about 147 kohm in series, the EN pulse peaked 22% over at 15 pF and 9% at 24 pF, and at 39 pF the restart no longer overshot. The pulse's peak, 3.5% over, is then the glitch as EN falls, as with the former amplifier. At 39 pF, 110 kohm (xhigh_po, L = 15) held the restart as well, and 73 kohm gave 11.4%. The series resistor also flattens the loop gain above its zero, so it sets the gain margin: 11.8 dB at fast_hot with 147 kohm, 14.0 dB with 110 kohm and 16.6 dB with 73 kohm. The amplifier uses 39 pF and 110 kohm.

The capacitor stays on VSS. As a Miller capacitor on the gate line it cured the EN pulse (3.0%), but the gate line follows VDD, so a supply return kicked d2 through it and VREF overshot 22 to 26% (note 52).

Every figure in this note comes from ngspice runs with the extracted core, not from the model.
