# Second stage above the load's level at fast_hot

## Seen in

psrr at fast_hot and 1.62 V, on the first version of the supply-referred gate line: 37.4 dB. The loop bench at fast_hot gave a pair VSD of 0.135 V, under the 0.15 V row.

## Cause

The second stage was one copy of the load device and its resistor, sinking twice the core current from the master diode. The core current is ΔVBE/R1 and the load's is half the tail from the bias, and their ratio is not flat: at fast_hot the stage sank 1.86 uA while each load device ran 1.41 uA. The stage then needed 25 mV more VGS plus about 50 mV more across its resistor, so d2 rested at 0.639 V against 0.577 V on d1. The tail sits at 0.77 V there, so the pair's b side had 0.13 V of VSD, at the edge of saturation at 125 C, and the first stage's gain collapsed. The AC run showed 1.4 mV/V of B against A at 100 Hz and the core current following it.

## Fix

Two copies of the load device and its resistor in parallel. The stage then runs at or below the load's density at every corner, d2 rests at or below d1, and the pair keeps 0.19 V at fast_hot. Supply rejection at fast_hot and 1.62 V rose to 47.5 dB. The added gm raised the crossover, and the compensation of note 51 takes it back.

A single master copy with the doubled stage was also tried, to halve the stage current. Its pole against the mirror's gates fell, and with 15 pF of compensation the phase margin at fast_hot was 26 deg and the gain margin 6.3 dB, so the master stays at two copies.

Every figure in this note comes from ngspice runs with the extracted core, not from the model.
