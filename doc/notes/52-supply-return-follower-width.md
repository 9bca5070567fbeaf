# Supply-return overshoot with the supply-referred gate line

## Seen in

brownout at tt, the returns from 1.3 V, with the gate line on the master diode and the d2 follower of note 36 at W 4: VREF peaked at 1.315 V after the 200 us hold, 9% over, and 1.288 V after the 10 us one.

## Cause

The gate line now follows VDD within the 1 us edge, so most of the overshoot of note 38 is gone, but in dropout it falls to about 0.07 V and the follower holds d2 at the gate line plus its VSG at the first stage's whole tail. At W 4 that VSG is 0.53 V, and d2 sat at 0.601 V against its 0.555 V level. When VDD returned the second stage sank about 80% more than its share for the few us it took the first stage to pull d2 back.

## Fix

The follower at W 16. Its VSG at the tail current is about 45 mV lower, d2 sits at 0.566 V in dropout at tt, and the returns peak at 1.238 and 1.240 V, under 3%. In regulation the follower stays off, because the gate line is never more than about 0.4 V under d2 and its n-well is on VDD.

With the compensation capacitor as a Miller capacitor to the gate line, the gate line's 0.5 V return step reached d2 through it, and the returns peaked at 1.470 and 1.516 V. The capacitor goes to VSS (note 51).

Every figure in this note comes from ngspice runs with the extracted core, not from the model.
